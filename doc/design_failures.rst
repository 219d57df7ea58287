Design failures
===============

Each failure met while building the channel, with its cause and fix.

Bandgap amplifier out of range
   The bandgap amplifier's pMOS input pair sits at the emitter level (about 0.74 V), so its
   output cannot rise above about 1.6 V, while the pMOS legs need their gate near 2.3 V. The loop
   settled at 12 uA instead of 2.4 uA. Fix: the amplifier drives an nMOS that sinks current from a
   pMOS diode, and that diode sets the legs' gate. The inputs were swapped for the extra inversion.

Bandgap start-up on the wrong node
   The first start-up pulled the legs' gate down through an nMOS, which after the fix above no
   longer starts the loop. Fix: a pMOS lifts the amplifier output while a copy of the leg current
   is absent.

Bandgap currents four times too high
   R1 and R2 were drawn as 52 and 540 squares where 208 and 2160 were meant, so the core ran at
   9.7 uA. Fix: the lengths were corrected, giving 2.4 uA at a flat temperature coefficient.

Trim search one LSB low
   In trim mode the threshold was the code plus half an LSB, so keeping each bit while disc is high
   finds the highest code below the baseline less half an LSB. The residual then spread from
   -1.5 to -0.5 LSB instead of being centred. The logic bench found it (34 failures with the
   search of the plan). Fix: one unit moves from Ishift to I1fC in the discriminator (29 and 9
   units), so the trim-mode threshold lies half an LSB below the code and the event threshold is
   unchanged. The logic stays as planned.

Operating point of the whole channel
   At the operating point the co-simulated logic drives 0 on every output, so write, read and
   reset are all low and the hold capacitor has no DC path. ngspice failed to find the operating
   point. Fix: the channel bench sets rshunt to 1 TOhm, which stands for junction leakage and
   moves the 2 pF hold node by about 1 uV in 5 us.

Operating point at the slow and hot corners
   At ss_cold, ss_hot and ff_hot the whole channel's operating point failed in gmin and source
   stepping, every node ended as NaN, and the transient's own operating point then stopped in the
   bandgap's pnpMPA (R29). Two things had to change. From an all-zero start Newton did not find
   the running state of the beta multiplier and the bandgap, whose start-up devices act only in
   time, so the benches now give those cores a nodeset near their running state. In the channel
   and search benches the logic drives every peak detector phase low at the operating point, and
   hold and aout had only 1 TOhm to ground. A 100 MOhm switch now holds both to ground until
   0.2 us. An operating point with the pulse bench's sources then converged at ss_cold, ss_hot and
   ff_hot, which it did not before, and so did the channel bench's at ss_hot and ff_hot. The
   startup bench has no nodeset and still shows the cell starting by itself.

Kick bench without a toggle at the corners
   The kick bench toggled disc by switching trim_mode at trim code 4, which puts the event
   threshold just above the baseline and the trim-mode threshold just below it at tt only. At
   ss_cold, ss_hot and ff_hot the baseline moves against the thresholds, disc stayed high in both
   modes, and the bench printed no figure. Fix: in trim mode the bench switches the code between
   15 and 0, which brackets the baseline wherever the trim reaches it. The figure now includes the
   four code bits and the DAC switching with disc.

Bandgap start-up left on at fast MOS and -40 C
   The crossings run found the bandgap's start-up pMOS still carrying 1.09 uA after the supply
   ramp at fast MOS, slow passives, 3.6 V and -40 C, with the amplifier's inputs 36.6 mV apart and
   vbl at 0.46 V instead of 0.35 V; the locked ff_hot at -40 C showed the same more mildly (0.38 uA).
   Its pull-down, 0.5/100 um with its gate on vdd, sank more than the leg copy that should lift
   kickbg. Fix: the pull-down's gate is on the beta multiplier's nbias and it is 0.5/20 um, about
   0.1 uA, well under a leg. The start-up device then carries under 0.01 nA after the ramp at every
   locked corner, and the project row startup_release holds it to 10 nA at -40 and 85 C. The fix
   leaves kickbg floating in the cores' zero-current state, and the crossings run found no
   operating point for the stability bench at slow MOS with fast passives. A variant with the
   pull-down as before and a lift four legs wide converged there and let the start-up device go
   at fast MOS with slow passives, but it came after the last whole CI run and is not taken in.

Trimmed threshold high by a comparator's pulsed overdrive
   Over the 20 trim samples at tt every trimmed threshold lay above 1 fC, from 1.00 to 1.24 fC with
   a mean of 1.13 fC. The search's waveform of the worst sample showed it deciding correctly on a
   settled baseline, the comparator tripping with vsh 0.3 mV below vthr. At a gain of 18.97 mV/fC
   the static design gives a mean of 1.055 fC, so a 1 fC pulse needs about 1.3 mV more at vsh than
   the static decision. Fix: I1fC is 8.5 units instead of 9, which takes 1.25 mV off the event
   threshold and leaves the trim-mode threshold as it was. The next 20-sample run at tt gave 0.998
   to 1.124 fC, a mean of 1.052 fC and one sample over 0.12 fC, the rest of the offset being the
   first shaper's gain of 18.4 mV/fC. A second step to 8 units gave 0.902 to 1.083 fC over the 19
   samples that found their operating point, all within 0.12 fC.

Shaper stage 1 out of saturation hot, a resizing tried
   The crossings run showed shaper stage 1's input pair out of saturation at the fast, hot corners
   (margin -0.12 V at ff_hot, -0.11 V at fast MOS, 85 C and 3.0 V): its input sits at vref_in, about
   vdd less 0.53 V there, while its drains sit one load Vsg below vdd. The stage's loop gain at
   10 Hz falls to 39, pz stands 16 mV below vref_in, and the baseline lifts by about 80 mV, beyond
   the trim's reach. A resizing with longer input devices (40/15 um, a larger Vgs) and loads and
   output devices twice as wide (a lower Vsg) gave 72 degrees of stage 1 margin and a loop gain of
   4800 at ff_hot in the stability bench, but the headroom bench then found no operating point at
   ss_cold, ff_hot and fast MOS at 85 C and 3.0 V (singular matrices at rppd pieces of the shaper
   and the charge amplifier, every stepping mode failing), where the unchanged shaper converged at
   ss_cold. The resizing is not taken in, and the hot rows stay open. It is the third recorded attempt on
   them, after the two on Mc's headroom and the folded-cascode shaper.

