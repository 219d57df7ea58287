Undershoot over mismatch at ss_cold
===================================

The pulse bench was run over 20 mismatch samples at ss_cold with
``signoff sim signoff/channel.toml pulse --corner ss_cold --samples 20 -j 4 --out build/undershoot_mismatch``,
the command of ``make undershoot-mismatch`` with four runs at a time. It ran at the lowest priority
beside a whole CI run on the same 8 cores. The figures come from the schematics with the charge
amplifier extracted from its layout; undershoot is the share of the 80 fC peak by which the tail
falls below the baseline (the undershoot row, at most 1 %).

.. list-table::
   :header-rows: 1

   * - Run
     - Undershoot (%)
     - Gain (mV/fC)
   * - nominal
     - did not finish
     - 
   * - sample 1
     - did not finish
     - 
   * - sample 2
     - did not finish
     - 
   * - sample 3
     - did not finish
     - 
   * - sample 4
     - 0.0207
     - 16.78
   * - sample 5
     - 0.0117
     - 16.72
   * - sample 6
     - no operating point
     - 
   * - sample 7
     - 0.0393
     - 16.71
   * - sample 8
     - no operating point
     - 
   * - sample 9
     - 0.0087
     - 16.72
   * - sample 10
     - 0.0318
     - 16.67
   * - sample 11
     - 0.0007
     - 16.77
   * - sample 12
     - 0.0363
     - 16.76
   * - sample 13
     - 0.0336
     - 16.72
   * - sample 14
     - 0.0000
     - 16.73
   * - sample 15
     - 0.3049
     - 16.67
   * - sample 16
     - 0.0017
     - 16.70
   * - sample 17
     - 0.0085
     - 16.68
   * - sample 18
     - 0.0228
     - 16.67
   * - sample 19
     - 0.2219
     - 16.69
   * - sample 20
     - did not finish
     - 

14 runs gave a figure, from 0.0000 to 0.3049 %, all within the row's 1 %.
Runs marked "did not finish" were still running or had been stopped by the 30-minute time-out while
the CI run held the cores; runs marked "no operating point" failed in every stepping mode for that
mismatch sample, as in item R29 of the design review. The run is therefore not complete and stays in the pending list.
