# ============================================================================
# test_ngspice.py  Solver fallback of the batch runner
# ============================================================================

from flotik import ngspice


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
