"""Shared parts of the datasheet's plot generators (scripts/plot_*.py).

Each generator runs what it plots through `signoff sim signoff/sram.toml BENCH --corner NAME`
into build/plots/, or through a hand deck made from that run's run.sp (the bench's deck with
its .save and .control replaced, run by ngspice with the run's .spiceinit), then writes one small
PNG (800 x 500 px) to docs/img/ whose caption names the run: bench, corner, date and commit.
"""
from __future__ import annotations

import datetime
import io
import os
import re
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
IMG = ROOT / "docs" / "img"
CONFIG = "signoff/sram.toml"
CORNERS = ("tt_1v20_27c", "ss_1v08_125c", "ff_1v32_m40c", "sf_1v08_125c", "fs_1v08_m40c")
MAX_PNG_BYTES = 100_000
# what a run simulates: a change here changes the figures, so the caption says so
CIRCUIT_PATHS = ("spice", "benches", "layout", "signoff", "python")


class PlotError(RuntimeError):
    """A run or a file that cannot give an honest plot."""


def run_date() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")


def commit() -> str:
    """The commit whose circuits, benches and configuration were simulated: the last commit that
    changed any of CIRCUIT_PATHS (later commits change only scripts and docs), with '+' when the
    working tree's differ from it."""
    head = subprocess.run(["git", "log", "-1", "--format=%h", "--", *CIRCUIT_PATHS], cwd=ROOT,
                          text=True, capture_output=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *CIRCUIT_PATHS], cwd=ROOT,
                           text=True, capture_output=True, check=True).stdout.strip()
    return head + ("+" if dirty else "")


