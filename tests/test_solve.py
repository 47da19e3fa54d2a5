"""Cell counts and ladder from the coefficient solve"""

import numpy as np
import pytest

from chaband import solve
from chaband.coefficients import IDEAL, LoopPaths, Pulse, System

PERIOD = 6.25e-9


def ideal_fit(hz_unit=-30.5e-6, rz_unit=73.66e-6, direct_unit=37.0e-6, level=0.2441, resonator_dc=4e3):
    """A corner as the loop bench would record it for the ideal resonator and summer."""
    resonator = System.ideal(resonator_dc)
    summer = System.single_pole(3.3e3, 5e9)
    return {
        "period": PERIOD, "quantizer_level": level, "polarity": 1.0,
        "resonator": {"a": resonator.a.tolist(), "b": resonator.b.tolist(), "c": resonator.c.tolist()},
        "summer": {"a": summer.a.tolist(), "b": summer.b.tolist(), "c": summer.c.tolist()},
        "resonator_dc": resonator_dc, "summer_dc": 3.3e3,
        "pulses": {"hz": [0.5, 1.0], "rz": [1.0, 1.5], "direct": [0.5, 1.5]},
        "unit_currents": {"hz": hz_unit, "rz": rz_unit, "direct": direct_unit},
        "input_ohms": 4e3,
        "tone_response": tone_response(resonator, level),
    }


def tone_response(resonator, level):
    """Summer output per volt of differential source at the test tone, through 50 Ohm and 4 kOhm."""
    value = resonator.response([40.3125e6])[0] / (2 * 4.05e3)
    return [float(value.real), float(value.imag)]


def test_design_files_read():
    cells = solve.dac_cells(solve.DAC_FILE.read_text())
    length = solve.ladder_unit(solve.QUANTIZER_FILE.read_text())
    print(f"cells per unit {cells}, ladder step L = {length}")
    assert set(cells) == {"hz", "rz", "direct"} and min(cells.values()) >= 1
    assert length > 0


def test_unequal_units_in_a_dac_fail():
    text = solve.DAC_FILE.read_text()
    broken = text.replace("X1 vdd vss c1 cb1 vin vip vbn vcn vbp dac_cell m=", "X1 vdd vss c1 cb1 vin vip vbn vcn vbp dac_cell m=1", 1)
    with pytest.raises(solve.DesignError, match="one m"):
        solve.dac_cells(broken)
    with pytest.raises(solve.DesignError, match="no subcircuit"):
        solve.dac_cells(text.replace(".subckt dac_rz", ".subckt dac_other"))


def test_ideal_full_scale():
    # 30.5 uA and 73.7 uA units put one level of input at 0.22 V peak through 4 kOhm
    fit = ideal_fit()
    cells = {"hz": 1, "rz": 1, "direct": 1}
    assert solve.full_scale_error(fit, cells, cells) == pytest.approx(0.0, abs=2e-3)
    doubled = {"hz": 2, "rz": 2, "direct": 1}
    assert solve.full_scale_error(fit, doubled, cells) == pytest.approx(1.0, abs=5e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_common_gain_serves_the_worse_corner_in_either_order(order):
    paths = [LoopPaths.ideal(), LoopPaths(System.ideal(1.0), System.single_pole(1.0, 300e6), Pulse(0.55, 1.05),
                                          Pulse(1.05, 1.55), Pulse(0.6, 1.6))]
    paths = [paths[k] for k in order]
    matrices = [p.responses(32, PERIOD) for p in paths]
    goals = [p.target(32, PERIOD) for p in paths]
    units = [IDEAL.as_array(), IDEAL.as_array()]
    gain, worst = solve.best_gain(matrices, units, goals)
    errors = [np.linalg.norm(gain * m @ u - g) for m, u, g in zip(matrices, units, goals)]
    print(f"gain {gain:.4f}, errors {np.round(errors, 4)}")
    assert worst == pytest.approx(max(errors))
    for trial in (gain * 0.98, gain * 1.02):
        assert max(np.linalg.norm(trial * m @ u - g) for m, u, g in zip(matrices, units, goals)) >= worst


def test_search_finds_the_ideal_cells():
    # With units of one eighth of the ideal currents, the ideal loop needs 8 cells in each DAC
    fit = ideal_fit(hz_unit=-30.5e-6 / 8, rz_unit=73.66e-6 / 8, direct_unit=37.0e-6 / 8)
    built = {"hz": 1, "rz": 1, "direct": 1}
    chosen = solve.search([fit], built, most=12)
    print(f"chosen {chosen}")
    assert chosen.cells == {"hz": 8, "rz": 8, "direct": 8}
    assert chosen.gain == pytest.approx(1.0, rel=0.02)

    # The ideal loop passes the tone at one level per level, less the 50 Ohm of the source and the
    # 0.02 dB that its finite gain at 40.3125 MHz leaves
    assert chosen.tone_dbfs == pytest.approx(-6 + 20 * np.log10(4e3 / 4.05e3), abs=0.04)


def test_run_corner_calls_the_loop_bench(tmp_path, monkeypatch):
    calls = []

    def fake_run(command, cwd, capture_output, text):
        calls.append(command)
        folder = tmp_path / "loop_tt" / "spec" / "loop" / "tt"
        folder.mkdir(parents=True)
        (folder / "loop_fit.json").write_text('{"code": 12}')
        return type("Done", (), {"stdout": "loop tt: ntf_dc=2.0\n", "returncode": 0})()

    monkeypatch.setattr(solve.subprocess, "run", fake_run)
    assert solve.run_corner("tt", tmp_path) == {"code": 12}
    assert calls == [["signoff", "sim", "signoff/chaband.toml", "loop", "--corner", "tt", "--samples", "0",
                      "--out", str(tmp_path / "loop_tt")]]
    with pytest.raises(solve.DesignError, match="no fit"):
        solve.read_fit("ss_cold", tmp_path)
