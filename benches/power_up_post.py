"""Power-up: when vsh, the charge amplifier's output and vref_in last leave 1 mV of the level they
hold before the search, from the start of the supply ramp."""

import os
import sys
from pathlib import Path

import numpy as np

RUN = Path(os.environ["SIGNOFF_DIR"])
SEARCH_AT = 2.1e-3
FINAL_WINDOW = 10e-6
BAND = 1e-3

table = np.loadtxt(RUN / "power_up.txt")
if table.ndim != 2 or table.shape[1] != 6:
    sys.exit("power_up.txt does not hold three waveforms")
time = table[:, 0]
if time[-1] < SEARCH_AT:
    sys.exit(f"the run ended at {time[-1] * 1e6:.1f} us, before the search")
before = time <= SEARCH_AT
window = before & (time >= SEARCH_AT - FINAL_WINDOW)
for name, column in (("vsh", 1), ("out", 3), ("vref_in", 5)):
    wave = table[:, column]
    final = np.mean(wave[window])
    outside = np.nonzero(before & (np.abs(wave - final) > BAND))[0]
    settled = time[outside[-1] + 1] if outside.size else 0.0
    print(f"{name}_settled_us = {settled * 1e6:.1f}")
    print(f"{name}_final_v = {final:.5f}")
