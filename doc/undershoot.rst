Undershoot over mismatch at ss_cold
===================================

The pulse bench was run over 20 mismatch samples at ss_cold with
``signoff sim signoff/channel.toml pulse --corner ss_cold --samples 20 -j 4 --out build/undershoot_mismatch``,
the command of ``make undershoot-mismatch`` with four runs at a time, on the tree of commit bc2bbd2 (its
benches and circuits), beside four leakage sweep runs on the machine's 8 cores. It took 9.8 minutes. The figures come from the
schematics with the charge amplifier extracted from its layout. Undershoot is the signed share of the
80 fC peak by which the tail falls below the baseline (the undershoot row, at most 1 %), and gain is
per input charge at the calibrated code, which the shaper of that tree ignored (it had no gain trim).

.. list-table::
   :header-rows: 1

   * - Run
     - Undershoot (%)
     - Gain (mV/fC)
   * - nominal
     - 0.0425
     - 17.74
   * - sample 1
     - no operating point
     - 
   * - sample 2
     - 0.0451, after a calibration run with no operating point
     - 
   * - sample 3
     - 0.0805
     - 17.78
   * - sample 4
     - 0.0467
     - 17.71
   * - sample 5
     - 0.1863
     - 17.70
   * - sample 6
     - no operating point
     - 
   * - sample 7
     - 0.0362
     - 17.80
   * - sample 8
     - 0.0774
     - 17.73
   * - sample 9
     - 0.0614
     - 17.73
   * - sample 10
     - 0.0202
     - 17.75
   * - sample 11
     - 0.0464
     - 17.75
   * - sample 12
     - 0.0285
     - 17.71
   * - sample 13
     - 0.0598
     - 17.71
   * - sample 14
     - no operating point
     - 
   * - sample 15
     - 0.0405
     - 17.73
   * - sample 16
     - 0.1790
     - 17.70
   * - sample 17
     - 0.0968
     - 17.71
   * - sample 18
     - 0.0411
     - 17.78
   * - sample 19
     - 0.2980
     - 17.67
   * - sample 20
     - 0.3617
     - 17.73

17 runs gave a full figure, from 0.0202 to 0.3617 %, all within the row's 1 %. Sample 2's calibration run
found no operating point, and its second run, at gain code 8, gave an undershoot of 0.0451 %. Samples 1,
6 and 14 found no operating point: plain Newton, gmin and source stepping failed, and ngspice's
transient fallback stopped with "timestep too small" in the bandgap's pnpMPA, as in item R29 of the
design review. The run is therefore not complete and stays in the pending list.
