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
one run of ``make leakage-sweep`` on the tree of commit bf40db3, the four corners side by side, with
the leakage deck taking the 1e14 Ohm shunt of the other channel benches instead of the bias cores'
nodesets. The target runs, for each corner (CORNER one of tt, ss_cold, ss_hot and ff_hot):

.. code-block:: sh

   signoff sim benches/leakage.toml leakage --corner CORNER --out build/leakage/CORNER

No run's log shows a transient operating point in the sweeps, and the bench's step that works out the
figures fails if one does. At ss_cold both sweeps ran, but the operating point at code 0 in trim mode
failed in every stepping mode and went on to a transient one, so that corner has baselines and no
trim window.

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
     - 353.14
     - 345.23
     - 369.45
     - 490.03
   * - 0.25
     - 371.87
     - 365.31
     - 388.76
     - 502.51
   * - 0.5
     - 390.59
     - 385.59
     - 408.88
     - 515.98
   * - 0.75
     - 409.32
     - 405.97
     - 429.25
     - 529.67
   * - 1
     - 428.04
     - 426.38
     - 449.67
     - 543.47
   * - 1.25
     - 446.78
     - 446.79
     - 470.09
     - 557.44
   * - 1.5
     - 465.50
     - 467.20
     - 490.53
     - 571.61
   * - 1.75
     - 484.23
     - 487.61
     - 511.04
     - 585.92
   * - 2
     - 502.96
     - 508.02
     - 531.63
     - 600.34
   * - Slope, least squares over 0 to 2 nA (mV/nA)
     - 74.91
     - 81.47
     - 81.31
     - 55.37
   * - Slope between 0.75 and 1.25 nA (mV/nA)
     - 74.92
     - 81.64
     - 81.69
     - 55.53

Between neighbouring points of the table the slope lies from 74.9 to 74.9 mV/nA at tt, from 80.3
to 81.7 mV/nA at ss_cold and from 77.2 to 82.3 mV/nA at ss_hot, lowest near no leakage. At ff_hot
the baseline sits 137 mV higher at no leakage than at tt, and its slope rises from 49.9 to
57.7 mV/nA over the sweep.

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
     - 351.61
     - no figure
     - 356.14
     - 357.76
   * - Trim-mode threshold, code 0 (mV)
     - 405.57
     - no figure
     - 410.57
     - 413.17
   * - Trim-mode threshold, code 15 (mV)
     - 442.91
     - no figure
     - 448.06
     - 451.20
   * - LSB (mV)
     - 2.490
     - no figure
     - 2.499
     - 2.536
   * - Window for the baseline (mV)
     - 405.57 to 445.40
     - no figure
     - 410.57 to 450.56
     - 413.17 to 453.74
   * - Leakage covered (nA)
     - 0.700 to 1.232
     - no figure
     - 0.521 to 1.011
     - none from 0 to 2 nA
   * - Covered below 1 nA (nA)
     - 0.300
     - no figure
     - 0.479
     - none
   * - Covered above 1 nA (nA)
     - 0.232
     - no figure
     - 0.011
     - none

The window is about 0.5 nA wide at tt and ss_hot, but it is not centred on 1 nA: at ss_hot the
baseline at 1 nA lies 0.9 mV below the top of the window, so a little more leakage sends the search
to code 15 with the threshold less than 1 fC above the baseline. At ff_hot the baseline at 1 nA lies
89.7 mV above the window, and even at no leakage it lies above it. At that corner the trim covers no
leakage in the sweep, and by the search rule above the search ends on code 15.
