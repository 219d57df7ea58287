Readout channel datasheet
=========================

The channel reads one 30 pF silicon strip for gamma spectrometry. A dual-cascode charge amplifier
integrates the strip's charge on 300 fF and is reset continuously by a MOS device. Ten copies of
that device with a 3 pF capacitor cancel the reset pole into a CR-RC2 shaper that peaks after
about 2 us. A leading-edge discriminator with a 4-bit threshold trim fires at 1 fC, and a two-phase
peak detector holds the amplitude on 2 pF for an external converter. A beta multiplier and a
bandgap bias every block. 1.2 V logic runs the threshold search and the peak detector's phases.
The analog blocks use sg13_hv MOS of IHP SG13G2 and the kit's resistors and MIM capacitors. The
charge amplifier is drawn; the other blocks exist as schematics only.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 54

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - input
     - vdd_in less 0.54 to 0.95 V
     - Strip input. The strip's capacitance returns to vdd_in on the board side of its pad.
   * - test
     - input
     - 0 to vdd
     - Test charge through 200 fF. A falling step of 5 mV gives about 1 fC. The pulser returns to
       vdd_in on the board, because each mV between its return and vdd_in puts 0.2 fC on the input.
   * - aout
     - output
     - 0.35 to 2.3 V
     - Held amplitude while read is high.
   * - disc, peak
     - output
     - vddd
     - Discriminator and peak-found flags, to the logic.
   * - trim3 to trim0, trim_mode
     - input
     - vddd
     - Threshold code and search mode, from the logic.
   * - write, read, reset
     - input
     - vddd
     - Peak detector phases, from the logic.
   * - gain3 to gain0
     - input
     - vddd
     - Gain code, static, gain3 the most significant. A higher code lowers the gain.
   * - vdd_in
     - supply
     - 3.0 to 3.6 V
     - Input device and its replica only, on a pad of its own. It carries no switched current.
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - Every other analog block.
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Logic and level shifters.
   * - vss
     - ground
     - 0 V
     - Common return.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Analog supplies vdd and vdd_in
     - 3.0 to 3.6 V
   * - Logic supply vddd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Strip capacitance
     - 30 pF, returned to vdd_in
   * - Strip leakage
     - 1 nA nominal, see the baseline below
   * - Logic clock
     - 10 MHz

Every bench feeds each supply through its own 2 Ohm pad and returns vss through 1 Ohm.

Results
-------

