Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and
the plan. The table keeps each fault they showed, the fix taken into the plan, and the test or run
that covers it. "To come" marks a test that is not built yet; such items stand in the pending list.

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
     - The make target for the 20-sample run is to come.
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
     - Both are stated in the datasheet. A baseline holder is a later mode.
     - The leakage sweep make target is to come.
