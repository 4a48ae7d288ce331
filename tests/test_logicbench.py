# ============================================================================
# test_logicbench.py
# Parsing and measurements of the logic bench
# ============================================================================

import numpy as np
import pytest

from flotik import logicbench as bench
from flotik import measure, plan

CASES = bench.CASE_FOLDER


# ----------------------------------------------------------------------------
# Ring cases
# ----------------------------------------------------------------------------

def test_ring_cases_load():
    for name in bench.RINGS:
        ring = bench.load_ring(CASES / f"logic_{name}.toml")
        assert ring.name == name
        assert len(ring.band_ghz) == 4 and all(len(row) == 16 for row in ring.band_ghz)


def test_ring_case_ranges():
    rings = {name: bench.load_ring(CASES / f"logic_{name}.toml") for name in bench.RINGS}
    top = {name: max(ring.frequency(gain, 15, 1023) for gain in range(4)) for name, ring in rings.items()}
    assert 5.0e9 < top["slow"] < 5.3e9
    assert top["short"] < 5.0e9
    bottom = min(rings["fast"].frequency(gain, 0, 0) for gain in range(4))
    assert bottom < 2.5e9 < rings["fast"].frequency(0, 0, 0) / 0.98


def test_ring_frequency_law():
    ring = bench.load_ring(CASES / "logic_typical.toml")
    assert ring.frequency(1, 15, 0) == pytest.approx(4.8e9, rel=1e-4)
    assert ring.frequency(1, 15, 1000) == pytest.approx(4.8e9 * 1.3, rel=1e-4)
    assert ring.start_delay == pytest.approx(0.3e-9)
    assert ring.offset == pytest.approx(20e-12)


def _write(tmp_path, text):
    path = tmp_path / "logic_bad.toml"
    path.write_text(text)
    return path


def test_ring_case_garbled(tmp_path):
    good = (CASES / "logic_typical.toml").read_text()
    with pytest.raises(ValueError):
        bench.load_ring(_write(tmp_path, good.replace("krel_ppm", "gain_ppm")))
    with pytest.raises(ValueError):
        bench.load_ring(_write(tmp_path, good.replace("[230, 300, 370, 440]", "[230, 300, 370]")))
    with pytest.raises(ValueError):
        bench.load_ring(_write(tmp_path, good.replace("start_delay_ns = 0.3", "start_delay_ns = -0.3")))
    with pytest.raises(Exception):
        bench.load_ring(_write(tmp_path, good[:200]))


# ----------------------------------------------------------------------------
# Program words
# ----------------------------------------------------------------------------

def test_program_words():
    assert bench.encode("write", 0x04, data=20) == 0x2040000000000014
    assert bench.encode("until", bench.STATUS_BITS["locked"], 5500, 1) == 0x41E0157C00000001
    program = bench.Program()
    program.wait(10)
    program.write(bench.CTRL, bench.START)
    lines = program.text().split()
    assert lines == ["1000000a00000000", "2000000000000001", "0000000000000000"]
    assert program.cycles == 14


def test_program_words_out_of_range():
    with pytest.raises(ValueError):
        bench.encode("wait", count=1 << 20)
    with pytest.raises(ValueError):
        bench.encode("write", 256)
    with pytest.raises(ValueError):
        bench.encode("jump")


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

def test_trace_sample():
    trace = bench.read_trace(CASES / "logic_trace.log")
    assert list(trace.cycle) == [8, 9, 10, 11]
    assert list(trace.field("dac")) == [0, 517, 518, 517]
    assert list(trace.field("band")) == [0, 9, 9, 9]
    assert list(trace.field("kp")) == [0, 11, 11, 11]
    assert list(trace.field("m")) == [10, 10, 10, 10]
    assert list(trace.field("locked")) == [0, 0, 1, 1]
    assert list(trace.field("stage")) == [0, 0, 0, 2]
    assert list(trace.up) == [1, 0, 1, 0]
    assert trace.first("locked", 1) == 10
    assert trace.first("locked", 1, 0, 10) is None
    assert trace.at("dac", 12) == 517
    assert trace.writes == [(7, 0x04, 20, 0), (10, 0x00, 1, 0)]
    assert trace.reads == [(12, 0x24, 0xB302, 0)]
    assert trace.marks == {3: 11}
    assert trace.timeouts == [(13, 4)]
    assert trace.end == 14


