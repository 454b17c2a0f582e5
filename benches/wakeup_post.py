import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cli import Parser, figure, main, note, run_dir
from measure.records import read_record
from measure.settling import wakeup


def body(arguments):
    parser = Parser(prog="wakeup_post.py")
    parser.add_argument("--edge", type=float, required=True, help="EN rising edge (s)")
    parser.add_argument("--average", type=float, required=True,
                        help="moving average width, whole LO periods (s)")
    parser.add_argument("--tail", type=float, required=True, help="final value from this last stretch (s)")
    parser.add_argument("--relative", type=float, required=True, help="current band, fraction of final")
    parser.add_argument("--absolute", type=float, required=True, help="voltage band (V)")
    options = parser.parse_args(arguments)

    record = read_record(run_dir() / "wakeup.txt")
    settled = wakeup(record, options.edge, options.average, options.tail, options.relative, options.absolute)
    for column in settled:
        note(
            f"{column.name}: final {column.final:.6g}, band {column.band:.3g}, "
            f"settled {(column.time - options.edge) * 1e6:.4f} us after the edge"
        )

    latest = max(settled, key=lambda column: column.time)
    note(f"slowest column {latest.name}")
    figure("wakeup_us", (latest.time - options.edge) * 1e6)


if __name__ == "__main__":
    main(body)
