import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CONTRACT = {
    "bias": "vdd vss en iref_cp iref_ring",
    "pfd": "vdd vss ref div en force_up force_dn up upb dn dnb",
    "loop_filter": "vdd vss in vctrl c1 sample cal_force level5 level4 level3 level2 level1 level0",
    "retimer": "vdd vss ck div en fire sample",
}


def subckt_ports(text, name):
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ValueError("no subcircuit %s" % name)
    ports = match.group(1).split()
    if not ports or any("=" in port for port in ports):
        raise ValueError("unreadable port list for %s" % name)
    return ports


@pytest.mark.parametrize("cell", sorted(CONTRACT))
def test_netlist_ports_follow_contract(cell):
    netlist = ROOT / "build" / "cells" / ("%s.spice" % cell)
    assert netlist.is_file(), "run make cells first: %s is missing" % netlist
    assert subckt_ports(netlist.read_text(), cell) == CONTRACT[cell].split()


def test_ports_known_answer():
    text = ".subckt pfd vdd vss ref div en force_up force_dn up upb dn dnb\nN1 a b c d nmos_lvt l=20n nfin=1\n.ends\n"
    assert subckt_ports(text, "pfd") == CONTRACT["pfd"].split()


def test_ports_swapped_order_is_caught():
    text = ".subckt pfd vdd vss div ref en force_up force_dn up upb dn dnb\n.ends\n"
    assert subckt_ports(text, "pfd") != CONTRACT["pfd"].split()


@pytest.mark.parametrize("text", ["", "* nothing here\n", ".subckt bias\n", ".subckt bias vdd vss en=1\n"])
def test_ports_garbled_input_fails(text):
    with pytest.raises(ValueError):
        subckt_ports(text, "bias")
