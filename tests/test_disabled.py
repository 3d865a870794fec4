import os

import numpy as np
import pytest

from benches import disabled, spice

CASES = os.path.join(os.path.dirname(__file__), "cases")


def levels(name):
    with open(os.path.join(CASES, name)) as handle:
        return disabled.parse_levels({name: handle.read()})


def flattened(name, ports):
    found = levels(name)
    original = disabled.TOP
    disabled.TOP = "top"
    try:
        return disabled.flat_netlist(found, ports)
    finally:
        disabled.TOP = original


def test_levels_flatten_to_cells_with_a_supply_each():
    lines, blocks = flattened("flatten_levels.sp", ["pin_a", "pin_y", "pin_en", "vdd", "0"])
    assert lines == [
        "Nxmid_nsw pin_a pin_en top_m 0 nmos_lvt l=20n nfin=2",
        "Xxmid_xcell top_m xmid_mid_node pin_en vdd_xmid_xcell 0 inv",
        "Rxmid_rtie xmid_mid_node vdd_xmid_own {10k*rscale}",
        "Xxbuf top_m pin_y vdd_xbuf 0 inv",
        "Cctop pin_y 0 1f",
    ]
    assert blocks == {"vdd_xmid_xcell": "inv", "vdd_xmid_own": "mid devices", "vdd_xbuf": "inv"}


def test_a_port_count_that_does_not_match_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="4 nodes for the 5 ports of top"):
        flattened("flatten_levels.sp", ["pin_a", "pin_y", "vdd", "0"])


def test_an_element_without_a_rule_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="no rule for element Qbad"):
        flattened("flatten_garbled.sp", ["pin_a", "pin_y", "vdd", "0"])


def test_a_level_without_its_end_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="has no .ends"):
        disabled.parse_levels({"open.sp": ".subckt top a vdd vss\nCa a vss 1f\n"})


def test_a_line_outside_a_level_stops_the_bench():
    with pytest.raises(spice.SimulationError, match="outside a subcircuit"):
        disabled.parse_levels({"stray.sp": "Ca a 0 1f\n"})


def test_the_flattener_reads_every_level_of_the_product():
    found = disabled.parse_levels(disabled.level_texts())
    lines, blocks = disabled.flat_netlist(found, disabled.TOP_PORTS)
    groups = set(blocks.values())
    assert {"delay_cell", "replica_bias", "tune_vi", "bias_gen", "dse", "strongarm", "duty_avg", "pfd",
            "charge_pump", "div678", "tspc_div2"} <= groups
    # four stages, two converters, two converter fronts on the dummy stages
    assert sum(group == "delay_cell" for group in blocks.values()) == 4
    assert sum(group == "dse" for group in blocks.values()) == 2
    assert not any(" vdd " in f" {line} " for line in lines)


def test_edges_count_crossings_either_way_inside_the_window():
    time = np.linspace(0.0, 10.0, 101)
    square = np.where(np.floor(time) % 2 == 0, 0.0, 1.0)
    assert disabled.edges(time, square, 0.5, 0.0, 10.0) == 10
    assert disabled.edges(time, square, 0.5, 2.05, 5.95) == 3
    assert disabled.edges(time, np.ones_like(time), 0.5, 0.0, 10.0) == 0


def test_shares_add_the_instances_of_a_cell():
    blocks = {"vdd_a": "inv", "vdd_b": "inv", "vdd_c": "mid devices"}
    assert disabled.shares({"vdd_a": 1e-6, "vdd_b": 2e-6, "vdd_c": 0.5e-6}, blocks) == {
        "inv": 3e-6, "mid devices": 0.5e-6}
