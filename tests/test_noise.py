# ============================================================================
# test_noise.py  ISF, device noise and jitter measurements of the budget
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from flotik import loopmodel, noise
from flotik.measure import MeasurementError
from flotik.rawfile import Plot

CASES = Path(__file__).parent / "cases"
FREQS = np.geomspace(1e3, 1e10, 36)


def constant_isf(level):
    return noise.Isf("outp", np.zeros(1), np.zeros(1), np.zeros(1), np.array([level]), np.zeros(1), 0.0)


def series_isf(cosines, sines):
    return noise.Isf("outp", np.zeros(1), np.zeros(1), np.zeros(1), np.asarray(cosines, dtype=float),
                     np.asarray(sines, dtype=float), 0.0)


def one_device(drain="outp", source="vss"):
    return [noise.Device("Nload_p", drain, "vload", source, "vdd", "pmos_lvt", "l=20n nfin=1")]


def flat_noise(samples, white, flicker_at_1hz=0.0, modulation=None):
    """[sample, device, frequency] densities: white plus flicker / f, scaled by modulation over the phase."""
    shape = np.ones(samples) if modulation is None else np.asarray(modulation, dtype=float)
    flicker = flicker_at_1hz / FREQS[None, None, :] * shape[:, None, None]
    total = white * np.ones((samples, 1, len(FREQS))) + flicker
    return total, flicker


# ----------------------------------------------------------------------------
# Phase noise from the ISF
# ----------------------------------------------------------------------------

def test_white_source_on_a_constant_isf():
    # S_phi = stages Gamma^2 S / (2 pi f)^2, so L(1 MHz) = 10 log10(4 * 1e26 * 1e-24 / (2 * (2 pi 1e6)^2))
    phases = 2 * math.pi * np.arange(16) / 16
    total, flicker = flat_noise(16, 1e-24)
    psd, _ = noise.ring_phase_psd({"outp": constant_isf(1e13)}, phases, one_device(), total, flicker, FREQS)
    index = int(np.argmin(np.abs(FREQS - 1e6)))
    expected = 4 * 1e26 * 1e-24 / (2 * math.pi * FREQS[index]) ** 2
    assert psd[index] == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(psd[index] / 2) == pytest.approx(10 * math.log10(400 / (2 * (2 * math.pi * 1e6) ** 2)),
                                                            abs=1e-6)
    # 1/f^2: 20 dB a decade
    assert psd[0] / psd[5] == pytest.approx((FREQS[5] / FREQS[0]) ** 2, rel=1e-9)
    # a device between two still nodes adds nothing
    none, _ = noise.ring_phase_psd({"outp": constant_isf(1e13)}, phases, one_device("vdd", "vss"), total, flicker,
                                   FREQS)
    assert np.all(none == 0)


def test_flicker_rises_as_one_over_f_cubed_through_the_isf_mean():
    phases = 2 * math.pi * np.arange(16) / 16
    total, flicker = flat_noise(16, 0.0, 1e-16)
    psd, _ = noise.ring_phase_psd({"outp": constant_isf(1e13)}, phases, one_device(), total, flicker, FREQS)
    expected = 4 * 1e26 * 1e-16 / FREQS / (2 * math.pi * FREQS) ** 2
    assert np.allclose(psd, expected, rtol=1e-9)


def test_sinusoidal_isf_takes_only_its_own_coefficient():
    phases = 2 * math.pi * np.arange(16) / 16
    isf = {"outp": series_isf([0, 0, 2e13], [0, 0, 0])}       # Gamma = 2e13 cos 2 theta
    # white: <Gamma^2> = A^2 / 2
    total, flicker = flat_noise(16, 1e-24)
    psd, _ = noise.ring_phase_psd(isf, phases, one_device(), total, flicker, FREQS)
    assert psd[10] == pytest.approx(4 * (2e13) ** 2 / 2 * 1e-24 / (2 * math.pi * FREQS[10]) ** 2, rel=1e-9)
    # steady flicker has no mean to ride on
    total, flicker = flat_noise(16, 0.0, 1e-16)
    psd, _ = noise.ring_phase_psd(isf, phases, one_device(), total, flicker, FREQS)
    assert np.all(psd < 1e-12 * 4 * (2e13) ** 2 * 1e-16 / FREQS / (2 * math.pi * FREQS) ** 2)
    # flicker whose root swings as 1 + cos 2 theta: <Gamma sqrt(S)> = A/2 sqrt(S0), S0 = 1e-16 / f
    swing = (1 + np.cos(2 * phases)) ** 2
    total, flicker = flat_noise(16, 0.0, 1e-16, swing)
    psd, _ = noise.ring_phase_psd(isf, phases, one_device(), total, flicker, FREQS)
    expected = 4 * (2e13 / 2) ** 2 * 1e-16 / FREQS / (2 * math.pi * FREQS) ** 2
    assert np.allclose(psd, expected, rtol=1e-9)
    # a swing at the third harmonic does not meet cos 2 theta
    swing = (1 + 0.5 * np.cos(3 * phases)) ** 2
    total, flicker = flat_noise(16, 0.0, 1e-16, swing)
    psd, _ = noise.ring_phase_psd(isf, phases, one_device(), total, flicker, FREQS)
    assert np.all(psd < 1e-12 * expected)


