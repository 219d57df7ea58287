"""Model bench: block runs of the front end at one corner, the model fitted to them, and its figures."""

import json
import atexit
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import channel
from model.measure import charge, pulse_amplitude, read_columns, worst_of

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")


CAPACITANCES_PF = (10, 50, 30)      # the last one stays in place for the runs that follow
STRIP_PF = 30
EVENTS = ((2e-6, 20.0), (22e-6, 80.0))   # time and nominal charge of the two test events
FEMTOCOULOMB_STEP = 5e-3             # volts on 200 fF for 1 fC
SWEEP_NA = 300


def record_cpu_time():
    """CPU time of every ngspice run of this bench, for the CI's time table (tools/bench_time.py)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    (RUN / "cpu_time.txt").write_text(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}\n")


atexit.register(record_cpu_time)


def test_steps():
    """PWL points of the falling test steps. Each 10 ns edge has a corner every 1 ns, so that the
    time steps resolve the current into Ctest, whose integral is the charge."""
    points, level = ["0 1.0"], 1.0
    for time, nominal in EVENTS:
        points.append(f"{time * 1e6:.3f}u {level!r}")
        step = nominal * FEMTOCOULOMB_STEP
        for k in range(1, 11):
            points.append(f"{time * 1e6 + 0.001 * k:.3f}u {level - step * k / 10!r}")
        level -= step
    return " ".join(points)


# The shaper's input current is read by a 0 V source between the charge amplifier's pz and the
# shaper's, so that one run gives both blocks' transfers with each loaded by the other. The
# discriminator, trim DAC and peak detector load vsh as in the channel, held static in event mode
# with the peak detector in reset.
DECK = """* model: front-end block runs at one corner
.include {header}
.include {root}/benches/shunt.inc
.include {netlist}
.include {root}/benches/board.inc

* Shot noise of the leakage, 2 q 1 nA. Current sources are silent in ngspice, so a resistor held
* at 300 K drives a transconductance that carries no DC current.
rshot shot 0 1meg temp=26.85
gshot in 0 shot 0 {{sqrt(2 * 1.602177e-19 * 1e-9 / (4 * 1.380649e-23 * 300 * 1e6))}}

* test input, its pulser returned as on the board
vtest test_src test_return dc 1.0 ac 1 pwl({steps})
rtest test_src test 50

* current into the shaper for the static transfer, off unless swept
ipz 0 pz dc 0

* blocks
xbias ib_csa ib_sf ib_reset ib_sh ib_disc ib_pd iref_disc iref_dac vbl vdd vss bias
xcsa in test out pz_csa vref_in vdd_in vdd vss ib_csa ib_sf ib_reset csa
vpz pz_csa pz 0
xshaper pz vref_in vbl vsh gain3 gain2 gain1 gain0 vdd vss ib_sh shaper
xdisc vsh vbl vthr iref_disc trim_mode disc_hv vdd vss ib_disc discriminator
xdac trim3 trim2 trim1 trim0 vthr iref_dac vdd vss trim_dac
xpd vsh hold aout write read reset peak_hv vbl vdd vss ib_pd peak_detector

* wires between blocks as in the channel
xcwin in vss cparasitic c=30f
xcwpz pz vss cparasitic c=20f
xcwref vref_in vss cparasitic c=30f

* static controls at the high-voltage side: gain code 8, trim code 8, event mode, reset
rgain3 vdd gain3 1k
rgain2 vss gain2 1k
rgain1 vss gain1 1k
rgain0 vss gain0 1k
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rmode vss trim_mode 1k
rwrite vss write 1k
rread vss read 1k
rreset vdd reset 1k
caout aout 0 2p
cdisc disc_hv 0 5f
cpeak peak_hv 0 5f

