# ============================================================================
# test_ngspice.py  Solver fallback of the batch runner
# ============================================================================

from pathlib import Path

import pytest

from flotik import ngspice
from flotik.measure import MeasurementError


def test_klu_option_taken_out():
    deck = "* t\n.options method=trap minbreak=1e-14 klu\n.tran 1p 1n\n.end\n"
    assert ngspice.without_klu(deck) == "* t\n.options method=trap minbreak=1e-14\n.tran 1p 1n\n.end\n"


def test_klu_only_in_options_lines():
    deck = "* klu bench\nrklu a b 1k\n.options method=trap\n.end\n"
    assert ngspice.without_klu(deck) is None


def test_operating_point_failures_recognised():
    assert ngspice.OPERATING_POINT.search("Error: Transient op failed, timestep too small")
    assert ngspice.OPERATING_POINT.search("Error: The operating point could not be simulated successfully.")
    assert not ngspice.OPERATING_POINT.search("doAnalyses: TRAN:  Timestep too small; time = 5.9e-09")


def test_a_plain_error_carries_no_log():
    error = ngspice.SimulationError("x")
    assert error.log_text == "" and error.cpu_seconds == 0.0


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_printed_points_known_answer():
    text = (CASES / "op_points.log").read_text()
    found = ngspice.printed_points(text, ["c895", "c896", "c1023"], {"vctl": "v(vctl)"}, "case", 1)
    assert list(found) == ["c896", "c1023"]
    assert found["c896"]["vctl"] == pytest.approx(2.114119620249e-01, rel=1e-12)
    assert found["c1023"]["vctl"] - found["c896"]["vctl"] == pytest.approx(29.689e-3, rel=1e-4)


def test_printed_points_need_every_vector_and_the_end():
    text = (CASES / "op_points.log").read_text()
    assert ngspice.printed_points(text, ["c896"], {"vctl": "v(vctl)", "vbp": "v(vbp)"}) == {}
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed_points(text.replace("bench_end = 1", ""), ["c896"], {"vctl": "v(vctl)"})
    with pytest.raises(MeasurementError):
        ngspice.printed_points(text + "c896_vctl = 0.2\n", ["c896"], {"vctl": "v(vctl)"})


def test_solution_read_without_branches():
    nodes = ngspice.read_solution((CASES / "op_solution.txt").read_text())
    assert nodes["vctl"] == pytest.approx(0.2114119620249, rel=1e-12)
    assert nodes["xdac.gate"] - nodes["vbp"] == pytest.approx(24.33e-6, rel=1e-3)
    assert not any("#" in node for node in nodes)
    assert len(nodes) == 6


def test_garbled_or_empty_solution_fails():
    text = (CASES / "op_solution.txt").read_text()
    with pytest.raises(MeasurementError):
        ngspice.read_solution(text.replace("vbn = 3.191955849245e-01", "vbn = 3.19195584924"
                                           "doAnalyses: Too many iterations"))
    with pytest.raises(MeasurementError):
        ngspice.read_solution(text + "vdd = nan\n")
    with pytest.raises(MeasurementError):
        ngspice.read_solution("bd0_src#branch = 2.3e-12\n")
    with pytest.raises(MeasurementError):
        ngspice.read_solution("")


def test_point_circuit_starts_every_node_and_tightens_newton():
    text = ngspice.point_circuit(Path("/runs/body.sp"), ["vindex index 0 3"], {"vctl": 0.21, "xdac.gate": 0.377})
    lines = text.splitlines()
    assert lines[1] == ".include /runs/body.sp" and lines[2] == "vindex index 0 3"
    assert ".nodeset v(vctl)=0.21" in lines and ".nodeset v(xdac.gate)=0.377" in lines
    assert ngspice.PRECISION in lines and lines[-1] == ".end"
    assert ngspice.PRECISION not in ngspice.point_circuit(Path("/b"), [], {}, precise=False)
    assert f"{ngspice.PRECISION} itl1=500" in ngspice.point_circuit(Path("/b"), [], {}, iterations=500).splitlines()


