# Reference spur tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import spur

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 30
KVCO = 900e6
VDD = 1.14
LOCK = 0.62
C1 = 29e-12


def uneven_time(stop, seed=3):
    # Steps of 1 to 10 ps in random order, as a transient with a step limit gives them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 10e-12, int(stop / 4e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_amplitude_of_a_known_sinusoid():
    time = uneven_time(80e-9)
    values = 0.6 + 3e-3 * np.cos(2 * math.pi * REFERENCE * time + 0.7) + 1e-3 * np.sin(2 * math.pi * 2 * REFERENCE * time)
    amplitude, phase = spur.fourier_amplitude(time, values, REFERENCE, 4e-9, 68e-9)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)
    second, _ = spur.fourier_amplitude(time, values, 2 * REFERENCE, 4e-9, 68e-9)
    assert second == pytest.approx(1e-3, rel=1e-3)


def test_neighbour_tone_leaves_no_trace():
    time = uneven_time(80e-9)
    values = 2e-3 * np.cos(2 * math.pi * REFERENCE / 2 * time)
    amplitude, _ = spur.fourier_amplitude(time, values, REFERENCE, 4e-9, 68e-9)
    assert amplitude < 1e-7


def test_span_of_part_periods_fails():
    time = uneven_time(80e-9)
    with pytest.raises(spur.SpurError, match="whole number"):
        spur.fourier_amplitude(time, np.zeros_like(time), REFERENCE, 4e-9, 66e-9)


def test_span_past_the_table_fails():
    time = uneven_time(20e-9)
    with pytest.raises(spur.SpurError, match="past the table"):
        spur.fourier_amplitude(time, np.zeros_like(time), REFERENCE, 4e-9, 68e-9)


def test_sideband_of_narrowband_fm():
    # beta = 900e6 * 5.5556e-3 / 250e6 = 0.02, so the sideband is at -40 dBc
    amplitude = 0.02 * REFERENCE / KVCO
    assert spur.sideband_dbc(KVCO, amplitude, REFERENCE) == pytest.approx(-40.0, abs=1e-9)
    assert spur.sideband_dbc(KVCO, 0.0, REFERENCE) == -math.inf


def square(time, edges):
    # Rising edges with 30 ps ramps, high for half a reference period
    wave = np.zeros_like(time)
    for edge in edges:
        wave = np.maximum(wave, np.clip((time - edge) / 30e-12 + 0.5, 0, 1) * (time < edge + PERIOD / 2))
    return VDD * wave


def synthetic_table(ripple, half_ripple, offset, pattern):
    time = uneven_time(40 * PERIOD)
    omega = 2 * math.pi * REFERENCE
    vctrl = LOCK + ripple * np.cos(omega * time) + half_ripple * np.sin(omega / 2 * time)

    # The integrator's lead in ps, from the same ripple
    lead = 1e12 * KVCO / (RATIO * REFERENCE) * (ripple * np.sin(omega * time) / omega
                                               - half_ripple * np.cos(omega / 2 * time) / (omega / 2))
    ref_edges = 1e-9 + PERIOD * np.arange(40)
    fb_edges = ref_edges + offset + pattern * (-1.0) ** np.arange(40)
    return {
        "time": time, "ref": square(time, ref_edges), "fb": square(time, fb_edges),
        "vctrl": vctrl, "vzero": np.full_like(time, LOCK), "lead": lead,
    }


