import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import (charge, inl_percent, linear_range, noise_by_device, pulse_amplitude, read_ascii_raw,
                     read_columns, read_points, worst_of)

CHARGES = np.array([2, 5, 10, 20, 40, 60, 80, 90, 100], float)


def test_straight_line_has_no_inl():
    assert inl_percent(CHARGES, 0.02 * CHARGES + 0.001) == pytest.approx(0, abs=1e-9)


def test_known_bow_gives_its_inl():
    bowed = 0.02 * CHARGES
    bowed[CHARGES == 40] += 0.016       # 1 % of the 1.6 V full scale at one point
    inl = inl_percent(CHARGES, bowed)
    assert 0.7 < inl < 1.0               # the fit takes part of the bump
    assert inl_percent(CHARGES, 0.02 * CHARGES + 2 * (bowed - 0.02 * CHARGES)) == pytest.approx(2 * inl, rel=1e-2)


def test_range_stops_at_the_first_compressed_point_in_either_order():
    clipped = np.minimum(0.02 * CHARGES, 1.7)
    assert linear_range(CHARGES, clipped) == pytest.approx(1.6)
    assert linear_range(CHARGES[::-1], clipped[::-1]) == pytest.approx(1.6)


def test_read_points_and_garbled_lines():
    nominal, injected, shaped, held = read_points(
        "noise\ncharges 2 80\npoint 2 1.95 0.04 0.041\npoint 80 81.1 1.6 1.602\n")
    assert list(nominal) == [2, 80] and list(injected) == [1.95, 81.1] and list(held) == [0.041, 1.602]
    with pytest.raises(ValueError):
        read_points("charges 2\npoint 2 1.95 0.04 nan\n")
    with pytest.raises(ValueError):
        read_points("charges 2\npoint 2 0.04 0.041\n")
    with pytest.raises(ValueError):
        read_points("nothing here\n")
    with pytest.raises(ValueError):
        read_points("point 2 1.95 0.04 0.041\n")


def test_stopped_sweep_fails():
    with pytest.raises(ValueError):
        read_points("charges 2 5 80\npoint 2 1.95 0.04 0.041\npoint 5 5.1 0.1 0.101\n")
    with pytest.raises(ValueError):
        read_points("charges 2 5 80\npoint 2 1.95 0.04 0.041\npoint 5 5.1 0.1\npoint 80 81.1 1.6 1.602\n")


def test_truncated_record_fails():
    with pytest.raises(ValueError):
        inl_percent(CHARGES[:2], 0.02 * CHARGES[:2])


RAW = """Title: noise
Plotname: Integrated Noise
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{names}Values:
 0\t{values}
"""


def raw_text(pairs):
    names = "".join(f"\t{index}\t{name}\tvoltage\n" for index, (name, _) in enumerate(pairs))
    values = "\n\t".join(str(value) for _, value in pairs)
    return RAW.format(count=len(pairs), names=names, values=values)


def test_noise_by_device_sums_sources_and_orders_largest_first():
    pairs = [("v(onoise_total)", 5.0),
             ("v(onoise_total_n.xa.xm1.nsg13_hv_pmos)", 99.0),          # device entry, not its total
             ("v(onoise_total_n.xa.xm1.nsg13_hv_pmos_flicker)", 0.0),
             ("v(onoise_total_n.xa.xm1.nsg13_hv_pmos_flicker)", 3.0),   # second source of the same name
             ("v(onoise_total_n.xa.xm1.nsg13_hv_pmos_idid)", 1.0),
             ("v(onoise_total_n.xa.xr1.nr1)", 99.0),
             ("v(onoise_total_n.xa.xr1.nr1_body thermal noise)", 4.0),
             ("v(onoise_total_rshot)", 99.0),
             ("v(onoise_total_rshot_thermal)", 2.0)]
    devices = noise_by_device(read_ascii_raw(raw_text(pairs)))
    assert [device for device, _ in devices] == ["xa.xr1", "xa.xm1", "rshot"]
    assert dict(devices)["xa.xm1"] == pytest.approx(10 ** 0.5)
    assert dict(devices)["xa.xr1"] == pytest.approx(4.0)
    reversed_devices = noise_by_device(read_ascii_raw(raw_text(pairs[::-1])))
    assert reversed_devices == devices


def test_cut_or_garbled_raw_fails():
    text = raw_text([("v(onoise_total)", 5.0), ("v(onoise_total_rshot_thermal)", 2.0)])
    with pytest.raises(ValueError):
        read_ascii_raw(text.rsplit("\n", 2)[0])
    with pytest.raises(ValueError):
        read_ascii_raw(text.replace("Values:", "Numbers:"))
    with pytest.raises(ValueError):
        read_ascii_raw(text.replace("2.0", "nan"))
    with pytest.raises(ValueError):
        noise_by_device(read_ascii_raw(raw_text([("v(other)", 1.0)])))