def test_trace_garbled(tmp_path):
    text = (CASES / "logic_trace.log").read_text()
    path = tmp_path / "bad.log"
    path.write_text(text.replace("@ s 9 0102d16cf 0 0", "@ s 9 0102d16cf"))
    with pytest.raises(ValueError):
        bench.read_trace(path)
    path.write_text(text.replace("@ s 9 0102d16cf 0 0", "@ s1 : condition met: stop when v(done) > 0.35"))
    with pytest.raises(ValueError):
        bench.read_trace(path)
    path.write_text(text.replace("@ s 10 ", "@ s 11 "))
    with pytest.raises(ValueError):
        bench.read_trace(path)
    path.write_text(text.replace("@ m 11 3", "@ q 11 3"))
    with pytest.raises(ValueError):
        bench.read_trace(path)
    path.write_text("Circuit: no trace\n")
    with pytest.raises(ValueError):
        bench.read_trace(path)
    with pytest.raises(ValueError):
        bench.read_trace(tmp_path / "missing.log")


def test_status_fields():
    fields = bench.status_fields(0x8000B30A)
    assert fields["cal_fail"] == 1 and fields["locked"] == 0 and fields["mean_valid"] == 1
    assert fields["cause"] == 3 and fields["state"] == 11 and fields["loss_seen"] == 1


# ----------------------------------------------------------------------------
# Library ports
# ----------------------------------------------------------------------------

def test_output_nodes(tmp_path):
    library = tmp_path / "logic.so"
    (tmp_path / "logic_obj_dir").mkdir()
    header = tmp_path / "logic_obj_dir" / "outputs.h"
    header.write_text((CASES / "logic_outputs.h").read_text())
    nodes = bench.output_nodes(library)
    assert nodes[:5] == ["done", "stage3", "stage2", "stage1", "stage0"]
    assert nodes[5:8] == ["d9", "d8", "d7"]
    assert nodes[-3:] == ["rstb", "run", "en"]
    header.write_text("VL_DATA(,codes,28,0)\nVL_DATA(8,bench,4,0)\n")
    assert bench.output_nodes(library)[:3] == ["d9", "d8", "d7"]
    header.write_text("VL_DATA(,codes,27,0)\nVL_DATA(8,bench,4,0)\n")
    with pytest.raises(ValueError):
        bench.output_nodes(library)
    header.write_text("VL_DATA(8,bench,4,0)\n")
    with pytest.raises(ValueError):
        bench.output_nodes(library)
    header.unlink()
    with pytest.raises(FileNotFoundError):
        bench.output_nodes(library)


# ----------------------------------------------------------------------------
# Stored sets
# ----------------------------------------------------------------------------

def test_stored_set_hits_the_target():
    ring = bench.load_ring(CASES / "logic_typical.toml")
    value = bench.stored_set(ring, 20)
    assert value >> 31 == 1
    band, gain, kp, word = (value >> 24) & 15, (value >> 22) & 3, (value >> 16) & 63, value & 0xFFFF
    assert (band, gain) == (15, 1)
    # calibration counts K_rel against the frequency at code 512
    assert kp == plan.kp_code(300e-6 / (1 + 512 * 300e-6)) == 11
    # 260 ppm counted: 3 x 260 < 960 <= 4 x 260
    assert bench.set_relock_kp(value) == 2
    assert ring.frequency(gain, band, word / 64) == pytest.approx(5.0e9, abs=5.0e9 * 5e-6)
    assert ring.frequency(gain, band, bench.SEARCH_CODE) <= 5.0e9