def test_figures_of_a_synthetic_run():
    ripple = 0.02 * REFERENCE / KVCO / 10
    half = 0.02 * REFERENCE / 2 / KVCO / 100
    table = synthetic_table(ripple, half, -16e-12, 0.2e-12)
    start = 1e-9 + 20 * PERIOD - PERIOD / 2
    figures = spur.spur_figures(table, KVCO, REFERENCE, RATIO, start, 16, VDD, C1)
    assert figures["ref_spur_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["spur_half_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert figures["ref_spur_phase_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["spur_half_phase_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(-16.0, abs=0.01)
    assert figures["even_odd_ps"] == pytest.approx(0.4, abs=0.01)
    assert figures["error_drift_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["ref_spur_floor_dbc"] < -100
    assert figures["ref_spur_compared"] == 1
    assert figures["error_cycles"] == 16
    assert figures["filter_dc_current_na"] == pytest.approx(0.0, abs=1e-9)


def test_spur_at_the_floor_is_not_compared():
    table = synthetic_table(1e-12, 0.0, 0.0, 0.0)
    noise = np.random.default_rng(5).normal(0.0, 1e-7, table["time"].size)
    table["vctrl"] = table["vctrl"] + noise
    start = 1e-9 + 20 * PERIOD - PERIOD / 2
    figures = spur.spur_figures(table, KVCO, REFERENCE, RATIO, start, 16, VDD, C1)
    assert figures["ref_spur_dbc"] < figures["ref_spur_floor_dbc"] + spur.COMPARE_MARGIN_DB
    assert figures["ref_spur_compared"] == 0


def test_odd_cycle_count_fails():
    table = synthetic_table(1e-3, 0.0, 0.0, 0.0)
    with pytest.raises(spur.SpurError, match="even number"):
        spur.spur_figures(table, KVCO, REFERENCE, RATIO, 4e-9, 15, VDD, C1)


def test_extraction_is_recognised():
    text = (CASES / "spur_pfd_extracted.spice").read_text()
    assert spur.extraction_problem(text, "pfd") is None


def test_schematic_pfd_is_refused():
    text = (CASES / "spur_pfd_schematic.spice").read_text()
    assert "sg13g2_dfrbp_1" in spur.extraction_problem(text, "pfd")


def test_schematic_pump_is_refused():
    text = (CASES / "spur_pump_schematic.spice").read_text()
    assert "pre_layout" in spur.extraction_problem(text, "charge_pump")


def test_missing_cell_is_refused():
    text = (CASES / "spur_pfd_extracted.spice").read_text()
    assert "no charge_pump" in spur.extraction_problem(text, "charge_pump")


def test_check_command_fails_on_a_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "spur_pfd_extracted.spice").read_text() + (CASES / "spur_pump_schematic.spice").read_text())
    run = subprocess.run([sys.executable, "-m", "model.spur", "extracted", "--netlist", str(netlist),
                          "--cell", "pfd", "--cell", "charge_pump"], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "charge_pump" in run.stderr and "schematic" in run.stderr


def test_drift_is_taken_out():
    # A large reference ripple in sine phase, a small half-rate ripple and a
    # curved drift; a plain line fit would leak the first into the second
    time = uneven_time(80e-9)
    omega = 2 * math.pi * REFERENCE
    ripple = 750e-6 * np.sin(omega * time) + 2e-6 * np.cos(omega / 2 * time)
    drift = 100e-6 * (time / 64e-9) + 30e-6 * (time / 64e-9) ** 2
    plain, _ = spur.fourier_amplitude(time, ripple + drift, REFERENCE / 2, 4e-9, 68e-9)
    half, _ = spur.fourier_amplitude(time, ripple + drift, REFERENCE / 2, 4e-9, 68e-9, block=2 * PERIOD)
    full, _ = spur.fourier_amplitude(time, ripple + drift, REFERENCE, 4e-9, 68e-9, block=2 * PERIOD)
    assert abs(plain - 2e-6) > 1e-6
    assert half == pytest.approx(2e-6, rel=1e-3)
    assert full == pytest.approx(750e-6, rel=1e-4)


def test_kit_cell_call_is_refused_without_its_definition():
    text = (CASES / "spur_pfd_schematic.spice").read_text().split(".subckt sg13g2_dfrbp_1")[0]
    assert "sg13g2_dfrbp_1" in spur.extraction_problem(text, "pfd")