def test_fit_range_follows_the_nominal_charge():
    injected = CHARGES * 1.015
    line = 0.02 * injected
    assert inl_percent(injected, line, nominal=CHARGES) == pytest.approx(0, abs=1e-9)
    bowed = line.copy()
    bowed[CHARGES == 80] -= 0.016
    assert inl_percent(injected, bowed, nominal=CHARGES) > 0.3
    assert linear_range(injected, np.minimum(line, 1.7), nominal=CHARGES) == pytest.approx(0.02 * 80 * 1.015)


CASES = Path(__file__).resolve().parent / "cases"


def known_pulse():
    table = read_columns((CASES / "pulse_known.txt").read_text())
    return table["time"], table["v(vsh)"]


def test_known_pulse_gives_its_peak_and_time():
    time, voltage = known_pulse()
    amplitude, peaking = pulse_amplitude(time, voltage, 2e-6)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert peaking == pytest.approx(2e-6, abs=20e-9)
    doubled, _ = pulse_amplitude(time, 0.35 + 2 * (voltage - 0.35), 2e-6)
    assert doubled == pytest.approx(0.8, rel=1e-3)


def shaped(time, event, amplitude, tau=1e-6):
    t = np.clip(time - event, 0, None)
    return amplitude * (t / (2 * tau)) ** 2 * np.exp(2 - t / tau)


def test_pulse_sign_and_event_are_kept():
    time, voltage = known_pulse()
    inverted, _ = pulse_amplitude(time, 0.35 - (voltage - 0.35), 2e-6)
    assert inverted == pytest.approx(-0.4, rel=1e-3)
    # two events as the model bench gives them, each read from its own edge
    time = np.arange(0, 34e-6, 20e-9)
    voltage = 0.35 + shaped(time, 2e-6, 0.4) + shaped(time, 22e-6, 1.6)
    assert pulse_amplitude(time, voltage, 2e-6)[0] == pytest.approx(0.4, rel=1e-3)
    assert pulse_amplitude(time, voltage, 22e-6)[0] == pytest.approx(1.6, rel=1e-3)


def test_peak_does_not_depend_on_the_time_step():
    time, voltage = known_pulse()
    coarse, _ = pulse_amplitude(time[::7], voltage[::7], 2e-6 - 0.5e-6, baseline_time=0.5e-6)
    assert coarse == pytest.approx(0.4, rel=2e-3)


def test_truncated_or_garbled_waveform_fails():
    truncated = read_columns((CASES / "pulse_truncated.txt").read_text())
    with pytest.raises(ValueError):
        pulse_amplitude(truncated["time"], truncated["v(vsh)"], 2e-6)
    with pytest.raises(ValueError):
        read_columns((CASES / "pulse_garbled.txt").read_text())
    with pytest.raises(ValueError):
        read_columns(" time v(vsh)\n 0 1\n 2e-9 1\n 1e-9 1\n 3e-9 1\n")
    with pytest.raises(ValueError):
        read_columns(" time v(vsh)\n")


def test_complex_columns_are_joined():
    table = read_columns(" frequency v(a) v(a) i(v1)\n 1 1 2 3\n 2 4 5 6\n 3 7 8 9\n")
    assert list(table["v(a)"]) == [1 + 2j, 4 + 5j, 7 + 8j]
    assert list(table["i(v1)"]) == [3, 6, 9]


def test_charge_of_a_known_current():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where((time > 1e-6) & (time <= 1.01e-6), 2e-6, 0.0)    # 2 uA for 10 ns, 20 fC
    assert charge(time, current, 0.9e-6, 1.5e-6) == pytest.approx(20e-15, rel=2e-2)
    assert charge(time, -current, 0.9e-6, 1.5e-6) == pytest.approx(-20e-15, rel=2e-2)
    with pytest.raises(ValueError):
        charge(time, current, 0.9e-6, 2.5e-6)


def test_worst_of_picks_the_largest_magnitude_in_either_order():
    figures = {"20fC": 0.4, "80fC": -1.7, "40fC": 1.2}
    assert worst_of(figures) == ("80fC", -1.7)
    assert worst_of(dict(reversed(list(figures.items())))) == ("80fC", -1.7)
    assert worst_of({"a": 0.3, "b": 0.9}) == ("b", 0.9)
    assert worst_of({"b": 0.9, "a": 0.3}) == ("b", 0.9)
    with pytest.raises(ValueError):
        worst_of({})
    with pytest.raises(ValueError):
        worst_of({"a": 1.0, "b": float("nan")})
