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

The figures come from ``signoff run signoff/channel.toml`` in the CI run of commit 29bfea5 on a
clean clone, with the first shaper in the channel. Transistor figures are from the schematics of
every block but the charge amplifier, which is extracted from its layout. Gain and ENC are per charge
at the input, from a current pulse of known area out of the input. The model rows come from the model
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
     - search ends at code 15
     - search ends at code 15
   * - ENC at 30 pF, estimate from .noise (e)
     - at most 380
     - 357.3
     - 340.0
     - 409.8
     - 428.0
   * - ENC of the front end (e)
     - at most 340
     - 297.6
     - 285.5
     - 337.1
     - 287.4
   * - ENC of everything after the front end (e)
     - at most 150
     - 197.8
     - 184.7
     - 233.0
     - 317.1
   * - Gain per input charge (mV/fC)
     - 18 to 22
     - 19.55
     - 17.74
     - 17.54
     - 16.53
   * - Gain per test charge (mV/fC)
     - printed
     - 18.43
     - 16.80
     - 16.59
     - 15.32
   * - Integral nonlinearity of the held amplitude, 2 to 80 fC (%)
     - at most 0.5
     - 0.106
     - 0.096
     - 0.290
     - 1.852
   * - Linear range above the baseline (V)
     - at least 1.6
     - 2.009
     - 2.001
     - 1.974
     - 0
   * - Undershoot after 80 fC, signed (%)
     - at most 1
     - 0.034
     - 0.043
     - 0.075
     - 0.026
   * - Tail seven peaking times after 80 fC (%)
     - printed
     - 0.012
     - -0.040
     - -0.070
     - 0.100
   * - Charge amplifier loop phase margin at 30 pF (deg)
     - at least 55
     - 85.9
     - 85.5
     - 86.3
     - 87.4
   * - Phase margin of every other loop (deg)
     - at least 45
     - 61.9
     - 63.4
     - 62.2
     - 60.4
   * - Core current after a slow supply ramp, worst of -40 and 85 C (uA)
     - at least 1
     - 2.40
     - 2.16
     - 2.16
     - 2.69
   * - Charge from a disc toggle or a peak detector phase (fC)
     - at most 0.02
     - 0.0088
     - 0.0062
     - no toggle
     - no toggle
   * - 1 mV at 100 kHz on vdd, as input charge (fC)
     - at most 0.05
     - 0.0146
     - 0.0142
     - 0.0337
     - 0.182
   * - 1 mV at 100 kHz on vdd_in, as input charge (fC)
     - at most 0.05
     - 0.0069
     - 0.0071
     - 0.0190
     - 0.157
   * - vref_in swing during an 80 fC event (mV)
     - at most 1
     - 0.884
     - 0.754
     - 0.600
     - 0.977
   * - Peaking time (us)
     - 2.0 within 5 % at tt
     - 2.42
     - 3.00
     - 3.00
     - 2.24
   * - Held amplitude against the shaped peak (mV)
     - at most 3, stretch
     - 12.0
     - 6.4
     - 3.8
     - 64.9
   * - Model against transistors, shaped peak (%)
     - at most 2
     - 0.64
     - 0.63
     - 0.48
     - 18.37
   * - ENC slope against input capacitance, model (e/pF)
     - at most 8, stretch
     - 4.45
     - 3.32
     - 5.13
     - 5.67
   * - Americium 59.5 keV line FWHM, model (keV)
     - printed
     - 3.08
     - 2.93
     - 3.49
     - 3.94

At tt only, over 20 mismatch samples, the threshold after trim, in charge at the input, lay from
0.913 to 1.060 fC in the 17 samples that finished (worst error 0.087 fC against 0.12 fC), and from
0.239 to 1.597 fC before trim. Samples 4, 11 and 18 stopped on an operating point that ngspice did
not find, so the row stays open. Supply power at tt is 3.96 mW against 6 mW. The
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
current on for 200 us while the baseline settles, then set the four trim bits from the top. For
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
a higher code lowering the gain. This version's shaper has no gain trim, so the gain code has no
effect and the calibration gives a correction for the converter only. The folded-cascode shaper,
not yet in the channel, trims the gain by moving stage 2's C1 and C2 against each other. In its own
bench behind the extracted charge amplifier (``make shaper-folded``, schematic shaper) it gave:

=========  ============  ============  ============  ============
code       tt            ss_cold       ss_hot        ff_hot
=========  ============  ============  ============  ============
0          23.79         21.63         21.52         26.43
4          21.68         19.72         19.62         24.08
8          19.92         18.12         18.03         22.13
12         18.43         16.77         16.69         20.47
15         17.44         no run        15.80         19.37
peaking    2.08-2.11 us  2.48-2.51 us  2.57-2.60 us  1.73-1.75 us
=========  ============  ============  ============  ============

Gains are in mV/fC per input charge. At ss_cold code 15 went to ngspice's transient fallback and
gave no figure.

Baseline against leakage
------------------------

At tt the baseline at vsh moves 74.9 mV for each nA of strip leakage, and the trim covers 0.70 to
1.23 nA. At ff_hot the baseline at 1 nA already lies above the trim's reach. The leakage page gives
the sweep at each corner and the command that made it.

Limits of this version
----------------------

* Shaper stage 1 leaves saturation at ff_hot. There the gain, nonlinearity and range miss their
  limits, the baseline lies above the trim's reach so the search ends at code 15 (at ss_hot too),
  and supply ripple reaches vsh. The model's agreement misses at ff_hot for the same reason.
* At ss_hot and ff_hot disc never toggles in the kick bench, because the baseline lies above the
  trim's reach, so the kick row has no figure there.
* ENC misses its limit at ss_hot and ff_hot, and the back end takes more than its 150 e there. ENC
  is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are
  silent in a transient.
* The peaking time is 2.42 us at tt against the 2.0 us aimed at.
* The held amplitude lies 6 to 65 mV from the shaped peak, against the 3 mV aimed at.
* The trim covers 0.70 to 1.23 nA of strip leakage at tt and none at ff_hot.
* After the supplies rise, the channel needs about 0.35 ms at ss_cold and 0.23 ms at ff_hot with no
  strip leakage to reach its running state: the bias filters charge for about 150 us, and then the
  charge amplifier's output sits at vdd until its reset device discharges it (make power-up,
  schematic with the extracted charge amplifier).
* Only the charge amplifier is drawn. Every other block is simulated from its schematic with
  estimated wire loads.
