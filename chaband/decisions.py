"""Decisions of a short modulator run against a tight-tolerance record"""

import argparse
import hashlib
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .ngspice import OutputError, read_wrdata
from .post import BITS, OUTPUTS, deck_value, sample_codes

REFERENCE = Path("benches/decisions_tight.txt")
TIGHT_RELTOL = "1e-4"


def run_levels(columns, supply, period, first_edge, count):
    """The first count decisions of a run, in order; a bubble anywhere fails."""
    available = int((columns["time"][-1] - first_edge) / period)
    if available < count:
        raise OutputError(f"the run holds {available} decisions, fewer than {count}")
    levels, bubbles = sample_codes(columns, supply, period, first_edge, available)
    if bubbles:
        raise OutputError(f"{bubbles} decisions hold a bubble")
    return levels[:count]


def first_difference(reference, levels):
    """Index of the first decision where the two records differ, or None; both must be as long."""
    reference = np.asarray(reference)
    levels = np.asarray(levels)
    if reference.shape != levels.shape:
        raise OutputError(f"the records hold {len(reference)} and {len(levels)} decisions")
    differ = np.flatnonzero(reference != levels)
    return int(differ[0]) if len(differ) else None


def netlist_fingerprint(deck_text, cells_text):
    """Hash of the circuit lines of a signoff deck and its cells, leaving out options and control blocks."""
    digest = hashlib.sha256()
    inside = False
    for line in (deck_text + "\n" + cells_text).splitlines():
        words = line.strip().lower()
        if words.startswith(".control"):
            inside = True
        if inside or not words or words.startswith("*") or words.startswith(".option"):
            if words.startswith(".endc"):
                inside = False
            continue
        digest.update(words.encode() + b"\n")
    return digest.hexdigest()[:16]


def tight_deck(deck_text, reltol=TIGHT_RELTOL):
    """The deck with the default sparse solver, Newton first, and reltol tightened for the transient."""
    lines = []
    inserted = False
    for line in deck_text.splitlines():
        words = line.strip().lower()
        if words.startswith(".option") and re.search(r"\b(klu|noopiter)\b", words):
            continue
        if words.startswith("tran ") and not inserted:
            lines.append(f"option reltol={reltol}")
            inserted = True
        lines.append(line)
    if not inserted:
        raise OutputError("the deck has no tran command")
    return "\n".join(lines) + "\n"


def write_record(path, levels, fingerprint, code, note):
    text = [f"# {note}", f"# netlist {fingerprint}", f"# tuning code {code}"]
    text += [str(int(level)) for level in levels]
    Path(path).write_text("\n".join(text) + "\n")


def read_record(path):
    """Levels, netlist fingerprint and tuning code of a record file."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path} does not exist")
    levels, fingerprint, code = [], None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("# netlist "):
            fingerprint = line.split()[2]
        elif line.startswith("# tuning code "):
            code = int(line.split()[3])
        elif line.startswith("#") or not line.strip():
            continue
        else:
            try:
                level = int(line)
            except ValueError:
                raise OutputError(f"{path}:{number}: {line!r} is not a level") from None
            if not -2 <= level <= 2:
                raise OutputError(f"{path}:{number}: level {level} is out of range")
            levels.append(level)
    if fingerprint is None or code is None:
        raise OutputError(f"{path} has no netlist or tuning-code line")
    if not levels:
        raise OutputError(f"{path} holds no decision")
    return np.array(levels), fingerprint, code


def cpu_seconds(command, log, cwd=None):
    """Run a command with its output in log; its CPU time in seconds and its exit status."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, status


def levels_of(folder, count):
    log_text = (folder / "run.log").read_text(errors="replace")
    period = deck_value(log_text, "clock_period_ns") * 1e-9
    first_edge = deck_value(log_text, "first_edge_ns") * 1e-9
    code = int(deck_value(log_text, "tuning_code"))
    columns = read_wrdata(folder / "modulator.txt", BITS + OUTPUTS)
    return run_levels(columns, 1.8, period, first_edge, count), code


def show(name, levels):
    print(f"{name:>8}: " + " ".join(f"{int(level):+d}" for level in levels))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chaband.decisions")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--record", action="store_true", help="rerun the tight-tolerance run and rewrite the record")
    parser.add_argument("--reference", default=str(REFERENCE))
    parser.add_argument("--out", default="build/decisions")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        # Run the modulator deck as sign-off runs it, for a short record
        print(f"running {args.cycles} periods of the modulator at tt with the project's settings")
        project_out = out / "project"
        project_out.mkdir(parents=True, exist_ok=True)
        seconds, _ = cpu_seconds(
            ["signoff", "sim", "signoff/chaband.toml", "modulator", "--corner", "tt", "--samples", "0",
             "--at", f"cycles={args.cycles}", "--out", str(project_out)], out / "project.log")
        runs = sorted(project_out.glob("spec/modulator/tt*/run.sp"))
        if len(runs) != 1:
            raise OutputError(f"expected one modulator run under {project_out}, found {len(runs)}")
        folder = runs[0].parent
        levels, code = levels_of(folder, args.cycles)
        deck_text = runs[0].read_text()
        cells_text = (folder / "cells.spice").read_text()
        fingerprint = netlist_fingerprint(deck_text, cells_text)
        print(f"project settings: {seconds:.0f} s of CPU, tuning code {code}, netlist {fingerprint}")

        if args.record:
            # Rerun the same deck with the tight tolerance, straight in ngspice
            print(f"running the same deck at reltol={TIGHT_RELTOL} with the sparse solver")
            tight = out / "tight"
            tight.mkdir(parents=True, exist_ok=True)
            (tight / "cells.spice").write_text(cells_text)
            (tight / "run.sp").write_text(tight_deck(deck_text))
            seconds, status = cpu_seconds(["ngspice", "-b", "run.sp"], tight / "run.log", cwd=tight)
            if status:
                raise OutputError(f"the tight run failed, see {tight / 'run.log'}")
            reference, tight_code = levels_of(tight, args.cycles)
            if tight_code != code:
                raise OutputError(f"the tight run chose tuning code {tight_code}, not {code}")
            print(f"tight tolerance: {seconds:.0f} s of CPU")
            write_record(args.reference, reference, fingerprint, code,
                         f"first {args.cycles} decisions at tt, reltol={TIGHT_RELTOL}, sparse solver, no noopiter")
            print(f"wrote {args.reference}")
        else:
            reference, recorded, recorded_code = read_record(args.reference)
            if recorded != fingerprint:
                raise OutputError(f"{args.reference} was recorded on netlist {recorded}; "
                                  "rerun it with make decisions-record")
            if recorded_code != code:
                raise OutputError(f"the run chose tuning code {code}, the record {recorded_code}")
            reference = reference[:args.cycles]

        show("tight", reference)
        show("project", levels)
        where = first_difference(reference, levels)
    except (OutputError, OSError) as error:
        print(f"error: {error}")
        return 1
    if where is not None:
        print(f"decisions differ from decision {where} on")
        return 1
    print(f"all {args.cycles} decisions agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
