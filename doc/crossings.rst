Crossed corners
===============

``make crossings`` runs each block's shortest bench at four crossed corners of the configuration
benches/crossings.toml, one ``signoff sim`` command a bench and corner, two at a time, each with its
own folder under build/crossings, and two diagnostic benches (headroom and release) at those corners
and at the locked ones. The figures below come from one run of the target on the tree of the README
change that lists the recorded runs. Its kick runs used steps of up to 100 ns and one of them stopped
("timestep too small" in the bandgap's pnpMPA at slow_cold), so the kick bench went back to 20 ns
steps and was run again at the four crossed corners with the commands given below. All figures come
from the schematics with the charge amplifier extracted from its layout; the other blocks carry
estimated wire loads. The target ends with make's error status while any run prints no figure.

benches/crossings.toml includes signoff/channel.toml, and through it the locked corners and rows,
and adds the four corners below and the headroom bench. No file in signoff/ changes for it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd and vdd_in
     - vddd
     - Temperature
     - res, cap, hbt
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - typical
   * - fast_hot_low_supply
     - ff
     - 3.0 V
     - 1.08 V
     - 85 C
     - typical
   * - slow_mos_fast_passives
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - wcs

The first two leave the passives typical, since slow MOS, cold, 3.0 V with slow passives is the
locked ss_cold. Slow MOS with fast passives runs cold at 3.0 V, where the bias currents (bandgap
voltage over rppd) are highest against the lowest supply. Fast MOS with slow passives runs hot at
3.6 V, where leakage is highest and the bias currents lowest. The startup row and the release bench
run at -40 C and 85 C at every corner.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure and limit
   * - csa
     - loop
     - pm_deg, at least 55 deg (row phase_margin)
   * - shaper, peak_detector
     - stability
     - pm_min_deg of the shaper stages, the peak detector's phases, vbl, the bandgap and vref_in,
       at least 45 deg (row stability)
   * - bias
     - startup, release
     - ibias_ua at least 1 uA (row startup); bandgap_startup_ua at most 0.01 uA (row
       startup_release)
   * - discriminator, trim_dac, level_up, level_down, peak_detector
     - kick
     - kick_fc, with disc toggled by trim code 15 and 0 in trim mode, then the peak detector's
       phases, at most 0.02 fC (row kick)

The threshold trim over mismatch (trim bench), the held amplitude (linearity bench) and the pulse,
noise, ripple, power and channel benches were not run at the crossings.

Results
-------

The figures come from one run of the target's 32 commands on the tree of commit bf40db3, six at a time
(``make -k -j 6`` on the target's list of runs) on the machine's 8 cores. The commands are
``signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/CORNER/BENCH``.
The release figure is the larger of its two temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop pm_deg
     - stability pm_min_deg
     - startup ibias_ua (-40, 85 C)
     - release bandgap_startup_ua
     - kick kick_fc
   * - slow_cold
     - 85.92
     - 62.99
     - 2.3766, 2.4034
     - 4.8e-7
     - no figure: no operating point
   * - fast_hot_low_supply
     - 87.23
     - 61.12
     - 2.3909, 2.4150
     - 3.1e-6
     - no figure: disc never toggles
   * - slow_mos_fast_passives
     - 86.35
     - 62.32
     - 2.6419, 2.6712
     - 4.9e-7
     - 0.006405
   * - fast_mos_slow_passives
     - 86.02
     - 61.30
     - 2.1969, 2.2157
     - 3.1e-6
     - 0.01462

The release bench also ran at the four locked corners, where the start-up device carries at most
3.2e-6 uA.

The headroom bench gives the least saturation margin (vds less vdss) of each stage of the channel's
shaper at rest, stage 1's input error (vref_in less pz), the event threshold at trim code 8 against
the baseline, and the least margin of a second shaper held by a DC current into pz at vsh 0.33 V and
at 2.2 V. In the crossings run above it still named the folded-cascode shaper's devices and gave no
figure (see the design failures). With the channel's shaper's device lists and the shunt of 1e14 Ohm
it was run again at the eight corners, with the same command:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 least margin (V)
     - Stage 2 least margin (V)
     - Stage 1 input error (mV)
     - Threshold above baseline (mV)
     - Held at 0.33 V, least margin (V)
     - Held at 2.2 V, least margin (V)
   * - slow_cold
     - no operating point
     - 
     - 
     - 
     - 
     - 
   * - fast_hot_low_supply
     - -0.115
     - 0.270
     - 17.09
     - -68.62
     - -0.129
     - -0.078
   * - slow_mos_fast_passives
     - 0.239
     - 0.211
     - 0.11
     - 23.72
     - 0.128
     - 0.267
   * - fast_mos_slow_passives
     - -0.034
     - 0.206
     - 1.43
     - 4.81
     - -0.064
     - 0.047
   * - tt
     - 0.129
     - 0.207
     - 0.19
     - 17.35
     - 0.109
     - 0.157
   * - ss_cold
     - 0.327
     - 0.245
     - 0.08
     - 8.82
     - 0.148
     - 0.352
   * - ss_hot
     - transient fallback
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - -0.128
     - 0.278
     - 23.51
     - -91.12
     - -0.157
     - -0.077

At slow_cold the operating point failed in every stepping mode, and at ss_hot one operating point came
from the transient fallback (the figures then read -456 mV of input error), so neither corner has a
figure. The held shaper's least margin is negative at the fast, hot corners at both levels, and at
fast MOS with slow passives at 0.33 V.

Failures
--------

Shaper stage 1 at the fast, hot corners
   Stage 1's input pair leaves saturation (least margin -0.115 V at fast_hot_low_supply and
   -0.128 V at ff_hot), and pz stands 17 to 24 mV off vref_in. In an earlier run its loop gain at
   10 Hz fell to 39 at fast_hot_low_supply against 709 to 2435 at the other crossings. The baseline then lies above
   the trim's reach: even at code 15 disc stays high, so the kick bench has no figure at
   fast_hot_low_supply. This is the hot fault of the first shaper that the pending list carries.

vsh at the rail at fast MOS with slow passives
   In the earlier run the baseline rested at 0.312 V, and when the trim code switched from 15 to 0
   at 10 us vsh went to 3.54 V and disc never toggled. In this run the kick bench there toggles and
   gives 0.01462 fC. The cause of the earlier state was not traced.

No operating point
   In this run the kick bench at slow_cold found no operating point (plain Newton, gmin and source
   stepping failed, and the transient fallback stopped with "timestep too small"). The stability
   bench, which found none at slow_mos_fast_passives in the earlier run, now converges there with
   the shunt of 1e14 Ohm on every node; the kick bench takes the same shunt and still fails at
   slow_cold.

Mended
   The bandgap's start-up device stayed on at fast MOS, slow passives, 3.6 V and -40 C in the first
   crossings run (1.09 uA, vbl 0.46 V). With the start-up pull-down now from the core it carries
   under 0.01 nA at every corner, and the startup_release row holds it at the locked corners.
