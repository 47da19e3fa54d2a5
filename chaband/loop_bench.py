"""Loop bench: fitted resonator, measured edges and the discrete-time loop at one corner"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .coefficients import BAND, Coefficients, LoopPaths, Pulse, SolveError, System, loop_gain, noise_transfer
from .edges import COLUMNS, measure
from .fit import FitError, fit_responses, merge, read_ac
from .ngspice import OutputError, read_wrdata
from .post import deck_value

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = {"response": "loop_response.inc", "edges": "loop_edges.inc"}
DONE = {"response": "loop_response_done", "edges": "loop_edges_done"}
FIT_ORDERS = range(4, 17)
FIT_LIMIT = 0.002
WIDE_SWEEP = (1e6, 1.2e9)
PEAK_SWEEP = (37e6, 43e6)

INPUT_SWEEP = (39.1e6, 41.5e6)

# Clock edges of the edge transient left out while the DAC bias settles
SETTLING_EDGES = 27

# Test tone of the modulator bench, -6 dBFS at the source, which the input sweep drives with 1 V differential
TONE_FREQUENCY = 40.3125e6
TONE_PEAK = 0.2
SOURCE_OHMS = 50.0
FULL_SCALE_LEVELS = 1.82
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such vector", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation that failed or left an output that cannot be read."""


def write_deck(folder, name, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* loop {name}\n.include \"{header}\"\n.include \"{netlist}\"\n"
                    f".include \"{BENCHES / DECKS[name]}\"\n.end\n")
    return deck


