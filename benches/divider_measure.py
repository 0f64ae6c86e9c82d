"""Edge counting and the searches of the divider bench."""

import numpy as np

from measure import MeasureError


def period_counts(clock_rises, fb_rises):
    """Input rising edges in each fb period (fb[i], fb[i + 1]], with each period's end time.

    fb edges after the last input edge are dropped: their periods may lack input edges.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if clock_rises.ndim != 1 or fb_rises.ndim != 1:
        raise MeasureError("edge lists must be 1-d")
    if np.any(np.diff(clock_rises) <= 0) or np.any(np.diff(fb_rises) <= 0):
        raise MeasureError("edge times must rise strictly")
    if len(clock_rises) == 0:
        raise MeasureError("no input edges")
    fb_rises = fb_rises[fb_rises <= clock_rises[-1]]
    if len(fb_rises) < 2:
        raise MeasureError(f"{len(fb_rises)} fb edges within the input clock, no whole period")
    ends = fb_rises[1:]
    counts = (np.searchsorted(clock_rises, fb_rises[1:], side="right")
              - np.searchsorted(clock_rises, fb_rises[:-1], side="right"))
    return counts.astype(int), ends


def checked_periods(counts, ends, segments):
    """counts and ends as arrays and the segments' start times, after checking their lengths and order."""
    counts = np.asarray(counts, dtype=int)
    ends = np.asarray(ends, dtype=float)
    if len(counts) != len(ends):
        raise MeasureError("counts and ends differ in length")
    if not segments:
        raise MeasureError("no segments")
    times = [t for t, _ in segments]
    if any(b <= a for a, b in zip(times[:-1], times[1:])):
        raise MeasureError("segments out of time order")
    return counts, ends, times


def segment_faults(counts, ends, segments, start):
    """Check a run of ratio segments against the counts of its fb periods.

    segments: (t_from, ratio) in time order; segment i holds from its t_from to the next one's.
    Within a segment, periods may count the previous ratio until the first period of the new
    one; after that every period counts the new ratio. Periods ending before start (power-up)
    are not judged. Returns (faults, torn, right): faults are periods breaking that rule, torn
    the periods counting neither the previous nor the new ratio, right the periods of each
    segment that count its ratio.
    """
    counts, ends, times = checked_periods(counts, ends, segments)
    faults = 0
    torn = 0
    right = [0] * len(segments)
    switched = [False] * len(segments)
    for count, end in zip(counts, ends):
        if end < start:
            continue
        i = int(np.searchsorted(times, end, side="right")) - 1
        if i < 0:
            continue
        new = segments[i][1]
        old = segments[i - 1][1] if i > 0 else None
        if count == new:
            right[i] += 1
            switched[i] = True
        elif count == old and not switched[i]:
            pass
        else:
            faults += 1
            if count != old:
                torn += 1
    return faults, torn, right


def sequence_faults(counts, ends, segments, start):
    """Check a run of distinct ratios, loaded one after another, against its fb periods.

    segments: (t_from, ratio) in time order, t_from being the ld rise of that ratio. The counts
    must step through the ratios in order: a period counts the ratio in force, or a later one
    whose ld rose before the period ended, which is then in force. Unlike segment_faults, a
    ratio may still be counting after the next ld rise, so the loads can follow each other
    within one period. Periods ending before start (power-up) are not judged. Returns
    (faults, torn, right): faults are periods breaking that rule, torn the periods counting
    neither the ratio in force, the one before it nor a later loaded one, right the periods
    counting each ratio (zero for a ratio that was never loaded).
    """
    counts, ends, times = checked_periods(counts, ends, segments)
    ratios = [r for _, r in segments]
    if len(set(ratios)) != len(ratios):
        raise MeasureError("a ratio appears twice in the sequence")
    faults = 0
    torn = 0
    right = [0] * len(segments)
    current = 0
    for count, end in zip(counts, ends):
        if end < start:
            continue
        if count == ratios[current]:
            right[current] += 1
            continue
        later = [k for k in range(current + 1, len(ratios)) if ratios[k] == count and times[k] < end]
        if later:
            current = later[0]
            right[current] += 1
            continue
        faults += 1
        if current == 0 or count != ratios[current - 1]:
            torn += 1
    return faults, torn, right


