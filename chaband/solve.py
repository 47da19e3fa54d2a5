"""DAC scale and threshold ladder from the loop bench at every corner"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .coefficients import IDEAL, Coefficients, Pulse, SolveError, loop_error, noise_transfer, solve
from .loop_bench import built_coefficients, paths_of, tone_dbfs

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
DAC_FILE = ROOT / "spice" / "dac.spice"
QUANTIZER_FILE = ROOT / "spice" / "quantizer.spice"
DACS = ("hz", "rz", "direct")

# Input full scale: 0.8 Vpp differential at the pins is 1.82 levels. The cells are first
# chosen within FUNDAMENTAL_RANGE of it by the DAC fundamental, then by the tone level that
# the sampled loop predicts for the -6 dBFS test tone at tt.
FULL_SCALE_PEAK = 0.4
FULL_SCALE_LEVELS = 1.82
FUNDAMENTAL_RANGE = 0.12
TONE_DBFS = -6.0
TONE_TOLERANCE_DB = 0.25

# res_high_po_0p35 at tt: body per um and both heads
OHM_PER_UM = 995.0
HEAD_OHM = 963.0
SUMMER_CM = 0.9
SMALLEST_RATIO = 0.2


class DesignError(RuntimeError):
    """A design file or a corner's fit that the solve cannot use."""


def run_corner(corner, out):
    """Run the loop bench at one corner and return its fit."""
    folder = out / f"loop_{corner}"
    print(f"running the loop bench at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/chaband.toml", "loop", "--corner", corner, "--samples", "0",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip().splitlines()[0] if done.stdout.strip() else f"loop bench at {corner} printed nothing",
          flush=True)
    return read_fit(corner, out)


def read_fit(corner, out):
    path = out / f"loop_{corner}" / "spec" / "loop" / corner / "loop_fit.json"
    if not path.is_file():
        raise DesignError(f"the loop bench left no fit at {corner} ({path})")
    return json.loads(path.read_text())


def dac_cells(text):
    """Cells per unit of each DAC, read from the m of the unit lines in dac.spice."""
    cells = {}
    for dac in DACS:
        body = re.search(rf"(?ms)^\.subckt dac_{dac} .*?^\.ends", text)
        if not body:
            raise DesignError(f"dac.spice has no subcircuit dac_{dac}")
        counts = {int(m) for m in re.findall(r"(?m)^X\d .* dac_cell m=(\d+)", body[0])}
        if len(counts) != 1:
            raise DesignError(f"the units of dac_{dac} do not all have one m ({sorted(counts)})")
        cells[dac] = counts.pop()
    return cells


def ladder_unit(text):
    """Length of the threshold-ladder step resistors in quantizer.spice."""
    lengths = {float(value) for value in re.findall(r"(?m)^XRt[123] .* L=([\d.]+)", text)}
    if len(lengths) != 1:
        raise DesignError(f"the ladder steps in quantizer.spice do not have one length ({sorted(lengths)})")
    return lengths.pop()


def resistance(length):
    return OHM_PER_UM * length + HEAD_OHM


def length_for(ohms):
    return (ohms - HEAD_OHM) / OHM_PER_UM


@dataclass
class Candidate:
    cells: dict
    gain: float
    worst: float
    full_scale_error: float
    tone_dbfs: float


def scaled_coefficients(fit, cells, built_cells, gain):
    """A corner's coefficients with other cell counts and the quantizer level divided by gain."""
    built = built_coefficients(fit).as_array()
    factor = np.array([cells[dac] / built_cells[dac] for dac in DACS])
    return Coefficients(*(gain * factor * built))


def full_scale_error(fit, cells, built_cells):
    """Relative error of the HZ plus RZ in-band fundamental against one input level, at this corner."""
    per_level_input = FULL_SCALE_PEAK / FULL_SCALE_LEVELS / (2 * fit["input_ohms"])
    fundamental = sum(fit["unit_currents"][dac] * cells[dac] / built_cells[dac] * Pulse(*fit["pulses"][dac]).fundamental()
                      for dac in ("hz", "rz"))
    return abs(fundamental) / per_level_input - 1


def candidate_tone_dbfs(fit, cells, built_cells, gain):
    """Predicted level of the test tone with other cell counts and the quantizer level divided by gain."""
    changed = dict(fit, quantizer_level=fit["quantizer_level"] / gain)
    return tone_dbfs(changed, paths_of(fit), scaled_coefficients(fit, cells, built_cells, gain))


def best_gain(matrices, units, goals):
    """The common scale g that minimizes the largest |g M_k u_k - goal_k|, by a golden-section search."""
    def worst(g):
        return max(np.linalg.norm(g * m @ u - goal) for m, u, goal in zip(matrices, units, goals))

    low, high = 0.2, 5.0
    ratio = (5 ** 0.5 - 1) / 2
    for _ in range(80):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if worst(first) < worst(second):
            high = second
        else:
            low = first
    g = (low + high) / 2
    return g, worst(g)


