# =============================================================================
# test_dacbench.py
# Known-answer cases for the DAC and pump bench measurements
# =============================================================================


import numpy as np
import pytest

from flotik import cpbench, dacbench
from flotik.measure import MeasurementError

LSB = 230e-6


# -----------------------------------------------------------------------------
# Mismatch draw
# -----------------------------------------------------------------------------

def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand=" in line]


def test_sigma_scales_with_fins_and_length():
    small = "".join(f"Na{index} d g s b nmos_lvt l=20n nfin=1 ; one fin\n" for index in range(2000))
    large = "".join(f"Nb{index} d g s b pmos_lvt l=1600n nfin=4 asej={{4*ja}}\n" for index in range(2000))
    text = dacbench.with_mismatch(".subckt x d g s b\n" + small + large + ".ends x\n", 3, 0.030)
    values = np.array(offsets(text))
    assert np.std(values[:2000]) == pytest.approx(0.030, rel=0.06)
    assert np.std(values[2000:]) == pytest.approx(0.030 / np.sqrt(320), rel=0.06)


def test_same_seed_same_draw_and_other_lines_kept():
    netlist = ".subckt x a b\n* Nnot a device\nN1 a b b b nmos_lvt l=40n nfin=2 ; comment kept\nR1 a b 1k\n.ends x\n"
    first = dacbench.with_mismatch(netlist, 5, 0.03)
    assert first == dacbench.with_mismatch(netlist, 5, 0.03)
    assert first != dacbench.with_mismatch(netlist, 6, 0.03)
    lines = first.splitlines()
    assert lines[1] == "* Nnot a device" and lines[3] == "R1 a b 1k"
    assert lines[2].startswith("N1 a b b b nmos_lvt l=40n nfin=2 delvtrand=") and lines[2].endswith("; comment kept")


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        dacbench.with_mismatch("N1 a b b b nmos_lvt l=40n\n", 1, 0.03)
    with pytest.raises(ValueError):
        dacbench.with_mismatch("N1 a b b b nmos_lvt nfin=2\n", 1, 0.03)


# -----------------------------------------------------------------------------
# Carries
# -----------------------------------------------------------------------------

def ramp(errors):
    """vctl at the bench's codes for a DAC of LSB volts, each carry stepping by 1 + its error."""
    codes = dacbench.dnl_codes()
    vctl = {code: code * LSB for code in codes}
    for carry, error in errors.items():
        for code in codes:
            if code >= carry:
                vctl[code] += error * LSB
    # keep the end points, so the end-point LSB stays exact
    shift = sum(errors.values()) * LSB
    for code in codes:
        vctl[code] -= shift * code / dacbench.TOP_CODE
    return vctl


def test_carry_steps_known_answer():
    steps, lsb = dacbench.carry_dnl(ramp({512: 0.3, 128: -0.6}))
    assert lsb == pytest.approx(LSB, rel=1e-3)
    assert steps[512] == pytest.approx(0.3, abs=2e-3)
    assert steps[128] == pytest.approx(-0.6, abs=2e-3)
    assert steps[640] == pytest.approx(0.0, abs=2e-3)
    assert dacbench.worst(steps) == (128, pytest.approx(-0.6, abs=2e-3))


def test_worst_either_order():
    assert dacbench.worst({1: 0.2, 2: -0.7}) == (2, -0.7)
    assert dacbench.worst({2: -0.7, 1: 0.2}) == (2, -0.7)
    assert dacbench.worst({1: 0.7, 2: -0.2}) == (1, 0.7)
    with pytest.raises(MeasurementError):
        dacbench.worst({})


def test_missing_or_falling_codes_fail():
    vctl = ramp({})
    del vctl[511]
    with pytest.raises(MeasurementError):
        dacbench.carry_dnl(vctl)
    falling = {code: -value for code, value in ramp({}).items()}
    with pytest.raises(MeasurementError):
        dacbench.carry_dnl(falling)


# -----------------------------------------------------------------------------
# Starts of the operating points
# -----------------------------------------------------------------------------

def test_subset_keeps_each_label_at_its_index():
    labels = ["c0", "c511", "c512", "c1023"]
    assert dacbench.point_lines(labels) == {"c0": ["vindex index 0 0"], "c511": ["vindex index 0 1"],
                                            "c512": ["vindex index 0 2"], "c1023": ["vindex index 0 3"]}
    assert dacbench.point_lines(labels, labels[2:]) == {"c512": ["vindex index 0 2"], "c1023": ["vindex index 0 3"]}
    assert dacbench.point_lines(labels, ["c1023", "c0"]) == {"c0": ["vindex index 0 0"],
                                                             "c1023": ["vindex index 0 3"]}


def test_point_run_at_another_index_fails():
    labels = ["c0", "c511", "c512"]
    dacbench.check_indices({"c0": {"index": 0.0}, "c512": {"index": 2.0}}, labels)
    with pytest.raises(MeasurementError):
        dacbench.check_indices({"c511": {"index": 0.0}}, labels)
    with pytest.raises(MeasurementError):
        dacbench.check_indices({"c512": {"index": 1.0}, "c0": {"index": 0.0}}, labels)