def aligned_switch(clock_rises, fb_rises, ratio, until, lag):
    """Where a slower clock can take over a run so that the next fb period counts slow cycles
    only: the index of that input rise, and the number of input rises after it up to the fb edge.

    clock_rises and fb_rises come from a run at the fast clock that holds ratio from power-up,
    until another ratio is loaded. The fb edge taken is the first one that ends the second period
    of the first unbroken run of periods counting ratio, at most until; the counts of the next
    period start with the input cycle after the one that raised it, which is at most lag before
    it. The rise returned is the last one at least lag before that fb edge; in the slow run the
    fb edge follows within as many slow rises as the fast run has between the two.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    counts, ends = period_counts(clock_rises, fb_rises)
    steady = np.flatnonzero(counts == ratio)
    if len(steady) == 0:
        raise MeasureError(f"no period of {ratio}")
    second = steady[0] + 1
    if second >= len(counts) or counts[second] != ratio or ends[second] > until:
        raise MeasureError(f"no two periods of {ratio} before {until:.4g} s")
    edge = ends[second]
    index = int(np.searchsorted(clock_rises, edge - lag, side="right")) - 1
    if index < 0:
        raise MeasureError("no input rise before the fb edge")
    following = max(1, int(np.searchsorted(clock_rises, edge, side="right")) - 1 - index)
    return index, following


def highest_passing(passes, low, high, step, max_steps=12):
    """Highest value in [low, high] on a grid of step where passes holds, by bisection.

    low must pass (else None); if high passes, high is returned. passes is called at most
    max_steps + 2 times. The searches assume one boundary between passing and failing.
    """
    if step <= 0 or high < low:
        raise MeasureError("bad search bounds")
    if not passes(low):
        return None
    if passes(high):
        return high
    good, bad = low, high
    for _ in range(max_steps):
        if bad - good <= step * 1.0001:
            break
        mid = good + step * round((bad - good) / (2 * step))
        mid = min(max(mid, good + step), bad - step)
        if passes(mid):
            good = mid
        else:
            bad = mid
    return good


def lowest_passing(passes, low, high, step, max_steps=12):
    """Lowest value in [low, high] on a grid of step where passes holds, by bisection.

    If low passes, low is returned; high must pass otherwise (else None).
    """
    if step <= 0 or high < low:
        raise MeasureError("bad search bounds")
    if passes(low):
        return low
    if not passes(high):
        return None
    good, bad = high, low
    for _ in range(max_steps):
        if good - bad <= step * 1.0001:
            break
        mid = bad + step * round((good - bad) / (2 * step))
        mid = min(max(mid, bad + step), good - step)
        if passes(mid):
            good = mid
        else:
            bad = mid
    return good


def bracket_upward(passes, start, step, resolution, limit):
    """Highest value from start up where passes holds, with the failing value just above it.

    Trials lie on a grid of resolution from start. The trial rises by step, doubled after each
    pass, until one fails, and the last pass and that failure are then bisected until they are
    one resolution apart. Returns (highest pass, lowest fail), or None when start fails. A pass
    at limit raises, because no failure brackets it. The search assumes one boundary.
    """
    values = (start, step, resolution, limit)
    if not all(np.isfinite(values)) or not (0 < resolution <= step) or limit < start + step:
        raise MeasureError(f"bad upward search: start {start}, step {step}, resolution {resolution}, limit {limit}")

    def value(index):
        return round(start + index * resolution, 6)

    if not passes(value(0)):
        return None
    top = int(np.floor((limit - start) / resolution + 1e-9))
    good, jump = 0, max(1, int(round(step / resolution)))
    while True:
        trial = min(good + jump, top)
        if not passes(value(trial)):
            bad = trial
            break
        if trial == top:
            raise MeasureError(f"still passes at {value(top)}, the top of the search")
        good, jump = trial, 2 * jump
    while bad - good > 1:
        middle = (good + bad) // 2
        if passes(value(middle)):
            good = middle
        else:
            bad = middle
    return value(good), value(bad)


def first_passing(passes, values):
    """The first of values, in the order given, where passes holds; None when none does."""
    values = list(values)
    if not values:
        raise MeasureError("no values to try")
    for value in values:
        if passes(value):
            return value
    return None