def test_measured_krel():
    ring = bench.load_ring(CASES / "logic_typical.toml")
    low, high = ring.frequency(1, 7, 256), ring.frequency(1, 7, 768)
    assert bench.measured_krel(ring, 1) == pytest.approx((high - low) / 512 / ((high + low) / 2), rel=1e-9)


def test_stored_set_gain_moves_into_range():
    slow = bench.load_ring(CASES / "logic_slow.toml")
    fast = bench.load_ring(CASES / "logic_fast.toml")
    assert (bench.stored_set(slow, 20) >> 22) & 3 == 2
    assert (bench.stored_set(fast, 10) >> 22) & 3 == 1
    with pytest.raises(ValueError):
        bench.stored_set(bench.load_ring(CASES / "logic_short.toml"), 20)


# ----------------------------------------------------------------------------
# Edge measurements
# ----------------------------------------------------------------------------

def _result(delays, cycles=400, stopped=(100, 104)):
    """A locked record whose divider edge of cycle k lands delays(k) after the reference edge.

    run is low over the stopped cycles, as in a wake.
    """
    cycle = np.arange(1, cycles + 1)
    edges = np.array([bench.edge_time(k) + delays(k) for k in cycle])
    running = ~((cycle >= stopped[0]) & (cycle < stopped[1]))
    status = running.astype(np.int64) << bench.FIELDS["run"][0]
    trace = bench.Trace(cycle, status, np.zeros(cycles), np.zeros(cycles))
    trace.end = cycles
    return bench.Result("sample", trace, edges, edges[-1], 0.0)


def test_edge_cycle_inverts_edge_time():
    for cycle in (1, 2, 77, 5000):
        assert bench.edge_cycle(bench.edge_time(cycle)) == cycle
        assert bench.edge_cycle(bench.edge_time(cycle) + 0.4 * plan.T_REF) == cycle
        assert bench.edge_cycle(bench.edge_time(cycle) - 0.4 * plan.T_REF) == cycle


def test_timing_error_sign_and_size():
    late = _result(lambda k: 20e-12)
    assert late.timing_error(100, 200) == pytest.approx(np.full(100, 20e-12), abs=1e-16)
    early = _result(lambda k: -7e-12)
    assert early.timing_error(100, 200) == pytest.approx(np.full(100, -7e-12), abs=1e-16)


def test_frequency_error_sign_and_size():
    # a divider 200 ppm fast gains 0.8 ps a cycle on the reference
    fast = _result(lambda k: -k * 200e-6 * plan.T_REF)
    ends, errors = fast.frequency_error(100, 200)
    assert errors == pytest.approx(np.full(errors.size, 200.0), rel=1e-3)
    assert ends[0] == 100 and ends[-1] == 199
    slow = _result(lambda k: k * 50e-6 * plan.T_REF)
    assert slow.frequency_error(100, 200)[1] == pytest.approx(np.full(100, -50.0), rel=1e-3)


def test_relock_time():
    # 400 ppm slow for 60 cycles after the wake at cycle 100, exact afterwards.
    # A window of 15 divider periods exceeds 100 ppm while it holds 4 slow
    # periods, so the last such window ends at cycle 156 + 16.
    def delays(k):
        return 400e-6 * plan.T_REF * (min(max(k - 100, 0), 60))
    result = _result(delays)
    checks = bench.Bench("unused")
    seconds = checks.relock_time(result, "sample", 100, 390)
    assert seconds == pytest.approx((156 + bench.FREQUENCY_CYCLES + 1 - 100) * plan.T_REF, abs=1.5 * plan.T_REF)
    assert not checks.failures


def test_relock_time_without_restart():
    result = _result(lambda k: 0.0, stopped=(100, 401))
    checks = bench.Bench("unused")
    assert checks.relock_time(result, "sample", 90, 390) is None
    assert len(checks.failures) == 1