def test_outn_is_outp_half_a_cycle_on():
    isf = {"outp": series_isf([0, 1e13], [0, 0])}
    phases = np.array([0.0, 1.0])
    assert np.allclose(noise.node_isf(isf, "outn", phases), -1e13 * np.cos(phases), rtol=1e-12)
    assert np.all(noise.node_isf(isf, "vdd", phases) == 0)
    with pytest.raises(MeasurementError):
        noise.node_isf(isf, "tail", phases)


# ----------------------------------------------------------------------------
# Fourier series of the kicks
# ----------------------------------------------------------------------------

def test_fourier_isf_recovers_its_coefficients():
    phases = np.mod(2 * math.pi * 5 * np.arange(16) / 16 + 0.1, 2 * math.pi)
    values = 1e12 + 3e13 * np.cos(phases) - 2e13 * np.sin(phases) + 5e12 * np.cos(3 * phases)
    isf = noise.fourier_isf("outp", phases, values, 5)
    assert isf.dc == pytest.approx(1e12, rel=1e-9)
    assert isf.cosines[1] == pytest.approx(3e13, rel=1e-9)
    assert isf.sines[1] == pytest.approx(-2e13, rel=1e-9)
    assert isf.cosines[3] == pytest.approx(5e12, rel=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(1e24 + (9e26 + 4e26 + 25e24) / 2), rel=1e-9)
    assert isf(np.array([0.3]))[0] == pytest.approx(1e12 + 3e13 * math.cos(0.3) - 2e13 * math.sin(0.3)
                                                    + 5e12 * math.cos(0.9), rel=1e-9)


def test_fourier_isf_refuses_too_few_or_bunched_kicks():
    with pytest.raises(MeasurementError):
        noise.fourier_isf("src", np.linspace(0, 5, 5), np.ones(5), 1)
    with pytest.raises(MeasurementError):
        noise.fourier_isf("outp", np.linspace(0, 5, 8), np.ones(8), 5)
    # eight kicks all in one half of the cycle
    with pytest.raises(MeasurementError):
        noise.fourier_isf("src", np.linspace(0, 3, 8), np.ones(8), 3)
    with pytest.raises(MeasurementError):
        noise.fourier_isf("src", np.linspace(0, 6, 8), np.array([1.0] * 7 + [np.nan]), 3)


def test_isf_run_with_too_few_kicks_fails():
    kicks, _ = noise.kick_plan(200e-12)
    with pytest.raises(MeasurementError):
        noise.ring_cycle(None, kicks[:noise.MIN_KICKS - 1], 200e-12, 0.7)


def test_kick_plan_covers_the_cycle_with_alternating_charge():
    period = 200e-12
    kicks, stop = noise.kick_plan(period)
    assert noise.MIN_KICKS <= len(kicks) <= 50
    assert [sign for _, _, sign in kicks[:4]] == [1, -1, 1, -1]
    assert stop > kicks[-1][1] + period
    for node, count, _ in noise.KICKED:
        times = np.array([when for name, when, _ in kicks if name == node])
        assert len(times) == count
        phases = np.sort(np.mod((times - times[0]) / period, 1.0))
        assert np.allclose(np.diff(phases), 1 / count, atol=1e-9)


# ----------------------------------------------------------------------------
# Crossings and phase steps
# ----------------------------------------------------------------------------