.control
set wr_singlescale
set wr_vecnames
op
wrdata operating_point.txt v(vsh) v(vbl) v(vref_in) v(out) i(vpz)
{noise_runs}
dc ipz 0 {sweep}n {sweep_step}n
wrdata static.txt v(vsh) v(xshaper.sh_v1)
tran 10n {stop}u
wrdata pulse.txt v(vsh) i(vtest) v(out)
.endc
.end
"""

NOISE_RUN = """alter cstrip = {capacitance}p
ac dec 20 10 100meg
wrdata transfer_{capacitance}p.txt v(vsh) v(xshaper.sh_v1) i(vpz) i(vtest)
noise v(vsh) vtest dec 20 10 100meg
wrdata noise_{capacitance}p.txt {plot}.onoise_spectrum"""


def write_deck():
    noise_runs = "\n".join(NOISE_RUN.format(capacitance=capacitance, plot=f"noise{2 * index + 1}")
                           for index, capacitance in enumerate(CAPACITANCES_PF))
    deck = RUN / "front_end.sp"
    deck.write_text(DECK.format(header=HEADER, netlist=NETLIST, root=ROOT, steps=test_steps(),
                                noise_runs=noise_runs, sweep=SWEEP_NA, sweep_step=SWEEP_NA / 30,
                                stop=EVENTS[-1][0] * 1e6 + 12))
    return deck


def simulate(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=out, stderr=subprocess.STDOUT,
                              timeout=1200)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        sys.exit(f"ngspice failed in {log}")


def table(name):
    path = RUN / name
    if not path.exists():
        sys.exit(f"the front-end run wrote no {name}")
    return read_columns(path.read_text())


def transistor_events():
    """Shaped amplitude, injected charge and their ratio for each test event, from the transient."""
    pulse = table("pulse.txt")
    events = []
    for time, nominal in EVENTS:
        amplitude, peaking = pulse_amplitude(pulse["time"], pulse["v(vsh)"], time + 0.01e-6)
        injected = charge(pulse["time"], pulse["i(vtest)"], time - 0.1e-6, time + 1e-6)
        events.append({"nominal_fc": nominal, "charge_fc": injected * 1e15, "amplitude_v": amplitude,
                       "peaking_us": peaking * 1e6})
    return events


def main():
    simulate(write_deck())
    analyse()


def analyse():
    # block transfers at the strip's capacitance
    transfer = table(f"transfer_{STRIP_PF}p.txt")
    frequency = transfer["frequency"].real
    front_end = channel.fit_front_end(frequency, transfer["i(vpz)"] / transfer["i(vtest)"],
                                      transfer["v(xshaper.sh_v1)"] / transfer["i(vpz)"],
                                      transfer["v(vsh)"] / transfer["v(xshaper.sh_v1)"])
    static = table("static.txt")
    compression = channel.Compression.from_sweep(static["i-sweep"], static["v(vsh)"])

    # noise at each capacitance, referred to the test charge
    spectra = {}
    for capacitance in CAPACITANCES_PF:
        run = table(f"transfer_{capacitance}p.txt")
        noise = table(f"noise_{capacitance}p.txt")
        if not np.allclose(noise["frequency"], run["frequency"].real):
            sys.exit("the noise and transfer runs have different frequencies")
        per_charge = run["v(vsh)"] / run["i(vtest)"]
        spectra[capacitance * 1e-12] = (noise[f"noise{2 * CAPACITANCES_PF.index(capacitance) + 1}.onoise_spectrum"],
                                        per_charge)
    weight = np.abs(front_end.response(2j * np.pi * frequency)) ** 2
    noise_model = channel.fit_noise(frequency, spectra, weight, STRIP_PF * 1e-12)
    model = channel.Channel(front_end, compression, noise_model, float(os.environ.get("SIGNOFF_TEMP", 27)))

    # transistor figures of the same run
    events = transistor_events()
    # The transient's gain is at the strip's capacitance; at the others it is scaled by the charge
    # transfer near the peaking frequency.
    gain = events[0]["amplitude_v"] / (events[0]["charge_fc"] * 1e-15)
    middle = np.argmin(np.abs(frequency - 80e3))
    transistor_enc = {}
    for capacitance in CAPACITANCES_PF:
        output_noise, per_charge = spectra[capacitance * 1e-12]
        scale = abs(per_charge[middle]) / abs(spectra[STRIP_PF * 1e-12][1][middle])
        transistor_enc[capacitance] = channel.transistor_enc(frequency, output_noise, per_charge, gain * scale)

    # model against transistors on the shaped peak
    errors = {}
    for event in events:
        predicted = model.amplitude(event["charge_fc"] * 1e-15)
        event["model_amplitude_v"] = predicted
        errors[f"{event['nominal_fc']:g}fC"] = (predicted / event["amplitude_v"] - 1) * 100
    worst_event, worst_error = worst_of(errors)

    # ENC against capacitance, slope about the strip's capacitance
    enc = {capacitance: model.enc(capacitance * 1e-12) for capacitance in range(0, 51, 5)}
    slope = (model.enc(40e-12) - model.enc(20e-12)) / 20
    terms = model.enc_terms(STRIP_PF * 1e-12)

    # nonlinearity, trim and calibration
    charges = np.array([2, 5, 10, 20, 40, 60, 80], float)
    inl = model.inl_percent(charges * 1e-15)
    calibration_gain = model.gain_mv_fc()
    code, trimmed_gain = channel.gain_code(calibration_gain)
    noise_mv = model.enc(STRIP_PF * 1e-12) * channel.ELECTRON * 1e15 * trimmed_gain
    trims = {samples: channel.trim_residual(trimmed_gain, noise_mv, samples) for samples in (1, 31)}
    calibration = channel.calibration_error(model, trimmed_gain / calibration_gain, noise_mv)
    fwhm = channel.americium_fwhm_kev(model.enc(STRIP_PF * 1e-12))

    figures = {
        "peak_error_pct": abs(worst_error),
        **{f"peak_error_{name}_pct": value for name, value in errors.items()},
        "transistor_gain_mv_fc": events[0]["amplitude_v"] / events[0]["charge_fc"] * 1e3,
        "model_gain_mv_fc": calibration_gain,
        "transistor_peaking_us": events[0]["peaking_us"],
        "model_peaking_us": model.peaking_time() * 1e6,
        "noise_slope_e_pf": slope,
        **{f"enc_transistor_{capacitance}pf_e": value for capacitance, value in sorted(transistor_enc.items())},
        **{f"enc_model_{capacitance}pf_e": model.enc(capacitance * 1e-12) for capacitance in sorted(CAPACITANCES_PF)},
        **{f"enc_{name}_e": value for name, value in terms.items()},
        "model_inl_pct": inl,
        "gain_code": code,
        "trimmed_gain_mv_fc": trimmed_gain,
        "noise_at_vsh_mv": noise_mv,
        **{f"trim_worst_n{samples}_fc": result["worst_fc"] for samples, result in trims.items()},
        **{f"trim_rms_n{samples}_fc": result["rms_fc"] for samples, result in trims.items()},
        **{f"majority_noise_n{samples}_fc": result["decision_noise_fc"] for samples, result in trims.items()},
        "calibration_gain_error_pct": calibration["worst_pct"],
        "calibration_gain_error_rms_pct": calibration["rms_pct"],
        "fwhm_kev": fwhm,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        sys.exit(f"the model gave no number for {', '.join(broken)}")
    print(f"note: worst peak error at the {worst_event} event; the model and the transistors are compared at gain "
          f"code 8, and calibration would choose code {code}")

    record = {"corner": CORNER, "figures": figures, "events": events,
              "enc_model": {str(key): value for key, value in enc.items()},
              "enc_transistor": {str(key): value for key, value in transistor_enc.items()},
              "parameters": model.parameters()}
    (RUN / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
