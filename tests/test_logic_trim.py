import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_reference as ref  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_bench(folder, bands, steps):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    lines = [f"counts {band} {' '.join(map(str, counts))}" for band, counts in bands.items()]
    lines += [" ".join(map(str, step)) for step in steps]
    cases = folder / "cases.txt"
    cases.write_text("\n".join(lines) + "\n")
    image = folder / "cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "zaptile_cal_tb.sv"),
                    str(ROOT / "rtl" / "zaptile_cal.sv"), str(ROOT / "rtl" / "zaptile_log2.sv")],
                   check=True, timeout=300)
    sim = subprocess.run(["vvp", "-n", str(image), f"+cases={cases}"], capture_output=True,
                         text=True, check=True, timeout=300)
    return ref.read_results(sim.stdout)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    bands, steps = ref.read_cases(CASES / "logic_trim.txt")
    return bands, steps, run_bench(tmp_path_factory.mktemp("cal"), bands, steps)


def limits_by_ratio(steps):
    """Band limit in force at each ratio step, in order."""
    limit, out = 15, []
    for step in steps:
        if step[0] == "limit":
            limit = step[1]
        elif step[0] == "ratio":
            out.append((step[1], limit))
    return out


def test_every_case_reports(results):
    bands, steps, got = results
    ratios = limits_by_ratio(steps)
    kinds = [kind for kind, _ in got]
    assert kinds.count("choose") == len(ratios)
    assert kinds.count("trim") == len(ratios) * len(bands)
    assert kinds.count("segment") == 4 * len(bands)


def test_band_choice_has_most_room(results):
    bands, steps, got = results
    chosen = [numbers for kind, numbers in got if kind == "choose"]
    for (ratio, limit), (k, found, band) in zip(limits_by_ratio(steps), chosen):
        assert k == ratio
        expected = ref.choose(bands, ratio, limit)
        assert found == (expected is not None), ratio
        if expected is not None:
            assert band == expected, (ratio, band, expected)


def test_trim_code_segment_and_tap(results):
    bands, _, got = results
    for kind, (ratio, band, found, code, segment, tap) in ((k, n) for k, n in got if k == "trim"):
        expected_code, expected_segment, expected_tap = ref.trim(bands[band], ratio)
        # outside a band the curvature is extrapolated and the log resolution counts more
        tolerance = 1 if found else max(1, round(0.02 * expected_code))
        assert abs(code - expected_code) <= tolerance, (ratio, band, code, expected_code)
        assert segment == expected_segment, (ratio, band)
        assert tap == expected_tap, (ratio, band)


def test_trim_codes_span_the_range(results):
    codes = [numbers[3] for kind, numbers in results[2] if kind == "trim" and numbers[2]]
    assert min(codes) < 60 < max(codes)


def test_segment_codes(results):
    bands, _, got = results
    for band, segment, found, code in (n for k, n in got if k == "segment"):
        assert found == 1
        assert abs(code - ref.segment_code(bands[band], segment)) <= 1, (band, segment, code)


def test_short_count_against_the_target(results):
    bands, _, got = results
    for ratio, band, above in (n for k, n in got if k == "short"):
        middle = math.log(bands[band][2])
        if abs(middle - ref.target(ratio)) > 0.03:
            assert above == (middle > ref.target(ratio)), (ratio, band)


def test_drift_step_loads_the_new_entry(results):
    bands, steps, got = results
    ratio, expected = None, []
    for step in steps:
        if step[0] == "target":
            ratio = step[1]
        elif step[0] == "drift":
            expected.append((ratio, step[1], step[2] == "up"))
    drifts = [numbers for kind, numbers in got if kind == "drift"]
    shifted = [numbers for kind, numbers in got if kind == "shifted"]
    assert len(drifts) == len(expected) == 6 and len(shifted) == 4 * len(expected)
    logs = {band: [math.log(c) for c in counts] for band, counts in bands.items()}
    kinds = set()
    for index, ((ratio, band, upward), numbers) in enumerate(zip(expected, drifts)):
        k, old, up, found, code, segment, tap = numbers
        assert (k, old, up) == (ratio, band, int(upward))
        new, kind, entry, old_entry = ref.drift(logs, band, upward, ratio)
        kinds.add(kind)
        if kind == "gap":
            # the target sits at the new band's end that the step came from
            assert segment == (3 if upward else 0), (band, segment)
        # every step loads a code from the new band's entry, counted or copied
        assert found == 1, (band, upward)
        expected_code, expected_segment, expected_tap = ref.trim_logs(entry, ratio)
        assert abs(code - expected_code) <= 1, (band, code, expected_code)
        assert (segment, tap) == (expected_segment, expected_tap), (band, upward)
        for new_band, seg, seg_found, seg_code in shifted[4 * index:4 * index + 4]:
            assert new_band == new and seg_found == 1
            assert abs(seg_code - ref.segment_code_logs(entry, seg)) <= 1, (new, seg, seg_code)
        logs[new], logs[band] = entry, old_entry
    assert kinds == {"counted", "spacing", "copy", "gap"}


def test_concave_band_reaches_its_top(results):
    # with limit 0 only band 0 may take K = 19, which it reaches 0.3% under 0.72 vdd
    bands, steps, got = results
    chosen = dict((ratio, numbers) for (ratio, limit), numbers in
                  zip(limits_by_ratio(steps), (n for k, n in got if k == "choose")) if limit == 0)
    assert 0 < ref.room(bands[0], 19) < 0.005
    assert chosen[19][1:] == [1, 0]


def test_bracketing_matches_the_reference(results):
    bands, steps, got = results
    limits, limit, checked = iter(limits_by_ratio(steps)), 15, 0
    for kind, numbers in got:
        if kind == "choose":
            limit = next(limits)[1]
        elif kind == "trim":
            ratio, band, found = numbers[:3]
            room = ref.room(bands[band], ratio)
            # a room within the log's resolution may go either way
            if abs(room) > 0.002:
                assert found == int(room >= 0 and band <= limit), (ratio, band, room)
                checked += 1
    assert checked > 50


def test_garbled_bench_output_fails():
    with pytest.raises(ValueError):
        ref.read_results("choose 12 1 4\ntrim 12 x\ndone\n")
    with pytest.raises(ValueError):
        ref.read_results("choose 12 1 4\n")


def test_in_band_follows_the_presented_band(results):
    bands, steps, got = results
    trims = [n for k, n in got if k == "trim"]
    inband = [n for k, n in got if k == "inband"]
    early = [n for k, n in got if k == "early"]
    assert len(inband) == len(early) == len(trims)
    for (ratio, band, found, *_), (k, b, value) in zip(trims, inband):
        assert (k, b) == (ratio, band)
        assert value == found, (ratio, band)
    # one cycle after the band moves the entry has not been read yet
    assert all(value == 0 for _, _, value in early)
    assert any(value == 1 for _, _, value in inband)
