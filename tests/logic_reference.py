"""Band choice and trim of the logic, in floating point, as the plan states them."""

import math
import re
from pathlib import Path

TAPS = (0.42, 0.50, 0.58, 0.66, 0.74)
VDD = 0.70
FREF = 250e6
LONG_WINDOW = 512
CAL_RATIO = 12
GAIN = 12.67


def law_counts(f0, g, g2, v0):
    counts = []
    for tap in TAPS:
        x = tap * VDD - v0
        f = f0 * math.exp(g * x + g2 * x * x)
        counts.append(round(LONG_WINDOW * f / CAL_RATIO / FREF))
    return counts


def read_cases(path):
    """(bands {band: counts}, steps): steps are ("ratio", K) (choose and trim), ("target", K)
    (ratio alone), ("segments",), ("limit", L) and ("drift", band, "up" or "down")."""
    bands, steps = {}, []
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "law" and len(words) == 6:
            bands[int(words[1])] = law_counts(*map(float, words[2:]))
        elif words[0] == "counts" and len(words) == 7:
            bands[int(words[1])] = [int(w) for w in words[2:]]
        elif words[0] in ("ratio", "limit", "target") and len(words) == 2:
            steps.append((words[0], int(words[1])))
        elif words[0] == "drift" and len(words) == 3 and words[2] in ("up", "down"):
            steps.append(("drift", int(words[1]), words[2]))
        elif words == ["segments"]:
            steps.append(("segments",))
        else:
            raise ValueError(f"unparsed case line: {line}")
    return bands, steps


def target(ratio):
    return math.log(LONG_WINDOW * ratio / CAL_RATIO)


def window_ends(counts):
    return window_ends_logs([math.log(c) for c in counts])


def window_ends_logs(y):
    """ln c at 0.44 and 0.72 vdd from the quadratic through the three end taps."""
    return ((21 * y[0] + 14 * y[1] - 3 * y[2]) / 32,
            (21 * y[4] + 14 * y[3] - 3 * y[2]) / 32)


def room(counts, ratio):
    """Room of the target inside 0.44 to 0.72 vdd, in ln units; negative outside."""
    low, high = window_ends(counts)
    t = target(ratio)
    return min(t - low, high - t)


def choose(bands, ratio, limit=15):
    best, best_room = None, None
    for band in sorted(bands):
        r = room(bands[band], ratio)
        if band <= limit and r >= 0 and (best is None or r > best_room):
            best, best_room = band, r
    return best


def clamp_code(slope):
    if slope <= 0:
        return 127
    return min(127, max(12, round(GAIN / slope)))


def trim(counts, ratio):
    """(code, segment, nearest tap): slope of ln c per tap at the target from the quadratic
    through the three taps around the tap nearest the target."""
    return trim_logs([math.log(c) for c in counts], ratio)


def trim_logs(y, ratio):
    t = target(ratio)
    segment = sum(1 for i in (1, 2, 3) if y[i] <= t)
    nearest = segment if t - y[segment] <= y[segment + 1] - t else segment + 1
    centre = min(3, max(1, nearest))
    a = (y[centre + 1] - y[centre - 1]) / 2
    b = (y[centre + 1] - 2 * y[centre] + y[centre - 1]) / 2
    square = a * a + 4 * b * (t - y[centre])
    slope = math.sqrt(square) if square > 0 else y[segment + 1] - y[segment]
    return clamp_code(slope), segment, nearest


def segment_code(counts, segment):
    """Code for the middle of a tap segment, from the same quadratic."""
    return segment_code_logs([math.log(c) for c in counts], segment)


def segment_code_logs(y, segment):
    centre = 1 if segment == 0 else 3 if segment == 3 else segment + 1
    a = (y[centre + 1] - y[centre - 1]) / 2
    b = (y[centre + 1] - 2 * y[centre] + y[centre - 1]) / 2
    slope = a + 2 * b * (segment + 0.5 - centre)
    if slope <= 0:
        slope = y[segment + 1] - y[segment]
    return clamp_code(slope)


def drift(logs, band, upward, ratio):
    """(new band, kind, new entry, old entry) of a band step at the window end that the target
    reached in band, with logs the ln entries as the logic holds them. Both entries are shifted
    by the offset that the old band showed there ("counted"). A band without counts gets the old
    band's entry shifted by the offset to the far neighbour's end instead, which adds one band's
    spacing ("spacing"). With no far neighbour ("copy"), or one that lies a band's span or more
    away, beyond a gap ("gap"), it takes the old band's own offset."""
    end = 1 if upward else 0
    t = target(ratio)
    new = band + 1 if upward else band - 1
    other = band - 1 if upward else band + 1
    low, high = window_ends_logs(logs[band])
    offset = t - (high if upward else low)
    old_entry = [y + offset for y in logs[band]]
    if new in logs:
        return new, "counted", [y + offset for y in logs[new]], old_entry
    kind = "copy"
    if other in logs:
        far = t - window_ends_logs(logs[other])[end]
        spacing = far - offset if upward else offset - far
        if 0 < spacing < high - low:
            offset, kind = far, "spacing"
        else:
            kind = "gap"
    return new, kind, [y + offset for y in logs[band]], old_entry


RESULT = re.compile(r"^(choose|trim|short|early|inband|segment|drift|shifted)((?: -?\d+)+)$")


def read_results(text):
    """Lines of the cal testbench as (kind, numbers); any other line fails."""
    results, finished = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == "done":
            finished = True
            continue
        match = RESULT.match(line)
        if match is None:
            raise ValueError(f"unparsed testbench line: {line}")
        results.append((match.group(1), [int(w) for w in match.group(2).split()]))
    if not finished:
        raise ValueError("testbench did not finish")
    return results
