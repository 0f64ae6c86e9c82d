import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfdcp_mismatch as pmm

CASES = Path(__file__).resolve().parent / "cases"


def small():
    return (CASES / "pfdcp_mismatch_small.sp").read_text()


def test_sigma_known_answer():
    assert pmm.sigma(2, 20e-9) == pytest.approx(22.68e-3, rel=1e-3)
    assert pmm.sigma(8, 20e-9) == pytest.approx(11.34e-3, rel=1e-3)
    assert pmm.sigma(2, 80e-9) == pytest.approx(11.34e-3, rel=1e-3)
    with pytest.raises(ValueError):
        pmm.sigma(0, 20e-9)


def test_value_suffixes_and_expressions():
    assert pmm.value("20n") == pytest.approx(20e-9)
    assert pmm.value("2e-08") == pytest.approx(20e-9)
    assert pmm.value("{2*n}") == "(2*n)"
    with pytest.raises(ValueError):
        pmm.value("twenty")


def test_every_instance_gets_its_own_copy_and_draw():
    text, count = pmm.mismatch_netlist(small(), 3)
    assert ".subckt small_inv__small_buf__x1 " in text
    assert ".subckt small_inv__small_buf__x2 " in text
    assert "small_inv__small_buf__x1 nf=4" in text
    # 2 in small_inv, 2 in each of its two copies, 1 in small_buf
    assert count == 7
    draws = re.findall(r"delvtrand=([-0-9.e+]+)\b", text)
    assert len(draws) == 4
    assert len(set(draws)) == 4
    assert len(re.findall(r"delvtrand=\{", text)) == 3


def test_draws_follow_seed_and_sigma():
    first, _ = pmm.mismatch_netlist(small(), 5)
    again, _ = pmm.mismatch_netlist(small(), 5)
    other, _ = pmm.mismatch_netlist(small(), 6)
    assert first == again
    assert first != other
    values = []
    for seed in range(200):
        text, _ = pmm.mismatch_netlist(small(), seed)
        hit = re.search(r"^Nk .*delvtrand=([-0-9.e+]+)$", text, re.MULTILINE)
        values.append(float(hit.group(1)))
    assert np.std(values) == pytest.approx(pmm.sigma(1, 40e-9), rel=0.15)
    assert abs(np.mean(values)) < 0.3 * pmm.sigma(1, 40e-9)


def test_unknown_subcircuit_and_empty_input_fail():
    with pytest.raises(ValueError):
        pmm.mismatch_netlist((CASES / "pfdcp_mismatch_garbled.sp").read_text(), 1)
    with pytest.raises(ValueError):
        pmm.mismatch_netlist("* nothing here\n", 1)
    with pytest.raises(ValueError):
        pmm.mismatch_netlist(".subckt a x\nN1 x x 0 0 nmos_lvt nfin=1 l=20n\n", 1)


def test_spread_of_known_values_in_both_orders():
    assert pmm.spread_pct([0.9, 1.1, 1.0]) == pytest.approx(20.0)
    assert pmm.spread_pct([1.1, 1.0, 0.9]) == pytest.approx(20.0)
    assert pmm.spread_pct([2.0, 1.0]) == pytest.approx(200.0 / 3.0)
    with pytest.raises(ValueError):
        pmm.spread_pct([1.0])
    with pytest.raises(ValueError):
        pmm.spread_pct([1.0, np.nan])
