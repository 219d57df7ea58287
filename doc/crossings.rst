Crossed corners
===============

``make crossings`` was run outside CI, on 8 shared cores with two simulations at a time; its last run
took about 13 minutes. It ran each block's shortest bench at four crossed corners of the configuration
benches/crossings.toml, one ``signoff sim`` command a bench and corner, each with its own folder under
build/crossings. It also ran two diagnostic benches, headroom and release, at those corners and at
the locked ones. It ended with make's error status, because two kick runs printed no figure (see
Failures). The figures below are from the last of three runs of the target; the first two ran
before the diagnostic benches were added, and the four benches they shared printed the same lines
in all three.

benches/crossings.toml includes signoff/channel.toml, and through it the locked corners and rows of
signoff/channel.limits.toml, and adds the four corners below and the two diagnostic benches.
``signoff validate benches/crossings.toml`` printed "The keys, types and limits are valid. No check was
run." No file in signoff/ was changed.

The figures come from the schematics with the charge amplifier extracted from its layout, as
channel.toml's csa layout key asks. Each run's netlists folder holds csa.spice, headed "csa, extracted
by Magic", and signoff sim printed the other blocks as schematics, for example "Schematic of bias,
shaper" for the loop bench. Its row lines still read "met on the schematic". The other blocks carry
estimated wire loads.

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

The first two corners leave the passives typical, since slow MOS, cold, 3.0 V with slow passives is
the locked ss_cold. Slow MOS with fast passives was run cold at 3.0 V: the bias currents (bandgap
voltage over rppd) are highest there while the thresholds are highest and the supply lowest, so
headroom is least. Fast MOS with slow passives was run hot at 3.6 V: leakage is highest, the bias
currents are lowest, and the locked fast corner already loses gain and range there. The startup row
and the release bench run at -40 C and 85 C at every corner, whatever the corner's temperature.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit
   * - csa
     - loop
     - loop.pm_deg
     - at least 55 deg (row phase_margin)
   * - shaper, peak_detector
     - stability
     - stability.pm_min_deg, the least of the shaper stages, the peak detector's three phases, vbl,
       the bandgap and vref_in
     - at least 45 deg (row stability)
   * - bias
     - startup
     - startup.ibias_ua, at -40 C and 85 C
     - at least 1 uA (row startup)
   * - discriminator, trim_dac, level_up, level_down, peak_detector
     - kick
     - kick.kick_fc: disc toggled by trim_mode at trim code 4, then the peak detector's phases
     - at most 0.02 fC (row kick)

The limits of phase_margin, stability and startup are in signoff/channel.limits.toml. The kick row
is the project's own, in signoff/channel.toml. The locked rows that judge the trim DAC
(threshold_error, the trim bench over 20 mismatch samples of about 10 minutes each) and the peak
detector's held amplitude (inl and range, the linearity bench) were not run at the crossings, nor
were the pulse, noise, ripple, power and channel benches. The trim DAC is checked at the crossings
only as far as the kick bench's fixed code 4 goes.

Results
-------