def search(fits, built_cells, samples=32, most=40):
    """Cell counts and the quantizer level that minimize the worst corner's error, with the test tone
    at tt within tolerance of its planned level and the HZ and direct DACs at a fifth of ideal or more
    everywhere. fits[0] is tt."""
    paths = [paths_of(fit) for fit in fits]
    matrices = [p.responses(samples, fits[0]["period"]) for p in paths]
    goals = [p.target(samples, fits[0]["period"]) for p in paths]
    ideal = IDEAL.as_array()
    found = []
    for hz in range(1, most + 1):
        for rz in range(1, 2 * most + 1):
            error = full_scale_error(fits[0], {"hz": hz, "rz": rz, "direct": 1}, built_cells)
            if abs(error) > FUNDAMENTAL_RANGE:
                continue
            for direct in range(1, most + 1):
                cells = {"hz": hz, "rz": rz, "direct": direct}
                units = [scaled_coefficients(fit, cells, built_cells, 1.0).as_array() for fit in fits]
                gain, worst = best_gain(matrices, units, goals)
                ratios = np.array([gain * u / ideal for u in units])
                if ratios[:, 0].min() < SMALLEST_RATIO or ratios[:, 2].min() < SMALLEST_RATIO:
                    continue
                tone = candidate_tone_dbfs(fits[0], cells, built_cells, gain)
                if abs(tone - TONE_DBFS) <= TONE_TOLERANCE_DB:
                    found.append(Candidate(cells, gain, worst, error, tone))
    if not found:
        raise SolveError("no cell counts put the test tone at its level and keep a fifth of the HZ and direct DACs")
    return min(found, key=lambda candidate: (round(candidate.worst, 4), abs(candidate.tone_dbfs - TONE_DBFS)))


def write_design(cells, step_length, bottom_length):
    """Put the cell counts into dac.spice and the ladder lengths into quantizer.spice."""
    text = DAC_FILE.read_text()
    for dac in DACS:
        body = re.search(rf"(?ms)^\.subckt dac_{dac} .*?^\.ends", text)[0]
        text = text.replace(body, re.sub(r"dac_cell m=\d+", f"dac_cell m={cells[dac]}", body))
    DAC_FILE.write_text(text)
    text = QUANTIZER_FILE.read_text()
    text = re.sub(r"(?m)^(XRt[123] .* L=)[\d.]+", lambda match: f"{match[1]}{step_length:.3f}", text)
    text = re.sub(r"(?m)^(XRt0 .* L=)[\d.]+", lambda match: f"{match[1]}{bottom_length:.2f}", text)
    QUANTIZER_FILE.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chaband.solve")
    parser.add_argument("--out", default="build/signoff", help="folder of the loop bench runs")
    parser.add_argument("--reuse", action="store_true", help="read the loop bench runs already in --out")
    parser.add_argument("--write", action="store_true", help="put the result into dac.spice and quantizer.spice")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    try:
        if args.reuse:
            fits = [read_fit(corner, out) for corner in CORNERS]
        else:
            with ThreadPoolExecutor(max_workers=2) as pool:
                fits = list(pool.map(lambda corner: run_corner(corner, out), CORNERS))
        built_cells = dac_cells(DAC_FILE.read_text())
        step_length = ladder_unit(QUANTIZER_FILE.read_text())

        # Continuous solution, then the nearest buildable one
        print("solving the coefficients for the worst corner", flush=True)
        paths = [paths_of(fit) for fit in fits]
        solution = solve(paths, period=fits[0]["period"])
        print(f"continuous set: hz {solution.coefficients.hz:+.4f}, rz {solution.coefficients.rz:+.4f}, "
              f"direct {solution.coefficients.direct:+.4f}, worst error {solution.worst:.4f}")
        chosen = search(fits, built_cells)
    except (DesignError, SolveError, OSError, KeyError, ValueError) as error:
        print(f"solve: {error}")
        return 1

    # Ladder: the same current through steps scaled by the quantizer level
    tt = fits[0]
    ladder_current = tt["quantizer_level"] / 2 / resistance(step_length)
    step_ohms = resistance(step_length) / chosen.gain
    level = 2 * step_ohms * ladder_current
    bottom_ohms = SUMMER_CM / ladder_current - 1.5 * step_ohms
    print(f"cells per unit: hz {chosen.cells['hz']}, rz {chosen.cells['rz']}, direct {chosen.cells['direct']}")
    print(f"DAC fundamental against one input level at tt: {100 * chosen.full_scale_error:+.2f}%")
    print(f"quantizer level at tt: {level:.4f} V, ladder steps of {step_ohms:.0f} Ohm (L={length_for(step_ohms):.3f}), "
          f"bottom {bottom_ohms:.0f} Ohm (L={length_for(bottom_ohms):.2f})")
    for corner, fit, p in zip(CORNERS, fits, paths):
        coefficients = scaled_coefficients(fit, chosen.cells, built_cells, chosen.gain)
        transfer = noise_transfer(p, coefficients, period=fit["period"])
        ratios = coefficients.ratios()
        tone = candidate_tone_dbfs(fit, chosen.cells, built_cells, chosen.gain)
        print(f"{corner}: coefficients {coefficients.hz:+.4f} {coefficients.rz:+.4f} {coefficients.direct:+.4f}, "
              f"ratios {ratios[0]:.3f} {ratios[1]:.3f} {ratios[2]:.3f}, error {loop_error(p, coefficients):.4f}, "
              f"ntf_dc {transfer.dc:.3f}, pole radius {transfer.pole_radius:.3f}, in-band {transfer.inband_db:+.2f} dB, "
              f"tone {tone:.2f} dBFS")
    if args.write:
        write_design(chosen.cells, length_for(step_ohms), length_for(bottom_ohms))
        print(f"wrote {DAC_FILE.relative_to(ROOT)} and {QUANTIZER_FILE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
