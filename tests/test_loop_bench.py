"""Loop bench on synthetic simulator outputs"""

import re

import numpy as np
import pytest

from chaband import loop_bench
from chaband.edges import COLUMNS
from test_edges import PERIOD, SUPPLY, UNITS, transient
from test_fit import plant, sweeps

LADDER_STEP = 0.1
RIN = 4e3


def write_ac(path, frequency, response):
    rows = [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A folder as the two decks leave it, from a known plant and known edges."""
    resonator, summer = plant()
    wide = np.geomspace(1e5, 1.28e9, 206)
    peak = np.linspace(36e6, 44e6, 401)
    write_ac(tmp_path / "vg_wide.txt", wide, resonator.response(wide))
    write_ac(tmp_path / "vg_peak.txt", peak, resonator.response(peak))
    write_ac(tmp_path / "summer.txt", wide, summer.response(wide))
    band = 39.0625e6 + 62.5e3 * np.arange(41)
    write_ac(tmp_path / "input.txt", band, resonator.response(band) / (2 * (RIN + 50)))
    columns = transient(periods=40)
    table = np.concatenate([np.stack([columns["time"], columns[name]], axis=1) for name in COLUMNS], axis=1)
    np.savetxt(tmp_path / "edges.txt", table, fmt="%.10e")
    (tmp_path / "response.log").write_text(f"loop_code = 1.2e+01\nloop_peak = 4.01e+07\nloop_ref_step = {LADDER_STEP}\n"
                                           "loop_response_done = 1\n")
    (tmp_path / "edges.log").write_text(f"loop_period_ns = {PERIOD * 1e9}\nloop_edges_done = 1\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": SUPPLY}.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_reports_the_built_loop(run_folder, capsys):
    assert loop_bench.main(["--reuse"]) == 0
    found = figures(capsys.readouterr().out)
    print(found)
    resonator, summer = plant()
    level = 2 * LADDER_STEP
    assert found["quantizer_level_v"] == pytest.approx(level)
    assert found["hz_coefficient"] == pytest.approx(UNITS["hz"] * resonator.dc_gain() / level, rel=2e-3)
    assert found["rz_ratio"] == pytest.approx(UNITS["rz"] * resonator.dc_gain() / level / 1.2071, rel=2e-3)
    assert found["direct_coefficient"] == pytest.approx(UNITS["direct"] * summer.dc_gain() / level, rel=2e-3)
    assert found["rz_start"] == pytest.approx(1.022, abs=1e-3)
    assert found["input_kohm"] == pytest.approx(RIN / 1e3, rel=1e-4)
    for name in ("ntf_dc", "ntf_pole_radius", "ntf_inband_db", "summer_pole_mhz", "tuning_code", "tone_dbfs"):
        assert np.isfinite(found[name])


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_bench_fails_on_a_truncated_response(run_folder, capsys, keep):
    # Cut inside a number, where what is left still reads as one, and at a row's end
    text = (run_folder / "vg_wide.txt").read_text()
    cut = int(len(text) * keep)
    (run_folder / "vg_wide.txt").write_text(text[:cut])
    assert loop_bench.main(["--reuse"]) == 1
    print(capsys.readouterr().out)

    rows = text.splitlines(keepends=True)
    (run_folder / "vg_wide.txt").write_text("".join(rows[:150]))
    assert loop_bench.main(["--reuse"]) == 1
    assert "not over" in capsys.readouterr().out


def test_bench_fails_on_a_garbled_response(run_folder, capsys):
    text = (run_folder / "summer.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (run_folder / "summer.txt").write_text("\n".join(text) + "\n")
    assert loop_bench.main(["--reuse"]) == 1
    assert "not a number" in capsys.readouterr().out


def test_bench_fails_without_the_ladder(run_folder, capsys):
    (run_folder / "response.log").write_text("loop_code = 1.2e+01\nloop_response_done = 1\n")
    assert loop_bench.main(["--reuse"]) == 1
    assert "loop_ref_step" in capsys.readouterr().out


def test_bench_fails_when_the_input_path_differs(run_folder, capsys):
    # An input sweep of another circuit than the test-current sweeps
    band = 39.0625e6 + 62.5e3 * np.arange(41)
    write_ac(run_folder / "input.txt", band, 1e3 / (1 + 1j * band / 40e6))
    assert loop_bench.main(["--reuse"]) == 1
    assert "differ" in capsys.readouterr().out


def test_bench_fails_on_a_missing_edge_file(run_folder, capsys):
    (run_folder / "edges.txt").unlink()
    assert loop_bench.main(["--reuse"]) == 1