Shaper stage 1 out of saturation hot, loads widened
   Fourth attempt on the hot rows. Stage 1's loads and output devices went from 8 by 4 um to 16 by
   2 um (W/L 2 to 8) at the same currents, for a lower Vsg. In the headroom bench at ff_hot the
   input pair's margins rose from -0.04 and -0.13 V to +0.45 and +0.43 V, the output devices' from
   -0.10 to +0.20 V, stage 1's input error fell from 23.5 to 0.07 mV and the baseline from 187 to
   69 mV above vbl. Other sizes lost an operating point at ss_cold: with 32 by 2 um the noise
   bench's (transient fallback, vsh at 2.26 V), with 24 by 2 and 32 by 3 um the pulse bench's
   (timestep too small in the bandgap's pnpMPA), while 16 by 2 and 32 by 4 um converged in both.
   The resizing of the earlier note (longer inputs, loads twice as wide) had lost its operating
   point in the same way at three corners. The size is therefore chosen among equals by where
   ngspice converges, which a later change can undo (the operating point note of the folded-cascode
   shaper).

Charge amplifier sink noise
   The 540 uA sink at the cascode node was a 54:1 mirror of the bias current behind an RC filter,
   which put 54 times the bias cell's current noise on the drain of M1 (ENC 1455 e). Fix: the sink
   is degenerated by a 3 kOhm rppd with its gate near vdd (ENC 486 e).

Charge amplifier cascode gates
   The cascode gates had light or no filtering, so bias noise reached MD and Mc. Fix: 2 MOhm and
   4 pF on each gate (ENC 404 e, still over the limit).

Reset time constant
   Mf at 2 by 50 um ran in moderate inversion at 1 nA, with a time constant of about 19 us. Fix:
   5 by 20 um, about 11 us.

Noise bench read the wrong plot
   With the rppd check run first, the bench integrated that check's noise and printed 0.2 e.
   Fix: the main noise analysis runs first. The per-device totals that ngspice gives for the kit's
   OSDI models are also wrong, so the bench sums each device's named noise sources.

Shaper stage 1 slewing
   With a 1.5 pF Miller capacitor and a 20 uA tail, a 20 ns edge moved pz by 0.16 V. Fix: 0.73 pF
   and a 30 uA tail.

Peak-found comparator
   A replica output used as a sign comparator flagged the peak 1 us early at 2 fC, because its
   systematic offset is comparable to the charging current. Fix: an eight-times copy of the
   charger against a 60 nA sink. Long-channel inputs on the following NOR, tried to cut its
   crowbar current, made the flag miss the write window and were taken out.

Peak detector overshoot at the start of write
   Outside write the amplifier output sits at a rail, and when write closed it dumped into the
   charger's diode. In the channel bench the 2 fC event was held 70 mV above its peak. Fix: a pMOS
   copy of the bias diode caps the charge current at 5 uA (2.5 V/us on Ch). The small-event hold
   error fell to about 15 mV, still over the 3 mV goal, and the remaining cause is not found yet.

Loop bench phase read a turn off
   ngspice's continuous phase started a full turn away at ss_cold, so the bench printed 434 deg.
   Fix: the phase at the crossover is folded into (-360, 0] before the margin is taken.

Trim ends one code low on the transistors
   On the nominal sample the search ends on code 7, whose pulsed threshold is 0.864 fC, while
   code 8 gives 0.991 fC. The search decides on the static baseline in trim mode, while an event
   crosses the threshold on a 2 us pulse, and the two differ by about one LSB. Not fixed yet: the
   threshold error row stays pending.

Bias and reference loops never measured
   The first stability bench left out the bandgap, the vbl buffer and the charge amplifier's vref_in
   buffer. Once added (at tt) they gave 14, 40 and 7 degrees of phase margin, and a current step
   rang for several microseconds on each node. The vref_in buffer's output pole sat below its
   crossover because 20 uA could not drive its 2 pF decoupling. Fix: 5 pF of Miller capacitance
   and 80 uA in the vref_in output stage, 6.5 pF on the bandgap amplifier's output and 0.95 pF of
   Miller capacitance in the vbl buffer. Every loop then has 60 degrees or more at all four
   corners.

Cascode gate without its filter
   With the 2 MOhm filter taken off MD's gate (a cascode gate sets no current), the ENC at tt rose
   from 377 e to 513 e. M1 at 0.5 um and 600 uA has an output resistance of about 1 kOhm, so MD's
   gate noise moves M1's current nearly as much as M1's own gate noise. Fix: MD's gate is filtered
   by 2 MOhm and 60 pF (1.3 kHz). Mc's gate has no filter resistor.

Input device finger count
   Tried 240 fingers of 10 um against 120 of 20 um to cut M1's gate resistance noise: the bulk and
   well resistance noise of the PSP model grew more, and the ENC at ss_hot went from 397 e to
   411 e (bias noise removed by ideal capacitors in that comparison). 60 fingers of 40 um gave
   390 e and 40 fingers 389 e. Fix: 60 fingers, which the replica finger still matches.

Bias noise through the shaper
   With the charge amplifier's gates filtered, the beta multiplier's core and the shaper's bias
   mirror still give about 190 e at ss_hot, through ib_sh into the shaper's tail and output
   current sources. Not fixed yet: the enc row stays pending.

Ripple on vdd_in
   A 1 mV, 100 kHz ripple on vdd_in gave 0.42 fC at every corner, against 0.05 fC allowed. An AC
   run of the ripple bench at tt, which gives the same vsh as its transient, showed three paths.
   The test pulser returned to ground, so Ctest put 0.2 fC on the input for each mV between vdd_in
   and ground. The stage 2 reference divider had its filter capacitor to ground, so at 100 kHz
   its output lagged vref_in, and even with v1 following vref_in exactly vsh moved 1.9 mV for each
   mV. The rest came through the input's capacitance to quiet nodes. Fix: the test pulser returns
   to vdd_in on the board side of its pad, as the strip does, and stage 2 takes its reference from
   a copy of its own network, driven by vref_in and returned to vbl, which rejects what v1 and
   vref_in share at every frequency. The copy's resistors add about 95 e in quadrature, so enc
   at tt rose from 357.7 to 370.2 e in a noise run at tt. After these fixes and the track order
   below, the row gives 0.026 fC at tt.

   What is left at tt is the difference of two capacitive paths. Shaper stage 1's input device
   ties pz to ground through its gate capacitance to the bulk, and pz follows vdd_in, while the
   input's capacitance to quiet nodes (the route to the pad and the drawn cell's, about 50 fF)
   makes the charge amplifier's output move a little more than its input, which draws the
   opposite current through Cpz. Routing the input over an nwell on vdd_in, tried as a third
   change, removed the second path and raised the figure to 0.050 fC at tt, so it was not taken
   in.

Ripple on vdd through the input track
   A 1 mV, 100 kHz ripple on vdd gave 0.049 fC at tt and 0.203 fC at ff_hot. The drawn input
   track ran beside vdd's track, 25 fF between them, so 1 mV on vdd moved the charge amplifier's
   output by about 0.08 mV. Fix: vdd_in's track runs beside the input's. The row then gives
   0.016 fC at tt and 0.034 fC at ss_hot. At ff_hot it still misses with 0.179 fC, where shaper
   stage 1 is out of saturation and passes vdd's ripple to v1.

Operating point lost again after the ripple fixes
   With the ripple fixes and I1fC at 8 units, mismatch sample 4 of the trim run at tt found no
   operating point in its search deck (gmin and source stepping failed), and the ripple bench at
   ss_hot stopped at 2 us with "timestep too small" in the bandgap's pnpMPA. Both had run before
   the change. Fix: gmin is 1e-11 S instead of the default 1e-12 S in every simulation. It puts
   10 pS across each junction, under 10 pA at 1 V against the strip's 1 nA. With it, the
   sample's operating point converged at once and the ripple bench at ss_hot ran to its end.

Ripple bench read the wrong supply
   The first ripple bench printed vsh near 0 V. A SIN source takes its offset, not its DC value,
   in a transient, so the supply started at 0 V. Fix: the offset is {vdd}.

Kick bench read the switches' glitch
   The first kick bench took the largest move of vsh after each toggle, 6.5 mV when the peak
   detector's reset closed. That move is charge injected straight onto vsh by the peak detector's
   input switches and is gone within 0.3 us, while charge on the input comes out shaped and peaks
   2 us later. Fix: the row reads vsh from 0.5 us after each toggle, and the glitch is printed
   apart as glitch_mv.

