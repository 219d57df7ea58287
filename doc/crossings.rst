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

The commands are ``signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --out
build/crossings/CORNER/BENCH``, which ``make crossings`` runs; the kick figures come from the same
command for the kick bench, run again after the change to 20 ns steps. The release figure is the larger of its two temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop pm_deg
     - stability pm_min_deg
     - startup ibias_ua (-40, 85 C)
     - release bandgap_startup_ua
     - kick kick_fc
   * - slow_cold
     - 75.85
     - 62.99
     - 2.3765, 2.4034
     - 4.8e-7
     - 0.01256
   * - fast_hot_low_supply
     - 73.68
     - 61.12
     - 2.3909, 2.4150
     - 3.1e-6
     - no figure: disc never toggles
   * - slow_mos_fast_passives
     - 77.23
     - no figure: no operating point
     - 2.6418, 2.6711
     - 4.9e-7
     - 0.01161
   * - fast_mos_slow_passives
     - 74.17
     - 61.30
     - 2.1969, 2.2157
     - 3.1e-6
     - no figure: disc never toggles, vsh at the rail

The headroom bench (the least saturation margin, vds less vdss, of each shaper stage at rest, and
the event threshold at code 4 against the baseline) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 least margin (V)
     - Stage 2 least margin (V)
     - Stage 1 input error (mV)
     - Threshold above baseline (mV)
   * - slow_cold
     - 0.289
     - 0.229
     - 0.09
     - 6.68
   * - fast_hot_low_supply
     - -0.112
     - 0.266
     - 16.26
     - -74.61
   * - slow_mos_fast_passives
     - 0.241
     - 0.211
     - 0.11
     - 14.08
   * - fast_mos_slow_passives
     - -0.031
     - 0.206
     - 1.34
     - -4.89
   * - tt
     - 0.131
     - 0.207
     - 0.19
     - 7.51
   * - ss_hot
     - -0.008
     - 0.202
     - 1.67
     - -8.83
   * - ff_hot
     - -0.124
     - 0.271
     - 22.30
     - -95.17

At ss_cold the headroom bench found no operating point.

Failures
--------

Shaper stage 1 at the fast, hot corners
   Stage 1's input pair leaves saturation (least margin -0.112 V at fast_hot_low_supply and
   -0.124 V at ff_hot), its loop gain at 10 Hz falls to 39 at fast_hot_low_supply against 709 to
   2435 at the other crossings, and pz stands 16 to 22 mV off vref_in. The baseline then lies above
   the trim's reach: even at code 15 disc stays high, so the kick bench has no figure at
   fast_hot_low_supply. This is the hot fault of the first shaper that the pending list carries.

vsh at the rail at fast MOS with slow passives
   The baseline rests at 0.312 V. When the trim code switches from 15 to 0 at 10 us, vsh goes to
   3.54 V and stays near the rail through the peak detector's phases, and disc never toggles. The
   cause is not traced.

No operating point
   The stability bench at slow_mos_fast_passives and the headroom bench at ss_cold found no
   operating point (every stepping mode failed). The stability bench converged there with an
   earlier bandgap start-up, which did not leave kickbg floating in the zero-current state (see the
   design failures).

Mended
   The bandgap's start-up device stayed on at fast MOS, slow passives, 3.6 V and -40 C in the first
   crossings run (1.09 uA, vbl 0.46 V). With the start-up pull-down now from the core it carries
   under 0.01 nA at every corner, and the startup_release row holds it at the locked corners.
