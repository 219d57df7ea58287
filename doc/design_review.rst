Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and
the plan. The first complete channel was then read from its own waveforms, the revised plan was
reviewed again, and a second reading of the plan worked five more cases through it. The table keeps
each fault that was shown, the fix taken, and the test or run that covers it. "To come" marks a
test that is not built yet; such items stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The search cleared a bit while disc was high, so every sample ended at code 0 or 15.
     - high
     - Keep the bit while disc is high, clear it when disc is low. A higher code raises the
       threshold.
     - Logic bench, balance points on both sides of every code. Channel bench at every corner.
   * - R2
     - The residual after trim was a full LSB and one-sided.
     - high
     - Ihalf replaces I1fC in trim mode, each trial starts with I1fC on, LSB 2.5 mV, hysteresis
       at most 0.3 mV. Building the logic showed that Ihalf on top of the code shifts the
       residual the wrong way, so the discriminator puts the trim-mode threshold half an LSB below
       the code (see the design failures).
     - Logic bench (trial order, final codes). The trim row with 20 samples (trim bench).
   * - R3
     - Threshold currents from the beta multiplier drift with temperature, so the 1 fC step
       spans 0.6 to 1.5 fC.
     - high
     - A bandgap current on pnpMPA. Ishift, I1fC, Ihalf and the DAC unit are ratios of it, and
       Rth is rppd like the bandgap resistors. trim_limit flags a search that ends at a rail.
     - Channel bench at every corner. The trim run at ss_cold and ff_hot outside CI is to come.
   * - R4
     - The CSA output ran out of headroom at tt and ff_hot.
     - high
     - Vsg1 >= Vsd(Mf) + 0.30 V + Vsd(source) at every corner, Vsd(Mf) about 0.1 V, follower
       source in weak inversion, M1 at 600 uA.
     - Range row (linearity bench to 100 fC) at every corner.
   * - R5
     - Reset gate and shaper reference had one net name in two cases.
     - high
     - Net names vgf and vref_in, and every name unique regardless of case.
     - pytest ``tests/test_net_names.py``. Channel bench.
   * - R6
     - The event sequencer ran during the search and at power-up.
     - high
     - Sequencer idle with the peak detector in reset until trim_done, hit and pileup cleared
       at trim_done, write time-out of 4 us, rst_n released after both supplies.
     - Logic bench cases (disc during the search, disc with no peak, disc during read) and its
       reset test. Channel bench quiet window.
   * - R7
     - Mpz against Mf mismatch and the tau corners were not budgeted for undershoot.
     - medium
     - Mf of 100 um2, Mpz as ten repeated instances, a 20-sample undershoot run at ss_cold.
     - ``make undershoot-mismatch``, recorded in the undershoot page.
   * - R8
     - A naive trim bench would cost 12 CPU-hours.
     - medium
     - Search from the operating point, thresholds by bisection with the code applied
       statically, samples in parallel, faults on short benches.
     - The trim bench, about 3.5 CPU-minutes a sample. CI wall time is recorded in the README.
   * - R9
     - Rsh1's resistor type moves the peaking time or the gain.
     - medium
     - rppd for every shaping resistor, Csh1 sized with its distributed capacitance.
     - Gain row at every corner. The pulse bench prints the peaking time.
   * - R10
     - The noise budget missed Rsh1 and the hot gm.
     - medium
     - Budget updated, M1 at 600 uA.
     - Noise bench at every corner, printing each main contribution.
   * - R11
     - The peak detector reset disturbed the shared vbl.
     - low
     - Ch resets to a local follower of vbl.
     - Channel bench, second event.
   * - R12
     - The baseline moves 3.7 fC per nA of leakage, and gain per absolute charge follows the MIM
       corner.
     - noted
     - Both are stated in the README. A baseline holder is a later mode.
     - ``make leakage-sweep``, 0 to 2 nA at every corner: 61.7 mV per nA at tt (the leakage page).
   * - R13
     - A disc toggle changed the vdd current by 10 uA, which the input pMOS with its source on vdd
       turned into 0.6 fC at the input, and the search decided on the 2 us tail.
     - high
     - M1 and its replica take their source from vdd_in, which carries no switched current. The
       benches feed vdd, vdd_in and vddd through their own 2 Ohm pads and return vss through 1 Ohm.
     - Project row kick (kick bench, at most 0.02 fC). The trim row.
   * - R14
     - Shaper stage 1 lost 41 % of its swing at ff_hot, with its input 16 mV off vref_in.
     - high
     - Stage 1's loads and output devices at W/L 8 leave its input pair 0.43 V of margin at
       ff_hot. The folded-cascode shaper stays a cell of its own (see the design failures).
     - Gain, inl and range rows at every corner, the headroom bench. The pulse bench prints
       pz_excursion_pct.
   * - R15
     - M1's current followed vdd and the resistor corner (474 to 766 uA), and Mc left
       saturation at ff_hot for 80 fC.
     - high
     - The sink is a degenerated replica of a bandgap current, with a filtered gate.
     - Range row at every corner. The crossings run's benches do not read Mc's saturation margin.
   * - R16
     - Bias filters with corners of 10 to 30 kHz let their resistors' noise into the signal path.
     - high
     - Filters of 2 MOhm and 60 pF (1.3 kHz) on the load, sink and MD gates, no filter resistor on
       Mc's gate, a degenerated load.
     - The enc row; the noise bench prints its ten largest contributors by device.
   * - R17
     - Gain per test charge hides the MIM corner (case 2 of the second review).
     - high
     - The benches pick the gain code nearest 20 mV/fC from a calibration pulse of known charge
       at the input, at code 8 (R33). The 4-bit gain trim (stage 2's C1 against C2) is built in
       the folded-cascode shaper, which is not yet in the channel (R30).
     - Gain and threshold_error rows at every corner.
   * - R18
     - Trim bits were decided on one noisy sample, and the static decision sat one LSB from the
       pulsed threshold (cases 3 and 5 of the second review).
     - high
     - Majority of N samples, each on a rising trip (N = 31 in the product, 1 in the transistor
       run), and a settling wait before the first trial.
     - Logic bench (majority and flipped-sample cases). The trim row. The model bench's residual
       with noise for N = 1 and 31.
   * - R19
     - The untrimmed threshold spread 0.33 fC rms over 20 samples at tt.
     - medium
     - Baseline spread of at most 5 mV rms at vsh.
     - The untrimmed row, printed beside the trimmed one.
   * - R20
     - The peaking time was 2.23 us at tt.
     - medium
     - 2.0 us within 5 % at tt.
     - The pulse bench prints peaking_us at every corner.
   * - R21
     - The plan put the half LSB on the wrong side.
     - high
     - The plan now states vthr = vbl + Rth (Ishift - Ihalf + Itrim) in trim mode, as built.
     - Logic bench balance points. The trim row.
   * - R22
     - A gain trim on a DC gain moves the leakage baseline.
     - high
     - The gain trim switches capacitance of the signal path only.
     - The pulse bench's baseline at every code is to come with the trim.
   * - R23
     - One known line cannot set the gain while the pedestal is unknown.
     - high
     - The pedestal is the intercept of two test-pulse heights, the gain comes from the 59.5 keV
       line.
     - The model bench's calibration over the mismatch spread.
   * - R24
     - A majority of seven leaves 0.023 fC of noise.
     - medium
     - N = 31.
     - Logic bench with N = 31. The model bench's residual for N = 31.
   * - R25
     - Bandwidth alone cannot hold pz to 2 % of a fast charge amplifier edge.
     - medium
     - pz settles within 200 ns; the gain stays within 2 % of tt.
     - The pulse bench prints the pz excursion and its settling.
   * - R26
     - With the strip returned to ground, 1 mV of ripple on vdd put 30 fC on the input.
     - high
     - The strip returns to vdd_in on the board side of its pad in every bench, and so does the
       test pulser. Shaper stage 2 takes its reference from a copy of its own network driven by
       vref_in, and the drawn input track runs beside vdd_in's track instead of vdd's.
     - Project rows ripple_vdd and ripple_vdd_in (ripple bench, at most 0.05 fC).
   * - R27
     - The gain per true charge missed the row at ss_cold.
     - high
     - As R17.
     - The gain row.
   * - R28
     - The trim covers 0.27 nA of leakage either side of 1 nA.
     - noted
     - Stated in the README with the sweep's figures.
     - ``make leakage-sweep``: 0.70 to 1.23 nA at tt, and none at ff_hot, where the first
       shaper's hot baseline lies above the trim's reach at every leakage.
   * - R29
     - The bandgap's pnpMPA stopped two of 30 transients with "timestep too small".
     - medium
     - The whole channel's operating point ended in NaN at the slow and hot corners. The benches
       that drive the whole channel from its pins put 1e14 Ohm on every node (benches/shunt.inc)
       instead of nodesets, and hold and aout get a start switch instead of 1 TOhm (see the
       design failures).
     - Every CI transient at every corner. The startup bench, without the nodeset, shows the
       cores starting by themselves. The cause was how ngspice steps the kit's pnpMPA, and the
       bandgap's diodes are now npn13G2 (R42). The shunt stays, since npn13G2 still stops some runs
       without it (design failures, rescues kept).
   * - R30
     - Shaper stage 1's nMOS pair left saturation hot (-0.12 V at ff_hot), and the folded-cascode
       shaper that held there was kept off main and lost.
     - high
     - A folded-cascode shaper was rebuilt on main as a cell of its own, but with it the channel's
       operating point ended in NaN at ss_cold (design failures). The channel's two-stage shaper
       holds at ff_hot with wider stage 1 loads (R14), and Revision 3 took the folded-cascode cell
       and its bench out of the product.
     - Linearity and range rows at ff_hot. The headroom bench.
   * - R31
     - Matrix factorisation, not the circuit, set CI time: 130 s against 16.6 s for 11 us idle.
     - high
     - Traced to 84 nodes of the extracted charge amplifier, one for each rppd piece, that carry only
       capacitors and are tied by signoff through 1e15 Ohm, under ngspice's pivot threshold.
       The spice options lower the pivot threshold to 1e-20 S: the channel deck at ss_cold runs
       in 6 minutes instead of passing its 30-minute time-out, and the pulse and noise benches
       print the same figures.
     - Idle runs with accounting, and the pulse and noise benches with and without the option
       (design failures). CI time in the README.
   * - R32
     - The operating point was found by guesses (nodesets on the bias cores).
     - high
     - Both bias cores' start-ups already conduct in the zero-current state. The state with vsh
       at 2.43 V at ss_hot was the end of ngspice's 10 us transient fallback, not a second
       stable state. With 1e14 Ohm on every node the channel, pulse, linearity and kick benches
       find the running state at every corner, and no CI bench uses nodesets.
     - Operating points without nodesets at four corners, and the power-up transient with no
       leakage at ss_cold and ff_hot (make power-up), in the design failures. Pending: the
       no-leakage operating point at tt.
   * - R33
     - Gain per test charge reads about 5 % under gain per input charge.
     - medium
     - The pulse, trim and noise benches calibrate and measure on a current pulse of known area
       out of the input. The pulse bench prints the gain per test charge beside it.
     - Gain row at every corner.
   * - R34
     - The shaper and bias took 214 e of the ENC at ff_hot.
     - high
     - The noise post step puts every device in the front end or the back end, fails on a device
       in neither, and prints both totals. The shaper's gate line and the bias cell's vblref, vbl
       pull-up and nref lines are filtered below 1.6 kHz, and the shaper's reference network sits
       at a third of its impedance.
     - Rows enc, enc_front_end and enc_back_end, tests of the post step. Pending: the back end at
       ss_hot and ff_hot (design failures).
   * - R35
     - The undershoot figure hid the tail's sign.
     - medium
     - As R41.
     - Undershoot row, as printed.
   * - R36
     - The two charge amplifier faults' layout builds broke each other.
     - medium
     - The layout target runs KLayout with its own TMPDIR.
     - Both charge amplifier faults built and run in one CI run (the missing Mpz copy is not
       counted while the undershoot row misses at ss_hot).
   * - R37
     - Stage 2's output cannot sit at the baseline as a folded-cascode output.
     - high
     - The folded-cascode shaper left the product (Revision 3). The channel's stage 2 drives vsh
       from a class-A output, which sits at the baseline at every corner.
     - Range and linearity rows at every corner.
   * - R38
     - The stage 1 reference buffer's offset reaches vsh five times over.
     - medium
     - Went with the folded-cascode shaper. In the channel's shaper vref_in feeds stage 1 and the
       copy network directly, and the offset enters the baseline that the trim takes out.
     - The trim row over 20 mismatch samples.
   * - R39
     - KLU was to be compared where it agrees anyway.
     - medium
     - Compared on the 80 fC pulse and a trim search at ss_cold (first shaper): same figures on
       the pulse, both solvers fail a threshold operating point. With the folded-cascode shaper
       KLU found no operating point at any corner. No bench uses KLU.
     - The comparison in the design failures.
   * - R40
     - The threshold residual needs the gain within 1.5 %, and the trim must reach +11 %.
     - medium
     - 3 bits cannot cover -12 % to +12 % at steps of at most 3 %, so the trim has 4 bits
       (code 8 nominal, about 2 % a step). The channel's shaper carries the folded-cascode
       shaper's trim at a third of its capacitance.
     - Gain row and the calibrated code at every corner (pulse bench).
   * - R41
     - Three peaking times is still inside the pulse.
     - low
     - The undershoot is the signed minimum of vsh less its baseline from the 80 fC peak onward,
       listed as printed, and the tail seven peaking times after the event is printed beside it.
     - Undershoot row. The planted missing Mpz copy moves it.
   * - R42
     - The bandgap's pnpMPA stopped the startup bench at tt and -40 C and a power-up at 49 us, and
       blocked the whole channel's operating point at ss_cold and ff_hot and one trim sample.
     - high
     - Q1 and Q2 are npn13G2 diodes (Nx=1, selft=0), four units against 32, with R1 at 211 um and
       R2 at 1827 um for 2.414 uA at 27 C and +0.07 % from -40 to 85 C, RV unchanged.
     - Startup and release rows at all eight cases, the channel bench at every corner, the trim
       row over 20 samples.
   * - R43
     - A failed operating point cost the CI 23 minutes at ff_hot.
     - high
     - R42, and the channel deck's operating point solved at the logic's reset state (code 8,
       reset high), where dynamic gmin stepping converges.
     - The channel bench at every corner. The time of each bench, printed by the CI run
       (tools/bench_time.py) and stated in the README.
   * - R44
     - The held 80 fC amplitude was 66 mV above the shaped peak at ff_hot.
     - high
     - The read output closes a slow inverter after read, so aout's old level no longer reaches the
       charger's gate, and 0.25 uA pulls that gate up, so the charger is off once the amplifier
       stops sinking.
     - Linearity row on the hold capacitor and the pulse bench's hold error at every corner.
   * - R45
     - The peaking was 2.34 us at tt, and the ENC row is stated at 2 us.
     - medium
     - The time-constant resistors at 0.826 of their length (0.4 us of the peaking does not scale
       with RC).
     - Peaking at tt in the pulse bench, printed beside the gain, and in the model bench beside
       ENC.
   * - R46
     - The spec took 14,400 CPU-seconds.
     - high
     - The channel deck on a 37 us timeline and solved where Newton converges, the pulse bench on
       72 us, the trim thresholds bracketed from the expected charge with each run stopped when
       disc fires, the search cut at 18 us, the linearity points on one operating point.
     - The README's CI time and each bench's time.
   * - R47
     - The whole channel needs over a millisecond to power up.
     - medium
     - Recorded: the whole channel on a 100 us ramp with 1 nA and a search after the wait, at the
       four corners.
     - ``make power-up`` at the four corners: vsh settles 1.04 to 1.38 ms after the ramp starts
       (the datasheet).
   * - R48
     - The npn13G2 diodes' 10 % area mismatch scales the step that the search cannot trim.
     - high
     - Four units against 32, each an instance of its own: 1.12 % sigma of the current over 30
       seeds of the diodes' mismatch. The current's mismatch is in the 20 trim samples.
     - The trim row over 20 samples.
   * - R49
     - Scaling the shaper's resistors moves the leakage baseline away from Ishift.
     - medium
     - Ishift at 24 units, the new baseline of 62.5 mV per nA less one LSB, which keeps the balance
       code near 8 at tt.
     - The channel bench's trim code at every corner (8, 11, 11 and 5), the trim row, and
       ``make leakage-sweep``: 0.66 to 1.30 nA covered at tt and 0.59 to 1.18 nA at the slow
       corners (the leakage page).
   * - R50
     - The product's search would run before the channel settles after power-up.
     - medium
     - SETTLE_CYCLES is 20000, 2 ms at 10 MHz, against the recorded settling of vsh.
     - ``make power-up``, which searches after the wait. The logic bench with the product's
       parameters.
   * - R51
     - 9,000 CPU-seconds of spec do not fit 30 minutes with the faults.
     - medium
     - As R46.
     - The README's CI time and each bench's time.
   * - R52
     - A charger cut at the crossing alone cannot reach 3 mV.
     - low
     - The pull-up lowers the charge current near the peak below the cap, so the charge stops
       within 137 ns at ff_hot and 20 ns at tt of hold passing vsh. Ch still resets to vbl.
     - The pulse bench's hold error at every corner (stretch).
   * - Case 1
     - The hold capacitor floated while the channel waited for an event.
     - high
     - The sequencer holds the peak detector in reset while armed and releases it when disc
       starts write.
     - Logic bench (reset throughout the armed state).
   * - Case 2
     - Gain, ENC and threshold were read against a test charge that moves with the MIM corner.
     - high
     - As R17.
     - Gain, enc and threshold_error rows.
   * - Case 3
     - Each trim bit was decided by one noisy sample.
     - high
     - As R18.
     - Logic bench.
   * - Case 4
     - A second trim search could leave the sequencer waiting for read_done.
     - high
     - trim_start clears trim_done at once and forces the sequencer idle, with the peak detector
       in reset, until the new search ends.
     - Logic bench (re-trim from the armed, write and read states, and during a search).
   * - Case 5
     - Ihalf on top of the code doubles the trim offset.
     - high
     - Already built the right way in the first channel (one unit moved from Ishift to I1fC).
     - Logic bench balance points. The trim row.