def test_driver_clears_the_plot_before_each_op():
    text = ngspice.driver_deck([("c0", "/r/c0.cir", "/r/c0.op"), ("c1", "/r/c1.cir", "/r/c1.op")],
                               {"vctl": "v(vctl)"}, ngspice.DIRECT)
    lines = text.splitlines()
    for label in ("c0", "c1"):
        at = lines.index(f"source /r/{label}.cir")
        assert lines[at:at + 5] == [f"source /r/{label}.cir", ngspice.DIRECT, "destroy all", "op",
                                    f"print all > /r/{label}.op"]
        assert f"let {label}_vctl = v(vctl)" in lines
    assert lines.index("source /r/c1.cir") > lines.index("remcirc")
    assert f'echo "{ngspice.END_MARK} = 1"' in lines


def test_direct_newton_allows_no_stepping():
    assert ngspice.DIRECT.split()[1:4] == ["1", "0", "0"] and ngspice.DIRECT.split()[4:] == ["0", "0", "0"]
    for mode in ngspice.STEPPING:
        assert mode.split()[2:4] == ["1", "1"] and mode.split()[4:] == ["0", "0", "0"]
    assert ngspice.FALLBACK.search("Note: Starting dynamic gmin stepping")
    assert ngspice.FALLBACK.search("Note: Transient op started")
    assert not ngspice.FALLBACK.search("No. of Data Rows : 1")


def test_joined_points_add_their_cpu_and_keep_every_point():
    first = ngspice.OperatingPoints({"c0": {"vctl": 0.0}}, {"c0": {"vctl": 0.0}}, ["c0"], 1.5)
    rest = ngspice.OperatingPoints({"c1": {"vctl": 0.1}}, {"c1": {"vctl": 0.1}}, [], 0.25)
    joined = ngspice.joined_points(first, rest)
    assert joined.values == {"c0": {"vctl": 0.0}, "c1": {"vctl": 0.1}}
    assert joined.rescued == ["c0"] and joined.cpu_seconds == 1.75
    assert first.values == {"c0": {"vctl": 0.0}}


DIVIDER = "* divider\nr1 top mid 1k\nr2 mid 0 3k\n"


def test_points_rescued_then_started_give_the_divider(tmp_path):
    points = {"low": ["vsup top 0 0.4"], "high": ["vsup top 0 0.8"]}
    first = ngspice.operating_points(DIVIDER, points, {"mid": "v(mid)"}, tmp_path, "first")
    assert sorted(first.rescued) == ["high", "low"]
    assert first.values["low"]["mid"] == pytest.approx(0.3, rel=1e-9)
    assert first.values["high"]["mid"] == pytest.approx(0.6, rel=1e-9)
    assert first.solutions["high"]["top"] == pytest.approx(0.8, rel=1e-9)
    again = ngspice.operating_points(DIVIDER, points, {"mid": "v(mid)"}, tmp_path, "again", first.solutions)
    assert again.rescued == [] and again.values["high"]["mid"] == pytest.approx(0.6, rel=1e-9)
    assert ".nodeset v(mid)=" in (tmp_path / "again_low.cir").read_text()


def test_point_that_cannot_be_solved_fails(tmp_path):
    points = {"good": ["vsup top 0 0.4"], "clash": ["vsup top 0 0.4", "va x 0 1", "vb x 0 2"]}
    with pytest.raises(ngspice.SimulationError, match="no operating point at clash"):
        ngspice.operating_points(DIVIDER, points, {"mid": "v(mid)"}, tmp_path, "clash")
    points = {"good": ["vsup top 0 0.4"], "garbled": ["vsup top 0 0.4", "rleak mid 0 {missing}"]}
    with pytest.raises(ngspice.SimulationError):
        ngspice.operating_points(DIVIDER, points, {"mid": "v(mid)"}, tmp_path, "garbled")
