"""Trim bench: gain calibration, the logic's search on the transistors, then the threshold by bisection on input charge.

A 20 fC current pulse out of the strip at gain code 8 gives the gain per input charge, as the
product calibrates on a line of known energy, and the gain code nearest 20 mV/fC is used from then
on. The search runs in d_cosim from the operating point. The thresholds are then found with the
code held by static sources, for the trimmed code to 0.01 fC and for code 8, a printed figure, to
0.04 fC, by bisection on the charge of the strip pulse, which is the charge at the input. The runs of one code differ only after the pulse at
1 us, so each resumes from a snapshot taken at 0.9 us, after a single operating point. Every deck
has its devices in the same order, so that all draw the same mismatch sample."""

import atexit
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
RESOLUTION_FC = 0.01                # trimmed threshold
UNTRIMMED_RESOLUTION_FC = 0.04      # untrimmed threshold, a printed figure
BRACKET_FC = 0.32                   # first step from the guess, between two and three LSB
LSB_FC = 0.125                      # 2.5 mV at 20 mV/fC
LOWEST_FC, HIGHEST_FC = 0.0, 4.0
LOGIC_HALF = 0.55

CALIBRATION_CODE = 8
GAIN_CODES = 16
GAIN_STEP = 0.02                    # gain change per gain code step, a higher code lowers the gain


def record_cpu_time():
    """CPU time of every ngspice run of this bench, for the CI's time table (tools/bench_time.py)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    (RUN / "cpu_time.txt").write_text(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}\n")


atexit.register(record_cpu_time)


def strip_pulse(charge_fc):
    """PWL points of a current pulse out of the input at 1 us, 10 ns long with 1 ns edges, whose
    area is the charge."""
    current = charge_fc * 1e-15 / 10e-9
    return f"0 0 1u 0 1.001u {current:.6g} 1.010u {current:.6g} 1.011u 0"


GAIN_SOURCES = "\n".join(f"vgain{bit} gain{bit}_src 0 {{gain_bit{bit}*vddd}}\nrg{bit} gain{bit}_src gain{bit} 1k"
                         for bit in (3, 2, 1, 0))

CHANNEL = f"""
.include {ROOT / 'benches/board.inc'}
vtest test_src test_return 1.0
rtest test_src test 50
vstrip in strip 0
{GAIN_SOURCES}
xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include {ROOT / 'circuits/channel.spice'}
caout aout 0 2p
xbuf3 trim3 trim3_l vddd 0 sg13g2_buf_1
xbuf2 trim2 trim2_l vddd 0 sg13g2_buf_1
xbuf1 trim1 trim1_l vddd 0 sg13g2_buf_1
xbuf0 trim0 trim0_l vddd 0 sg13g2_buf_1
xbufm trim_mode mode_l vddd 0 sg13g2_buf_1
xbufw write write_l vddd 0 sg13g2_buf_1
xbufr read read_l vddd 0 sg13g2_buf_1
xbufs reset reset_l vddd 0 sg13g2_buf_1
"""

STATIC_LOGIC = [*(f"vbit{bit} trim{bit}_l 0 {{c{bit}*vddd}}" for bit in range(4)),
                "vmode mode_l 0 0", "vwrite write_l 0 0", "vread read_l 0 0", "vreset reset_l 0 {vddd}"]

CALIBRATION = "\n".join([
    ".param c3=1 c2=0 c1=0 c0=0",
    f"istrip strip 0 pwl {strip_pulse(20)}",
    *STATIC_LOGIC,
    ".tran 20n 6u", ".control", "run",
    "meas tran base avg v(xchan.vsh) from=0.5u to=1u",
    "meas tran top max v(xchan.vsh) from=1u to=6u",
    "meas tran injected integ i(vstrip) from=0.95u to=2u",
    "let gain = (top - base)/(injected*1e15)*1e3",
    'echo "calibration_gain $&gain"', ".endc", ".end"])

SEARCH = """
istrip strip 0 0
* The tester's 10 MHz clock is a digital oscillator straight into the logic, which takes the search
* from about 5 to 2 minutes against a pulse source with 1 ns edges. The time step is held to 5 ns:
* with 10 or 20 ns the search stopped at a clock edge on "timestep too small".
vclock_control clock_control 0 0
aclock clock_control clk_d tester_clock
.model tester_clock d_osc(cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
vrst rst_src 0 pwl 0 0 1u 0 1.001u {vddd}
rrst rst_src rst_n 50
crst rst_n 0 10f
vstart start_src 0 pwl 0 0 1.5u 0 1.501u {vddd} 1.8u {vddd} 1.801u 0
rstart start_src trim_start 50
cstart trim_start 0 10f
vdone read_done 0 0
* The logic drives 0 on every output at the operating point, so hold and aout float until the
* reset reaches the peak detector. A 100 MOhm switch holds each to ground for the operating point
* only and opens at 0.2 us, long before the search. With 1 TOhm of leakage instead, the operating
* point failed at ss_hot and ff_hot. A 1 TOhm shunt on every node would also load the drawn input
* device's 60 gate nodes; the calibration and search decks' shunt (shunt.inc) is 100 times weaker.
.model start_switch sw(vt=0.5 vh=0.1 ron=1e8 roff=1e16)
vstart_hold hold_start 0 pwl 0 1 0.2u 1 0.21u 0
shold xchan.hold 0 hold_start 0 start_switch
saout aout 0 hold_start 0 start_switch
.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
abridge_in [rst_n trim_start disc peak read_done] [rst_n_d trim_start_d disc_d peak_d read_done_d] to_digital
.model channel_logic_model d_cosim simulation="ivlng" sim_args=["./channel_logic.vvp"]
alogic [read_done_d peak_d disc_d trim_start_d rst_n_d clk_d]
+ [pileup_d hit_d trim_limit_d trim_done_d reset_d read_d write_d trim_mode_d trim3_d trim2_d trim1_d trim0_d] channel_logic_model
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)
abridge_out [pileup_d hit_d trim_limit_d trim_done_d reset_d read_d write_d trim_mode_d trim3_d trim2_d trim1_d trim0_d]
+ [pileup hit trim_limit trim_done reset_l read_l write_l mode_l trim3_l trim2_l trim1_l trim0_l] to_analog
* The four bits take 16 us from trim_start at 1.5 us, so the search is over by 17.6 us.
.tran 20n 18u 0 5n
.control
run
meas tran done_at when v(trim_done)=0.55 rise=1
meas tran done_end find v(trim_done) at=17.95u
meas tran bit3 find v(trim3) at=17.95u
meas tran bit2 find v(trim2) at=17.95u
meas tran bit1 find v(trim1) at=17.95u
meas tran bit0 find v(trim0) at=17.95u
let code = (bit3 gt 0.55)*8 + (bit2 gt 0.55)*4 + (bit1 gt 0.55)*2 + (bit0 gt 0.55)
if done_end gt 0.55
  echo "searched_code $&code"
