"""rhbd.bounds: a critical charge that never bracketed is written as its bound in the tables."""
from pathlib import Path

import pytest

from rhbd import bounds

HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n")
SPECS = [{"name": "qcrit_s0", "figure": "qcrit.s0_fc", "about": "critical charge of S0"},
         {"name": "qcrit_6t", "figure": "qcrit.cell6t_fc", "about": "critical charge of 6T"},
         {"name": "read_access", "figure": "read.t_access_ns", "about": "read access"}]


def row(about, worst, least, greatest):
    return f"| {about} | no limit | {worst} | fC | tt | {least} | {greatest} | measured |\n"


def logs(tmp_path, flags_by_corner):
    d = tmp_path / "qcrit"
    for corner, flags in flags_by_corner.items():
        (d / corner).mkdir(parents=True)
        (d / corner / "command.log").write_text(
            "".join(f"{n}_fc = 1\n{n}_bracketed = {v}\n" for n, v in flags.items()))
    return d


def test_rows_known_answer():
    assert bounds.qcrit_rows(SPECS) == {"critical charge of S0": "s0", "critical charge of 6T": "cell6t"}


def test_unbracketed_by_corner(tmp_path):
    d = logs(tmp_path, {"tt": {"s0": 0, "cell6t": 1}, "ss": {"s0": 1, "cell6t": 1}})
    assert bounds.unbracketed(d, ("s0", "cell6t")) == {"s0": ["tt"], "cell6t": []}


def test_bound_marked_and_measured_left(tmp_path):
    logs(tmp_path, {"tt": {"s0": 0, "cell6t": 1}, "ss": {"s0": 1, "cell6t": 1}})
    table = HEAD + row("critical charge of S0", 150, 150, 2000) + row("critical charge of 6T", 10.7, 7.0, 14.1) \
        + "| read access | at most 8 | 2000 | ns | ss | 2000 | 2000 | met |\n"
    out = bounds.mark_run(table, tmp_path, SPECS, 2000.0)
    lines = out.splitlines()
    # the bound (and only the bound) of the unbracketed row is marked; a bracketed 150 stays
    assert lines[2] == "| critical charge of S0 | no limit | 150 | fC | tt | 150 | > 2000 | measured |"
    assert lines[3] == "| critical charge of 6T | no limit | 10.7 | fC | tt | 7.0 | 14.1 | measured |"
    assert lines[4].endswith("| 2000 | ns | ss | 2000 | 2000 | met |")    # not a qcrit row


def test_bracketed_everywhere_not_marked(tmp_path):
    logs(tmp_path, {"tt": {"s0": 1, "cell6t": 1}})
    table = HEAD + row("critical charge of S0", 2000, 2000, 2000)
    assert bounds.mark_run(table, tmp_path, SPECS, 2000.0) == table


def test_value_above_bound_fails(tmp_path):
    logs(tmp_path, {"tt": {"s0": 0, "cell6t": 1}})
    with pytest.raises(bounds.BoundsError, match="above the bound"):
        bounds.mark_run(HEAD + row("critical charge of S0", 4000, 4000, 4000), tmp_path, SPECS, 2000.0)


@pytest.mark.parametrize("text, match", [
    ("s0_bracketed = 0\n", "no cell6t_bracketed"),              # a flag missing
    ("s0_bracketed = 0\ncell6t_bracketed = yes\n", "not 0 or 1"),  # a garbled flag
])
def test_garbled_log_fails(tmp_path, text, match):
    (tmp_path / "qcrit" / "tt").mkdir(parents=True)
    (tmp_path / "qcrit" / "tt" / "command.log").write_text(text)
    with pytest.raises(bounds.BoundsError, match=match):
        bounds.mark_run(HEAD + row("critical charge of S0", 1, 1, 1), tmp_path, SPECS, 2000.0)


def test_missing_logs_fail(tmp_path):
    with pytest.raises(bounds.BoundsError, match="no qcrit run folders"):
        bounds.mark_run(HEAD + row("critical charge of S0", 1, 1, 1), tmp_path, SPECS, 2000.0)
    (tmp_path / "qcrit" / "tt").mkdir(parents=True)
    with pytest.raises(bounds.BoundsError, match="missing"):
        bounds.mark_run(HEAD + row("critical charge of S0", 1, 1, 1), tmp_path, SPECS, 2000.0)
