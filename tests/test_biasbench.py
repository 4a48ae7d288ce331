# ============================================================================
# test_biasbench.py  Frequency window and step comparison of the bias runs
# ============================================================================

import numpy as np
import pytest

from flotik import biasbench
from flotik.measure import MeasurementError


def ring(frequency, stop=40e-9, points=40001, phase=0.0):
    time = np.linspace(0.0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def traces(frequency, lines, stop=40e-9):
    time, wave = ring(frequency, stop)
    found = {"time": time, "ringp": wave / 2, "ringn": -wave / 2}
    for name in biasbench.LINES:
        found[name] = np.full(time.size, lines.get(name, 0.3))
    return found


def test_window_frequency_of_a_known_sine():
    time, wave = ring(5e9)
    assert biasbench.window_frequency(time, wave, 30e-9, 2e-9) == pytest.approx(5e9, rel=1e-5)


def test_window_frequency_sees_a_factor_of_two():
    time, wave = ring(2.5e9)
    assert biasbench.window_frequency(time, wave, 30e-9, 2e-9) == pytest.approx(2.5e9, rel=1e-5)


def test_window_frequency_reads_only_its_window():
    time = np.linspace(0.0, 40e-9, 80001)
    # 4 GHz before 20 ns, 5 GHz after, phase continuous
    phase = np.where(time < 20e-9, 2 * np.pi * 4e9 * time, 2 * np.pi * (4e9 * 20e-9 + 5e9 * (time - 20e-9)))
    wave = np.sin(phase)
    assert biasbench.window_frequency(time, wave, 30e-9, 2e-9) == pytest.approx(5e9, rel=1e-5)
    assert biasbench.window_frequency(time, wave, 10e-9, 2e-9) == pytest.approx(4e9, rel=1e-5)


def test_window_without_edges_fails():
    time = np.linspace(0.0, 40e-9, 1001)
    with pytest.raises(MeasurementError):
        biasbench.window_frequency(time, np.full(time.size, 0.2), 30e-9, 2e-9)


def test_compare_gives_the_sign_and_size_of_the_offset():
    held = traces(5e9, {"vbn": 0.3})
    fast = traces(5e9 * (1 + 100e-6), {"vbn": 0.3 + 40e-6})
    slow = traces(5e9 * (1 - 250e-6), {"vbn": 0.3 - 10e-6})
    found, frequency = biasbench.compare(fast, held, 30e-9)
    assert frequency == pytest.approx(5e9, rel=1e-5)
    assert found.ppm == pytest.approx(100, abs=1)
    assert found.lines["vbn"] == pytest.approx(40e-6, abs=1e-9)
    found, _ = biasbench.compare(slow, held, 30e-9)
    assert found.ppm == pytest.approx(-250, abs=1)
    assert found.lines["vbn"] == pytest.approx(-10e-6, abs=1e-9)


def test_compare_outside_the_run_fails():
    held = traces(5e9, {}, stop=20e-9)
    with pytest.raises(MeasurementError):
        biasbench.compare(held, held, 30e-9)


def test_compare_with_a_missing_line_fails():
    held = traces(5e9, {})
    broken = dict(held)
    del broken["vbp"]
    with pytest.raises(KeyError):
        biasbench.compare(broken, held, 30e-9)


def test_dac_pins_drive_only_the_changing_bits():
    lines = "\n".join(biasbench.dac_pins(511, 512, 10e-9))
    # every bit changes between 511 and 512
    assert lines.count("bench_inv") == 20
    lines = biasbench.dac_pins(0, 512, 10e-9)
    text = "\n".join(lines)
    assert text.count("bench_inv") == 2
    assert "vd9_src d9_src 0 pwl(0 0 1.000000000e-08 0 1.002000000e-08 {vdd})" in text
    assert "vd8 d8_src 0 0" in text


def test_dac_pins_fall_for_a_step_down():
    text = "\n".join(biasbench.dac_pins(512, 0, 10e-9))
    assert "vd9_src d9_src 0 pwl(0 {vdd} 1.000000000e-08 {vdd} 1.002000000e-08 0)" in text


def test_dac_pins_refuse_a_code_out_of_range():
    with pytest.raises(ValueError):
        biasbench.dac_pins(0, 1024, 10e-9)
