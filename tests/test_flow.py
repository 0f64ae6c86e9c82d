from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slack_and_electrical_counts():
    assert flow.worst_slack(text("flow_timing_slow.log")) == {"max": pytest.approx(412.37), "min": pytest.approx(18.05)}
    assert flow.electrical(text("flow_timing_fast.log")) == {"slew": 2, "capacitance": 1}


def test_worst_corner_in_both_orders():
    slow = flow.worst_slack(text("flow_timing_slow.log"))
    fast = flow.worst_slack(text("flow_timing_fast.log"))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_of(corners)
        assert worst["setup"] == pytest.approx(412.37) and worst["setup_corner"] == "slow"
        assert worst["hold"] == pytest.approx(9.61) and worst["hold_corner"] == "fast"


def test_gray_bits_and_their_spread():
    delays = flow.gray_delays(text("flow_timing_slow.log"))
    assert len(delays) == 4
    assert delays["fbcount.sync1[12]$_DFF_NN0_/D"] == pytest.approx(164.49)
    assert max(delays.values()) - min(delays.values()) == pytest.approx(27.99)
    assert len(flow.gray_delays(text("flow_timing_fast.log"))) == 2


def test_layout_report():
    log = text("flow_layout.log")
    usage = flow.cell_usage(log)
    assert usage["cells"] == 4058 - 96
    assert usage["flip_flops"] == 588
    assert usage["area_um2"] == pytest.approx(561.98 - 2.80)
    assert flow.antenna_count(log) == 4
    assert flow.power_w(log) == pytest.approx(60e-6)


def test_drc_report():
    assert flow.drc_count(text("flow_drc.rpt")) == 2
    assert flow.drc_count("") == 0


@pytest.mark.parametrize("parse", [flow.worst_slack, flow.electrical, flow.gray_delays])
def test_garbled_timing_fails(parse):
    with pytest.raises(flow.ReportError):
        parse(text("flow_timing_garbled.log"))


@pytest.mark.parametrize("parse", [flow.cell_usage, flow.antenna_count, flow.power_w])
def test_layout_missing_parts_fail(parse):
    with pytest.raises(flow.ReportError):
        parse(text("flow_timing_slow.log"))


def test_garbled_or_missing_drc_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.drc_count(text("flow_drc_garbled.rpt"))
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_of({})


def test_thresholds_from_the_design_configuration():
    assert flow.thresholds("export CORNER = WC\nexport ASAP7_USE_VT = RVT SLVT\n") == ["RVT", "SLVT"]
    assert flow.thresholds((flow.FLOW / "config.mk").read_text())
    with pytest.raises(flow.ReportError):
        flow.thresholds("export CORNER = WC\n")
