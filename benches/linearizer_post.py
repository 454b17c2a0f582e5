import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cli import Parser, figure, main, note, run_dir
from measure.records import read_record
from measure.twotone import cancellation, measure_set, report


def body(arguments):
    parser = Parser(prog="linearizer_post.py")
    parser.add_argument("--high-levels", type=float, nargs="+", required=True,
                        help="available power a tone of highN.txt, LINEN high (dBm)")
    parser.add_argument("--low-levels", type=float, nargs="+", required=True,
                        help="available power a tone of lowN.txt, LINEN low (dBm)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--length", type=float, required=True, help="window length (s)")
    options = parser.parse_args(arguments)

    folder = run_dir()
    high = measure_set(folder, "high", options.high_levels, options.start, options.length)
    low = measure_set(folder, "low", options.low_levels, options.start, options.length)
    report(high, prefix="high_", intercept="iip3_high_dbm")
    report(low, prefix="low_", intercept="iip3_low_dbm")

    # cancelling vector at the lowest level that both states ran
    shared = sorted(set(options.high_levels) & set(options.low_levels))
    if not shared:
        note("no level is shared by both states, so C/I is not measured")
    else:
        level = shared[0]
        high_record = read_record(folder / f"high{options.high_levels.index(level)}.txt")
        low_record = read_record(folder / f"low{options.low_levels.index(level)}.txt")
        for found in cancellation(high_record, low_record, level, options.start, options.length):
            note(f"C/I of the {found.sideband} sideband at {level:g} dBm")
            figure(f"ci_{found.sideband}", found.magnitude)
            figure(f"ci_{found.sideband}_deg", found.angle_deg)
            figure(f"residual_{found.sideband}", found.residual)

    if high.iip3_dbm is None or low.iip3_dbm is None:
        note("iip3_gain_db withheld, it needs both intercepts")
    else:
        figure("iip3_gain_db", high.iip3_dbm - low.iip3_dbm)


if __name__ == "__main__":
    main(body)
