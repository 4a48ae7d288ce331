# ============================================================================
# test_loopdeck.py  Codes, kp sizing and corner lookup of the loop bench
# ============================================================================

from pathlib import Path

import pytest

from flotik import corner, loopdeck, plan


def test_bits_most_significant_first():
    assert loopdeck.bits(0b1010, 4) == [1, 0, 1, 0]
    assert loopdeck.bits(1, 10) == [0] * 9 + [1]
    assert loopdeck.bits(512, 10) == [1] + [0] * 9


def test_bits_refuse_a_value_that_does_not_fit():
    with pytest.raises(ValueError):
        loopdeck.bits(16, 4)
    with pytest.raises(ValueError):
        loopdeck.bits(-1, 4)


def test_kp_code_gives_the_target_step():
    # a = kp/8 * K_rel / 2 = 180 ppm at K_rel = 300 ppm needs kp = 9.6, so 10
    assert plan.kp_code(300e-6) == 10
    # half the gain needs twice the code
    assert plan.kp_code(150e-6) == 19
    assert plan.kp_code(600e-6) == 5


def test_kp_code_stays_inside_the_pump():
    assert plan.kp_code(1e-6) == 63
    assert plan.kp_code(1.0) == 1


def test_kp_code_refuses_zero_gain():
    with pytest.raises(ZeroDivisionError):
        plan.kp_code(0.0)


def test_volts_per_code():
    assert plan.volts_per_code() == pytest.approx(240e-6)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        corner.from_limits("nokit", tmp_path, cells=())


def test_corner_from_limits_writes_header(tmp_path):
    found = corner.from_limits("ss", tmp_path, cells=())
    assert found.vdd == pytest.approx(0.665)
    assert found.temp == pytest.approx(125)
    assert found.rscale == pytest.approx(0.85)
    text = found.header.read_text()
    assert "7nm_SS.pm" in text and ".temp 125" in text


def test_pll_ports_read_from_the_file():
    ports = loopdeck.pll_ports()
    assert ports == loopdeck.PLL_PORTS
    assert len(ports) == 38


def test_pll_ports_across_continuation_lines(tmp_path):
    path = tmp_path / "pll.sp"
    head, tail = " ".join(loopdeck.PLL_PORTS[:12]), " ".join(loopdeck.PLL_PORTS[12:])
    path.write_text(f"* pll\n.subckt pll {head}\n+ {tail}\n.ends pll\n")
    assert loopdeck.pll_ports(path) == loopdeck.PLL_PORTS
    path.write_text(f"* pll\n.subckt pll {head}\n+ {' '.join(loopdeck.PLL_PORTS[12:-1])}\n.ends pll\n")
    with pytest.raises(ValueError):
        loopdeck.pll_ports(path)


def test_pll_ports_refuse_a_changed_list(tmp_path):
    path = tmp_path / "pll.sp"
    swapped = list(loopdeck.PLL_PORTS)
    swapped[-1], swapped[-2] = swapped[-2], swapped[-1]
    path.write_text(f".subckt pll {' '.join(swapped)}\n.ends pll\n")
    with pytest.raises(ValueError):
        loopdeck.pll_ports(path)
    path.write_text(f".subckt pll {' '.join(loopdeck.PLL_PORTS)} nokit\n.ends pll\n")
    with pytest.raises(ValueError):
        loopdeck.pll_ports(path)
    path.write_text("* no subcircuit\n")
    with pytest.raises(ValueError):
        loopdeck.pll_ports(path)


def test_pll_instance_matches_the_subcircuit():
    ports = loopdeck.pll_ports()
    instance = " ".join(loopdeck._pll_instance(ports)[:-2]).replace("+", " ").split()
    assert instance[0] == "xpll" and instance[-1] == "pll"
    nodes = instance[1:-1]
    assert len(nodes) == len(ports)
    # bench nodes carry the port names, apart from the ground
    assert [node for node, port in zip(nodes, ports) if node != port] == ["0"]
    assert nodes.index("d9") < nodes.index("d0")


def test_control_pin_rises_through_two_inverters():
    lines = loopdeck._control("run", rise=1e-9)
    assert lines[0].startswith("vrun_src run_src 0 pwl(")
    assert "1.000000000e-09 0" in lines[0] and "1.020000000e-09 {vdd}" in lines[0]
    assert lines[1] == "rrun_src run_src run_in 100"
    assert lines[2].split()[1:3] == ["run_in", "run_mid"]
    assert lines[3].split()[1:3] == ["run_mid", "run"]
    assert loopdeck._control("en", high=True) == ["ven_src en_src 0 {vdd}", "ren_src en_src en 100"]
    assert loopdeck._control("rstb") == ["vrstb_src rstb_src 0 0", "rrstb_src rstb_src rstb 100"]


def test_static_codes_most_significant_first():
    lines = loopdeck._static_codes("kp", 10, 6)
    assert lines[0] == "vkp5 kp5_src 0 0"
    assert lines[1] == "rkp5 kp5_src kp5 100"
    assert "vkp3 kp3_src 0 {vdd}" in lines and "vkp1 kp1_src 0 {vdd}" in lines
    assert "vkp0 kp0_src 0 0" in lines
    assert len(lines) == 12