def test_relock_time_not_settled():
    result = _result(lambda k: 400e-6 * plan.T_REF * max(k - 100, 0))
    checks = bench.Bench("unused")
    assert checks.relock_time(result, "sample", 100, 390) is None
    assert len(checks.failures) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_settled_takes_the_worst_sign(order):
    # a 1 ps step up and a 2 ps step down, in both orders
    def delays(k):
        first, second = (1e-12, -2e-12) if order == 1 else (-2e-12, 1e-12)
        return 20e-12 + (first if 250 <= k < 300 else 0) + (second if 320 <= k < 370 else 0)
    result = _result(delays)
    checks = bench.Bench("unused")
    spread, worst = checks.settled(result, "sample", 200, 390)
    assert spread == pytest.approx(3.0, abs=1e-3)
    # a window spans the 15 divider periods between its reference edges
    assert worst == pytest.approx(2e-12 / (15 * plan.T_REF) * 1e6, rel=1e-3)
    assert not checks.failures


def test_settled_flags_a_wide_window():
    result = _result(lambda k: 20e-12 + (12e-12 if k % 50 == 0 else 0))
    checks = bench.Bench("unused")
    checks.settled(result, "sample", 200, 390)
    assert len(checks.failures) == 2


def test_measurement_without_edges_fails():
    result = _result(lambda k: 0.0, cycles=50)
    with pytest.raises(measure.MeasurementError):
        result.timing_error(200, 300)


# ----------------------------------------------------------------------------
# Divider edges from the ring state
# ----------------------------------------------------------------------------

def _ring_record(frequency, step, stop=40e-9):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * time + 0.3
    ring_i = np.cos(phase / bench.HARMONIC)
    ring_q = np.sin(phase / bench.HARMONIC)
    div = 0.5 * (1 + np.tanh(np.sin(phase) / 0.01))
    exact = (np.arange(1, 12) * 2 * np.pi - 0.3) / (2 * np.pi * frequency)
    return time, div, ring_i, ring_q, exact[exact < stop - step]


@pytest.mark.parametrize("frequency", [250e6 * (1 + 500e-6), 250e6 * (1 - 3e-3)])
def test_divider_edges_on_a_coarse_grid(frequency):
    time, div, ring_i, ring_q, exact = _ring_record(frequency, 200e-12)
    coarse = measure.crossings(time, div, 0.5, "rise")
    assert np.max(np.abs(coarse - exact)) > 20e-12
    edges = bench.divider_edges(time, div, ring_i, ring_q)
    assert edges == pytest.approx(exact, abs=1e-15)


def test_divider_edges_without_phase():
    time, div, ring_i, ring_q, exact = _ring_record(250e6, 200e-12)
    with pytest.raises(measure.MeasurementError):
        bench.divider_edges(time, div, np.ones_like(ring_i), np.zeros_like(ring_q))


# ----------------------------------------------------------------------------
# Freeze after a restart
# ----------------------------------------------------------------------------

def _freeze_trace(end, changes, cycles=5000, stopped=(100, 110), kp_restart=2):
    """Ring stopped over the stopped cycles, k_P at kp_restart from the restart to end, then 11.

    The traced decision flips at each cycle in changes.
    """
    cycle = np.arange(1, cycles + 1)
    running = ~((cycle >= stopped[0]) & (cycle < stopped[1]))
    kp = np.where((cycle >= stopped[1]) & (cycle < end), kp_restart, 11)
    status = (running.astype(np.int64) << bench.FIELDS["run"][0]) | (kp.astype(np.int64) << bench.FIELDS["kp"][0])
    up = np.zeros(cycles, dtype=int)
    for change in changes:
        up[cycle >= change] ^= 1
    trace = bench.Trace(cycle, status, up, np.zeros(cycles))
    trace.end = cycles
    return bench.Result("sample", trace, np.array([]), 0.0, 0.0)


