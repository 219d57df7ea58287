from pathlib import Path

import pytest

from net_names import case_clashes, clashes_in, nets

ROOT = Path(__file__).resolve().parent.parent


def test_planted_clash_is_found():
    clashes = case_clashes((ROOT / "tests/cases/case_clash.spice").read_text())
    assert clashes == [("clash", "Vg", "vg")]


def test_device_nodes_are_read_without_model_or_parameters():
    text = ".subckt a p q\nXM1 d g s b sg13_hv_nmos w=1u\n+ l=1u\nXR1 p q vss rppd w=1u l=5u\n.ends a\n"
    assert nets(text) == {"a": {"p", "q", "d", "g", "s", "b", "vss"}}


def test_missing_folder_fails():
    with pytest.raises(FileNotFoundError):
        clashes_in(ROOT / "tests/cases/no_such_folder")


def test_cut_file_fails():
    with pytest.raises(ValueError):
        nets(".subckt a p q\nXM1 d g s b sg13_hv_nmos w=1u\n")


def test_circuits_have_no_case_clash():
    folder = ROOT / "circuits"
    assert sorted(folder.glob("*.spice")), "no circuits found"
    assert clashes_in(folder) == {}
