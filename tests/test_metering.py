# ==============================================================================
# test_metering.py : VDD meters and groups of a block's stages
# ==============================================================================

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import metering  # noqa: E402

CASES = ROOT / "tests" / "cases" / "metering"
GROUPING = metering.Grouping("t", order=("store", "gamma", "alpha", "beta", "out"),
                             lines={"alpha": r"A\d", "beta": r"B\d", "gamma": r"Y\d", "out": r"Q\d"},
                             registers={"store": r"Q\d"})


def leaves():
    return metering.subcircuits((CASES / "cells.sp").read_text(), "the test cells")


def registers():
    return metering.kit_registers((CASES / "registers.lib").read_text())


def metered(text=None, cells=None):
    return metering.meter_block(text or (CASES / "block.sp").read_text(), "blk", cells or leaves(), GROUPING, registers())


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.strip()}


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def test_registers_are_the_latches_and_flip_flops_but_not_the_clock_gates():
    assert registers() == {"latch"}


def test_each_cell_gets_a_meter_for_each_group_that_its_stages_drive():
    _, meters, _ = metered()
    assert [(meter.cell, meter.group) for meter in meters] == [
        ("Xone", "alpha"), ("Xtwo", "alpha"), ("Xtwo", "beta"), ("Xthree", "beta"),
        ("Xfour", "store"), ("Xfour", "out"), ("Xfive", "gamma")]
    assert len({meter.node for meter in meters}) == len(meters)


def test_a_cell_that_drives_two_groups_puts_each_stage_on_its_own_group():
    text, _, _ = metered()
    # Y0 stage to A1, the NAND stage and the Y1 stage to B1
    assert lines_of(text)["Xtwo"][-4:] == ["m_t_xtwo_alpha", "m_t_xtwo_beta", "m_t_xtwo_beta", "pair_metered"]


def test_a_stage_counts_with_the_line_that_it_drives_through_a_stage_off_vdd():
    text, _, _ = metered()
    assert lines_of(text)["Xthree"][-3:] == ["m_t_xthree_beta", "m_t_xthree_beta", "chain_metered"]


def test_a_register_keeps_its_inner_stages_and_gives_its_output_stage_to_the_line():
    text, _, _ = metered()
    assert lines_of(text)["Xfour"][-3:] == ["m_t_xfour_store", "m_t_xfour_out", "latch_metered"]


def test_a_stage_on_lines_of_two_groups_counts_in_the_first_and_is_noted():
    text, _, notes = metered()
    assert lines_of(text)["Xfive"][-2:] == ["m_t_xfive_gamma", "pass_metered"]
    assert notes == ["blk: 1 stages drive alpha and beta and gamma, counted in gamma (Xfive)"]


def test_every_vdd_terminal_moves_to_its_stage_port_and_nothing_else_moves():
    text, _, _ = metered()
    copies = metering.subcircuits(text, "the metered block")
    pair = copies["pair_metered"]
    assert pair.ports == ["Y0", "Y1", "A", "B", "VDD", "VSS", "m_s0", "m_s1", "m_s2"]
    body = lines_of("\n".join(pair.body))
    assert body["XP0"][1:5] == ["Y0", "A", "m_s0", "m_s0"]
    assert body["XPA"][1:5] == ["X", "A", "m_s1", "m_s1"] and body["XPB"][1:5] == ["X", "B", "m_s1", "m_s1"]
    assert body["XP1"][1:5] == ["Y1", "X", "m_s2", "m_s2"]
    assert body["XNA"][1:5] == ["X", "A", "Z", "VSS"]
    assert not any("VDD" in words[1:5] for words in body.values())
    # the pass devices' n-well is their only tie to VDD
    assert lines_of("\n".join(copies["pass_metered"].body))["XP0"][1:5] == ["IN0", "SEL_N", "OUT", "m_s0"]
    block = copies["blk_metered"]
    assert block.ports[:10] == ["IN0", "IN1", "CLK", "A0", "B0", "B1", "Y0", "Q0", "VDD", "VSS"]
    assert "Cwire  A1 VSS 2f" in block.body