def test_freeze_ends_at_the_sign_change():
    # restart at 110, so the first change the sequencer sees is at 117 or later
    checks = bench.Bench("unused")
    assert checks.freeze_end(_freeze_trace(307, [300, 305]), "sample", 95, 2) == 307
    assert checks.freeze_end(_freeze_trace(302, [112, 300]), "sample", 95, 2) is None
    assert checks.freeze_end(_freeze_trace(307, [112, 113, 300, 305]), "sample", 95, 2) == 307
    assert checks.freeze_end(_freeze_trace(366, [300, 300 + bench.RETURN_CYCLES]), "sample", 95, 2) == 366
    assert checks.freeze_end(_freeze_trace(120, [117, 118]), "sample", 95, 2) == 120
    assert len(checks.failures) == 1


def test_freeze_ends_when_the_crossing_is_not_held():
    checks = bench.Bench("unused")
    end = 300 + bench.RETURN_CYCLES + 2
    assert checks.freeze(_freeze_trace(end, [300]), "sample", 95, 2) == (end, "no return")
    assert checks.freeze(_freeze_trace(end, [300, 301 + bench.RETURN_CYCLES]), "sample", 95, 2) == (end, "no return")
    assert checks.freeze(_freeze_trace(302, [300]), "sample", 95, 2) == (None, None)
    assert len(checks.failures) == 1


def test_freeze_ended_inside_the_blank_fails():
    checks = bench.Bench("unused")
    assert checks.freeze_end(_freeze_trace(114, [112, 113, 300, 305]), "sample", 95, 2) is None
    assert checks.freeze_end(_freeze_trace(118, [116, 117, 300, 305]), "sample", 95, 2) is None
    assert len(checks.failures) == 2


def test_freeze_ends_at_the_limit():
    checks = bench.Bench("unused")
    limit = 110 + bench.FREEZE_LIMIT + 1
    assert checks.freeze_end(_freeze_trace(limit, []), "sample", 95, 2) == limit
    assert checks.freeze_end(_freeze_trace(limit, [limit + 5]), "sample", 95, 2) == limit
    assert not checks.failures


@pytest.mark.parametrize("end", [306, 308, 366, 110 + bench.FREEZE_LIMIT + 1])
def test_freeze_off_its_rule_fails(end):
    checks = bench.Bench("unused")
    assert checks.freeze_end(_freeze_trace(end, [300, 305]), "sample", 95, 2) is None
    assert len(checks.failures) == 1


@pytest.mark.parametrize("end", [bench.FREEZE_LIMIT // 2, 110 + bench.FREEZE_LIMIT + 2])
def test_freeze_without_sign_change_off_the_limit_fails(end):
    checks = bench.Bench("unused")
    assert checks.freeze_end(_freeze_trace(end, []), "sample", 95, 2) is None
    assert len(checks.failures) == 1


def test_freeze_needs_relock_step_and_restart():
    checks = bench.Bench("unused")
    assert checks.freeze_end(_freeze_trace(307, [300, 305], kp_restart=11), "sample", 95, 2) is None
    assert checks.freeze_end(_freeze_trace(307, [300, 305], stopped=(100, 5001)), "sample", 95, 2) is None
    assert len(checks.failures) == 2


def test_freeze_reports_its_cause():
    checks = bench.Bench("unused")
    assert checks.freeze(_freeze_trace(307, [300, 305]), "sample", 95, 2) == (307, "sign change")
    limit = 110 + bench.FREEZE_LIMIT + 1
    assert checks.freeze(_freeze_trace(limit, []), "sample", 95, 2) == (limit, "freeze_limit")
    assert checks.freeze(_freeze_trace(307, [300, 305]), "sample", 95, 3) == (None, None)
    assert len(checks.failures) == 1


# ----------------------------------------------------------------------------
# Relock step and stored sets of the repaired calibration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("krel, step", [(200, 3), (239, 3), (240, 2), (319, 2), (320, 1), (385, 1), (450, 1),
                                        (600, 1), (100, 7), (130, 6)])
def test_relock_kp(krel, step):
    assert bench.relock_kp(krel) == step
    if 1 < step < 7:
        assert (step + 1) * krel < 16 * bench.RELOCK_BUDGET_PPM <= (step + 2) * krel