def test_fine_crossings_of_a_sine():
    time_axis = np.arange(0, 2e-9, 4e-12)
    values = np.sin(2 * math.pi * 5e9 * time_axis + 0.3)
    rising = noise.fine_crossings(time_axis, values, "rise")
    expected = (np.arange(1, 11) - 0.3 / (2 * math.pi)) / 5e9
    assert len(rising) == 10
    assert np.allclose(rising, expected, atol=2e-15)
    falling = noise.fine_crossings(time_axis, values, "fall")
    assert falling[0] == pytest.approx((0.5 - 0.3 / (2 * math.pi)) / 5e9, abs=2e-15)
    with pytest.raises(MeasurementError):
        noise.fine_crossings(time_axis, values, "up")


def synthetic_classes(period, steps, kicks, drift=0.0, count=80):
    classes = []
    for label in range(8):
        times = 1e-9 + label * period / 8 + period * np.arange(count)
        times = times + drift * ((times - 1e-9) / 1e-9) ** 2
        for step, kick in zip(steps, kicks):
            times = times + step * (times > kick)
        classes.append(times)
    return classes


def test_phase_steps_of_known_kicks():
    period = 200e-12
    kicks = 1.97e-9 + 1.3 * period * np.arange(30)
    steps = 0.3e-12 * np.sin(np.arange(30))
    classes = synthetic_classes(period, steps, kicks, drift=0.05e-12)
    fit = noise.fit_phase(classes, kicks, period, 1e-9, 1e-9 + 79 * period, reference_class=0)
    assert fit.period == pytest.approx(period, rel=1e-6)
    assert np.allclose(fit.steps, steps, atol=1e-15)
    # a kick's phase-0 crossing lies within a period before it
    assert np.all((kicks - fit.reference > 0) & (kicks - fit.reference <= period))
    # a later crossing is a lag: the sign of the step is kept
    assert fit.steps[1] > 0 and fit.steps[4] < 0


def test_phase_fit_refuses_a_missing_crossing():
    period = 200e-12
    kicks = 1.9e-9 + 1.3 * period * np.arange(10)
    classes = synthetic_classes(period, np.zeros(10), kicks)
    classes[3] = np.delete(classes[3], 20)
    with pytest.raises(MeasurementError):
        noise.fit_phase(classes, kicks, period, 1e-9, 1e-9 + 79 * period)
    with pytest.raises(MeasurementError):
        noise.fit_phase(synthetic_classes(period, np.zeros(10), kicks), kicks[::-1], period, 1e-9, 17e-9)


# ----------------------------------------------------------------------------
# Device and control noise tables
# ----------------------------------------------------------------------------

def test_device_tables_from_a_run():
    text = (CASES / "noise_devices.log").read_text()
    freqs, total, flicker = noise.read_device_tables(text, 2, 2)
    assert freqs[0] == pytest.approx(1e3) and freqs[-1] == pytest.approx(1e10)
    assert total.shape == (2, 2, noise.NOISE_POINTS)
    # flicker falls by a decade a decade and the device is white at the top
    assert flicker[0, 0, 0] / flicker[0, 0, 5] == pytest.approx(10, rel=0.05)
    assert np.all(flicker <= total * (1 + 1e-6))
    # the wider device is the noisier
    assert total[0, 1, -1] > total[0, 0, -1]


def test_device_tables_refuse_a_log_without_its_table():
    text = (CASES / "noise_devices_garbled.log").read_text()
    with pytest.raises(MeasurementError):
        noise.read_device_tables(text, 2, 2)
    good = (CASES / "noise_devices.log").read_text()
    with pytest.raises(MeasurementError):
        noise.read_device_tables(good.replace("bench_end = 1", ""), 2, 2)
    with pytest.raises(MeasurementError):
        noise.read_device_tables(good, 3, 2)
    with pytest.raises(MeasurementError):
        noise.read_device_tables(good, 2, 3)


def test_sense_values_must_be_printed_and_rise():
    assert noise.read_sense("sense_high = 3.4e-01\nsense_low = 3.3e-01\n") == (0.34, 0.33)
    with pytest.raises(MeasurementError):
        noise.read_sense("sense_high = 3.4e-01\n")
    with pytest.raises(MeasurementError):
        noise.read_sense("sense_high = 3.3e-01\nsense_low = 3.4e-01\n")


