import argparse
import math
import os
import sys
from pathlib import Path

from measure.records import MeasureError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}")


def note(message):
    print(message, file=sys.stderr)


def main(body):
    program = Path(sys.argv[0]).name
    try:
        body(sys.argv[1:])
    except MeasureError as error:
        print(f"{program}: {error}".replace("\n", " "), file=sys.stderr)
        sys.exit(1)