def run_deck(folder, name, header, netlist):
    """Run one deck in batch mode and return its log, which must hold the deck's closing marker."""
    deck = write_deck(folder, name, header, netlist)
    log = folder / f"{name}.log"
    print(f"running the {name} deck", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = FAILURE.findall(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on the {name} deck; see {log}")
    if problems:
        line = next(line for line in text.splitlines() if FAILURE.search(line))
        raise BenchError(f"the {name} deck failed: {line.strip()}; see {log}")
    if not re.search(rf"(?m)^{DONE[name]}\s*=\s*1", text):
        raise BenchError(f"the {name} deck stopped before its end; see {log}")
    return text


def corner_fit(folder, logs, supply):
    """Fitted paths, measured pulses and DAC currents, and the ladder of one corner."""
    response_log, edges_log = logs["response"], logs["edges"]
    period = deck_value(edges_log, "loop_period_ns") * 1e-9

    # Resonator with the summer, and the summer alone
    summer_sweep = read_ac(folder / "summer.txt", reach=WIDE_SWEEP)
    peak = read_ac(folder / "vg_peak.txt", reach=PEAK_SWEEP)
    sweeps = [merge(read_ac(folder / "vg_wide.txt", reach=WIDE_SWEEP), peak), summer_sweep]
    (resonator, summer), fit_error = fit_responses(sweeps, FIT_ORDERS, FIT_LIMIT)

    # Input path: the same resonator behind Rin and the source, so their ratio is 2 (Rin + source)
    input_frequency, input_response = read_ac(folder / "input.txt", reach=INPUT_SWEEP)
    input_ohms = resonator.response(input_frequency) / (2 * input_response)
    if np.ptp(input_ohms.real) > 1e-3 * np.mean(input_ohms.real) or np.max(np.abs(input_ohms.imag)) > 1e-3 * np.mean(input_ohms.real):
        raise FitError("the input and test-current responses differ by more than a resistance")
    tone = np.isclose(input_frequency, TONE_FREQUENCY, rtol=1e-6)
    if tone.sum() != 1:
        raise FitError("the input sweep does not hold the test tone")

    # Pulses, currents and the polarity of the quantizer
    edges, polarity = measure(read_wrdata(folder / "edges.txt", COLUMNS), supply, period, SETTLING_EDGES)
    level = 2 * deck_value(response_log, "loop_ref_step")
    return {
        "code": int(round(deck_value(response_log, "loop_code"))),
        "peak_hz": deck_value(response_log, "loop_peak"),
        "period": period,
        "quantizer_level": level,
        "polarity": polarity,
        "resonator": {"a": resonator.a.tolist(), "b": resonator.b.tolist(), "c": resonator.c.tolist()},
        "summer": {"a": summer.a.tolist(), "b": summer.b.tolist(), "c": summer.c.tolist()},
        "resonator_dc": resonator.dc_gain(),
        "summer_dc": summer.dc_gain(),
        "summer_corner_hz": corner_frequency(*summer_sweep),
        "fit_error": fit_error,
        "fit_order": resonator.order,
        "pulses": {name: [found.pulse.start, found.pulse.stop] for name, found in edges.items()},
        "unit_currents": {name: found.unit_current for name, found in edges.items()},
        "edge_spread": max(found.spread for found in edges.values()),
        "input_ohms": float(np.mean(input_ohms.real)) - SOURCE_OHMS,
        "tone_response": [float(input_response[tone][0].real), float(input_response[tone][0].imag)],
    }


def corner_frequency(frequency, response):
    """First frequency at which the response falls 3 dB below its lowest-frequency value."""
    drop = np.abs(response) / abs(response[0])
    below = np.nonzero(drop < 2 ** -0.5)[0]
    if not len(below):
        raise FitError("the summer response stays within 3 dB over the sweep")
    k = below[0]
    fraction = (drop[k - 1] - 2 ** -0.5) / (drop[k - 1] - drop[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction)


def resonance(fit):
    """Frequency and signed Q of the fitted pole pair nearest the centre."""
    poles = np.linalg.eigvals(np.array(fit["resonator"]["a"]))
    pairs = poles[poles.imag > 0]
    if not len(pairs):
        raise FitError("the resonator fit has no complex pole pair")
    pole = pairs[np.argmin(np.abs(pairs.imag / (2 * np.pi) - fit["peak_hz"]))]
    return abs(pole) / (2 * np.pi), -abs(pole) / (2 * pole.real)


def paths_of(fit):
    """LoopPaths of a corner's fit, each path normalized to a DC gain of one."""
    def system(entry):
        return System(np.array(entry["a"]), np.array(entry["b"]), np.array(entry["c"]))

    pulses = {name: Pulse(*value) for name, value in fit["pulses"].items()}
    return LoopPaths(system(fit["resonator"]).normalized(), system(fit["summer"]).normalized(),
                     pulses["hz"], pulses["rz"], pulses["direct"])


def floor_db(paths, period):
    """In-band power of the NTF whose zeros sit on the resonator pole and whose poles are all at the
    origin, against 1 + z^-2: the part of ntf_inband_db that no coefficient can remove."""
    zero = paths.resonance(period)
    z = np.exp(2j * np.pi * np.linspace(*BAND, 201) * period)
    floor = np.mean(np.abs((1 - zero / z) * (1 - np.conj(zero) / z)) ** 2)
    return float(10 * np.log10(floor / np.mean(np.abs(1 + z ** -2) ** 2)))


def built_coefficients(fit):
    """The coefficients that the DACs and the ladder give at this corner, in quantizer levels."""
    scale = fit["polarity"] / fit["quantizer_level"]
    currents = fit["unit_currents"]
    return Coefficients(scale * currents["hz"] * fit["resonator_dc"], scale * currents["rz"] * fit["resonator_dc"],
                        scale * currents["direct"] * fit["summer_dc"])


def tone_dbfs(fit, paths, coefficients):
    """Level of the test tone in the codes that the sampled loop predicts, in dB of full scale.

    The tone reaches the quantizer as the input sweep measured it, and the loop
    passes it on by 1 / (1 - L), which differs from one level per level of DAC
    fundamental by the loop's finite gain at the tone.
    """
    at_quantizer = TONE_PEAK * complex(*fit["tone_response"]) / fit["quantizer_level"]
    code = abs(at_quantizer / (1 - loop_gain(paths, coefficients, TONE_FREQUENCY, fit["period"])))
    return float(20 * np.log10(code / FULL_SCALE_LEVELS))


def report(fit):
    coefficients = built_coefficients(fit)
    transfer = noise_transfer(paths_of(fit), coefficients, period=fit["period"])
    ratios = coefficients.ratios()
    pulses = fit["pulses"]
    frequency, quality = resonance(fit)
    print(f"tuning_code = {fit['code']}")
    print(f"resonance_mhz = {frequency / 1e6:.3f}")
    print(f"resonance_q = {quality:.1f}")
    print(f"summer_pole_mhz = {fit['summer_corner_hz'] / 1e6:.1f}")
    print(f"fit_error_pct = {100 * fit['fit_error']:.3f}")
    print(f"quantizer_level_v = {fit['quantizer_level']:.4f}")
    print(f"input_kohm = {fit['input_ohms'] / 1e3:.4f}")
    for name in ("hz", "rz", "direct"):
        print(f"{name}_unit_ua = {abs(fit['unit_currents'][name]) * 1e6:.2f}")
        print(f"{name}_start = {pulses[name][0]:.4f}")
        print(f"{name}_stop = {pulses[name][1]:.4f}")
    print(f"hz_coefficient = {coefficients.hz:.4f}")
    print(f"rz_coefficient = {coefficients.rz:.4f}")
    print(f"direct_coefficient = {coefficients.direct:.4f}")
    print(f"hz_ratio = {ratios[0]:.4f}")
    print(f"rz_ratio = {ratios[1]:.4f}")
    print(f"direct_ratio = {ratios[2]:.4f}")
    print(f"ntf_dc = {transfer.dc:.4f}")
    print(f"ntf_pole_radius = {transfer.pole_radius:.4f}")
    floor = floor_db(paths_of(fit), fit["period"])
    print(f"ntf_inband_db = {transfer.inband_db:.3f}")
    print(f"ntf_floor_db = {floor:.3f}")
    print(f"ntf_excess_db = {transfer.inband_db - floor:.3f}")
    print(f"tone_dbfs = {tone_dbfs(fit, paths_of(fit), coefficients):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chaband.loop_bench")
    parser.add_argument("--reuse", action="store_true", help="read the outputs already in the folder")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"loop bench: {missing.args[0]} is not set")
        return 1
    try:
        logs = {}
        for name in DECKS:
            logs[name] = (folder / f"{name}.log").read_text() if args.reuse else run_deck(folder, name, header, netlist)
        print("fitting the resonator and summer responses", flush=True)
        fit = corner_fit(folder, logs, supply)
        (folder / "loop_fit.json").write_text(json.dumps(fit, indent=1))
        report(fit)
    except (BenchError, FitError, OutputError, SolveError, OSError) as error:
        print(f"loop bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
