"""Tests of the tile script's size check (layout/tile2x4.py): LVS merges a folded device's
fingers, so the drawn ng is compared with the schematic's here."""

from __future__ import annotations

import os
import re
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


def test_reads_folded_device(tmp_path):
    path = tmp_path / "cell12t.sp"
    path.write_text("* two devices\n"
                    "XP1 S1 QN VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=8 ad=1.52p as=1.82p\n"
                    "XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p\n")
    sizes = tile2x4.schematic_sizes(str(path))
    assert sizes == {"P1": (8000, 130, 8), "N1": (150, 2000, 1)}


def test_project_sizes_agree():
    tile2x4.check_sizes()


def test_other_ng_fails(tmp_path):
    line = next(l for l in open(tile2x4.SCHEMATIC) if l.startswith("XP1 "))
    ng = int(re.search(r"ng=(\d+)", line).group(1))
    path = _copy(tmp_path, line, line.replace(f"ng={ng}", f"ng={ng // 2}"))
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
