import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cli import Parser, figure, main, note, run_dir
from measure.quad import flat_top_ratio
from measure.records import read_record


def body(arguments):
    parser = Parser(prog="headroom_post.py")
    parser.add_argument("--flat", type=float, required=True,
                        help="flat top, least gate difference as a fraction of its peak")
    options = parser.parse_args(arguments)

    record = read_record(run_dir() / "headroom.txt")
    gate = record.column("gate")
    ratios = []
    for side in ("side_p", "side_n"):
        ratio, share = flat_top_ratio(record.time, record.column(side), gate, options.flat)
        note(f"{side}: lowest flat-top current {ratio:.4f} of the mean, flat top {share:.2f} of the record")
        ratios.append(ratio)
    figure("quad_flat_ratio", min(ratios))


if __name__ == "__main__":
    main(body)