end
.endc
.end
"""


def threshold_circuit(code):
    """Static code, event mode, peak detector in reset, no step yet."""
    bits = " ".join(f"c{bit}={code >> bit & 1}" for bit in (3, 2, 1, 0))
    return "\n".join([f".param {bits}",
                      f"istrip strip 0 pwl {strip_pulse(0.0)}",
                      *STATIC_LOGIC, ".tran 20n 4u", ".end"])


def threshold(code, gain_code, guess, resolution=RESOLUTION_FC):
    """Input charge at the threshold of one code: from the guess, steps of BRACKET_FC until one
    charge fires disc and another does not, then bisection between them to the resolution."""
    circuit = write_deck(f"threshold{code}", threshold_circuit(code), gain_code, shunt=False).name
    snapshot = f"threshold{code}.snapshot"
    # ngspice reports the stop as "Too many iterations without convergence"; the resumed runs match
    # uninterrupted ones.
    run(script(f"threshold{code}_snapshot", [f"source {circuit}", "stop when time > 0.9u", "run", f"snsave {snapshot}"]))

    def step(name, charge):
        """Whether disc fires on the charge, and the charge measured at the input. A run stops once
        disc fires, and otherwise runs 3 us, past the shaped peak at every corner."""
        text = run(script(f"threshold{code}_{name}", [
            f"snload {circuit} {snapshot}",
            f"alter @istrip[pwl] = [ {strip_pulse(charge)} ]",
            f"stop when v(disc) > {LOGIC_HALF}", "resume",
            "meas tran disc_max max v(disc) from=1u",
            "meas tran injected integ i(vstrip) from=0.95u to=1.05u",
            'echo "measured disc_max $&disc_max"', 'echo "measured injected $&injected"']))
        measured = dict(re.findall(r"(?m)^measured\s+(\w+)\s+(\S+)", text))
        if set(measured) != {"disc_max", "injected"}:
            sys.exit(f"the threshold run {name} of code {code} printed no figures")
        return float(measured["disc_max"]) > LOGIC_HALF, float(measured["injected"]) * 1e15 / charge

    quiet, fires, ratio, index = None, None, 1.0, 0
    charge = min(max(guess, LOWEST_FC), HIGHEST_FC)
    while quiet is None or fires is None:
        index += 1
        above, ratio = step(f"bracket{index}", charge)
        if above:
            fires = charge
            if charge <= LOWEST_FC:
                print(f"note: code {code} fires on the least charge tried, {charge:.3f} fC")
                return LOWEST_FC
            charge = max(LOWEST_FC, charge - BRACKET_FC)
        else:
            quiet = charge
            if charge >= HIGHEST_FC:
                print(f"note: code {code} does not fire on the most charge tried, {charge:.3f} fC")
                return HIGHEST_FC
            charge = min(HIGHEST_FC, charge + BRACKET_FC)
    while fires - quiet > resolution * 1.0001:
        index += 1
        middle = (quiet + fires) / 2
        above, ratio = step(f"bisection{index}", middle)
        if above:
            fires = middle
        else:
            quiet = middle
    return (quiet + fires) / 2 * ratio


def write_deck(name, body, gain_code, shunt=True):
    deck = RUN / f"{name}.sp"
    bits = " ".join(f"gain_bit{bit}={gain_code >> bit & 1}" for bit in range(4))
    # ngspice crashes on loading a snapshot of a circuit with a shunt, so the threshold decks go
    # without it.
    options = f".include {ROOT / 'benches/shunt.inc'}\n" if shunt else ""
    deck.write_text(f"* trim {name}\n.include {HEADER}\n{options}.include {NETLIST}\n.include {STANDARD_CELLS}\n"
                    f".param {bits}\n{CHANNEL}\n{body}\n")
    return deck


def script(name, commands):
    """A control script with no circuit of its own."""
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join(["*ng_script", ".control", *commands, "quit", ".endc", ""]))
    return deck


def run(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=out, stderr=subprocess.STDOUT, timeout=1500)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        sys.exit(f"ngspice failed in {log}")
    return text


def simulate(name, body, gain_code):
    return run(write_deck(name, body, gain_code))


def main():
    logic = RUN / "channel_logic.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / "build/logic/channel_logic.vvp")
    calibration = re.search(r"(?m)^calibration_gain\s+(\S+)", simulate("calibration", CALIBRATION, CALIBRATION_CODE))
    if not calibration:
        sys.exit("the calibration printed no gain")
    calibration_gain = float(calibration[1])
    gain_code = min(GAIN_CODES - 1, max(0, CALIBRATION_CODE + round((calibration_gain / 20 - 1) / GAIN_STEP)))
    found = re.search(r"(?m)^searched_code\s+(\S+)", simulate("search", SEARCH, gain_code))
    if not found:
        sys.exit("the search printed no code")
    code = int(round(float(found[1])))
    # A higher code raises the threshold by about an LSB, which places the guess for code 8.
    thresholds = {code: threshold(code, gain_code, 1.0)}
    if code != 8:
        thresholds[8] = threshold(8, gain_code, thresholds[code] + (8 - code) * LSB_FC, UNTRIMMED_RESOLUTION_FC)
    print(f"gain_code{CALIBRATION_CODE}_mv_fc = {calibration_gain:.3f}")
    print(f"gain_code = {gain_code}")
    print(f"trim_code = {code}")
    print(f"threshold_fc = {thresholds[code]:.4f}")
    print(f"untrimmed_threshold_fc = {thresholds[8]:.4f}")
    print(f"threshold_error_fc = {abs(thresholds[code] - 1):.4f}")
    print(f"untrimmed_error_fc = {abs(thresholds[8] - 1):.4f}")


main()