def test_relock_step_and_ripple_within_budget():
    for krel in range(200, 451):
        assert (bench.relock_kp(krel) + 1) * krel / 16 < bench.RELOCK_BUDGET_PPM


def test_set_relock_kp_reads_zero_as_one():
    assert bench.set_relock_kp(0x8000_0000) == 1
    assert bench.set_relock_kp(0xB000_0000) == 3
    assert bench.set_relock_kp(0x7000_0000) == 7


def test_stored_set_second_band_pass():
    # bands 8% up and 0.6 times the gain: gain code 3, and the neighbouring
    # band tests move the band from 3 (first search) to 5
    ring = bench.load_ring(CASES / "logic_low_gain.toml")
    value = bench.stored_set(ring, 10)
    band, gain, word = (value >> 24) & 15, (value >> 22) & 3, value & 0xFFFF
    assert (band, gain) == (5, 3)
    assert 16 <= word / 64 <= 1007
    assert ring.frequency(gain, band, word / 64) == pytest.approx(2.5e9, abs=2.5e9 * 5e-6)


def test_new_ring_cases():
    high = bench.load_ring(CASES / "logic_high_gain.toml")
    assert round(bench.measured_krel(high, 1) * 1e6) == 385
    assert high.start_delay == pytest.approx(0.5e-9) and high.offset == pytest.approx(40e-12)
    low = bench.load_ring(CASES / "logic_low_gain.toml")
    typical = bench.load_ring(CASES / "logic_typical.toml")
    assert low.band_ghz[1][3] == pytest.approx(1.08 * typical.band_ghz[1][3], rel=1e-4)
    assert low.krel_ppm[1] == pytest.approx(0.6 * typical.krel_ppm[1])


# ----------------------------------------------------------------------------
# Gate rules and listed misses
# ----------------------------------------------------------------------------

def _gate_result(gate, locked, band=None, run=None, cycles=400):
    cycle = np.arange(1, cycles + 1)
    def field(values, default):
        return np.asarray(values if values is not None else np.full(cycles, default), dtype=np.int64)
    status = (field(run, 1) << bench.FIELDS["run"][0]) | (field(band, 5) << bench.FIELDS["band"][0]) \
        | (field(gate, 0) << bench.FIELDS["clkout_en"][0]) | (field(locked, 0) << bench.FIELDS["locked"][0])
    trace = bench.Trace(cycle, status, np.zeros(cycles), np.zeros(cycles))
    trace.end = cycles
    return bench.Result("sample", trace, np.array([]), 0.0, 0.0)


def _steps(cycles, *spans):
    values = np.zeros(cycles, dtype=int)
    for low, high in spans:
        values[low - 1:high - 1] = 1
    return values


def test_gate_open_while_locked_passes():
    checks = bench.Bench("unused")
    both = _steps(400, (100, 300))
    assert checks.closed_until_lock(_gate_result(both, both), 0, 400)
    assert not checks.failures


def test_gate_reopen_only_after_a_wake():
    gate, locked = _steps(400, (150, 300)), _steps(400, (250, 300))
    checks = bench.Bench("unused")
    assert checks.closed_until_lock(_gate_result(gate, locked), 0, 400, reopens=[100])
    assert not checks.failures
    assert not checks.closed_until_lock(_gate_result(gate, locked), 0, 400)
    assert not checks.closed_until_lock(_gate_result(gate, locked), 0, 400, reopens=[150 - bench.REOPEN_CYCLES - 1])
    assert len(checks.failures) == 2


def test_gate_closed_when_a_code_moves():
    gate = _steps(400, (100, 300))
    band = np.where(np.arange(1, 401) >= 200, 6, 5)
    checks = bench.Bench("unused")
    assert not checks.closed_until_lock(_gate_result(gate, gate, band=band), 0, 400)
    # the same move with the gate closed one cycle ahead passes
    assert checks.closed_until_lock(_gate_result(_steps(400, (100, 199)), _steps(400, (100, 199)), band=band), 0, 400)
    run = 1 - _steps(400, (300, 320))
    assert not checks.closed_until_lock(_gate_result(_steps(400, (100, 301)), _steps(400, (100, 301)), run=run), 0, 400)
    assert len(checks.failures) == 2


