import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import noise_by_device, read_ascii_raw

# Every device is in one of two groups by the first part of its name. The front end is the
# charge amplifier instance and the strip leakage's shot noise; the back end is the shaper with
# its reference network and the bias cell.
FRONT_END = {"xcsa", "rshot", "gshot"}
BACK_END = {"xsh", "xbias"}
# The bench's own parts: the test pulser's source, the loads on the unused bias outputs and the
# rppd check resistors. They are in neither group.
BENCH_PARTS = {"rtest", "rdisc", "rpd", "rrefdisc", "rrefdac", "xrcheck", "xrvalue"}
# The two group totals must add in quadrature to the deck's ENC within this share of it.
TOLERANCE = 0.001


def group_totals(devices):
    """(front end, back end) root sums of squares of [(device, noise)]; a device in no group fails."""
    squares = {"front": 0.0, "back": 0.0}
    stray = []
    for device, value in devices:
        instance = device.split(".")[0]
        if instance in FRONT_END:
            squares["front"] += value ** 2
        elif instance in BACK_END:
            squares["back"] += value ** 2
        elif instance not in BENCH_PARTS:
            stray.append(device)
    if stray:
        sys.exit(f"in neither the front end nor the back end: {', '.join(stray)}; "
                 "add the instance to a group in benches/noise_post.py")
    return squares["front"] ** 0.5, squares["back"] ** 0.5


def main(run):
    log = (run / "run.log").read_text(errors="replace")
    gain = re.search(r"(?m)^gain_v_per_electron = (\S+)\s*$", log)
    enc = re.search(r"(?m)^enc_e = (\S+)\s*$", log)
    if not gain or not enc:
        sys.exit("the noise deck printed no gain or ENC")
    gain_v_e, enc_e = float(gain[1]), float(enc[1])

    table = read_ascii_raw((run / "noise_sources.raw").read_text())
    total = [value for (_, name), value in table.items() if name == "v(onoise_total)"]
    if len(total) != 1:
        sys.exit("no onoise_total in the raw file")
    devices = noise_by_device(table)

    # An extracted block names its devices by number and draws a multi-finger device as several, so
    # its MOS are summed by the net on their gate (xcsa.gate_in for the input device's fingers).
    netlist = (run / "cells.spice").read_text(errors="replace").lower()
    gates = {}
    for block in re.finditer(r"(?ms)^\.subckt (\S+).*?^\.ends", netlist):
        for device, gate in re.findall(r"(?m)^(x\d+) \S+ (\S+) \S+ \S+ sg13_hv_[np]mos\b", block[0]):
            gates[f"x{block[1]}.{device}"] = gate
    grouped = {}
    for device, value in devices:
        name = f"xcsa.gate_{gates[device]}" if device.startswith("xcsa.") and device in gates else device
        grouped[name] = grouped.get(name, 0.0) + value ** 2
    devices = sorted(((name, total ** 0.5) for name, total in grouped.items()), key=lambda pair: -pair[1])

    # The device sums must add up to the total, or a source was missed.
    print(f"noise_sum_ratio = {sum(value ** 2 for _, value in devices) / total[0] ** 2:.4f}")
    for device, value in devices[:10]:
        print(f"enc_{device.replace('.', '_')}_e = {value / gain_v_e:.1f}")
    # The extracted charge amplifier's devices are renumbered, so only the bench's own leakage source
    # and the shaper's schematic resistors are picked out by name.
    parts = dict(devices)
    leakage = (parts.get("gshot", 0.0) ** 2 + parts.get("rshot", 0.0) ** 2) ** 0.5 / gain_v_e
    rsh1 = sum(value ** 2 for device, value in devices if re.fullmatch(r"xsh\.xrf\d+", device)) ** 0.5 / gain_v_e
    print(f"leakage_e = {leakage:.1f}")
    print(f"rsh1_e = {rsh1:.1f}")

    front, back = (value / gain_v_e for value in group_totals(devices))
    print(f"enc_front_end_e = {front:.1f}")
    print(f"enc_back_end_e = {back:.1f}")
    if abs((front ** 2 + back ** 2) ** 0.5 / enc_e - 1) > TOLERANCE:
        sys.exit(f"front end {front:.1f} e and back end {back:.1f} e do not add in quadrature to the ENC {enc_e:.1f} e")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
