# ============================================================================
# test_plots.py  Header values and lock plot of a loop bench folder
# ============================================================================

import shutil
from pathlib import Path

import pytest

from flotik import plots

CASES = Path(__file__).parent / "cases"


def test_header_gives_offset_and_step():
    path = CASES / "timing_error_tt.txt"
    assert plots.detector_offset(path) == pytest.approx(26.1e-12)
    assert plots.phase_step(path) == pytest.approx(10e-12)


def test_header_without_a_step():
    path = CASES / "timing_error_old.txt"
    assert plots.phase_step(path) is None
    assert plots.detector_offset(path) == pytest.approx(26.1e-12)


def test_lock_plot_refuses_a_header_without_a_step(tmp_path):
    shutil.copy(CASES / "timing_error_old.txt", tmp_path / "timing_error.txt")
    with pytest.raises(ValueError):
        plots.lock_transient(tmp_path, tmp_path / "lock_tt.png", "tt")


def test_lock_plot_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        plots.lock_transient(tmp_path, tmp_path / "lock_tt.png", "tt")