def signoff_sim(bench: str, corner: str, out: Path, *, samples: int = 0,
                at: dict | None = None, jobs: int = 1, schematic: bool = False,
                reuse: bool = False, config: str = CONFIG) -> str:
    """One bench at one corner (or several, with commas), nominal unless samples > 0; returns
    what signoff printed. signoff exits 1 when a row misses, which is a result: the caller reads
    the figures it needs from the run folders and fails when one is missing; any other exit
    raises PlotError. With REUSE, a finished run of the same command on the same circuits
    (commit()) already in OUT is read instead of run again."""
    out = Path(out)
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
           "-j", str(jobs), "--out", str(out)]
    for k, v in (at or {}).items():
        cmd += ["--at", f"{k}={v}"]
    if schematic:
        cmd.append("--schematic")
    done = out / "signoff_sim.done"
    stamp = [" ".join(cmd), commit()]
    if reuse and done.is_file() and done.read_text().splitlines() == stamp:
        print("reusing", out, flush=True)
        return (out / "signoff_sim.log").read_text()
    print("+", " ".join(cmd), flush=True)
    p = subprocess.run(cmd, cwd=ROOT, text=True, capture_output=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(p.stdout + p.stderr)
    if p.returncode not in (0, 1):
        raise PlotError(f"{' '.join(cmd)}: exit {p.returncode}\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    done.write_text("\n".join(stamp) + "\n")
    return p.stdout


def run_folders(out: Path, bench: str) -> list[Path]:
    """The per-run folders that `signoff sim --out OUT` left for BENCH."""
    base = Path(out) / "spec" / bench
    dirs = sorted(d for d in base.glob("*") if d.is_dir()) if base.is_dir() else []
    if not dirs:
        raise PlotError(f"{base}: no run folder")
    return dirs


def run_folder(out: Path, bench: str, name: str) -> Path:
    """The run folder NAME (a corner, or corner_temp_.. for a row's `at`) of BENCH in OUT."""
    for d in run_folders(out, bench):
        if d.name == name:
            return d
    raise PlotError(f"{out}: no run folder {name} for {bench}")


def run_log(folder: Path) -> str:
    """What one run printed: a deck's run.log, or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        if (Path(folder) / name).is_file():
            return (Path(folder) / name).read_text()
    raise PlotError(f"{folder}: no run.log or command.log")


def figures(text: str) -> dict[str, float]:
    """'name = number' lines of a run's log, the way the benches print their figures."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


def bench_control(run_sp: Path) -> list[str]:
    """The bench's own .control lines (its run and measures), from a run's run.sp."""
    lines, inside = [], False
    for ln in run_sp.read_text().splitlines():
        low = ln.strip().lower()
        if low.startswith(".control"):
            inside = True
            continue
        if low.startswith(".endc"):
            break
        if inside:
            lines.append(ln)
    if not lines or lines[0].strip().lower() != "run":
        raise PlotError(f"{run_sp}: .control does not start with run")
    return lines


def hand_deck(run_sp: Path, saves: list[str], control: list[str], tran: str | None = None) -> str:
    """The bench's deck with SAVES added to its own .save list (which its measures need), its
    .control block replaced by CONTROL and its .tran line by TRAN, if given. Everything else,
    models, corner, circuit and stimulus, stays as signoff wrote it."""
    text = Path(run_sp).read_text()
    lines = text.splitlines()
    out, in_control, saw_control, saw_save = [], False, False, False
    for ln in lines:
        low = ln.strip().lower()
        if in_control:
            if low.startswith(".endc"):
                in_control = False
            continue
        if low.startswith(".control"):
            in_control, saw_control = True, True
            out.append(".control")
            out += control
            out.append(".endc")
            continue
        if low.startswith(".save"):
            if not saw_save:
                own = ln.split()[1:]
                out.append(".save " + " ".join(own + [v for v in saves if v not in own]))
            saw_save = True
            continue
        if tran is not None and low.startswith(".tran"):
            out.append(tran)
            continue
        out.append(ln)
    if not saw_control or not saw_save:
        raise PlotError(f"{run_sp}: no .save or .control block to replace")
    return "\n".join(out) + "\n"


def run_ngspice(deck_text: str, folder: Path, spice_dir: Path, name: str = "plot.sp",
                reuse: bool = False) -> str:
    """Runs a hand deck in FOLDER (beside the run's cells.spice) with the run's .spiceinit.
    With REUSE, the log of a finished run of the very same deck is read instead."""
    folder = Path(folder)
    deck = folder / name
    done = folder / (deck.stem + ".done")
    if reuse and done.is_file() and deck.is_file() and deck.read_text() == deck_text:
        print("reusing", deck, flush=True)
        return (folder / (deck.stem + ".log")).read_text()
    done.unlink(missing_ok=True)
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spice_dir).resolve()))
    print(f"+ ngspice -b {deck}", flush=True)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, text=True,
                       capture_output=True)
    log = p.stdout + p.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise PlotError(f"{deck}: ngspice failed (exit {p.returncode}); see {deck.stem}.log")
    done.write_text("finished\n")
    return log


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """A table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} lines, no data")
    head, body = rows[0], rows[1:]
    try:
        data = np.array(body, dtype=float)
    except ValueError as exc:
        raise PlotError(f"{path}: not numbers: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: ragged or non-finite table")
    return {h: data[:, i] for i, h in enumerate(head)}


def new_figure(nrows: int = 1, ncols: int = 1, **kw):
    fig, ax = plt.subplots(nrows, ncols, figsize=(8, 5), dpi=100, **kw)
    return fig, ax


def _pnginfo(text: dict) -> PngImagePlugin.PngInfo:
    info = PngImagePlugin.PngInfo()
    for k, v in text.items():
        info.add_text(k, v)
    return info


def save(fig, name: str, caption: str, generator: str) -> Path:
    """Writes docs/img/NAME.png, 800 x 500 px, the caption at its foot, the generator named in
    the PNG's metadata; fails if the file is over MAX_PNG_BYTES."""
    fig.text(0.01, 0.01, caption, fontsize=7, va="bottom", ha="left", wrap=True)
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    # a 128-colour palette keeps line plots sharp at a third of the size
    img = Image.open(io.BytesIO(buf.getvalue())).convert("RGB")
    img = img.quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    buf = io.BytesIO()
    img.save(buf, format="PNG", optimize=True,
             pnginfo=_pnginfo({"Software": generator, "Description": caption}))
    data = buf.getvalue()
    if len(data) > MAX_PNG_BYTES:
        raise PlotError(f"{name}.png: {len(data)} bytes, over {MAX_PNG_BYTES}")
    IMG.mkdir(parents=True, exist_ok=True)
    path = IMG / f"{name}.png"
    path.write_bytes(data)
    print(f"wrote {path.relative_to(ROOT)} ({len(data)} bytes)")
    return path
