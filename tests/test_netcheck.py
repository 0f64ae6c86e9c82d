from pathlib import Path

import pytest

import netcheck

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_loaded_netlist_passes():
    assert netcheck.unloaded([CASES / "netcheck_good.sp"], "netcheck_top") == []


def test_unloaded_inner_net_is_named():
    # the 1 fF load on y is no wire load; m has none at all
    assert netcheck.unloaded([CASES / "netcheck_bad.sp"], "netcheck_top2") == ["x1.m"]


def test_missing_subcircuit_or_port_count_fails(tmp_path):
    bad = tmp_path / "b.sp"
    bad.write_text(".subckt t vdd vss a\nx1 vdd vss a nothere\n.ends\n")
    with pytest.raises(netcheck.NetlistError):
        netcheck.unloaded([bad], "t")
    bad.write_text(".subckt u a b\nCw a b {cwire}\n.ends\n.subckt t vdd vss a\nx1 a u\n.ends\n")
    with pytest.raises(netcheck.NetlistError):
        netcheck.unloaded([bad], "t")
    bad.write_text(".subckt t vdd vss a\nCw a vss {cwire}\n")
    with pytest.raises(netcheck.NetlistError):
        netcheck.unloaded([bad], "t")


def test_every_net_of_the_ip_carries_a_wire_load():
    files = sorted(set((ROOT / "spice").glob("*.sp")))
    assert netcheck.unloaded(files, "zaptile") == []
