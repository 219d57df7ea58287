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

The figures come from ``signoff run signoff/channel.toml`` on commit db03bcf, run before the CI run of
536bca6, which changes only the pending list. Transistor figures are from the schematics of every block but
the charge amplifier, which is extracted from its layout. Gain and ENC are per charge at the input, from a
current pulse of known area out of the input, after the gain calibration. The model rows come from the model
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
     - no operating point
     - pass
     - no operating point
   * - ENC at 30 pF, estimate from .noise (e)
     - at most 380
     - 331.6
     - 315.6
     - 379.2
     - 350.8
   * - ENC of the front end (e)
     - at most 340
     - 297.5
     - 284.9
     - 338.5
     - 314.9
   * - ENC of everything after the front end (e)
     - at most 150
     - 146.5
     - 135.6
     - 170.9
     - 154.6
   * - Gain per input charge (mV/fC)
     - 18 to 22
     - 19.97
     - 20.25
     - 20.20
     - 19.84
   * - Gain per test charge (mV/fC)
     - printed
     - 18.84
     - 19.10
     - 19.02
     - 18.59
   * - Integral nonlinearity of the held amplitude, 2 to 80 fC (%)
     - at most 0.5
     - 0.106
     - 0.097
     - 0.315
     - 0.719
   * - Linear range above the baseline (V)
     - at least 1.6
     - 2.013
     - 2.006
     - 1.988
     - 1.649
   * - Undershoot after 80 fC, signed (%)
     - at most 1
     - 0.033
     - 0.476
     - 0.268
     - 0.037
   * - Charge amplifier loop phase margin at 30 pF (deg)
     - at least 55
     - 85.9
     - 85.5
     - 86.1
     - 86.5
   * - Phase margin of every other loop (deg)
     - at least 45
     - 61.9
     - 63.4
     - 62.2
     - 60.4
   * - Core current after a slow supply ramp, worst of -40 and 85 C (uA)
     - at least 1
     - 2.42 at 85 C, -40 C stopped
     - 2.15
     - 2.15
     - 2.69
   * - Charge from a disc toggle or a peak detector phase (fC)
     - at most 0.02
     - 0.0082
     - 0.0058
     - 0.0044
     - 0.0174
   * - 1 mV at 100 kHz on vdd, as input charge (fC)
     - at most 0.05
     - 0.0146
     - 0.0143
     - 0.0203
     - 0.0202
   * - 1 mV at 100 kHz on vdd_in, as input charge (fC)
     - at most 0.05
     - 0.0175
     - 0.0177
     - 0.0193
     - 0.0166
   * - vref_in swing during an 80 fC event (mV)
     - at most 1
     - 0.833
     - 0.704
     - 0.577
     - 1.011
   * - Peaking time (us)
     - 2.0 within 5 % at tt
     - 2.34
     - 2.80
     - 3.00
     - 1.91
   * - Held amplitude against the shaped peak (mV)
     - at most 3, stretch
     - 11.7
     - 5.0
     - 6.3
     - 65.8
   * - Model against transistors, shaped peak (%)
     - at most 2
     - 0.99
     - 1.00
     - 1.06
     - 0.40
   * - ENC slope against input capacitance, model (e/pF)
     - at most 8, stretch
     - 4.69
     - 3.52
     - 5.46
     - 5.95
   * - Americium 59.5 keV line FWHM, model (keV)
     - printed
     - 2.97
     - 2.82
     - 3.37
     - 3.13

At tt only, over 20 mismatch samples, the threshold after trim, in charge at the input, lay within
0.116 fC of 1 fC in the 19 samples that finished, against 0.12 fC. Sample 6 stopped in ngspice on its
threshold deck, so the row stays open. Supply power at tt is 3.97 mW against 6 mW. The
logic bench found no failure and no unknown output after reset. The logic's flow routes with no
violation, with a worst setup slack of 77.42 ns and a worst hold slack of 0.117 ns over the slow and
fast corners with a 5 % derate.

Plots
-----

The shaped pulses and the nonlinearity are drawn by ``make datasheet-plots`` from the linearity run
at tt of the run above. The model's ENC and americium line are drawn by ``make model-plots`` from
model bench runs at the four corners, as the model page says. The layout picture is drawn by
``make layout``.

.. image:: plots/pulses.png

.. image:: plots/nonlinearity.png

.. image:: plots/model_enc.png

.. image:: plots/model_americium.png

.. image:: csa_layout.png

Threshold trim
--------------

With no charge at the input, a rise of trim_start makes the logic hold code 8 with the 1 fC
current on for 2 ms while the channel settles, then set the four trim bits from the top. The wait
follows the power-up run below: after the supplies rise, vsh needs up to about 1.2 ms to come within
1 mV of its running level. For
each bit it applies the trial code, takes 31 samples of disc 4 us apart in trim mode, and keeps the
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
tt         19.59 mV/fC         7     19.97       2.34 us
ss_cold    17.76 mV/fC         2     20.25       2.80 us
ss_hot     17.69 mV/fC         2     20.20       3.00 us
ff_hot     21.84 mV/fC         13    19.84       1.91 us
=========  ==================  ====  ==========  ==========

Baseline against leakage
------------------------

At tt the baseline at vsh moves 74.9 mV for each nA of strip leakage, and the trim covers 0.70 to
1.23 nA. At ff_hot the baseline at 1 nA already lies above the trim's reach. The leakage page gives
the sweep at each corner and the command that made it.

Limits of this version
----------------------

* ngspice finds no operating point for the whole channel deck at ss_cold and ff_hot, and stops one
  trim sample and the bias cell's slow ramp at tt and -40 C, in the bandgap's pnpMPA (design failures).
* The back end takes more than its 150 e at ss_hot and ff_hot, and ENC at ss_hot lies 0.8 e under
  its limit. ENC is an estimate from .noise, because ngspice has no periodic noise analysis and its
  devices are silent in a transient.
* vref_in moves 1.011 mV during an 80 fC event at ff_hot, against 1 mV.
* The peaking time is 2.34 us at tt against the 2.0 us aimed at.
* The held amplitude lies 5 to 66 mV from the shaped peak, against the 3 mV aimed at, and sets the
  nonlinearity of the held amplitude at ff_hot (0.719 % against a shaped 0.153 %).
* The trim covered 0.70 to 1.23 nA of strip leakage at tt and none at ff_hot on an earlier tree,
  before the gain trim and the stage 1 loads (the leakage page); not rerun.
* After the supplies rise, the channel needs about 0.35 ms at ss_cold and 0.23 ms at ff_hot with no
  strip leakage to reach its running state: the bias filters charge for about 150 us, and then the
  charge amplifier's output sits at vdd until its reset device discharges it (make power-up on the
  tree after bc55fb5, before this version's filters, schematic with the extracted charge amplifier).
* Only the charge amplifier is drawn. Every other block is simulated from its schematic with
  estimated wire loads.