Mc out of saturation at ff_hot
   At ff_hot Mc has 0.30 V across it at rest (0.17 V of saturation voltage), and the gain node
   rises 0.25 V at 80 fC, so Mc leaves saturation at the peak. Two attempts, both taken back.
   A follower of 50 by 1 um in place of 200 by 0.5 um, for 0.14 V more Vsg, cut the charge
   amplifier's phase margin on the block alone to 47 degrees. A cascode diode of 8 by 4 um,
   which lifts MD's and Mc's gates by 0.12 V, gave Mc 0.43 V at ff_hot but an operating point at
   ss_cold with M1 off. Not fixed yet: the range and inl rows stay pending at the hot corners.

Extracted charge amplifier: input coupled to the output
   The first drawn cell ran the in and out tracks side by side along the routing channel, which put
   25 fF from in to out in parallel with the 300 fF CF, so the gain fell by 8 %. Fix: the in track
   runs next to the power tracks, 3 um clear of the other signals (5.6 fF left).

Extracted charge amplifier: false operating point
   With the extracted cell, the noise bench's operating point settled with in at -0.9 V, and the
   ENC read 138 e. With gmin raised to 1e-11 S it finds the right point. The same gmin stops the
   transient operating point of the whole channel in the bandgap's pnpMPA (as in R29), so it is
   set in the noise bench alone.

Shunt resistance on the extracted input
   With the extracted charge amplifier, the channel bench's search ended on code 13 at tt, while
   the static threshold at code 8 was 1.05 fC. The 1 TOhm shunt that these decks put on every
   node (for the floating hold capacitor at the operating point) sits on each of the 60 gate
   nodes of the drawn input device, 0.16 nA in all, which Mf and its ten copies carry on into the
   shaper and which lifted the baseline by 12 mV. Fix: 1 POhm.

Folded-cascode shaper not taken in
   A shaper with folded-cascode stages, its own reference buffer, matched divider and stage 2
   resistors, a gain trim and 2.0 us peaking was built on the schematic (gain within 0.6 % of tt
   over the corners at code 4, 3.1 mV rms of its own baseline spread at tt). It is kept on the
   branch shaper-folded-cascode and is not in the channel: with it, the whole channel's operating
   point fails at ss_cold and ss_hot (gmin and source stepping fail, then the bandgap's pnpMPA
   stops the transient operating point, as in R29), and with gmin at 1e-11 S it fails at the same
   corners. With the bias cores' nodeset it converged at ss_hot and ff_hot (gain 19.2 and
   20.1 mV/fC after calibration, peaking 2.01 us at tt). At ss_cold one operating point at code 4
   with nodesets on its own stages converged, but the others failed, at code 0 and at code 4, with
   those nodesets, rshunt at 10 and 100 TOhm, KLU, or every node set from the ss_hot solution. Its own findings follow. Trimming Csh1 alone cannot set the gain, because with Rsh1
   and the stage 2 gain fixed the gain times the peaking time is set by the pulse shape, so the
   trim moves stage 2's C1 and C2 against each other. Single 0.5 um pieces in the divider and R1
   gave 4.3 of 6.9 mV rms of baseline spread, so those resistors are wider pieces of one geometry.
   A follower carrying the divider current put pz 15 to 20 mV off vref_in, so the buffer has two
   stages (4 pF and 12 kOhm of compensation). The channel now holds this shaper again, rebuilt
   from that version with a 4-bit gain trim and the changes in the notes that follow.

Shaper bias filters of 4 MOhm
   The folded-cascode shaper of Revision 2 first filtered its bias gate lines with 4 MOhm chains.
   The whole channel's operating point then gave NaN on every node from the first iteration. With
   the peak detector or the discriminator removed it converged even with 4 MOhm, so the cause was
   not proven. Fix: 2 MOhm with 72 pF, as in the charge amplifier, which keeps the corner below
   1.6 kHz.

Shaper nMOS cascodes in triode at ff_hot
   The first folded-cascode mirrors had nMOS cascodes, which sat at -0.09 to +0.04 V of saturation
   margin at ff_hot, because the output device's gate is only 0.59 V above vss there. Fix: simple
   long mirrors. The pMOS loads of stage 1 and the buffer then sat at +0.04 and +0.03 V at ff_hot
   at rest, before the mirror change, and have not been run at ff_hot since.

Peaking over the gain codes
   The gain trim moves binary pieces of C1 against binary pieces of C2, which cannot hold their
   product fixed: it bows by about 5 % at mid-code, and the stage's Q moves with it. Over the 16
   codes the peaking spreads from 1.980 to 2.006 us (1.3 %) at tt against the 0.3 % aimed at,
   within the 5 % that the peaking needs. Not fixed: a decode that keeps the product fixed (a
   thermometer code on the top bits) with Q centred near 0.5 is the next step.

Back end noise through vbl
   Stage 2's copy network carries vbl to vsh one to one, so the bias cell's vbl and bandgap chain
   gives 184 e of the back end's 235 e at ff_hot (noise bench, folded-cascode shaper), against
   150 e. Stage 2's amplifier devices add about 79 e more. Not fixed: an RC below 1.6 kHz between
   the bias cell's vbl reference and its vbl buffer is the next step.

Back end noise of the channel's shaper
   In the CI run of 29bfea5 the back end gave 197.8, 233.0 and 317.1 e at tt, ss_hot and ff_hot
   against 150 e, and the ENC missed 380 e at ss_hot and ff_hot (409.8 and 428.0 e). The noise
   bench's largest back end terms were the shaper's bias diode and the bias cell's output device
   that feeds it (XMB3, XMB2 and XMOSH, 100 e at ss_hot), whose gate line set every stage current
   unfiltered, and stage 2's reference network (the R3 and R1 copies, 80 e at ss_hot) at the
   signal network's impedance. Fixes, each run with the noise bench at tt, ss_hot and ff_hot: the
   shaper's gate line behind a 2 MOhm, 72 pF filter (back end 177.1, 206.7 and 284.7 e); the
   reference network at a third of R and three times C, which keeps its transfer and its 1 : 5
   divider (149.0, 174.4 and 255.7 e); and in the bias cell 2 MOhm, 60 pF filters on vblref before
   the vbl buffer, on the vbl pull-up's gate and on nref before the iref and ib_csa mirrors (145.4,
   171.3 and 231.0 e, ENC 331.0, 377.9 and 368.8 e). The back end still misses 150 e at ss_hot and
   ff_hot, where stage 2's network (R3 and R1), its input pair and the beta multiplier's master
   diode lead. Stage 2's own network at a third of R would need stage 1's output stage to drive
   three times the current, and was not tried. Fourth attempt, on the shaper at 2.0 us peaking:
   stage 2's network and its copy at half their resistance and twice their capacitance gave
   136.5 e at tt and 159.4 e at ss_hot (148.6 and 173.4 e before), still over 150 e at ss_hot and
   at twice stage 2's capacitor area, so it was not taken in. The back end stays open at ss_hot and
   ff_hot.

