"""Tests of the tile script's size check (layout/tile2x4.py): LVS merges a folded device's
fingers, so the drawn ng is compared with the schematic's here."""

from __future__ import annotations

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))
import tile2x4  # noqa: E402


def _copy(tmp_path, old=None, new=None):
    text = open(tile2x4.SCHEMATIC).read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "cell12t.sp"
    path.write_text(text)
    return str(path)


def test_reads_folded_device():
    sizes = tile2x4.schematic_sizes()
    assert sizes["P1"] == (4000, 130, 4)
    assert sizes["N1"] == (150, 2000, 1)
    assert sizes["P6"] == (450, 130, 1)


def test_project_sizes_agree():
    tile2x4.check_sizes()


def test_other_ng_fails(tmp_path):
    path = _copy(tmp_path, "w=4.0u l=0.13u ng=4 ad=0.76p", "w=4.0u l=0.13u ng=2 ad=0.76p")
    with pytest.raises(SystemExit, match="P1"):
        tile2x4.check_sizes(path)


def test_swapped_w_and_l_fails(tmp_path):
    path = _copy(tmp_path, "XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=2.0u",
                 "XN1 S1 S0 VSS VSS sg13_lv_nmos w=2.0u l=0.15u")
    with pytest.raises(SystemExit, match="N1"):
        tile2x4.check_sizes(path)


def test_missing_device_fails(tmp_path):
    text = open(tile2x4.SCHEMATIC).read()
    path = tmp_path / "cell12t.sp"
    path.write_text("\n".join(l for l in text.splitlines() if not l.startswith("XP8 ")))
    with pytest.raises(SystemExit, match="P8"):
        tile2x4.check_sizes(str(path))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OSError):
        tile2x4.check_sizes(str(tmp_path / "nothing.sp"))
