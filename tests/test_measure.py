import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import inl_percent, linear_range, read_points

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
    charges, shaped, held = read_points("noise\npoint 2 0.04 0.041\npoint 80 1.6 1.602\n")
    assert list(charges) == [2, 80] and list(held) == [0.041, 1.602]
    with pytest.raises(ValueError):
        read_points("point 2 0.04 nan\n")
    with pytest.raises(ValueError):
        read_points("nothing here\n")


def test_truncated_record_fails():
    with pytest.raises(ValueError):
        inl_percent(CHARGES[:2], 0.02 * CHARGES[:2])