Folded-cascode shaper's operating point in the channel
   With the folded-cascode shaper in the channel the pulse bench found its operating point at tt
   with the bias cores' nodesets and the default solver (gain 19.93 mV/fC at code 8, peaking
   2.007 us, undershoot 0.028 %). Without the nodesets, gmin and source stepping failed at ss_hot
   and ff_hot, and ss_hot went on from ngspice's 10 us transient fallback, which cannot settle the
   shaper's 144 us bias filters. With KLU the operating point failed at all four corners, with
   the nodesets too (singular matrices at internal PSP nodes and at stage 2's resistor pieces,
   then NaN on every node). Shaper nodesets given relative to vdd did not help. In its own bench
   behind the charge amplifier at tt (make shaper-folded), codes 0, 4 and 12 found the running
   state (23.79, 21.68 and 18.43 mV/fC per input charge, peaking 2.08 to 2.11 us, baseline
   425.46 mV), but codes 8 and 15 ended, after gmin stepping failed, in a state with stage 2's
   mirror gate at 6 mV and vsh at 85 to 102 mV. That points at a zero-current state of stage 2's
   mirror, which needs a start-up of its own. Not fixed: the
   shaper stays out of the channel as its own cell, with make shaper-folded as its bench, until
   the channel finds its operating point with it at every corner.

   Third attempt, with pivtol at 1e-20 and the shunt of 1e14 Ohm. In its own bench all
   five codes found the running state at tt, ss_hot and ff_hot, so the zero-current state of
   codes 8 and 15 was the solver's, not the mirror's. At ss_cold code 15 still went to the
   transient fallback. At code 8 the gain was 19.92, 18.12, 18.03 and 22.13 mV/fC and the peaking
   2.11, 2.51, 2.60 and 1.75 us at tt, ss_cold, ss_hot and ff_hot. In the channel the pulse bench
   calibrated to 19.93 mV/fC at tt and 20.13 at ss_hot (undershoot 0.033 and 0.068 %, vref_in swing
   0.88 and 0.63 mV). At ss_cold the operating point ended in NaN on every node with the shunt at
   1e14, 1e13 and 1e12 Ohm in the bench, with pivtol at 1e-16 and 1e-20, and with nodesets on the
   bias cores and on every level shifter's latch. At ff_hot it went to the transient fallback and
   ran with vsh at 3.03 V. A shunt of 1e12 Ohm found the ss_cold operating point in an op-only deck
   but not in the bench, and it is the shunt that lifted the baseline before. Not fixed after three
   recorded attempts: the shaper stays its own cell.

   Fourth attempt, the operating point alone on the pulse deck with this shaper in the channel at
   ss_cold and ff_hot (hand decks from the signoff netlist, default solver, pivtol 1e-20, shunt
   1e14 Ohm). Plain Newton, both gmin steppings and source stepping failed at both corners, and so
   they did with itl1 at 1000, 100 gmin or source steps, gminfactor 1.5 to 4, pivrel 1e-2,
   noopiter, ngspice's transient operating point with a supply ramp, and no strip leakage. At
   ss_cold it converged with the discriminator and trim DAC removed, with the level shifters
   replaced by sources, at 27 C, with the bandgap's pnpMPA replaced by a generic pnp or by npn13G2
   diodes, or with irb taken out of a copy of the pnpMPA model. At ff_hot it converged with the
   discriminator and trim DAC removed or with the bias cell replaced by ideal sources, but not
   without irb or with npn13G2 diodes. Nodesets on every node from a converged ss_cold solution
   converged at once, while nodesets on the shaper's, bias cell's, charge amplifier's, logic's or
   discriminator's nodes alone did not. No single part is therefore the cause: Newton's path from
   zero is lost in the whole circuit, and a small change anywhere decides it. Not fixed: the shaper
   stays its own cell.

Gain trim on the channel's shaper
   The first shaper had no gain trim, and its gain per input charge was 19.55, 17.74, 17.54 and
   16.53 mV/fC at tt, ss_cold, ss_hot and ff_hot (CI run of 29bfea5). Fix: the folded-cascode
   shaper's 4-bit trim, which moves stage 2's C1 and C2 against each other, at a third of its
   capacitance, because this shaper's stage 2 network has three times that impedance. Code 8 gives
   about the former C1 and C2. At ss_cold the calibrated code 2 raises stage 2's Q, and the
   undershoot figure rose from 0.04 to 0.48 %: its lowest point after the 80 fC peak is a 9 mV dip
   at 72 us, when the peak detector leaves read and its input switch hands pd_ina back from aout
   to vsh (waveform of the pulse bench, read once).

Planted stage 2 resistor fault and the gain calibration
   With the gain trim the calibration takes up the planted fault's gain error (19.76 mV/fC at tt
   at code 10, within 18 to 22), so the gain row no longer catches it. The fault also breaks stage
   2's 1 : 5 divider against the reference network's, which pulls the baseline to 64 mV, where
   the nonlinearity is 6.5 % and the range 0 V at tt (pulse and linearity benches on a patched
   copy). Fix: the fault is planted against the nonlinearity row. It counts only once that row is
   met at every corner.

   With the row met at every corner (signoff run of 303b1eb), the faulted copy gives 6.64 % at
   tt, 5.70 at ss_hot and 10.33 at ff_hot, but its linearity deck finds no operating point at
   ss_cold, so the fault is not counted. Five runs of that deck at ss_cold, cut to its 2 fC point,
   were made on patched copies. With ngspice's default transient operating point, with it run for
   1 ms at 1 us or 10 ns steps, and with a 200 or 500 us supply ramp, every one ended with all
   nodes at NaN and "trouble with" the bandgap's pnpMPA Q1, the trouble of the next note. In the
   two runs that asked to skip Newton and the steppings through an option line, the log shows
   they ran all the same. Not fixed: the fault's ss_cold run is pending.