The figures come from the clean-clone CI run of commit 55875d9 (``.ci/run``, which runs ``signoff run
signoff/channel.toml``). Transistor figures are from the schematics of every block but the charge
amplifier, which is extracted from its layout. Gain and ENC are per charge at the input, from a current
pulse of known area out of the input, after the gain calibration. The model rows come from the model
bench of the same run. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C)
and ff_hot (3.6 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Whole channel trims, shapes, fires at 1 fC and holds the peak
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ENC at 30 pF, estimate from .noise (e)
     - at most 380
     - 331.5
     - 310.4
     - 379.8
     - 355.6
   * - ENC of the front end (e)
     - at most 340
     - 296.3
     - 278.2
     - 337.9
     - 319.5
   * - ENC of everything after the front end (e)
     - at most 150
     - 148.6
     - 137.6
     - 173.4
     - 156.1
   * - Gain per input charge (mV/fC)
     - 18 to 22
     - 20.08
     - 19.82
     - 19.72
     - 19.92
   * - Gain per test charge (mV/fC)
     - printed
     - 18.96
     - 18.82
     - 18.71
     - 18.67
   * - Peaking time, pulse bench (us)
     - 2.0 within 5 % at tt
     - 1.999
     - 2.383
     - 2.474
     - 1.638
   * - Peaking time, noise bench (us)
     - printed
     - 1.988
     - 2.355
     - 2.445
     - 1.658
   * - Integral nonlinearity of the held amplitude, 2 to 80 fC of test charge through Ctest, 75 to 76 fC at the input (%)
     - at most 0.5
     - 0.032
     - 0.094
     - 0.023
     - 0.175
   * - Linear range above the baseline (V)
     - at least 1.6
     - 1.973
     - 1.965
     - 1.952
     - 1.765
   * - Undershoot after 80 fC, signed (%)
     - at most 1
     - 0.447
     - 0.870
     - 0.861
     - 0.222
   * - Charge amplifier loop phase margin at 30 pF (deg)
     - at least 55
     - 85.9
     - 85.5
     - 86.1
     - 86.5
   * - Phase margin of every other loop (deg)
     - at least 45
     - 63.7
     - 64.8
     - 64.3
     - 62.6
   * - Core current after a slow supply ramp, worst of -40 and 85 C (uA)
     - at least 1
     - 2.408
     - 2.180
     - 2.180
     - 2.684
   * - Bandgap start-up current after the ramp, worst of -40 and 85 C (nA)
     - at most 10
     - 0.0012
     - 0.0005
     - 0.0005
     - 0.0032
   * - Charge from a disc toggle or a peak detector phase (fC)
     - at most 0.02
     - 0.0085
     - 0.0057
     - 0.0051
     - 0.0115
   * - 1 mV at 100 kHz on vdd, as input charge, at gain code 8 (fC)
     - at most 0.05
     - 0.0126
     - 0.0124
     - 0.0185
     - 0.0182
   * - 1 mV at 100 kHz on vdd_in, as input charge, at gain code 8 (fC)
     - at most 0.05
     - 0.0203
     - 0.0209
     - 0.0227
     - 0.0190
   * - vref_in swing during an 80 fC event (mV)
     - at most 1
     - 0.360
     - 0.285
     - 0.299
     - 0.447
   * - Held amplitude against the shaped peak (mV)
     - at most 3, stretch
     - 1.29
     - 4.57
     - 3.27
     - 2.27
   * - Model against transistors, shaped peak (%)
     - at most 2
     - 0.70
     - 0.90
     - 0.91
     - 0.37
   * - ENC slope against input capacitance, model (e/pF)
     - at most 8, stretch
     - 5.27
     - 3.96
     - 6.09
     - 6.60
   * - Americium 59.5 keV line FWHM, model (keV)
     - printed
     - 2.97
     - 2.77
     - 3.37
     - 3.18

At tt, over 20 mismatch samples, the threshold after trim, in charge at the input, lay within
0.075 fC of 1 fC in every sample against 0.12 fC, at trim codes 1 to 12 with gain code 6. Before trim,
at code 8, it lay up to 0.890 fC off (sample 6), found to 0.04 fC. Supply power at tt is 3.97 mW against 6 mW. The logic bench found no failure and no unknown
output after reset. The logic's flow routes with no violation, with a worst setup slack of 77.65 ns and a
worst hold slack of 0.127 ns over the slow and fast corners with a 5 % derate.

Plots
-----

The shaped pulses and the nonlinearity are drawn by ``make datasheet-plots`` from the linearity run
at tt of the run above. The model's ENC and americium line are drawn by model/plots.py from the model
bench runs of the same run at the four corners, as the model page says. The layout picture is drawn
by ``make layout``.

.. image:: plots/pulses.png

.. image:: plots/nonlinearity.png

.. image:: plots/model_enc.png

.. image:: plots/model_americium.png

.. image:: csa_layout.png

Threshold trim
--------------

With no charge at the input, a rise of trim_start makes the logic hold code 8 with the 1 fC
current on for 2 ms while the channel settles, then set the four trim bits from the top. The wait
follows the power-up run below, in which vsh comes within 1 mV of its running level at most 1.38 ms
after the supplies start to rise. For each bit it applies the trial code, takes 31 samples of disc 4 us apart in trim mode, and keeps the
bit if most of them are high. In trim mode the threshold lies half an LSB below the code, so the
search ends on the code nearest the baseline. trim_done rises at the end, and trim_limit with it
when the code is 0 or 15. The LSB is 2.5 mV at vsh. A new trim_start may come from any state of
the sequencer; the peak detector stays in reset until the new search ends.

Gain calibration
----------------

The gain per true charge depends on the MIM capacitors' corner, which the test charge through
Ctest hides, because Ctest and Cf are both MIM. The pedestal is the intercept of the amplitudes of
two test-pulse heights, which the MIM corner does not move. The gain is then the slope from a known
line, 59.5 keV in silicon being 2.63 fC. The benches calibrate the same way on a current pulse of
known area out of the input, at gain code 8, and pick the code nearest 20 mV/fC at about 2 % a step,
a higher code lowering the gain. The shaper trims its gain by moving pieces of stage 2's C1 and C2
against each other, which keeps their product and the DC gain. In the run above the pulse bench chose
these codes (gains per input charge, schematic shaper, extracted charge amplifier):

=========  ==================  ====  ==========  ==========
corner     gain at code 8      code  calibrated  peaking
=========  ==================  ====  ==========  ==========
tt         19.30 mV/fC         6     20.08       2.00 us
ss_cold    17.50 mV/fC         2     19.82       2.38 us
ss_hot     17.40 mV/fC         2     19.72       2.47 us
ff_hot     21.50 mV/fC         12    19.92       1.64 us
=========  ==================  ====  ==========  ==========

Power-up
--------

``make power-up`` powers the whole channel from 0 V with every supply rising over 100 us and 1 nA of
strip leakage, keeps the logic in the state in which it waits (code 8, the 1 fC current on, the
peak detector in reset) until 2.1 ms, the ramp and the 2 ms of SETTLE_CYCLES, and then runs the trim
search in d_cosim. It records when vsh, the charge amplifier's output and vref_in last leave 1 mV of
the level they hold before the search, counted from the start of the ramp. The run was made on the
tree of b1d7812, whose circuits the run above shares, schematic with the extracted charge amplifier,
with the power-up deck's gmin at 1e-11 S as committed.

=========  ==========  ==========  ==========  =============  ==================
corner     vsh         out         vref_in     code searched  code, channel bench
=========  ==========  ==========  ==========  =============  ==================
tt         1.191 ms    1.140 ms    0.685 ms    8              8
ss_cold    1.361 ms    1.257 ms    0.821 ms    11             11
ss_hot     1.377 ms    1.324 ms    0.833 ms    11             11
ff_hot     1.044 ms    1.026 ms    0.560 ms    5              5
=========  ==========  ==========  ==========  =============  ==================

The gate filters settle one after another, the bias cell's first, so vsh is last. After the wait the
search ends on the code that the channel bench finds from Newton's operating point at every corner.
vsh settles 0.94 to 1.28 ms into the 2 ms wait, so SETTLE_CYCLES leaves at least 0.72 ms of margin when
trim_start comes once the supplies are up.

Baseline against leakage
------------------------

At tt the baseline at vsh moves 61.7 mV for each nA of strip leakage, and the trim covers 0.66 to
1.30 nA. It covers 0.60 to 1.18 nA at ss_cold, 0.59 to 1.18 nA at ss_hot and 0.74 to 1.45 nA at ff_hot.
The leakage page gives the sweep at each corner and the command that made it.

Limits of this version
----------------------

* The back end takes more than its 150 e at ss_hot and ff_hot, and ENC at ss_hot lies 0.2 e under
  its limit. ENC is an estimate from .noise, because ngspice has no periodic noise analysis and its
  devices are silent in a transient.
* ngspice still stops a run now and then in the bandgap's npn13G2 diodes, where the core turns on
  within a microsecond, or fails an operating point, so the whole-channel benches keep a 1e14 Ohm
  shunt on every node and the power-up deck keeps gmin at 1e-11 S (design failures).
* The held amplitude lies 3.3 to 4.6 mV below the shaped peak at ss_hot and ss_cold, against the 3 mV
  aimed at. It lies 1.3 mV from it at tt and 2.3 mV at ff_hot.
* The undershoot after 80 fC reaches 0.87 % at ss_cold, mostly the peak detector's read-end kick:
  when read ends, the amplifier's input gates, still at the held level, go back onto vsh.
* The channel needs up to 1.38 ms after its supplies start to rise before vsh is within 1 mV of its
  running level. A fast-settle switch across the filters is not part of this version.
* Only the charge amplifier is drawn. Every other block is simulated from its schematic with
  estimated wire loads.
