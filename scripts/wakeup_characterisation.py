#!/usr/bin/env python3
"""Wake-up from EN at every corner on the extracted pre-stage core, with the LO running, stopped, and after a short power-down."""

import argparse
import csv
import math
import shlex
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError, read_record  # noqa: E402
from measure import settling  # noqa: E402
from measure.settling import kind_of, mean_over, moving_average, settling_time  # noqa: E402

CONFIG = ROOT / "signoff" / "mobkern.toml"
LIMITS = ROOT / "signoff" / "mobkern.limits.toml"
BENCH = ROOT / "benches" / "wakeup.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
CASES = ("lo_running", "lo_stopped", "short_powerdown")
BENCHES = {"lo_running": "wakeup", "lo_stopped": "wakeup_lo_stopped", "short_powerdown": "wakeup_short_powerdown"}
IF_COMMON = "v_if_common"

# EN falls 500 ns after its first rise, over twice the slowest wake-up of the wakeup row,
# and stays low for 200 ns, about the follower's Cc recharge in a cold wake-up
FALL = 520e-9
POWERDOWN = 200e-9
RISE = FALL + POWERDOWN
STOP = 1.9e-6
STOPS = {"lo_running": 1.2e-6, "lo_stopped": 1.2e-6, "short_powerdown": STOP}

# the averaged waveforms are kept on this grid for the plot
GRID = 0.5e-9
LEAD = 10e-9