def control_plot(local=4.0, pump=2.0, shared=1.0, total=None):
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xring.xstage1.nref_diode", "onoise_n.xring.xstage1.nref_diode_1overf",
             "onoise_n.xcp.nsrc", "onoise_n.xcp.nsrc_id",
             "onoise_r.xlpf.rfilter", "onoise_r.xlpf.rfilter_thermal"]
    total = math.sqrt(local + pump + shared) if total is None else total
    rows = [[1e3, 1e4], [total] * 2, [math.sqrt(local)] * 2, [0.0] * 2, [math.sqrt(pump)] * 2, [0.0] * 2,
            [math.sqrt(shared)] * 2, [0.0] * 2]
    return Plot("control", "Noise Spectral Density Curves", ("real",), names, ["x"] * len(names), np.array(rows))


def test_control_contributions_by_group():
    freqs, shared, pump, local = noise.split_contributions(control_plot())
    assert np.allclose(freqs, [1e3, 1e4])
    assert np.allclose(local, 4.0) and np.allclose(pump, 2.0) and np.allclose(shared, 1.0)
    with pytest.raises(MeasurementError):
        noise.split_contributions(control_plot(total=1.0))


# ----------------------------------------------------------------------------
# Integration and the budget's loop terms
# ----------------------------------------------------------------------------

def test_flat_phase_noise_to_rms_jitter():
    # S_phi = 2e-10 rad^2/Hz over 99.9 MHz: 0.141351 rad, 4.4993 ps at 5 GHz
    freqs = np.geomspace(10e3, 1e9, 50)
    found = noise.rms_jitter(freqs, np.full(50, -100.0), 5e9)
    assert found == pytest.approx(math.sqrt(2e-10 * 99.9e6) / (2 * math.pi * 5e9), rel=1e-6)
    assert found == pytest.approx(4.4993e-12, rel=1e-4)
    with pytest.raises(MeasurementError):
        noise.rms_jitter(freqs[10:], np.full(40, -100.0), 5e9)


def quiet_point(**levels):
    grid = np.geomspace(1e3, 1e10, 36)
    point = noise.OperatingPoint(20, 11, 3, 585, 300e-6)
    zero = np.full(36, 1e-300)
    return noise.PointNoise(point, 5e9, grid, levels.get("ring", zero), levels.get("tail", zero),
                            levels.get("control", zero), levels.get("divider", 0.0), levels.get("buffer", 0.0))


def test_budget_quantisation_against_its_closed_form():
    budget = noise.Budget("tt", {20: quiet_point()})
    loop = loopmodel.Loop(krel=300e-6, kp=10)
    sigma = 3e-12
    freqs = np.geomspace(1e5, 1e8, 3000)
    expected = 2 * (1 - 2 / math.pi) * 4e-9 * np.abs(loopmodel.jitter_transfer(loop, sigma, freqs)) ** 2 \
        * (sigma / math.sqrt(2 / math.pi)) ** 2
    found = budget.timing_psd(loop, sigma, freqs)["quantisation"]
    assert np.allclose(found, expected, rtol=1e-9)
    # a symmetric step of a T gives of the order of a T / sqrt of the cycles in the bandwidth
    assert 0.3e-12 < budget.jitter_by_source(loop, sigma)["quantisation"] < 2e-12


def test_budget_modulator_is_the_dac_step_for_one_cycle():
    # white phase of variance (K_rel T)^2 / 12 a cycle, before the loop's shaping
    budget = noise.Budget("tt", {20: quiet_point()})
    loop = loopmodel.Loop(krel=300e-6, kp=10)
    freqs = np.array([100e6, 120e6])
    shaping = np.abs(loopmodel.ring_transfer(loop, 3e-12, freqs)) ** 2
    found = budget.timing_psd(loop, 3e-12, freqs)["modulator"]
    assert np.allclose(found, 2 * 4e-9 * (300e-6 * 4e-9) ** 2 / 12 * shaping, rtol=1e-9)


def test_budget_ring_is_high_passed_and_scales_to_other_n():
    level = 1e-10 * (1e6 / np.geomspace(1e3, 1e10, 36)) ** 2
    budget = noise.Budget("tt", {20: quiet_point(ring=level)})
    loop = loopmodel.Loop(krel=300e-6, kp=10)
    freqs = np.array([1e4, 5e8])
    psd = budget.output_psd(loop, 3e-12, freqs)["ring"]
    # far outside the loop the ring's own L(f) = S_phi / 2
    assert psd[1] == pytest.approx(10 * math.log10(1e-10 * (1e6 / 5e8) ** 2 / 2), abs=0.05)
    assert psd[0] < 10 * math.log10(1e-10 * 1e4 / 2) - 20
    # N = 10 from the N = 20 point: the same timing, L(f) 6 dB lower
    half = loopmodel.Loop(krel=300e-6, kp=10, n_ratio=10)
    assert budget.output_psd(half, 3e-12, freqs)["ring"][1] == pytest.approx(psd[1] - 20 * math.log10(2), abs=0.05)
    with pytest.raises(MeasurementError):
        noise.Budget("tt", {}).rj_seconds(loop, 3e-12)


