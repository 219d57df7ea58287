"""Leakage sweep: slope of the baseline and the leakage range that the threshold trim covers.

The search keeps a trial bit while the baseline lies above the trim-mode threshold, so it ends on
the highest code whose trim-mode threshold lies below the baseline. For a baseline from the
trim-mode threshold at code 0 up to the one at code 15 plus one LSB, the event threshold then lies
1 fC above the baseline within half an LSB. The leakages at which the swept baseline meets those two
ends bound the range that the trim covers."""

import os
import re
import sys
from pathlib import Path

RUN = Path(os.environ["SIGNOFF_DIR"])
CENTRE_NA = 1.0

log = (RUN / "run.log").read_text(errors="replace")

# A failed operating point becomes a transient one, whose end need not be a DC solution.
if "Transient op started" in log:
    sys.exit("an operating point fell back to a transient one")

points = sorted((int(leak) / 1000, float(value))
                for leak, value in re.findall(r"(?m)^baseline_mv_at_(\d+)_pa = (\S+)\s*$", log))
expected = [step * 0.25 for step in range(9)]
if [leak for leak, _ in points] != expected:
    sys.exit(f"the deck printed baselines at {[leak for leak, _ in points]} nA, not at 0 to 2 nA in 0.25 nA steps")
thresholds = {}
for code in (0, 15):
    found = re.findall(rf"(?m)^trim_threshold_mv_at_code_{code} = (\S+)\s*$", log)
    if len(found) != 1:
        sys.exit(f"the deck printed no single trim-mode threshold at code {code}")
    thresholds[code] = float(found[0])

leaks = [leak for leak, _ in points]
baselines = [value for _, value in points]
mean_leak = sum(leaks) / len(leaks)
mean_baseline = sum(baselines) / len(baselines)
slope = (sum((leak - mean_leak) * (value - mean_baseline) for leak, value in points)
         / sum((leak - mean_leak) ** 2 for leak in leaks))
before, after = dict(points)[CENTRE_NA - 0.25], dict(points)[CENTRE_NA + 0.25]
centre_slope = (after - before) / 0.5

lsb = (thresholds[15] - thresholds[0]) / 15
low_edge = thresholds[0]
high_edge = thresholds[15] + lsb
print(f"slope_mv_per_na = {slope:.2f}")
print(f"slope_mv_per_na_at_1_na = {centre_slope:.2f}")
print(f"trim_lsb_mv = {lsb:.3f}")
print(f"trim_window_low_mv = {low_edge:.2f}")
print(f"trim_window_high_mv = {high_edge:.2f}")


def crossing(level):
    """Leakage at which the swept baseline meets level, by linear interpolation, or None."""
    for (leak_a, value_a), (leak_b, value_b) in zip(points, points[1:]):
        if min(value_a, value_b) <= level <= max(value_a, value_b) and value_a != value_b:
            return leak_a + (level - value_a) * (leak_b - leak_a) / (value_b - value_a)
    return None


centre = dict(points)[CENTRE_NA]
if not low_edge <= centre <= high_edge:
    # No leakage span is printed, since none lies around 1 nA.
    if centre > high_edge:
        print(f"baseline_above_trim_window_at_1_na_mv = {centre - high_edge:.1f}")
    else:
        print(f"baseline_below_trim_window_at_1_na_mv = {low_edge - centre:.1f}")
    sys.exit(0)

# The baseline rises with leakage, so the window's low end bounds the leakage from below.
rising = baselines[-1] > baselines[0]
low_leak = crossing(low_edge if rising else high_edge)
high_leak = crossing(high_edge if rising else low_edge)
if low_leak is None:
    print("note: the trim window reaches beyond 0 nA")
else:
    print(f"covered_leakage_low_na = {low_leak:.3f}")
    print(f"covered_below_1_na = {CENTRE_NA - low_leak:.3f}")
if high_leak is None:
    print("note: the trim window reaches beyond 2 nA")
else:
    print(f"covered_leakage_high_na = {high_leak:.3f}")
    print(f"covered_above_1_na = {high_leak - CENTRE_NA:.3f}")
