import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# vdd-level inputs in din order: window inside, serial port idle with sle high
INPUTS = ["ref", "fb", "rst", "vdd", "0", "0", "0", "vdd"]

DECK = """logic through d_cosim
vdd vdd 0 0.7
vref ref 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vfb fb 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vrst rst 0 pwl(0 0 20n 0 20.1n 0.7)
aadc [{analog}] [{digital}] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
acos [{reversed_in}] [{reversed_out}] cosim
.model cosim d_cosim simulation="ivlng" sim_args=["{image}"]
adac [o0 o17 o18 o26] [pd_n ld pre_en busy] dac
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.tran 10p 600n
.control
run
meas tran pd_n_rise when v(pd_n)=0.35 rise=1
meas tran pre_en_rise when v(pre_en)=0.35 rise=1
meas tran ld_rise when v(ld)=0.35 rise=1
quit
.endc
.end
"""


def test_wrapper_bit_order_under_d_cosim(tmp_path):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path / "zaptile.vvp"
    sources = sorted(str(f) for f in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "zaptile_cosim", "-o", str(image), *sources],
                   check=True, timeout=300)
    # the first node of each list is the top bit of its vector
    deck = DECK.format(analog=" ".join(INPUTS), digital=" ".join(f"d{i}" for i in range(8)),
                       reversed_in=" ".join(f"d{i}" for i in reversed(range(8))),
                       reversed_out=" ".join(f"o{i}" for i in reversed(range(29))), image=image)
    (tmp_path / "cosim.cir").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    times = {name: float(value) for name, value in
             re.findall(r"^(pd_n_rise|pre_en_rise|ld_rise)\s*=\s*(\S+)", out, re.M)}
    assert sorted(times) == ["ld_rise", "pd_n_rise", "pre_en_rise"], out[-2000:]
    # one flop of pd after reset, then the power-up wait of 65 cycles before the divider load
    assert 20e-9 < times["pd_n_rise"] < 40e-9
    assert times["pre_en_rise"] == pytest.approx(times["pd_n_rise"], abs=1e-12)
    assert 64 * 4e-9 < times["ld_rise"] - times["pd_n_rise"] < 72 * 4e-9