def test_later_start_overrides_earlier():
    nominal = {"c0": {"vctl": 0.0, "vbc": 0.20, "xvtoi.x": 0.6}, "c1": {"vctl": 0.1}}
    own = {"c0": {"vctl": 0.002, "vbp": 0.37}}
    starts = dacbench.merged_starts(nominal, own)
    assert starts["c0"] == {"vctl": 0.002, "vbc": 0.20, "xvtoi.x": 0.6, "vbp": 0.37}
    assert starts["c1"] == {"vctl": 0.1}
    assert dacbench.merged_starts(own, nominal)["c0"]["vctl"] == 0.0
    assert nominal["c0"]["vctl"] == 0.0


def test_starts_cut_to_the_circuit_nodes():
    starts = {"c0": {"vctl": 0.0, "vbc": 0.2}, "c1": {"vctl": 0.1, "vbc": 0.3}}
    cut = dacbench.cut_starts(starts, {"c0": {"vctl"}, "c1": {"vctl", "vbc"}})
    assert cut == {"c0": {"vctl": 0.0}, "c1": {"vctl": 0.1, "vbc": 0.3}}
    assert dacbench.cut_starts(starts, {}) == {"c0": {}, "c1": {}}


def test_seed_starts_learn_the_unloaded_nodes_from_the_first_seed():
    nominal = {"c0": {"vctl": 0.0, "vbc": 0.2}, "c1": {"vctl": 0.1, "vbc": 0.3}}
    starts = dacbench.SeedStarts(nominal)
    assert starts.unloaded() == nominal
    starts.record(1, {"c0": {"vctl": 0.001}, "c1": {"vctl": 0.102}})
    assert starts.unloaded() == {"c0": {"vctl": 0.0}, "c1": {"vctl": 0.1}}
    starts.record(2, {"c0": {"vctl": 0.003}, "c1": {"vctl": 0.098}})
    assert starts.loaded(2) == {"c0": {"vctl": 0.003, "vbc": 0.2}, "c1": {"vctl": 0.098, "vbc": 0.3}}
    assert starts.loaded(1)["c1"]["vctl"] == 0.102
    with pytest.raises(KeyError):
        starts.loaded(3)


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def step_signals(ring_after, vbn_after):
    time = np.linspace(0, dacbench.STEP_STOP, 1001)
    after = time > dacbench.STEP_AT
    return time, {
        "v(vctl)": np.where(after, 0.23, 0.0) + 1e-9,
        "v(vbn)": np.where(after, vbn_after, 0.25),
        "v(vbp)": np.full(time.size, 0.38),
        "v(vbc)": np.full(time.size, 0.2),
        "i(vmeter)": -np.where(after, ring_after, 10e-6),
    }


def test_step_figures_known_answer():
    before = {"vctl": 1e-9, "vbn": 0.25, "vbp": 0.38, "ring": 10e-6}
    after = {"vctl": 0.23 + 1e-9, "vbn": 0.25, "vbp": 0.38, "ring": 20e-6}
    time, signals = step_signals(20e-6 * (1 - 400e-6), 0.25 - 30e-6)
    figures = dacbench.step_figures(time, signals, before, after)
    assert figures["current_ppm"] == pytest.approx(-400, abs=1)
    assert figures["ring_ppm"] == pytest.approx(-400 * dacbench.FREQ_PER_CURRENT, abs=1)
    assert figures["vbn_uv"] == pytest.approx(-30, abs=0.1)
    assert figures["vctl_ppm"] == pytest.approx(0, abs=1)


def test_step_from_another_state_fails():
    before = {"vctl": 1e-9, "vbn": 0.25, "vbp": 0.38, "ring": 12e-6}
    after = {"vctl": 0.23, "vbn": 0.25, "vbp": 0.38, "ring": 20e-6}
    time, signals = step_signals(20e-6, 0.25)
    with pytest.raises(MeasurementError):
        dacbench.step_figures(time, signals, before, after)


def test_reference_copy_takes_the_cell_sizes():
    cell = (".subckt ring_cell a b\n.param ja=1 jp=2 ; junctions\n"
            "Nref_fix sum vbn common vss nmos_lvt l=160n nfin=10 ; fixed\n"
            "Nref_ctl sum vbc common vss nmos_lvt l=80n nfin=8\n"
            "Nref_g0 ctl0 vbc common vss nmos_lvt l=80n nfin=2\n"
            "Nref_g1 ctl1 vbc common vss nmos_lvt l=80n nfin=3\n"
            "Nfold_diode sum sum vdd vdd pmos_lvt l=80n nfin=64\n.ends ring_cell\n")
    lines = dacbench.reference_copy(cell)
    assert "Nfix  sum vbn vss vss nmos_lvt l=160n nfin=10" in lines
    assert "Ndiode sum sum vmeter vmeter pmos_lvt l=80n nfin=64" in lines
    assert ".param ja=1 jp=2 " in lines
    with pytest.raises(ValueError):
        dacbench.reference_copy(cell.replace("Nref_g1", "Nother"))