Every command is ``signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --out
build/crossings/CORNER/BENCH``, with the bench and corner of its row; ``make crossings`` runs them all.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Figure
     - Limit
     - Status
     - Command
   * - slow_cold
     - loop
     - pm_deg = 75.85
     - at least 55
     - met
     - ``signoff sim benches/crossings.toml loop --corner slow_cold -j 1 --out build/crossings/slow_cold/loop``
   * - slow_cold
     - stability
     - pm_min_deg = 62.99 (peak detector read)
     - at least 45
     - met
     - ``signoff sim benches/crossings.toml stability --corner slow_cold -j 1 --out build/crossings/slow_cold/stability``
   * - slow_cold
     - startup
     - ibias_ua = 2.3765 at -40 C, 2.4034 at 85 C
     - at least 1
     - met
     - ``signoff sim benches/crossings.toml startup --corner slow_cold -j 1 --out build/crossings/slow_cold/startup``
   * - slow_cold
     - kick
     - kick_fc = 0.007185
     - at most 0.02
     - met
     - ``signoff sim benches/crossings.toml kick --corner slow_cold -j 1 --out build/crossings/slow_cold/kick``
   * - fast_hot_low_supply
     - loop
     - pm_deg = 73.68
     - at least 55
     - met
     - ``signoff sim benches/crossings.toml loop --corner fast_hot_low_supply -j 1 --out build/crossings/fast_hot_low_supply/loop``
   * - fast_hot_low_supply
     - stability
     - pm_min_deg = 61.12 (peak detector read)
     - at least 45
     - met, with shaper stage 1 out of saturation
     - ``signoff sim benches/crossings.toml stability --corner fast_hot_low_supply -j 1 --out build/crossings/fast_hot_low_supply/stability``
   * - fast_hot_low_supply
     - startup
     - ibias_ua = 2.3909 at -40 C, 2.415 at 85 C
     - at least 1
     - met
     - ``signoff sim benches/crossings.toml startup --corner fast_hot_low_supply -j 1 --out build/crossings/fast_hot_low_supply/startup``
   * - fast_hot_low_supply
     - kick
     - no figure: "disc did not toggle"
     - at most 0.02
     - failed
     - ``signoff sim benches/crossings.toml kick --corner fast_hot_low_supply -j 1 --out build/crossings/fast_hot_low_supply/kick``
   * - slow_mos_fast_passives
     - loop
     - pm_deg = 77.23
     - at least 55
     - met
     - ``signoff sim benches/crossings.toml loop --corner slow_mos_fast_passives -j 1 --out build/crossings/slow_mos_fast_passives/loop``
   * - slow_mos_fast_passives
     - stability
     - pm_min_deg = 62.31 (vbl)
     - at least 45
     - met
     - ``signoff sim benches/crossings.toml stability --corner slow_mos_fast_passives -j 1 --out build/crossings/slow_mos_fast_passives/stability``
   * - slow_mos_fast_passives
     - startup
     - ibias_ua = 2.6418 at -40 C, 2.6711 at 85 C
     - at least 1
     - met
     - ``signoff sim benches/crossings.toml startup --corner slow_mos_fast_passives -j 1 --out build/crossings/slow_mos_fast_passives/startup``
   * - slow_mos_fast_passives
     - kick
     - kick_fc = 0.007235
     - at most 0.02
     - met
     - ``signoff sim benches/crossings.toml kick --corner slow_mos_fast_passives -j 1 --out build/crossings/slow_mos_fast_passives/kick``
   * - fast_mos_slow_passives
     - loop
     - pm_deg = 74.17
     - at least 55
     - met
     - ``signoff sim benches/crossings.toml loop --corner fast_mos_slow_passives -j 1 --out build/crossings/fast_mos_slow_passives/loop``
   * - fast_mos_slow_passives
     - stability
     - pm_min_deg = 61.30 (peak detector read)
     - at least 45
     - met, with shaper stage 1 out of saturation
     - ``signoff sim benches/crossings.toml stability --corner fast_mos_slow_passives -j 1 --out build/crossings/fast_mos_slow_passives/stability``
   * - fast_mos_slow_passives
     - startup
     - ibias_ua = 2.9451 at -40 C, 2.2158 at 85 C
     - at least 1
     - met, with the bandgap out of regulation at -40 C
     - ``signoff sim benches/crossings.toml startup --corner fast_mos_slow_passives -j 1 --out build/crossings/fast_mos_slow_passives/startup``
   * - fast_mos_slow_passives
     - kick
     - no figure: "disc did not toggle"
     - at most 0.02
     - failed
     - ``signoff sim benches/crossings.toml kick --corner fast_mos_slow_passives -j 1 --out build/crossings/fast_mos_slow_passives/kick``

The stability bench's shaper figures were pm_shaper1 = 66.8, 72.3, 66.2 and 66.4 deg and
pm_shaper2 = 101.3, 99.6, 102.8 and 98.3 deg at slow_cold, fast_hot_low_supply,
slow_mos_fast_passives and fast_mos_slow_passives, from the same commands.

Failures
--------