def test_held_dac_gates_follow_the_code():
    lines = loopdeck._held_dac(562, 2.1e-9)
    gates = {line.split()[0]: line.split() for line in lines if line.startswith("xd") and "_gate" in line}
    # 562 = 1000110010: a one is held by hold through a NOR, a zero by holdb through a NAND
    for index, bit in enumerate(loopdeck.bits(562, 10)):
        name = f"d{9 - index}"
        gate = gates[f"x{name}_gate"]
        assert gate[1:4] == [f"{name}_in", "hold" if bit else "holdb", f"{name}_mid"]
        assert gate[-1] == ("bench_nor2" if bit else "bench_nand2")
    assert any(line.startswith("rd0_src d0_logic d0_in 100") for line in lines)
    assert "xd0_inv2 d0_mid d0 vddb 0 bench_inv" in lines


def test_held_dac_releases_after_its_time():
    lines = loopdeck._held_dac(1, 2.1e-9)
    hold = next(line for line in lines if line.startswith("vhold_src"))
    holdb = next(line for line in lines if line.startswith("vholdb_src"))
    assert "0 {vdd} 2.100000000e-09 {vdd} 2.120000000e-09 0)" in hold
    assert "0 0 2.100000000e-09 0 2.120000000e-09 {vdd})" in holdb


def test_held_dac_refuses_a_code_outside_the_dac():
    with pytest.raises(ValueError):
        loopdeck._held_dac(1024, 2.1e-9)


def test_logic_skews_each_bit_and_bridges_to_the_drivers():
    timing = loopdeck.LoopTiming([0.1e-9], 6.6e-9, 6.6e-9, 10e-9)
    lines = loopdeck._logic(loopdeck.Codes(11, 2, 10, 10), 562 * 64, timing)
    delays = [float(line.split("rise_delay=")[1].split()[0]) for line in lines if "d_buffer" in line]
    assert len(delays) == 10
    # d9 is the first output and the latest
    assert delays[0] == pytest.approx(max(loopdeck.DAC_SKEW))
    assert min(delays) > 0
    bridge = next(line for line in lines if line.startswith("abridge_out"))
    assert bridge.split("] [")[1].split()[0] == "d9_logic"
    assert bridge.split("] [")[0].split("[")[1].split()[0] == "lskew0"


def test_loop_deck_holds_the_preset_whole_code():
    timing = loopdeck.LoopTiming([0.1e-9 + 4e-9 * index for index in range(3)], 6.6e-9, 6.6e-9, 10e-9)
    deck = loopdeck.loop_deck(corner.from_limits("tt", Path("build") / "test_deck"), loopdeck.Codes(11, 2, 10, 10),
                              562 * 64 + 40, timing)
    assert "xd9_gate d9_in hold d9_mid vddb 0 bench_nor2" in deck
    assert "xd8_gate d8_in holdb d8_mid vddb 0 bench_nand2" in deck
    assert "vhold_src hold_src 0 pwl(0 {vdd} 2.100000000e-09 {vdd}" in deck
    assert ".options abstol=1e-10 vntol=1e-5 chgtol=1e-13 noopiter" in deck


def test_stepped_codes_change_only_the_moving_bits():
    lines = loopdeck._stepped_codes("g", 2, [(0.0, 1), (5e-9, 2), (9e-9, 2), (12e-9, 1)])
    sources = {line.split()[0]: line for line in lines if line.startswith("vg")}
    assert sources["vg1_src"] == ("vg1_src g1_src 0 pwl(0 0 5.000000000e-09 0 5.020000000e-09 {vdd} "
                                  "1.200000000e-08 {vdd} 1.202000000e-08 0)")
    assert sources["vg0_src"].startswith("vg0_src g0_src 0 pwl(0 {vdd} 5.000000000e-09 {vdd} 5.020000000e-09 0")
    assert "rg1_src g1_src g1_in 100" in lines and "xg1_inv2 g1_mid g1 vddb 0 bench_inv" in lines


def test_stepped_codes_hold_a_bit_that_never_moves():
    lines = loopdeck._stepped_codes("d", 10, [(0.0, 256), (8e-9, 768)])
    assert "vd8 d8_src 0 {vdd}" in lines and "rd8 d8_src d8 100" in lines
    assert "vd0 d0_src 0 0" in lines
    assert not any(line.startswith("xd8_") for line in lines)
    assert "vd9_src d9_src 0 pwl(0 0 8.000000000e-09 0 8.020000000e-09 {vdd})" in lines
    with pytest.raises(ValueError):
        loopdeck._stepped_codes("d", 10, [(0.0, 256), (8e-9, 1024)])


def test_start_releases_the_divider_a_cycle_ahead_of_run():
    lines = loopdeck._start(0.15e-9, 4.15e-9)
    rstb = next(line for line in lines if line.startswith("vrstb_src"))
    run = next(line for line in lines if line.startswith("vrun_src"))
    gate = next(line for line in lines if line.startswith("vclkout_en_src"))
    assert "1.500000000e-10 0 1.700000000e-10 {vdd}" in rstb
    assert "4.150000000e-09 0 4.170000000e-09 {vdd}" in run
    assert "4.350000000e-09 0 4.370000000e-09 {vdd}" in gate
    assert "ven_src en_src 0 {vdd}" in lines


def test_start_of_a_ring_run_holds_the_divider_in_reset():
    lines = loopdeck._start(None)
    assert "vrstb_src rstb_src 0 0" in lines and "rrstb_src rstb_src rstb 100" in lines
    run = next(line for line in lines if line.startswith("vrun_src"))
    assert f"{loopdeck.RUN_AT:.9e} 0" in run


def test_ring_deck_saves_only_the_ring_pair():
    deck = loopdeck.ring_deck(corner.from_limits("tt", Path("build") / "test_deck"), loopdeck.Codes(8, 1, 0, 10, 256),
                              5e-9)
    saved = [line for line in deck.splitlines() if line.startswith(".save")]
    assert saved == [".save v(xpll.ringp) v(xpll.ringn)"]