def test_step_pins_skewed_most_significant_last():
    lines = dacbench.dac_pins_step(0.7, 511, 512, 2e-9)
    d0 = next(line for line in lines if line.startswith("vd0_src"))
    d9 = next(line for line in lines if line.startswith("vd9_src"))
    assert "2.000000e-09 0.7" in d0 and "2.020000e-09 0" in d0
    assert "2.009000e-09 0" in d9 and "2.029000e-09 0.7" in d9


# -----------------------------------------------------------------------------
# Pump ratio
# -----------------------------------------------------------------------------

def pump_points(errors):
    """vctl at every pump point, with I_P off its kp/8 units by errors[(code, kp)] (fractions)."""
    labels, settings = cpbench.point_settings()
    vctl = {}
    for label, point in zip(labels, settings):
        code = int(label[1:].split("_")[0])
        kp = int(label.split("_k")[1].split("_")[0])
        steered = point["up"] * kp / 8 * LSB * (1 + errors.get((code, kp), 0.0))
        vctl[label] = code * LSB + 1e-3 + steered
    return vctl


def test_ratio_known_answer():
    errors, step = cpbench.ratio_errors(pump_points({(0, 6): 0.03, (1023, 14): -0.05}))
    assert step == pytest.approx(LSB, rel=1e-9)
    assert errors[0, 6] == pytest.approx(3.0, abs=1e-6)
    assert errors[1023, 14] == pytest.approx(-5.0, abs=1e-6)
    assert errors[0, 10] == pytest.approx(0.0, abs=1e-6)
    assert dacbench.worst(errors) == ((1023, 14), pytest.approx(-5.0, abs=1e-6))


def test_ratio_missing_point_fails():
    vctl = pump_points({})
    del vctl[cpbench.label(1023, 14, 1)]
    with pytest.raises(MeasurementError):
        cpbench.ratio_errors(vctl)
    vctl = pump_points({})
    del vctl[cpbench.label(768, cpbench.REFERENCE_KP, 0)]
    with pytest.raises(MeasurementError):
        cpbench.ratio_errors(vctl)


def test_clean_step_carries_no_extra_charge():
    rc, lsb = 0.48e-9, 230e-6
    time = np.linspace(0, dacbench.STEP_STOP, 20001)
    rise = np.clip(time - dacbench.STEP_AT, 0, None)
    clean = 0.1 + lsb * (1 - np.exp(-rise / rc))
    assert dacbench.extra_charge(time, clean, 0.1, 0.1 + lsb, lsb, rc) == pytest.approx(0, abs=0.01)
    # two codes held for 2 ns extra is one code for one 4 ns period
    bump = clean + np.where((rise > 0) & (rise < 2e-9), 2 * lsb, 0.0)
    assert dacbench.extra_charge(time, bump, 0.1, 0.1 + lsb, lsb, rc) == pytest.approx(1.0, abs=0.01)
    dip = clean - np.where((rise > 0) & (rise < 2e-9), 2 * lsb, 0.0)
    assert dacbench.extra_charge(time, dip, 0.1, 0.1 + lsb, lsb, rc) == pytest.approx(-1.0, abs=0.01)


def test_filter_rc_read_from_the_cell():
    class Corner:
        rscale, cscale = 0.85, 1.10
    netlist = ".subckt lpf vss vctl dump\nRfilter vctl vss {1.2k*rscale}\nCfilter vctl vss {400f*cscale}\n.ends lpf\n"
    assert dacbench.filter_rc(netlist, Corner()) == pytest.approx(1.2e3 * 0.85 * 400e-15 * 1.10)
    with pytest.raises(ValueError):
        dacbench.filter_rc(netlist.replace("Cfilter", "Cother"), Corner())


def test_worst_confirmed_by_reruns():
    first = {1: ("a", 0.9), 2: ("b", -0.6), 3: ("c", 0.4)}
    loaded = {1: ("a", 0.2), 2: ("b", -0.605), 3: ("c", 0.4)}
    asked = []

    def rerun(seed):
        asked.append(seed)
        return (*loaded[seed], 1.0)

    seed, (where, value), count, cpu = dacbench.confirm_worst(first, rerun, 0.01)
    assert (seed, where, value, count, cpu) == (2, "b", -0.605, 2, 2.0) and asked == [1, 2]
    agreeing = {1: ("a", 0.9), 2: ("b", -0.6)}
    assert dacbench.confirm_worst(agreeing, lambda seed: (*agreeing[seed], 0.0), 0.01)[0] == 1
    with pytest.raises(MeasurementError):
        dacbench.confirm_worst({1: ("a", 0.9)}, lambda seed: ("a", 0.1, 0.0), 0.01)
