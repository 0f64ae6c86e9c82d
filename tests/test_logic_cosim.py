import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# vdd-level inputs in din order: window inside, then the serial port
INPUTS = ["ref", "fb", "rst", "vdd", "0", "sclk", "sdata", "sle"]

# times (ns) at which test_out is read: low before the CTRL frame, then ref_clk, after the
# refused frame too
SAMPLES = [602, 604, 650, 652, 702, 704, 1250, 1252, 1254, 1256]


def frame_sources(frames, period=32e-9, vdd=0.7):
    """PWL lines for sclk, sdata and sle sending (start, bits, length) frames MSB first: sdata
    moves with sclk's fall, sle rises half a period after the last fall."""
    points = {"sclk": [(0.0, 0)], "sdata": [(0.0, 0)], "sle": [(0.0, 1)]}
    for start, bits, length in frames:
        points["sle"].append((start, 0))
        for i in range(length):
            at = start + i * period
            points["sdata"].append((at, (bits >> (length - 1 - i)) & 1))
            points["sclk"] += [(at + period / 2, 1), (at + period, 0)]
        points["sle"].append((start + length * period + period / 2, 1))
    lines = []
    for name, steps in points.items():
        pwl = []
        for at, level in steps:
            previous = pwl[-1][1] if pwl else level
            pwl += [(at, previous), (at + 20e-12, level * vdd)] if pwl else [(at, level * vdd)]
        lines.append(f"v{name} {name} 0 pwl(" + " ".join(f"{a:.6g} {v:.6g}" for a, v in pwl) + ")")
    return "\n".join(lines)

DECK = """logic through d_cosim
vdd vdd 0 0.7
vref ref 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vfb fb 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vrst rst 0 pwl(0 0 20n 0 20.1n 0.7)
{port}
aadc [{analog}] [{digital}] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
acos [{reversed_in}] [{reversed_out}] cosim
.model cosim d_cosim simulation="ivlng" sim_args=["{image}"]
adac [o0 o17 o18 o26 o27 o28] [pd_n ld pre_en busy refused test_out] dac
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.tran 10p 1300n
.control
run
meas tran pd_n_rise when v(pd_n)=0.35 rise=1
meas tran pre_en_rise when v(pre_en)=0.35 rise=1
meas tran ld_rise when v(ld)=0.35 rise=1
meas tran test_first when v(test_out)=0.35 rise=1
meas tran refused_rise when v(refused)=0.35 rise=1
{samples}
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
                       reversed_out=" ".join(f"o{i}" for i in reversed(range(29))), image=image,
                       port=frame_sources([(101e-9, 0x1006, 16), (701e-9, 0x1006, 15)]),
                       samples="\n".join(f"meas tran at{n} find v(test_out) at={n}n" for n in SAMPLES))
    (tmp_path / "cosim.cir").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    names = ["ld_rise", "pd_n_rise", "pre_en_rise", "refused_rise", "test_first"]
    times = {name: float(value) for name, value in
             re.findall(r"^(" + "|".join(names) + r")\s*=\s*(\S+)", out, re.M)}
    assert sorted(times) == names, out[-2000:]
    # one flop of pd after reset, then the power-up wait of 65 cycles before the divider load
    assert 20e-9 < times["pd_n_rise"] < 40e-9
    assert times["pre_en_rise"] == pytest.approx(times["pd_n_rise"], abs=1e-12)
    assert 64 * 4e-9 < times["ld_rise"] - times["pd_n_rise"] < 72 * 4e-9
    # CTRL with test_sel 1 taken 3 ref_clk periods after sle rises at 629 ns: test_out is ref_clk,
    # high 1 to 3 ns into each period after d_cosim's delay
    assert 629e-9 + 8e-9 < times["test_first"] <= 629e-9 + 16e-9
    levels = {int(n): float(v) for n, v in re.findall(r"^at(\d+)\s*=\s*(\S+)", out, re.M)}
    assert sorted(levels) == sorted(SAMPLES), out[-2000:]
    assert [levels[n] > 0.35 for n in SAMPLES] == [False, False] + [n % 4 == 2 for n in SAMPLES[2:]]
    # the 15-bit frame (sle up at 1197 ns) is refused and leaves test_sel as it was
    assert 1197e-9 + 8e-9 < times["refused_rise"] <= 1197e-9 + 16e-9