Discriminator at both fast, hot corners
   At fast_hot_low_supply and fast_mos_slow_passives the kick bench printed "disc did not toggle"
   and no kick_fc, so the kick row has no figure there and counts as failed. disc stayed at the
   logic supply through both windows (disc_high = disc_low = 1.08 V at fast_hot_low_supply and
   1.32 V at fast_mos_slow_passives). The shaper's baseline lies above the code-4 event threshold:
   the headroom bench gave
   threshold_above_baseline_mv = -73.37 at fast_hot_low_supply and -3.63 at fast_mos_slow_passives,
   against 7.89 at slow_cold and 15.29 at slow_mos_fast_passives. The baseline stood
   baseline_above_vbl_mv = 159.5 and 90.5 mV above vbl, against 75.0 and 67.7 mV at the slow
   crossings. By the design values of the discriminator and trim DAC (2.5 mV a unit), code 15 lifts
   the threshold by 27.5 mV over code 4, which is short of 73 mV at fast_hot_low_supply; at
   fast_mos_slow_passives the bench's fixed code 4 is what fails, and whether the trim search would
   place the threshold there was not simulated. The headroom bench at the locked corners gave
   threshold_above_baseline_mv = -93.91 at ff_hot, -7.59 at ss_hot, 0.43 at ss_cold and 8.74 at tt.

Shaper stage 1 out of saturation at both fast, hot corners
   The headroom bench prints, for each shaper device at the operating point, the magnitude of vds
   less that of vdss. At fast_hot_low_supply the stage 1 input pair gave xmi1a_margin_v = -0.055 and
   xmi1b_margin_v = -0.112, and its output device xmo1a_margin_v = -0.034; at fast_mos_slow_passives
   xmo1a_margin_v = -0.031. At the slow crossings every stage 1 device kept at least 0.24 V. The
   stage's input sits at vref_in, about vdd less 0.53 V at both fast, hot corners against vdd less
   0.78 V at slow_cold (kick run logs' operating points). The input pair's drains sit at about vdd
   less 1.43 V, one pMOS load's gate-source voltage below vdd, so at fast_hot_low_supply the pair's
   vds falls to 0.17 and 0.22 V against 0.50 and 0.53 V at slow_cold. The stability bench's stage 1 loop gain at
   10 Hz was dc_sh1 = 39.3 at fast_hot_low_supply, against 2435, 1120 and 709 at the other three, and
   pz stood stage1_input_error_mv = 16.3 mV below vref_in. The stability row is still met there. For
   comparison, stage 1 is out of saturation at the locked ff_hot too (xmi1b_margin_v = -0.124) and
   at ss_hot (-0.008). Stage 2 kept at least 0.20 V at every corner run.

Bandgap start-up device stays on at fast MOS, slow passives, -40 C
   The startup row is met at fast_mos_slow_passives (least 2.2158 uA), but the release bench, which
   repeats the startup bench's ramp, shows that at -40 C and 3.6 V the bandgap's start-up pMOS
   still carries bandgap_startup_ua = 1.089 after the ramp, kickbg_v = 2.74 V, and the bandgap
   amplifier's inputs are bandgap_input_mv = 36.6 mV apart. The reference current is then
   iref_ua = 2.945 and vbl_v = 0.462 V, against 2.216 uA and 0.355 V at 85 C. At the locked ff_hot
   the same bench at -40 C gave 0.377 uA, 10.1 mV, 2.948 uA and 0.379 V. Every other release run,
   fast_mos_slow_passives at 85 C included, left the start-up device under 40 pA with the inputs
   within 0.26 mV.

The release commands are ``signoff sim benches/crossings.toml release --corner CORNER --at
temp=-40,85 -j 1 --out build/crossings/CORNER/release``, and the headroom commands ``signoff sim
benches/crossings.toml headroom --corner CORNER -j 1 --out build/crossings/CORNER/headroom``, for
each crossed corner and tt, ss_cold, ss_hot and ff_hot.

What the logs showed
--------------------

Every loop, stability, kick and headroom run found its operating point after ngspice's dynamic gmin
stepping. Singular-matrix warnings came before that in the stability runs at slow_cold,
fast_hot_low_supply and slow_mos_fast_passives and in the loop run at fast_mos_slow_passives; no run
printed "timestep too small" or an error. The kit's rppd resistors printed the OSDI warning that
V(i1,c) exceeds vmax in every kick run and in some headroom and loop runs, on pieces in the bias,
shaper, discriminator and the extracted charge amplifier; whether that bias lies outside the
resistor model's fitted range is not settled. The kick bench's switch glitch on vsh was
glitch_mv = 5.21 and 5.58 mV at the slow crossings and 9.13 and 10.15 mV at the fast ones. The supply
node vdd sat within 1.1 mV of its source at the kick runs' operating points.
