import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.cli import Parser, figure, main, run_dir
from measure.records import read_record
from measure.twotone import conversion_gain


def body(arguments):
    parser = Parser(prog="function_post.py")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--length", type=float, required=True, help="window length (s)")
    options = parser.parse_args(arguments)

    record = read_record(run_dir() / "function.txt")
    figure("cg_db", conversion_gain(record, options.start, options.length))


if __name__ == "__main__":
    main(body)