def test_the_real_blocks_are_split_into_the_groups_of_their_lines():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    sequencer = ROOT / "build" / "sequencer" / "sequencer.spice"
    if not sequencer.exists() or not kit.exists():
        pytest.fail("make all and the kit are needed for the sequencer netlist")
    kit_cells = metering.subcircuits((kit / "spice" / "sg13g2_stdcell.spice").read_text(), "the kit netlist")
    kit_registers = metering.kit_registers((kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    _, meters, notes = metering.meter_block(sequencer.read_text(), "sequencer", kit_cells, metering.SEQUENCER, kit_registers)
    groups = {}
    for meter in meters:
        groups.setdefault(meter.group, []).append(meter.model)
    assert sorted(groups["clock"]) == ["sg13g2_lgcp_1"] * 2
    assert groups["pch_n"] == ["sg13g2_buf_4"] and groups["delay_cells"][0].startswith("sg13g2_dlygate")
    assert len(groups["address_registers"]) == 5 and len(groups["data_registers"]) == 8 and len(groups["data_lines"]) == 8
    assert notes == []


# ------------------------------------------------------------------------------
# Netlists that can't be metered
# ------------------------------------------------------------------------------

def test_a_block_netlist_without_its_end_fails():
    with pytest.raises(metering.NetlistError, match="no .ends"):
        metered((CASES / "block.sp").read_text().replace(".ends blk", ""))


def test_a_missing_or_empty_netlist_fails():
    with pytest.raises(metering.NetlistError, match="no subcircuit"):
        metered("* nothing here\n")
    with pytest.raises(metering.NetlistError, match="no subcircuit blk"):
        metered(".subckt other A VDD VSS\n.ends other\n")


def test_an_instance_with_a_wrong_node_count_or_an_unknown_leaf_fails():
    with pytest.raises(metering.NetlistError, match="3 nodes for the 4 ports"):
        metered((CASES / "block.sp").read_text().replace("Xone   A0 IN0 VDD VSS inv", "Xone A0 VDD VSS inv"))
    with pytest.raises(metering.NetlistError, match="which no netlist holds"):
        metered((CASES / "block.sp").read_text().replace("VDD VSS inv", "VDD VSS nand"))


def test_a_device_on_vdd_that_is_not_a_mos_fails():
    with pytest.raises(metering.NetlistError, match="is on VDD and is not a cell"):
        metered((CASES / "block.sp").read_text().replace("Cwire  A1 VSS 2f", "Cwire A1 VDD 2f"))
    cells = (CASES / "cells.sp").read_text().replace(".ends inv", "Rleak Y VDD 1meg\n.ends inv")
    with pytest.raises(metering.NetlistError, match="is on VDD and is not a MOS"):
        metered(cells=metering.subcircuits(cells, "the test cells"))


def test_a_stage_on_a_net_that_no_group_names_fails():
    with pytest.raises(metering.NetlistError, match="drives C0, which no group names"):
        metered((CASES / "block.sp").read_text().replace("Xone   A0", "Xone C0").replace("A0 B0 B1", "C0 B0 B1"))


def test_a_register_whose_output_names_no_register_group_fails():
    with pytest.raises(metering.NetlistError, match="no register group"):
        metering.meter_block((CASES / "block.sp").read_text(), "blk", leaves(), GROUPING, {"latch", "inv"})


def test_a_liberty_without_registers_fails():
    with pytest.raises(metering.NetlistError, match="no register"):
        metering.kit_registers('library (test) {\n  cell ("inv") {\n  }\n}\n')


def test_a_group_without_a_place_in_the_order_fails():
    with pytest.raises(metering.NetlistError, match="print order"):
        metering.Grouping("t", order=("alpha",), lines={"alpha": r"A\d", "beta": r"B\d"})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_group_shares_add_each_groups_meters_in_print_order():
    _, meters, _ = metered()
    shares = {meter.name: 1e-15 * (index + 1) for index, meter in enumerate(meters)}
    found = dict(metering.group_shares(meters, shares, GROUPING))
    assert list(found) == ["store", "gamma", "alpha", "beta", "out"]
    assert found["alpha"] == pytest.approx(3e-15) and found["beta"] == pytest.approx(7e-15)
    assert found["store"] == pytest.approx(5e-15) and found["out"] == pytest.approx(6e-15)


def test_a_meter_without_its_share_fails():
    _, meters, _ = metered()
    with pytest.raises(metering.NetlistError, match="no energy read"):
        metering.group_shares(meters, {meters[0].name: 1e-15}, GROUPING)


def test_the_residual_is_the_supply_less_its_groups_and_a_large_one_fails():
    groups = [("alpha", 0.6e-12), ("beta", 0.395e-12)]
    assert metering.check_split("blk", 1.0e-12, groups) == pytest.approx(0.005e-12)
    assert metering.check_split("blk", 0.99e-12, groups) == pytest.approx(-0.005e-12)
    with pytest.raises(metering.NetlistError, match="add up to"):
        metering.check_split("blk", 2.0e-12, groups)
    with pytest.raises(metering.NetlistError, match="add up to"):
        metering.check_split("blk", 0.5e-12, groups)
    with pytest.raises(metering.NetlistError):
        metering.check_split("blk", 1.0e-12, [])