def post_settings(text, source="signoff/mobkern.toml"):
    """Edge, averaging, tail and bands from the wakeup bench's post line."""
    benches = [bench for bench in tomllib.loads(text).get("bench", []) if bench.get("name") == "wakeup"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise MeasureError(f"{source}: needs one wakeup bench with a post line")
    parser = argparse.ArgumentParser(add_help=False)
    for option in ("edge", "average", "tail", "relative", "absolute"):
        parser.add_argument(f"--{option}", type=float, required=True)
    try:
        options, _ = parser.parse_known_args(shlex.split(benches[0]["post"])[2:])
    except SystemExit:
        raise MeasureError(f"{source}: wakeup post line lacks one of its options: {benches[0]['post']}") from None
    settings = vars(options)
    for name, value in settings.items():
        if not math.isfinite(value) or (name != "edge" and not value > 0):
            raise MeasureError(f"{source}: wakeup post line gives {name} {value!r}")
    return settings


def corner_names(text, source="signoff/mobkern.limits.toml"):
    names = [corner.get("name") for corner in tomllib.loads(text).get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise MeasureError(f"{source}: no named corners")
    return names


def edge_of(case, first):
    """The EN edge that a case's wake-up is timed from."""
    if case not in CASES:
        raise MeasureError(f"unknown case {case}")
    return RISE if case == "short_powerdown" else first


def replace(text, old, new, count=1):
    found = text.count(old)
    if found != count:
        raise MeasureError(f"benches/wakeup.sp holds {old!r} {found} times, expected {count}")
    return text.replace(old, new)


def nanoseconds(seconds):
    return f"{seconds * 1e9:g}n"


def decks(text):
    """The LO-stopped and short power-down decks, made from the wakeup bench's text."""
    title = text.splitlines()[0] + "\n"

    stopped = replace(text, title, "mobkern wake-up from EN with the LO stopped, and enabled power\n")
    stopped = replace(stopped, "* lo, 0.8 V peak to peak each side\n",
                      "* lo stopped, pins held at 0 V, the mean of the drive, through 50 ohm\n")
    stopped = replace(stopped, "vlop slop 0 pulse(-0.4 0.4 0 {edge} {edge} {period/2-edge} {period})\n",
                      "vlop slop 0 0\n")
    stopped = replace(stopped, "vlon slon 0 pulse(0.4 -0.4 0 {edge} {edge} {period/2-edge} {period})\n",
                      "vlon slon 0 0\n")

    stop = nanoseconds(STOP)
    tail_start = nanoseconds(STOP - 100e-9)
    short = replace(text, title, "mobkern wake-up from EN after a short power-down, LO running\n")
    short = replace(short, "* EN rises at 20 ns with a 1 ns edge, LINEN high, each through 1 kohm\n",
                    f"* EN rises at 20 ns, falls at {FALL * 1e9:g} ns and rises again at {RISE * 1e9:g} ns, "
                    "1 ns edges, LINEN high, each through 1 kohm\n")
    short = replace(short, "ven sen 0 pwl(0 0 20n 0 21n {vdd})\n",
                    f"ven sen 0 pwl(0 0 20n 0 21n {{vdd}} {nanoseconds(FALL)} {{vdd}} {nanoseconds(FALL + 1e-9)} 0 "
                    f"{nanoseconds(RISE)} 0 {nanoseconds(RISE + 1e-9)} {{vdd}})\n")
    short = replace(short, "tran 5p 1.2u 0 5p\n", f"tran 5p {stop} 0 5p\n")
    short = replace(short, "from=1.1u to=1.2u", f"from={tail_start} to={stop}", count=2)
    return {"lo_stopped": stopped, "short_powerdown": short}


def configuration(folder, decks_written):
    lines = ['include = ["signoff/mobkern.toml"]', ""]
    for case, deck in decks_written.items():
        lines += ["[[bench]]", f'name = "{BENCHES[case]}"', f'deck = "{deck.relative_to(ROOT)}"', ""]
    path = folder / "mobkern.toml"
    path.write_text("# generated by scripts/wakeup_characterisation.py\n" + "\n".join(lines))
    return path


@dataclass(frozen=True)
class Line:
    name: str
    final: float
    band: float
    delay: float | None


def check_complete(record, stop):
    """A transient that failed part way leaves a record that ends before the deck's stop time."""
    if not math.isclose(record.time[-1], stop, rel_tol=1e-6):
        raise MeasureError(f"{record.source}: ends at {record.time[-1]:.6g} s, the deck stops at {stop:.6g} s")


def settle_lines(record, edge, average, tail, relative, absolute):
    """Delay from the edge to each column's entry into its band, None where the record ends first."""
    time = record.time
    tail_begins = settling.tail_start(record, edge, average, tail, relative, absolute)

    lines = []
    for name in record.names:
        values = record.column(name)
        final = mean_over(time, values, tail_begins, time[-1])
        band = relative * abs(final) if kind_of(name) == "current" else absolute
        centres, smooth = moving_average(time, values, average)
        try:
            moment = settling_time(centres, smooth, final, band, edge)
        except MeasureError:
            moment = None

        # an entry inside the stretch that sets the final value proves nothing
        if moment is not None and moment >= tail_begins:
            moment = None
        lines.append(Line(name, final, band, None if moment is None else moment - edge))

    if all(line.delay == 0 for line in lines):
        raise MeasureError(f"{record.source}: no column leaves its band after the edge at {edge:.6g} s")
    return lines


def slowest(lines):
    """The line that settles last, a line that never settles first of all."""
    if not lines:
        raise MeasureError("no lines to compare")
    return max(lines, key=lambda line: (line.delay is None, line.delay or 0.0))


def worst_corner(rows, case):
    """Corner and line of the slowest settling among rows of (corner, case, line, delay in s or None)."""
    chosen = [row for row in rows if row[1] == case]
    if not chosen:
        raise MeasureError(f"no results for case {case}")
    return max(chosen, key=lambda row: (row[3] is None, row[3] or 0.0))


def read_settling(path):
    """Rows of (corner, case, line, delay in s or None) from a settling.csv."""
    rows = []
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = {"corner", "case", "line", "time_ns"} - set(reader.fieldnames or ())
            if missing:
                raise MeasureError(f"{path}: lacks the columns {' '.join(sorted(missing))}")
            for number, row in enumerate(reader, start=2):
                text = row["time_ns"]
                try:
                    delay = None if text == "not settled" else float(text) * 1e-9
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: line {number} gives the time {text!r}") from None
                if delay is not None and not (math.isfinite(delay) and delay >= 0):
                    raise MeasureError(f"{path}: line {number} gives the time {text!r}")
                if row["case"] not in CASES or not row["corner"] or not row["line"]:
                    raise MeasureError(f"{path}: line {number} is not a corner, case and line")
                rows.append((row["corner"], row["case"], row["line"], delay))
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def waveforms(record, edge, average, lines, path):
    """Each column averaged over the LO period and divided by its final value, on a regular grid."""
    centres = moving_average(record.time, record.column(lines[0].name), average)[0]
    columns = [moving_average(record.time, record.column(line.name), average)[1] for line in lines]
    grid = np.arange(max(edge - LEAD, centres[0]), centres[-1], GRID)
    table = [(grid - edge) * 1e9]
    table += [np.interp(grid, centres, smooth) / line.final for smooth, line in zip(columns, lines)]
    header = "time_ns," + ",".join(line.name for line in lines)
    np.savetxt(path, np.column_stack(table), fmt="%.6g", delimiter=",", header=header, comments="")


def simulate(config, case, corner, folder, log):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCHES[case], "--corner", corner,
               "--samples", "0", "--out", str(folder.relative_to(ROOT))]
    started = clock.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, text=True)
    record = folder / "spec" / BENCHES[case] / corner / "wakeup.txt"
    if not record.exists():
        raise MeasureError(f"{' '.join(command)} failed (exit {done.returncode}), see {log}")
    return record, clock.monotonic() - started, done.returncode


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def delay_text(delay):
    return "not settled" if delay is None else f"{delay * 1e9:.1f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=[",".join(CORNERS)],
                        help="corner names, separated by commas or spaces")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--out", default=str(ROOT / "build" / "wakeup_characterisation"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--reuse", action="store_true", help="measure the records of an earlier run again")
    options = parser.parse_args()
    corners = [corner for entry in options.corners for corner in entry.split(",") if corner]
    cases = options.cases.split(",")
    try:
        known = corner_names(LIMITS.read_text())
    except MeasureError as error:
        sys.exit(f"wakeup_characterisation.py: {error}")
    if not corners:
        parser.error("no corners given")
    for corner in corners:
        if corner not in known:
            parser.error(f"unknown corner {corner} (has {' '.join(known)})")
    for case in cases:
        if case not in CASES:
            parser.error(f"unknown case {case} (has {' '.join(CASES)})")

    folder = Path(options.out).resolve()
    if not folder.is_relative_to(ROOT):
        parser.error("--out must lie inside the project, because signoff reads its paths from the root")
    core = ROOT / "build" / "extracted" / "prestage_core_merged.spice"
    if not core.exists():
        parser.error(f"{core.relative_to(ROOT)} is missing: run make layout first")

    try:
        settings = post_settings(CONFIG.read_text())
        if not math.isclose(settings["edge"], 20e-9):
            raise MeasureError(f"wakeup post line puts the edge at {settings['edge']:g} s, the deck at 20 ns")
        generated = decks(BENCH.read_text())
    except MeasureError as error:
        sys.exit(f"wakeup_characterisation.py: {error}")

    # decks and configuration
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    (folder / "logs").mkdir(exist_ok=True)
    (folder / "waveforms").mkdir(exist_ok=True)
    written = {}
    for case, deck in generated.items():
        path = folder / "benches" / f"{BENCHES[case]}.sp"
        path.write_text(deck)
        written[case] = path
    config = configuration(folder, written)

    # simulations, the longest first, at most two at once
    runs = sorted(((corner, case) for corner in corners for case in cases),
                  key=lambda run: run[1] != "short_powerdown")
    revision = commit()
    started = clock.monotonic()

    def one(run):
        corner, case = run
        target = folder / "sim" / f"{corner}_{case}"
        record = target / "spec" / BENCHES[case] / corner / "wakeup.txt"
        if options.reuse and record.exists():
            return run, record, 0.0, None
        log = folder / "logs" / f"{corner}_{case}.log"
        record, seconds, code = simulate(config, case, corner, target, log)

        # signoff sim also exits 1 where the bench misses a row that is set at other corners only
        # (enabled_power), so its record is still measured once it is found complete
        note = "" if code == 0 else f", signoff sim exited {code} (see {log.relative_to(ROOT)})"
        print(f"{corner} {case}: simulated in {seconds:.0f} s{note}", flush=True)
        return run, record, seconds, code

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(one, run) for run in runs]
        failures = []
        records = {}
        exits = []
        for future in futures:
            try:
                run, record, seconds, code = future.result()
                records[run] = (record, seconds)
                if code:
                    exits.append(f"{run[0]} {run[1]} ({code})")
            except MeasureError as error:
                failures.append(str(error))
    elapsed = clock.monotonic() - started
    if failures:
        sys.exit("wakeup_characterisation.py: " + "; ".join(failures))

    # settling of every line
    rows = []
    summary = []
    for corner in corners:
        for case in cases:
            record_path, seconds = records[(corner, case)]
            edge = edge_of(case, settings["edge"])
            try:
                record = read_record(record_path)
                check_complete(record, STOPS[case])
                lines = settle_lines(record, edge, settings["average"], settings["tail"],
                                     settings["relative"], settings["absolute"])
                waveforms(record, edge, settings["average"], lines, folder / "waveforms" / f"{corner}_{case}.csv")
            except MeasureError as error:
                sys.exit(f"wakeup_characterisation.py: {corner} {case}: {error}")
            for line in lines:
                rows.append((corner, case, line.name, line.delay, line.final, line.band))
            latest = slowest(lines)
            common = next(line for line in lines if line.name == IF_COMMON)
            summary.append((corner, case, latest.name, latest.delay, common.delay, seconds))

    with open(folder / "settling.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "case", "line", "time_ns", "final", "band"])
        for corner, case, name, delay, final, band in rows:
            writer.writerow([corner, case, name, delay_text(delay), f"{final:.6g}", f"{band:.6g}"])
    with open(folder / "summary.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "case", "slowest_line", "slowest_ns", "if_common_ns", "simulation_s"])
        for corner, case, name, delay, common, seconds in summary:
            writer.writerow([corner, case, name, delay_text(delay), delay_text(common), f"{seconds:.0f}"])
    (folder / "run.txt").write_text(
        f"command: {' '.join(['python3', 'scripts/wakeup_characterisation.py', *sys.argv[1:]])}\n"
        f"commit: {revision}\n"
        f"core: build/extracted/prestage_core_merged.spice\n"
        f"edge: {settings['edge']:g} s, second edge of short_powerdown: {RISE:g} s\n"
        f"bands: {settings['relative']:g} of final for currents, {settings['absolute']:g} V for voltages\n"
        f"simulations: {elapsed:.0f} s\n"
        f"signoff sim exited non-zero: {', '.join(exits) or 'none'}\n"
    )

    print(f"{'corner':<8} {'case':<16} {'slowest line':<22} {'ns':>12} {'IF common ns':>13}")
    for corner, case, name, delay, common, _ in summary:
        print(f"{corner:<8} {case:<16} {name:<22} {delay_text(delay):>12} {delay_text(common):>13}")
    print(f"results in {folder.relative_to(ROOT)}, simulations took {elapsed:.0f} s")


if __name__ == "__main__":
    main()
