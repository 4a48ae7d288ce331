# ============================================================================
# test_junctions.py  Every FinFET of the cells carries its junctions
# ============================================================================

import re
from pathlib import Path

import pytest

from flotik.corner import ROOT

DEVICE = re.compile(r"^N\S+\s+(?:\S+\s+){4}\S+\s+(?P<params>[^;]*)")
CELLS = sorted((ROOT / "spice").glob("*.sp"))


def junction_faults(text):
    """Device lines whose junction parameters are missing or do not follow nfin."""
    faults = []
    for number, line in enumerate(text.split("\n"), 1):
        match = DEVICE.match(line)
        if not match:
            continue
        params = match.group("params")
        fins = re.search(r"\bnfin=(\d+)\b", params)
        if not fins:
            faults.append((number, "no nfin"))
            continue
        for name, unit in (("asej", "ja"), ("adej", "ja"), ("psej", "jp"), ("pdej", "jp")):
            if not re.search(rf"\b{name}=\{{{fins.group(1)}\*{unit}\}}", params):
                faults.append((number, name))
    return faults


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_cell_devices_carry_junctions(path):
    text = path.read_text()
    assert junction_faults(text) == []
    if DEVICE.search(text):
        assert re.search(r"^\.param ja=\S+ jp=\S+", text, re.MULTILINE)


def test_a_missing_junction_is_found():
    line = "Na d g s b nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} ; comment\n"
    assert junction_faults(line) == [(1, "pdej")]


def test_a_junction_of_another_fin_count_is_found():
    line = "Na d g s b nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={40*jp} pdej={4*jp}\n"
    assert junction_faults(line) == [(1, "psej")]


def test_a_device_without_fins_is_found():
    assert junction_faults("Na d g s b nmos_lvt l=20n\n") == [(1, "no nfin")]


def test_the_cells_hold_devices():
    assert sum(len(re.findall(r"^N", path.read_text(), re.MULTILINE)) for path in CELLS) > 400
