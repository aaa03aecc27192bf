# Rest run measures: scatter about the trend, the error of no net charge

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError
from test_settle import FINAL_VCTRL, PICO, VDD, make_settle

CYCLES = 60
C1 = 49e-12
C_VCTRL = 2.6e-12
GAIN = 0.1e-15 / PICO


def residual(count, rms, seed=7):
    # Noise with no line or even-odd part, scaled to an exact scatter
    index = np.arange(count)
    basis = np.column_stack((np.ones(count), index, np.where(index % 2, -1.0, 1.0)))
    noise = np.random.default_rng(seed).normal(size=count)
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    return noise * rms / np.sqrt(np.sum(noise**2) / (count - 3))


def free_loop(offset, cycles=CYCLES):
    # Errors that close on the offset from zero, and the filter that the
    # net charge of each cycle moves
    errors = offset * (1 - np.exp(-np.arange(cycles) / 8.0))
    charges = GAIN * (errors[1:] - offset)
    share = C1 + C_VCTRL
    vzero = FINAL_VCTRL + np.concatenate(([0.0], np.cumsum(charges / share)))
    return make_settle(errors=errors, vctrl=vzero, vzero=vzero, cycles=cycles)


def test_scatter_about_the_trend():
    print("line, pattern and 0.4 ps of noise")
    index = np.arange(CYCLES)
    values = (2.0 + 0.03 * index + np.where(index % 2, -0.25, 0.25)) * PICO + residual(CYCLES, 0.4 * PICO)
    slope, last, pattern, scatter = measure.even_odd_line(values)
    assert slope == pytest.approx(0.03 * PICO, rel=1e-9)
    assert pattern == pytest.approx(0.5 * PICO, rel=1e-9)
    assert scatter == pytest.approx(0.4 * PICO, rel=1e-9)


def test_equilibrium_prints_the_scatter():
    print("settled run with 0.05 ps of scatter on a -3 ps offset")
    errors = -3 * PICO + np.concatenate((np.zeros(CYCLES - 30), residual(30, 0.05 * PICO)))
    figures = measure.measure_equilibrium(make_settle(errors=errors, cycles=CYCLES), VDD)
    assert figures["eq_error_scatter_ps"] == pytest.approx(0.05, rel=0.02)
    assert figures["eq_error_drift_ps"] == pytest.approx(0.0, abs=1e-3)


def test_equilibrium_fit_of_fewer_than_30_cycles_fails():
    with pytest.raises(MeasureError, match="at least 30"):
        measure.measure_equilibrium(make_settle(cycles=CYCLES), VDD, cycles=12)


def test_drift_needs_30_cycles():
    with pytest.raises(MeasureError, match="30 needed"):
        measure.drift(np.zeros(25))


@pytest.mark.parametrize("offset", [20 * PICO, -15 * PICO])
def test_rest_is_the_error_of_no_net_charge(offset):
    print(f"free loop closing on {offset / PICO:+.0f} ps")
    figures = measure.measure_rest(free_loop(offset), VDD, C1, C_VCTRL)
    assert figures["rest_offset_ps"] == pytest.approx(offset / PICO, abs=0.01)
    assert figures["rest_gain_fc_per_ps"] == pytest.approx(0.1, rel=1e-3)


def test_rest_with_half_the_capacitance_halves_the_gain():
    figures = measure.measure_rest(free_loop(20 * PICO), VDD, C1 / 2, C_VCTRL / 2)
    assert figures["rest_gain_fc_per_ps"] == pytest.approx(0.05, rel=1e-3)
    assert figures["rest_offset_ps"] == pytest.approx(20.0, abs=0.01)


def test_rest_of_a_charge_that_falls_with_the_error_has_no_offset():
    table = free_loop(20 * PICO)
    table["vzero"] = 2 * FINAL_VCTRL - table["vzero"]
    table["vctrl"] = 2 * FINAL_VCTRL - table["vctrl"]
    figures = measure.measure_rest(table, VDD, C1, C_VCTRL)
    assert figures["rest_gain_fc_per_ps"] == pytest.approx(-0.1, rel=1e-3)
    assert "rest_offset_ps" not in figures


def test_rest_of_a_short_run_fails():
    with pytest.raises(MeasureError, match="needed"):
        measure.measure_rest(free_loop(20 * PICO, cycles=20), VDD, C1, C_VCTRL)


def test_rest_command_fails_without_its_column(tmp_path, capsys):
    table = free_loop(20 * PICO)
    path = tmp_path / "rest.dat"
    names = ["time", "ref", "fb", "vctrl", "vzero", "up"]
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    code = measure.main(["rest", "--table", str(path), "--vdd", str(VDD), "--c1", str(C1), "--c-vctrl", str(C_VCTRL)])
    assert code == 1
    assert "no column dn" in capsys.readouterr().err