def test_listed_miss_kept_out_of_failures():
    checks = bench.Bench("unused", listed={(9, "relock"): "known"})
    checks.case = 9
    checks.check(False, 10, "late", "relock")
    checks.check(False, 11, "other", "reopen")
    checks.case = 3
    checks.check(False, 12, "late", "relock")
    assert [entry[:2] for entry in checks.misses] == [(9, "relock")]
    assert [entry[0] for entry in checks.failures] == [9, 3]


def test_load_misses(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\ncase = 9\ncheck = "relock"\nreason = "pull-in"\n')
    assert bench.load_misses(path) == {(9, "relock"): "pull-in"}
    assert bench.load_misses(CASES / "logic_misses.toml") is not None
    path.write_text('[[miss]]\ncase = 9\nreason = "pull-in"\n')
    with pytest.raises(ValueError):
        bench.load_misses(path)
    path.write_text('[[miss]]\ncase = 9\ncheck = "relock"\nreason = " "\n')
    with pytest.raises(ValueError):
        bench.load_misses(path)
    with pytest.raises(FileNotFoundError):
        bench.load_misses(tmp_path / "missing.toml")


def test_open_error_only_where_open():
    # 300 ppm fast while closed, exact once the gate opens at cycle 200
    def delays(k):
        return -300e-6 * plan.T_REF * min(k, 200)
    result = _result(delays)
    gate = _steps(400, (200 + bench.FREQUENCY_CYCLES, 401))
    result.trace.status = result.trace.status | (gate.astype(np.int64) << bench.FIELDS["clkout_en"][0])
    checks = bench.Bench("unused")
    assert checks.open_error(result, "sample", 150, 390, 100) == pytest.approx(0.0, abs=1.0)
    assert not checks.failures
    early = _steps(400, (180, 401))
    result.trace.status = result.trace.status | (early.astype(np.int64) << bench.FIELDS["clkout_en"][0])
    assert checks.open_error(result, "sample", 150, 390, 100) == pytest.approx(300.0, rel=0.01)
    assert len(checks.failures) == 1


@pytest.mark.parametrize("relock, cycles", [(1, 6000), (2, 4000), (3, 3000), (7, 3000)])
def test_freeze_cycles(relock, cycles):
    assert bench.freeze_cycles(relock) == cycles


def test_freeze_limit_scales_with_the_relock_step():
    checks = bench.Bench("unused")
    limit = 110 + bench.freeze_cycles(1) + 1
    assert checks.freeze(_freeze_trace(limit, [], cycles=7000, kp_restart=1), "sample", 95, 1) == (limit, "freeze_limit")
    short = 110 + bench.FREEZE_LIMIT + 1
    assert checks.freeze(_freeze_trace(short, [], cycles=7000, kp_restart=1), "sample", 95, 1) == (None, None)
    assert len(checks.failures) == 1


def test_freeze_takes_the_relock_step_from_the_pins():
    checks = bench.Bench("unused")
    assert checks.freeze(_freeze_trace(307, [300, 305], kp_restart=3), "sample", 95) == (307, "sign change")
    limit = 110 + bench.freeze_cycles(3) + 1
    assert checks.freeze(_freeze_trace(limit, [], kp_restart=3), "sample", 95) == (limit, "freeze_limit")
    assert checks.freeze(_freeze_trace(307, [300, 305], kp_restart=11), "sample", 95) == (None, None)
    assert len(checks.failures) == 1


def test_program_since():
    assert bench.encode("since", count=4064) == 0x90000FE000000000
    program = bench.Program()
    program.write(bench.CTRL, bench.START)
    program.since(4064)
    assert program.text().split()[1] == "90000fe000000000"
    assert program.cycles == 4 + 4064
