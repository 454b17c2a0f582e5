#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extraction into one instance each, keeping every capacitor.

Magic writes one transistor a finger, so the drawn pre-stage core simulates as several
hundred BSIM4 instances, four times slower than its schematic. Fingers with the same
terminals and size are one instance with m (and the kit's mult, which scales its
mismatch term as the fingers' own draws would average) and their mean junction areas.
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

HEADER = "* {cell}, Magic's extraction with parallel fingers merged by scripts/merge_fingers.py\n"
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, where):
    found = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"{where}: '{word}' is not a name=value parameter")
        name, value = word.split("=", 1)
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"{where}: {name} = '{value}' is not a number") from None
    return found


def merge(text):
    lines = logical_lines(text)
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower().split()[0] != ".ends":
        raise MergeError("the netlist is not one .subckt ... .ends block")
    header = lines[0]
    cell = header.split()[1]

    groups = OrderedDict()
    others = []
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            if len(words) < 6 or words[5] not in MOS:
                raise MergeError(f"{words[0]}: only {' and '.join(MOS)} instances are expected")
            drain, gate, source, body, model = words[1:6]
            values = parameters(words[6:], words[0])
            missing = [name for name in ("w", "l", *JUNCTIONS) if name not in values]
            if missing:
                raise MergeError(f"{words[0]}: no {' '.join(missing)}")
            if values.get("m", 1) != 1 or values.get("nf", 1) != 1:
                raise MergeError(f"{words[0]}: a finger with m or nf other than 1")
            # a transistor is symmetric, so a flipped finger joins the same group
            ends = tuple(sorted((drain, source)))
            key = (model, gate, body, ends, values["w"], values["l"])
            flipped = drain != ends[0]
            if flipped:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            groups.setdefault(key, []).append(values)
        elif kind == "c":
            if len(words) != 4:
                raise MergeError(f"{words[0]}: a capacitor needs two nodes and a value")
            others.append(line)
        else:
            raise MergeError(f"{words[0]}: an element this merge does not handle")

    out = [HEADER.format(cell=cell), header + "\n"]
    for index, ((model, gate, body, (first, second), width, length), fingers) in enumerate(groups.items()):
        count = len(fingers)
        mean = {name: sum(finger[name] for finger in fingers) / count for name in JUNCTIONS}
        out.append(
            f"X{index} {first} {gate} {second} {body} {model} w={width:g} l={length:g} "
            + " ".join(f"{name}={mean[name]:.6g}" for name in JUNCTIONS)
            + f" m={count} mult={count}\n"
        )
    out.extend(line + "\n" for line in others)
    out.append(lines[-1] + "\n")
    return "".join(out), sum(len(fingers) for fingers in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("source", type=Path, help="Magic's extraction, from signoff extract")
    parser.add_argument("target", type=Path)
    options = parser.parse_args()
    try:
        text, fingers, instances = merge(options.source.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers.py: {options.source}: {error}")
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(text)
    print(f"{options.target}: {fingers} fingers in {instances} instances")


if __name__ == "__main__":
    main()
