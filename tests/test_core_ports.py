import pathlib

import pytest

import netlist_ports

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PFD = ".subckt pfd vdd vss ref div rst up upb dn dnb\n.ends pfd\n"


def test_every_leaf_input_of_the_core_is_driven():
    assert netlist_ports.check_core(ROOT) == []


def test_undriven_input_is_found():
    problems = netlist_ports.undriven_inputs((CASES / "core_undriven.sp").read_text(), {"pfd": PFD}, core="toy_core")
    assert problems == ["Xpfd.div on net div_orphan has no driver"]


def test_core_port_counts_as_driver():
    assert netlist_ports.undriven_inputs((CASES / "core_driven.sp").read_text(), {"pfd": PFD}, core="toy_core") == []


def test_wrong_node_count_is_found():
    short = ".subckt toy_core vdd vss ref_clk\nXpfd vdd vss ref_clk pfd\n.ends\n"
    problems = netlist_ports.undriven_inputs(short, {"pfd": PFD}, core="toy_core")
    assert "3 nodes for 9 ports" in problems[0]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist_ports.NetlistError):
        netlist_ports.undriven_inputs((CASES / "core_driven.sp").read_text(), {}, core="toy_core")
    with pytest.raises(netlist_ports.NetlistError):
        netlist_ports.subckt_ports("* nothing\n", "pfd")