def test_detector_sigma_grows_with_the_ring():
    loop = loopmodel.Loop(krel=300e-6, kp=10)
    quiet = noise.Budget("tt", {20: quiet_point()})
    level = 1e-7 * (1e6 / np.geomspace(1e3, 1e10, 36)) ** 2
    loud = noise.Budget("tt", {20: quiet_point(ring=level)})
    assert loud.detector_sigma(loop, 3e-12) > 2 * quiet.detector_sigma(loop, 3e-12)
    found = loopmodel.fixed_point(loop, quiet)
    assert found.sigma_t == pytest.approx(quiet.detector_sigma(loop, found.sigma_t), rel=2e-3)


def test_edge_jitter_of_one_stage():
    # sqrt(kT/C) = 1.439 mV at 25 C and 2 fF; over 0.7 V in 15 ps, 30.8 fs
    assert noise.edge_jitter(1, 25.0, 0.7) == pytest.approx(math.sqrt(1.380649e-23 * 298.15 / 2e-15) / (0.7 / 15e-12),
                                                            rel=1e-9)
    assert noise.edge_jitter(4, 25.0, 0.7) == pytest.approx(2 * noise.edge_jitter(1, 25.0, 0.7), rel=1e-12)


# ----------------------------------------------------------------------------
# Runs and netlists
# ----------------------------------------------------------------------------

def test_noise_run_needs_its_end_and_no_error(monkeypatch, tmp_path):
    from flotik import ngspice
    replies = iter([("noise done\n", 0, 0.1), ("Error: no such vector\nbench_end = 1\n", 0, 0.1),
                    ("noise done\nbench_end = 1\n", 0, 0.1)])
    monkeypatch.setattr(ngspice, "_batch", lambda text, folder, name: next(replies))
    with pytest.raises(ngspice.SimulationError):
        noise.noise_run("* deck\n.end\n", tmp_path, "first")
    with pytest.raises(ngspice.SimulationError):
        noise.noise_run("* deck\n.end\n", tmp_path, "second")
    assert noise.noise_run("* deck\n.end\n", tmp_path, "third")[1] == pytest.approx(0.1)


def test_cell_devices_of_the_ring_cell():
    text = (Path(__file__).parent.parent / "spice" / "ring_cell.sp").read_text()
    devices, parameters = noise.cell_devices(text)
    assert [device.name for device in devices] == list(noise.CYCLE_DEVICES)
    load = devices[noise.CYCLE_DEVICES.index("Nload_p")]
    assert (load.drain, load.gate, load.source, load.bulk, load.model) == ("outp", "vload", "vdd", "vdd", "pmos_lvt")
    switch = devices[noise.CYCLE_DEVICES.index("Nsw_tail")]
    assert (switch.drain, switch.source) == ("src", "tail")
    assert any(line.startswith(".param ja=") for line in parameters)
    with pytest.raises(MeasurementError):
        noise.cell_devices(text.replace("Ncross_n", "Nother_n"))
    with pytest.raises(MeasurementError):
        noise.cell_devices("* no cell\n")


def test_control_deck_keeps_its_sensitivity_codes_inside_the_dac():
    from types import SimpleNamespace
    corner = SimpleNamespace(header="h.spice", netlist="c.spice", vdd=0.7)
    deck = noise.control_deck(corner, noise.OperatingPoint(20, 11, 3, 585, 300e-6), 10)
    # 617 and 553 on the pins for the two sensitivity points, 585 for the noise run
    assert "alter vd9 dc=0.7" in deck and deck.count(" op\n") == 0 and deck.count("\nop\n") == 2
    assert ".options reltol=1e-6" in deck and "klu" not in deck
    with pytest.raises(MeasurementError):
        noise.control_deck(corner, noise.OperatingPoint(20, 11, 3, 1000, 300e-6), 10)