Bandgap pnpMPA and timestep too small
   With the bias cell's new filters on vblref, the vbl pull-up's gate and nref, the startup bench
   (the bias cell alone on a 1 ms supply ramp) stopped at 0.537 ms at tt and -40 C with "timestep
   too small" in the bandgap's Q1. The same deck finished with any one of the three filters
   removed, and with irb (the base resistance's current modulation, 1e-15 A) taken out of a copy
   of the kit's pnpMPA model. Of 42 runs of seven such variants at tt, ss and ff, -40 and 85 C
   (hand decks from the signoff netlist), only that one stopped. With npn13G2 diodes in place of
   the pnpMPA, five of six stopped. The trouble therefore lies in how ngspice steps the kit's
   pnpMPA (R29): it strikes a transient now and then, and any change in the circuit moves which
   run it strikes. Not fixed: the kit's model is not changed, and the runs it stops are pending.

Threshold on the input charge
   With the trim bench's thresholds found by bisection on a strip current pulse, the charge at the
   input, 16 of the 18 samples that finished at tt lie within 0.12 fC of 1 fC and samples 6 and 11
   sit at 0.874 fC (error 0.126 fC). The searches of samples 7 and 20 stopped in ngspice. Every
   trimmed threshold lies below 1 fC (0.874 to 0.991 fC), which the gain's 2 % shortfall at tt
   (19.55 mV/fC, whose code the first shaper ignores) would not cause, since it raises the
   threshold in charge. The spread, 0.117 fC, is one LSB (2.5 mV at 19.55 mV/fC), so the residual
   is as designed and only its centre sits half an LSB low. Cause: I1fC had been made a whole unit
   short for the gain per test charge of the first channel, 18.4 mV/fC, while the thresholds are
   now read on the input charge. Fix: half a unit more in I1fC (two unit devices in series, as
   Ihalf), 8.5 units. In the whole signoff run of the present tree the 17 samples that finished
   lay at 0.913 to 1.060 fC (worst error 0.087 fC), and samples 4, 11 and 18 stopped on an
   operating point (threshold snapshot, search and calibration decks).

Charge integration step
   With the benches' 20 ns maximum step, integrating the current into Ctest over its 10 ns edge
   read the charge about 4 % low and by 1 to 2 % unevenly from one charge to the next, which alone
   made the shaper look 1 % nonlinear and failed range at tt. Fix: every test edge in the pulse,
   linearity and trim benches has a corner every 1 ns, so the time steps resolve it. The linearity
   run at tt then read the injected charge in a constant ratio to the step to 0.02 %, shaped
   nonlinearity 0.019 % and range 1.993 V (clean-clone CI run).

Kick and ripple benches on 100 ns steps
   Steps of up to 100 ns cut the kick and ripple benches' time by half, but the kick bench then
   stopped with "timestep too small" in the bandgap's pnpMPA at 30.7 us at tt in a CI run and at
   slow MOS, -40 C in the crossings run. Fix: both benches are back to 20 ns steps; the kick bench
   then completed at every locked corner and crossing run.

Per-bench time-out shorter than the default
   To let the channel and linearity runs finish at ss_cold, those benches were given minutes = 20,
   read as 20 minutes tripled by the run's patience. signoff run took it as 20 minutes, shorter than
   the default 30, and stopped both runs. Fix: the key is removed again; both runs still do not
   finish at ss_cold within the default time-out (listed as open).

vref_in swing
   vref_in moved 61 mV peak to peak during an 80 fC event, and 16 mV with the folded-cascode
   shaper's own reference buffer. Two paths carried it. The reset gate's capacitor CVGF coupled the
   gate's 0.195 V step into vref_in, and returning it to vdd_in alone brought the extracted swing
   only to 19.2 mV, not the 2.5 mV of an earlier schematic trial. The larger path was the first
   shaper's input stage, whose tail followed the pz jump and drove current into vref_in through its
   gate capacitance. With the shaper's reference held by an ideal copy the charge amplifier's own
   share was 2.8 mV. Fifteen pF of decoupling on the old vref_in buffer gave 4.1 mV but left the
   buffer at 46.8 degrees of phase margin, a smaller Miller capacitor or zero resistor in the buffer
   made the swing worse (1.99 and 1.36 mV at ff_hot), and a 320 uA output stage lost the operating
   point. Fix: CVGF returns to vdd_in, which in, out and vref_in all follow. The charge amplifier's
   compensation grows from 1 to 8.7 pF, so its output edge takes about 230 ns and the pz excursion
   falls from 62.3 to 19.6 % of the step. The vref_in buffer's output device (240/1 um) carries
   240 uA into 15 pF of decoupling. The swing is then 0.883 mV at tt and 0.977 mV at ff_hot
   (pulse bench, extracted charge amplifier, first shaper), and the drawn cell grows to 692.9 by
   453.6 um to hold the larger capacitor.

Noise bench gain read on the test charge
   The noise bench took its gain from a test step through Ctest, and with 10 ns edges its charge
   integral read about 2 % low. With 1 ns corners the ENC was 379.2 e at tt, and part of that test
   charge stays on the test track's capacitance to the rails, so the gain per test charge
   understates the gain per input charge (R33). Fix: the noise bench takes its gain from an 8 fC
   current pulse out of the input, as the pulse bench does (tt 357.29 e against 379.2 e on the same
   tree).

Compensation fault no longer failing
   The planted small-compensation fault cut the charge amplifier's compensation to a tenth of its
   area. With 8.7 pF a tenth is about the old working value, so the fault would have passed. Fix:
   the patch draws it at a hundredth (14.9 degrees at tt on the schematic).

Planted fault's layout build broken by a second build
   In the CI run of commit 5957066 the missing Mpz copy's layout build stopped in the kit's PCell
   library, which could not find /tmp/via_stack_code_pre.py. The library writes its via code to
   that fixed file, and the two charge amplifier faults built their layouts at the same time, so
   one removed the other's file. Fix: the layout target runs both KLayout calls with a temporary
   directory of its own (TMPDIR), which the PCell library follows, and removes it afterwards.


Slow factorisation at -40 C: floating nets in the extracted charge amplifier (R31)
   The extracted charge amplifier has 84 nets that touch only wiring capacitors, and signoff ties each to ground through 1e15 Ohm (Rfloat). Their conductance,
   1e-15 S, is below ngspice's absolute pivot threshold (pivtol, 1e-13), so the sparse solver refuses
   them as pivots when it orders the matrix, and the order it falls back to fills in badly. At -40
   C the channel's MOS-only nodes fall below that threshold too at the zero-current start, where
   the first ordering is made, so the fill grows with the cold. Idle pulse deck (power bench's
   sources, 11 us, 20 ns steps, nodesets, default solver, same 558 time points and 1114 transient
   iterations in every run):

   ============================  =======  ========  ============  ================
   run                           time     fill-in   factor (all)  factor (tran)
   ============================  =======  ========  ============  ================
   tt                            31.8 s   23756     13.7 s        4.06 s
   tt, floating metal tied       15.2 s   7808      2.87 s        1.01 s
   ss_cold                       155.3 s  51490     118.5 s       37.0 s
   ss_cold, floating metal tied  33.8 s   18046     16.6 s        3.86 s
   ============================  =======  ========  ============  ================

   "Tied" is the extracted netlist with each Rfloat at 1 Ohm, a diagnostic run only. Every printed node (vsh, out, vref_in, vbl, hold, nbias, bgo, vthr) agreed to 1 nV at
   ss_cold and 10 nV at tt. Diagnostic runs to 1 us at ss_cold found the same: pivtol 1e-20 gave a
   fill-in of 5482, rshunt 1e12 5438, 1 TOhm on every one of the 554 named nodes 5397, 1 TOhm on
   the 84 floating nets alone 18046, on the 304 charge amplifier nodes 19168, and on the other
   blocks' 250 nodes alone the run had not finished after several minutes and was stopped. Flushing
   denormals to zero changed little (94 s of factorisation against 118 s), so the time is fill-in,
   not slow arithmetic. The 84 nets are one for each of the cell's 84 rppd pieces: each is named
   at the lower end of a resistor's body, and Magic, which extracts the cell for signoff, puts the
   body's capacitance on a node of the resistor device that it writes to the netlist only in its
   T-model resistor mode, so the node keeps the capacitors and nothing else. It belongs to the
   resistor as extracted, not to drawn metal, so no layout change was tried, and signoff's extraction and its 1e15 Ohm tie are not the project's to change, so
   the item stays open in the pending list as a tool row. The rest of the gap between ss_cold and
   tt (33.8 s against 15.2 s, fill-in 18046 against 7808) is spread over MOS-only nodes of
   several blocks. 1 TOhm on groups of them moved the fill-in between 8707 and 31763 without a single node standing
   out.
   Fix: the channel's spice options set the pivot threshold (pivtol) to 1e-20 S, below the
   1e15 Ohm ties, so the solver may take those nodes as pivots. On the CI run's decks of a280516,
   ngspice alone ran the channel deck at ss_cold, which had passed its 30-minute time-out, in
   5 min 50 s (function 1). Through signoff sim the pulse bench at ss_cold took 107 s against
   14 min 45 s, the linearity bench there 224 s, and the noise bench at tt 26 s. The pulse bench
   at tt and ss_cold and the noise bench at tt printed the CI run's figures to the last digit
   given (gain 19.54598 and 17.74066 mV/fC, undershoot 0.03415 and 0.04251 %, ENC 357.292 e). The
   tool's tie is left as it is, and since it no longer sets the time its tool row is closed.

KLU against the default solver (R39)
   Pulse bench at ss_cold, 80 fC event, nodesets in place: the default solver took 14 min 45 s
   (signoff sim) and KLU 105 s (ngspice alone), with 7082 and 7086 time points. Both printed gain
   17.674 mV/fC and gain code 0; test gain 16.7425 against 16.7426, large gain 16.74987 against
   16.74986, peaking 2.76195 against 2.76194 us, undershoot 0.03054 against 0.03029 %, tail
   0.0878 against 0.0880 %, hold error 6.358 against 6.361 mV, pz excursion 72.2864 against
   72.2867 %, baseline 0.4261284 against 0.4261273 V. KLU printed singular-matrix warnings (pd_ina,
   vbl, the peak level shifter's latch, an internal PSP node) on its way to the same operating
   point. Trim search at ss_cold with --samples 0 (--samples 1 is refused): KLU gave the same
   calibration (16.74 mV/fC) and searched code (12, done at 17.53 us) as the default solver, then
   failed the operating point of the code 8 threshold deck (gmin and source stepping, then
   "timestep too small" in the bandgap's pnpMPA). The default solver got through code 8 (every
   bisection step fired: disc_max 1.081 V down to 1.002 fC) and failed the same way on the code
   12 deck after 29 min. No bench is switched to KLU: the trim search does not run to the end
   with it, and not with the default solver either at ss_cold (open, R29).

Operating point without nodesets (R32)
   The beta multiplier's start-up (XMS3 always on, lifting kick while nbias is low) and the
   bandgap's (XMS6 on nbias pulling kickbg low while no leg current lifts it) both conduct in the
   zero-current state, so they already act at DC. Operating points without the nodesets, default
   solver: the power deck (the pulse bench's sources at t = 0) converged at tt, ss_cold, ss_hot
   and ff_hot, at ss_cold in 109 s through dynamic gmin stepping; at tt, ss_hot and ff_hot every
   printed node equals the nodeset solution within 6 nV. The kick, linearity, ripple, headroom
   and leakage decks' first operating points converged at all four corners to the same running
   state (nbias within 8 uV, vsh within 11 uV of the power deck's). With no leakage at ff_hot the
   deck converged without nodesets in 13.4 s to vsh 0.485 V and out 3.059 V, the state the leakage
   sweep reaches by continuation, not the railed state. With no leakage at tt it still failed
   every method, with the nodesets too (gmin and source stepping failed), and the transient op
   stopped in the bandgap's pnpMPA after 7 min 52 s, so the nodesets are not what that case
   lacks. A power-up transient (supplies ramped from 0 in 20 us, no leakage, uic, KLU) at ff_hot
   had not reached 100 us after 24 min and was stopped; the ss_cold one was not run. With the
   charge amplifier's compensation at 8.7 pF and its stiffer vref_in buffer (vref_in swing), the
   pulse and linearity benches without nodesets found a state at ss_hot with vsh at 2.43 V that
   held for the whole transient (gain 0.40 mV/fC), in a signoff run of the whole configuration,
   while tt, ss_cold and ff_hot found the running state. With the nodesets back, the pulse bench
   at ss_hot found no operating point at all (gmin and source stepping failed, then the transient
   operating point stopped with "timestep too small"). Not fixed: the benches stay without the
   nodesets, and the rows that the ss_hot state fails are pending. Whether that state is a second
   stable state was not run down.

   Traced further with the operating point alone on the pulse deck at ss_hot, from the CI run's
   netlist. The bias cell alone, and the bias cell with the charge amplifier, shaper,
   discriminator, trim DAC and peak detector, converged there through dynamic gmin stepping. With
   the level shifters and the board's 1 Ohm vss return added, plain Newton, both gmin steppings
   and source stepping failed, and ngspice's 10 us transient fallback ended with vref_in at
   0.65 V and vsh at 2.43 V while the 120 us bias filters were still charging. The 2.43 V state
   is therefore an unfinished start, not a second stable state. The nodeset file named several
   nodes on a line, of which ngspice takes only the first (bga and bgo). With all six nodes, one
   to a line, at their ss_hot values the operating point converged, but at values halfway between
   the corners it failed again, so nodesets were not taken. Fix: rshunt of 1e14 Ohm on every node
   in the pulse, linearity, kick and channel benches (benches/shunt.inc). It is not in the spice
   options, because ngspice crashed (segmentation fault) on loading the trim bench's snapshot of a
   circuit with a shunt, with or without pivtol. The ss_hot operating point then converged through dynamic gmin stepping
   to vsh 0.44968 V, 0.12 mV from the solution with exact nodesets. 1e15 Ohm did not converge and
   1e13 Ohm converged by plain Newton but moved vsh by 1.2 mV. On the pulse bench at tt the shunt
   moved the gain from 19.54598 to 19.54608 mV/fC and the undershoot from 0.03415 to 0.03418 %.
   Decks of an earlier tree carried 1 TOhm on every node, which lifted the baseline 12 mV through
   the input device's 60 gate nodes (Shunt resistance on the extracted input), so the shunt sits
   a hundred times higher. The channel, trim and leakage benches dropped their nodesets with it,
   and the nodeset file is gone. The trim bench's threshold decks have no shunt and run at tt
   only, where 17 of 20 samples found their operating points without either.

   Power-up with no strip leakage (make power-up, on the tree after bc55fb5). The supplies rise
   from 0 V over 20 us as sources, from the trivial operating point with every supply at 0 V. A
   first version with uic and ngspice's ramptime stopped at its first time point (timestep too
   small, in the bandgap's pnpMPA at ff_hot and at node vdd at ss_cold). At ss_cold and ff_hot the
   channel reached its running state and stayed there. The bias core started at about 9 us,
   vref_in stayed near 0.5 V until the bias filters had charged (about 150 us), and then the
   charge amplifier's output sat at vdd, with no leakage to discharge it through the reset device,
   until vsh fell below 1 V for the last time at 343 us (ss_cold) and 230 us (ff_hot). At 2 ms vsh
   was 345.2 and 490.0 mV and moved by less than 0.002 mV in 100 us. At ff_hot that is 5 mV from
   the no-leakage operating point that Newton found (vsh 0.485 V, out 3.059 V). The railed state
   is therefore the start, not a second stable state.

Headroom bench on the wrong shaper
   The headroom bench tabulates the saturation margin of every device of the folded-cascode
   shaper, by device name, because it was written while that shaper was in the channel. When the
   first shaper came back into the channel the bench was not changed, so in the crossings run of
   bf40db3 ngspice stopped on "no such device or model name" at every corner but slow_cold, where the
   operating point failed first, and the bench gave no figure. Found in that run, outside CI. Fix:
   the bench lists the channel's shaper's devices and takes the shunt of 1e14 Ohm. Run again at the
   eight corners, it gave figures at six; at slow_cold the operating point failed and at ss_hot one
   came from the transient fallback (the crossings page).

Peak detector held 66 mV high at ff_hot
   In the pulse bench at ff_hot the 80 fC event was held 65.8 mV above its peak, which set the
   nonlinearity there (0.719 % on the hold capacitor against 0.153 % shaped). The waveforms showed
   two causes. The write amplifier's output mirrors were 8 by 8 um (W/L 1), so at ff_hot their
   diodes stood at 1.7 to 2.0 V and the pull-up XPO fell into triode 0.5 to 0.9 V below vdd. The
   charger's gate then never came within 0.1 V of vdd during write, and the charger went on
   feeding Ch in weak inversion for a microsecond after the peak (42 mV). Second, the level
   shifters let read rise about 1.5 ns before write falls. In that overlap aout, still at the last
   event's level, dragged the charger's gate down through both output switches and put charge on
   Ch (a further 24 mV). On the peak detector alone with an ideal semi-Gaussian input (a deck
   outside the project) mirrors of 32 by 8 and 16 by 8 um with input pairs at W/L 4 held within
   6.7 mV at ff_hot from 0.04 to 1.8 V, and mirrors of 1 or 2 um length lost gain and held 17 to
   34 mV high at small amplitudes. Three attempts followed in the channel. Mirrors of 32 by 8 um
   with a second switch in series with each output switch, closed only once write is low, gave
   7.0 mV at ff_hot in the pulse bench and 0.159 % in the linearity bench, but in the whole run
   the read buffer's phase margin fell to 30 degrees (the mirror gates at the buffer's second pole)
   and the operating points of the pulse, linearity, ripple and model benches at ss_hot failed;
   with aout floating in the model deck they came from ngspice's 10 us transient fallback, vsh
   at 2.46 V. The same output switch driven from a local read-and-not-write gate failed the same
   operating point. Fix: mirrors of 16 by 4 um (pMOS, W/L 4) and 8 by 4 um (nMOS, W/L 2) with the
   input pairs at W/L 4 and the output switches as before. The read buffer keeps 62.7 degrees at
   ff_hot and 63.9 at tt (60.4 and 61.9 before). Its operating points converge at ss_hot in the
   model deck and at ss_cold in the kick bench; the same sizes with two fingers on the nMOS did
   not converge in the kick bench at ss_cold. The overlap at the start of read is not mended.

Channel deck at ff_hot: alternation and an unfinished operating point
   The channel deck at ff_hot ran 22 minutes and ended with no figure. Newton and both steppings
   failed, the transient operating point succeeded, and XSPICE then alternated between the
   circuit and the logic: disc sat at the bridge's threshold, and each alternation ran the whole
   sequence again, 19 times. Two bridge thresholds (0.3 and 0.7 of vddd) stopped the alternation
   but handed the logic unknown levels while disc crossed, and at tt the 80 fC event then went
   unseen, so that was taken back. Fix: .option noopalter, which solves the circuit once and the
   logic once. The run then gave figures, but vbl stood at 0.08 V and rose through the search:
   ngspice's transient operating point runs only 10 us by default, and the bias filters take
   140 us. Fix: optran runs it for 1 ms in the channel and loop benches (the loop bench at tt
   also takes its operating point that way; its phase margin stayed at 85.9 degrees). At ff_hot vbl
   is then 0.358 V, as in the pulse bench, but vsh rests at 0.551 V at gain code 8 where Newton's
   operating point of the pulse bench gives 0.427 V, the search ends at code 15 on its limit, and
   the row still misses there. A node by node comparison on the model bench's deck at ss_hot
   found the cause: after 1 ms the shaper's bias line behind its 2 MOhm, 72 pF ten-piece filter
   was still 7.5 mV short and the charge amplifier's output 39 mV off, which moves vsh by 105 mV.
   The channel deck at ff_hot therefore needs Newton's operating point, or a transient of several
   milliseconds, and has neither yet. Third attempt: with the transient operating point run for
   5 ms in 5 us steps (optran 1 1 1 5u 5m 0) vsh rested at 0.5517 V and vbl at 0.3577 V, as after
   1 ms, and the search again ended at code 15 with no hit and nothing held, so the shortfall is
   not one of settling time. With 10 ms in 10 us steps the transient operating point stopped at
   once on "timestep too small" in the bandgap's pnpMPA. The function row stays open at ff_hot.

Run time of the trim and channel benches
   A whole run took 34 minutes on 8 cores, of which the 20 trim samples took about 8 minutes each,
   5 of them in the search. The tester's clock, a pulse source with 1 ns edges, held the time step
   under 1 ns twice a period. Fix: in the trim search the clock is a digital oscillator straight
   into the logic, with the time step held to 5 ns. Sample 3 then searched in 2.1 minutes against
   3.8 under the same load, and samples 3, 6, 10 and 18 ended on the codes of the earlier run.
   With 10 or 20 ns of step limit the search stopped at a clock edge on "timestep too small". In
   the channel deck the same clock took tt from 10 to 4.5 minutes, but in one run at tt the logic
   stopped on "time reversal in Icarus Shim VPI" after ngspice stepped back past a disc edge, so
   the channel deck keeps the pulse clock.

vref_in swing at ff_hot
   With the first shaper the swing around an 80 fC event was 0.833 mV at tt and 1.011 mV at
   ff_hot, over the 1 mV row there. Read in the pulse bench's waveform at ff_hot, the swing is
   spikes of under 1 mV at the peak detector's write and read edges, where the level shifters'
   current lifts vss by 0.6 mV through its 1 Ohm return, and vref_in followed vss through its
   15 pF decoupling. Fix: the decoupling returns to vdd_in, which in and out follow and which
   carries no switching current. The pulse bench gave 0.452 mV at ff_hot and 0.303 mV at ss_hot,
   the ripple rows at ff_hot stayed at 0.0202 and 0.0167 fC, and the drawn cell passed DRC, LVS
   and its phase margin.


Bandgap diodes on npn13G2
   The kit's pnpMPA stopped the startup bench at tt and -40 C at 0.537 ms with "timestep too
   small" where the Banba core turns on within a microsecond, and blocked the whole channel's
   operating point at ss_cold and ff_hot. Fix: Q1 and Q2 are npn13G2 devices connected as diodes
   (collector and base on the node, emitter and bn on vss, Nx=1, selft=0), four units against 32
   as separate instances, so that the model's 10 % area mismatch of each instance averages. With
   the four-unit Q1 at a quarter of one unit's current density the current fell to 2.221 uA and
   drifted +3.3 % from -40 to 85 C, so R2 went from 2160 to 1827 um for a flat current and R1 from
   208 to 211 um for the level: 2.414 uA at 27 C against 2.413 before, +0.07 % from -40 to 85 C,
   vbl 0.3505 V as before. Thirty seeds of the transistor mismatch alone gave 1.12 % sigma of the
   current. All eight startup and release cases finish, and the channel deck finds its operating
   point at tt and ss_cold by dynamic gmin stepping and at ff_hot by source stepping. The earlier
   trial in which five of six startup cases stopped had the model's self-heating on (selft=1),
   with which two of six still stop. On a grid of 75 start-ups outside the benches (five
   temperatures, five supplies, three processes) two stopped with the npn13G2 diodes, at ss, 0 C,
   3.15 V and at ff, 27 C, 3.6 V, against one with pnpMPA, so a start-up edge that ngspice cannot
   cross remains possible away from the benches' cases. Vbe at 85 C is 0.544 V, below the model's
   fitted 0.65 to 0.96 V.

Digital clock in the channel deck, second attempt
   With the tester's clock as a digital oscillator straight into the logic, as in the trim search,
   the channel deck at tt stopped at 5.55 us on "timestep too small" with the default 20 ns step
   limit, and with a 5 ns limit on "time reversal in Icarus Shim VPI" at 26.45 us, after the 2 fC
   event. The channel deck keeps a pulse clock through 50 Ohm, now with 10 ns edges instead of 1 ns,
   since ngspice restarts after each corner of a source at a tenth of the gap to the next one. The
   run at tt took 491 s of CPU against 462 s with 1 ns edges under a similar load, so the clock's
   edges do not set the channel deck's time.

KLU with the npn13G2 bandgap
   With the new diodes the pulse bench ran with KLU at tt and ss_cold and printed the same figures
   as the default solver (undershoot 0.3514 against 0.3514 %, hold error 5.789 against 5.788 mV,
   vref_in swing 0.287 mV in both at ss_cold), in 146 against 155 s of CPU at tt and 152 against
   209 s at ss_cold, under a load of 8 to 12 runs on 8 cores. The gain is a quarter at most, so
   no bench takes KLU and the trim search at ss_cold was not compared.

Operating point of the channel deck at ff_hot
   With the new bandgap the channel deck at ff_hot found its operating point, vsh at 0.424 V, but
   within 5 us vsh climbed to 0.553 V, disc fired at 2 us, the search ended at code 15 and nothing
   was held. Copies of the deck cut at 10 us, with static sources in place of the logic, found the
   cause. The logic drives 0 on every output at the operating point, so the trim DAC sat at code 0;
   there gmin stepping failed and source stepping handed over a solution whose input was 1.4 nA
   short, so the charge amplifier's output ramped at 6.7 mV/us and the 20 nA through CPZ pulled
   stage 1 down by 25 mV, which lifts vsh by 0.13 V. With the operating point solved at code 8
   and reset high, the logic's own reset state, dynamic gmin stepping converged, every node stayed
   within 1 uV for 10 us, and code 0 reached from there held vsh at 0.424 V for 20 us. Fix: in the
   channel deck a switch holds trim3 and reset at vddd until 0.2 us, through 10 kOhm from the
   logic's bridge. The product's own start from 0 V is the power-up run, which reaches vsh's
   running level at every corner (the datasheet).

Peaking at 2.34 us
   The shaper peaked at 2.34 us at tt against 2.0 us within 5 %. About 0.4 us of the peaking, the
   charge amplifier's rise and the amplifiers' delays, does not scale with RC, so the ratio 2.0/2.34
   (0.855) gave 2.057 us. Fix: the time-constant resistors alone (stage 1's Rf, stage 2's R1, R2,
   R3 and their copy) at 0.826 of their length, the capacitors and the nulling resistors as they
   were, which gave 1.999 us at tt with the gain per test charge at code 8 moving from 19.59 to
   19.30 mV/fC. The leakage's baseline through Rf fell from 75 to 62.5 mV per nA at tt, so Ishift
   went from 29 to 24 units, the baseline less one LSB, and the channel bench at tt still trims to
   code 8. The quicker tail uncovered the peak detector's read-end kick in the undershoot figure:
   when read ends, the input switch puts the amplifier's input gates, still at the held level,
   back on vsh, a 168 mV spike and a 6 mV dip at tt, which sets the undershoot at 0.81 to 0.82 %
   at the slow corners (0.35 % before). The row holds, and the kick is not mended.

Held amplitude above the peak
   The held 80 fC amplitude was 9.7 mV high at tt and 17.2 mV at ff_hot, and most of it came after
   the peak. Write falls on the edge where read rises, so the read output switch joined the
   amplifier's output to aout, still at the last event's 0.83 V, while the drive switch was still
   closed. The charger's gate fell from 3.58 to 1.55 V at ff_hot and the charger ran at its cap for
   a few ns (11 mV). The rest was the charger trickling on after the peak, since with a diode load
   it turns off only with the amplifier's output within 0.2 V of vdd, where the gain is gone. Fix:
   the read output closes one slow inverter after read rises and opens at once, and 0.25 uA
   pulls the charger's gate up, so the charger is off unless the amplifier sinks more than that.
   The turn-off delay from hold passing vsh fell from 286 to 137 ns at ff_hot and under 20 ns at
   tt, and the hold error to 1.5 mV at tt and 2.4 mV at ff_hot. A first cut with NOR and NAND gating
   gave the same figures but the pulse bench at ss_hot then found no operating point (with the
   pnpMPA bandgap), so it was not kept. At ss_cold and ss_hot hold stops 5.1 and 5.7 mV below the
   peak: the same pull-up sets an offset of its current over the amplifier's transconductance,
   which is lower at the slow corners. Ch's reset level was left at vbl, since with the pull-up
   the charge current below the cap no longer depends on where Ch starts. The hold goal of 3 mV
   stays unmet at the slow corners.

Rescues kept
   gmin of 1e-11 S in the spice options and a 1e14 Ohm shunt on every node of the whole-channel
   benches had come in to rescue operating points and transients that the pnpMPA bandgap stopped.
   With the npn13G2 diodes the noise and model benches at tt gave the same figures without both
   (ENC 331.56 against 331.63 e, peak error 0.9897 against 0.9898 %), and the pulse and channel
   benches at ss_hot found their operating points, so both were taken out. The clean-clone CI run
   of 4dab69a then stopped three of its 85 runs: the linearity bench at ss_hot on "timestep too
   small" in the bandgap's Q1 at 4.3 us of its 90 fC point, the search of trim sample 17, whose
   operating point and transient operating point both failed in Q1, and the model bench at ff_hot,
   whose gmin and source stepping failed and whose transient operating point ran into the
   20-minute time-out. The model bench at ff_hot found its operating point with either rescue on
   its own (peak error 0.372 % in both). With both back, the pulse bench at ss_hot found no
   operating point (gmin, source stepping and the transient operating point failed, the last in
   Q1). Copies of that deck converged at once with the default gmin and the shunt, and failed with
   gmin at 1e-11 S, with or without the shunt, also when noopiter, a nodeset on the bandgap's diode
   nodes or more iterations were added. Fix: the shunt is back, gmin stays at its default, and the spice options name the
   runs. pivtol stays, for the extracted charge amplifier's resistor bodies.

Calibration merged into the trim search
   To save the trim bench one operating point a sample, the 20 fC calibration pulse was put at
   the start of the search deck, with the calibrated gain code written at 4.6 us and the search
   started at 6.5 us. In the clean-clone CI run of b1d7812 twelve of the 20 samples then ended on
   code 8 and eight of them missed the threshold row, by up to 0.885 fC, where the run before, with separate
   decks, gave codes 1 to 12 and at most 0.075 fC. The search decided on a baseline that the
   calibration event still moved: the charge amplifier's output decays through its reset device
   far more slowly than vsh returns, and the trim resolves half a millivolt. The calibration is
   back in its own deck. In the same run sample 14 stopped when its threshold lay within a step of
   the edge of the bisection window, which moved back and forth; the thresholds are now found by
   stepping 0.32 fC from the expected charge until one charge fires disc and one does not, then by
   bisection between the two.

CI time over 30 minutes
   The clean-clone CI run of 303b1eb took 31.7 minutes and the run of 4dab69a 57 minutes, 20 of them a
   model bench at ff_hot that found no operating point. First attempt: the linearity sweep solves its
   operating point once for all nine points and stops at the first point without one. Second: the
   channel deck runs 37 us instead of 50 and its operating point converges by dynamic gmin stepping,
   which took it from about 700 to about 420 s of CPU a corner (10 ns clock edges instead of 1 ns
   made no difference). Third: the pulse bench runs 72 us instead of 112, the linearity points end
   at 9.5 us, and the trim thresholds stop each run once disc fires, so the run of b1d7812 spent
   23 minutes on the channel's rows, against about 29 before. Its faults ran one after another,
   each with its four corners together, and took 13 minutes beside other runs, the shaper fault's
   linearity sweep the longest. A 20-sample trim run still takes about 5,000 CPU-seconds, 250 a
   sample, of which the search takes about 120, and each operating point of the whole channel 20
   to 27 s. The run of 55875d9 took 36.1 minutes, the rows 22.2 and the faults 12.8, on an otherwise idle
   machine. The CI time stays open.
