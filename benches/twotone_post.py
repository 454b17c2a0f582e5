import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cli import Parser, main, run_dir
from measure.twotone import measure_set, report


def body(arguments):
    parser = Parser(prog="twotone_post.py")
    parser.add_argument("--levels", type=float, nargs="+", required=True,
                        help="available power a tone of levelN.txt (dBm)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--length", type=float, required=True, help="window length (s)")
    options = parser.parse_args(arguments)

    verdict = measure_set(run_dir(), "level", options.levels, options.start, options.length)
    report(verdict)


if __name__ == "__main__":
    main(body)
