import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import inl_percent, linear_range, noise_by_device, read_ascii_raw, read_points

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
    nominal, injected, shaped, held = read_points("noise\npoint 2 1.95 0.04 0.041\npoint 80 81.1 1.6 1.602\n")
    assert list(nominal) == [2, 80] and list(injected) == [1.95, 81.1] and list(held) == [0.041, 1.602]
    with pytest.raises(ValueError):
        read_points("point 2 1.95 0.04 nan\n")
    with pytest.raises(ValueError):
        read_points("point 2 0.04 0.041\n")
    with pytest.raises(ValueError):
        read_points("nothing here\n")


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
