Baseline against strip leakage
==============================

What was run
------------

The leakage bench sweeps the board's strip leakage source and reads the baseline at the shaper
output vsh. Each point is a DC operating point of the whole channel, with the trim code at 8, the
discriminator in event mode and the peak detector in reset. One sweep goes from 1 nA up to 2 nA in
0.25 nA steps and another from 1 nA down to 0 nA in 10 pA steps, each point starting from the one
before. At 1 nA the bench then sets the discriminator to trim mode and reads the threshold at codes
0 and 15 from two more operating points. All figures come from the schematic with the charge
amplifier extracted from its layout; the other blocks are on their schematics. They were read from
one run of ``make leakage-sweep`` on the tree of commit b1d7812, the four corners side by side, with
the leakage deck taking the 1e14 Ohm shunt of the other channel benches. The target runs, for each
corner (CORNER one of tt, ss_cold, ss_hot and ff_hot):

.. code-block:: sh

   signoff sim benches/leakage.toml leakage --corner CORNER --out build/leakage/CORNER

No run's log shows a transient operating point, and the bench's step that works out the figures
fails if one does.

Earlier forms of the sweep failed at tt. A fresh operating point at no leakage failed in every
stepping mode, and ngspice went on to a transient operating point. A sweep step from 0.25 nA
straight to no leakage failed the same way, and its transient operating point stopped with
"timestep too small" in the bandgap's pnpMPA. A sweep in 0.05 nA steps from 1 nA down also fell
back to a transient operating point on the way. That is why the lower sweep takes 10 pA steps.

Baseline
--------

Baseline at vsh in mV, from the runs above:

.. list-table::
   :header-rows: 1

   * - Leakage (nA)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - 352.49
     - 348.87
     - 360.73
     - 355.26
   * - 0.25
     - 367.94
     - 365.39
     - 376.93
     - 369.60
   * - 0.5
     - 383.37
     - 382.09
     - 393.71
     - 383.74
   * - 0.75
     - 398.81
     - 398.88
     - 410.66
     - 397.83
   * - 1
     - 414.25
     - 415.69
     - 427.65
     - 411.93
   * - 1.25
     - 429.68
     - 432.51
     - 444.63
     - 426.02
   * - 1.5
     - 445.12
     - 449.33
     - 461.62
     - 440.12
   * - 1.75
     - 460.56
     - 466.14
     - 478.66
     - 454.19
   * - 2
     - 475.99
     - 482.96
     - 495.75
     - 468.25
   * - Slope, least squares over 0 to 2 nA (mV/nA)
     - 61.75
     - 67.12
     - 67.67
     - 56.44
   * - Slope between 0.75 and 1.25 nA (mV/nA)
     - 61.74
     - 67.27
     - 67.95
     - 56.37

Between neighbouring points of the table the slope lies from 61.7 to 61.8 mV/nA at tt, from 66.1 to
67.3 mV/nA at ss_cold, from 64.8 to 68.4 mV/nA at ss_hot and from 56.2 to 57.4 mV/nA at ff_hot. The
slope is that of the stage 1 feedback resistor, which the 2.0 us peaking shortened to 0.82 of its
former length (74.9 mV/nA at tt before).

Leakage that the trim covers
----------------------------

The trim window is measured, not computed: the bench reads the trim-mode threshold at codes 0 and
15 in the same run, and the LSB is a fifteenth of their difference. The search keeps a trial bit
while the baseline lies above the trim-mode threshold, so it ends on the highest code whose
trim-mode threshold lies below the baseline. By the discriminator's unit currents the event threshold
lies 8 LSB above the trim-mode threshold of the same code, so it then lies 7.5 LSB above the baseline within half an LSB, and a pulsed event needs about
half an LSB more than that static decision. This holds for a baseline from the trim-mode threshold at code 0 up to the one at code 15 plus
one LSB, a window of 16 LSB. A lower baseline leaves the threshold further above it, and a higher
one leaves the threshold closer to it. At codes 0 and 15 the logic raises its trim-limit flag, so
the last LSB at each end of the window is covered but flagged. The leakages at which the swept
baseline meets the two ends of the window, by linear interpolation between the points above, bound
the leakage that the trim covers. The runs above gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vbl (mV)
     - 351.70
     - 347.84
     - 357.47
     - 354.72
   * - Trim-mode threshold, code 0 (mV)
     - 393.23
     - 388.57
     - 399.57
     - 397.13
   * - Trim-mode threshold, code 15 (mV)
     - 430.54
     - 425.39
     - 437.14
     - 434.76
   * - LSB (mV)
     - 2.488
     - 2.455
     - 2.505
     - 2.509
   * - Window for the baseline (mV)
     - 393.23 to 433.03
     - 388.57 to 427.85
     - 399.57 to 439.65
     - 397.13 to 437.27
   * - Leakage covered (nA)
     - 0.660 to 1.304
     - 0.596 to 1.181
     - 0.587 to 1.177
     - 0.738 to 1.449
   * - Covered below 1 nA (nA)
     - 0.340
     - 0.404
     - 0.413
     - 0.262
   * - Covered above 1 nA (nA)
     - 0.304
     - 0.181
     - 0.177
     - 0.449

The window is 0.59 to 0.71 nA wide at every corner and holds 1 nA at each: the baseline at 1 nA lies
21.0 mV above the window's low end at tt, 27.1 at ss_cold, 28.1 at ss_hot and 14.8 at ff_hot, with the
window 39.3 to 40.1 mV wide. Ishift, 24 units since the peaking change, places it.
