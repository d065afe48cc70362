"""Block simulations of the model: ngspice on the project's own cells, at the run's corner and sample.

Every deck the model runs includes $SIGNOFF_HEADER (the corner's model libraries, temperature,
vdd and mismatch seed) and $SIGNOFF_NETLIST (the cells, with the drawn core's extraction), which
signoff sets for a command bench. Nothing here knows a corner, a device size or a model file of
its own: the kit's compiled device models are found beside the model libraries the header names.
"""
from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import Callable, NoReturn

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CPU: dict[str, float] = {}   # CPU-s of each block simulation run so far, by name


class SimError(RuntimeError):
    """A block simulation failed, or printed a missing, unparsed or non-finite value."""


def env() -> tuple[Path, Path, Path]:
    """(header, netlist, run folder) from signoff's environment; fails with a clear message."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
    if missing:
        raise SimError(
            f"{', '.join(missing)} not set: the model's block simulations run only as a signoff command "
            "bench (signoff sim signoff/welquad.toml model_trim --corner tt, or benches/model.toml), "
            "which sets the corner's header and the project's cells")
    paths = [Path(os.environ[k]) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    for p in paths[:2]:
        if not p.is_file():
            raise SimError(f"{p} (from signoff's environment) does not exist")
    return paths[0], paths[1], paths[2]


def corner_name() -> str:
    return os.environ.get("SIGNOFF_CORNER", "?") + (f" sample {os.environ['SIGNOFF_SEED']}"
                                                   if os.environ.get("SIGNOFF_SEED") else "")


def _osdi_dir(header: Path) -> Path:
    """The kit's compiled models: libs.tech/ngspice/osdi beside the models/ folder the header loads."""
    m = re.search(r"^\.lib\s+(\S+)/models/\S+", header.read_text(), re.M)
    if not m:
        raise SimError(f"{header}: no .lib line to find the kit's ngspice folder from")
    osdi = Path(m.group(1)) / "osdi"
    if not osdi.is_dir():
        raise SimError(f"{osdi}: no compiled device models there")
    return osdi


def run(name: str, body: str, timeout: int = 300) -> str:
    """Run one deck (title, body) with the header and the cells; return ngspice's output.

    The deck and its log stay in the run folder as model_<name>.sp and model_<name>.log."""
    header, netlist, folder = env()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = _osdi_dir(header)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {f}" for f in sorted(osdi.glob("*.osdi"))]
    text = "\n".join(init) + "\n"
    rc = folder / ".spiceinit"
    if not rc.is_file() or rc.read_text() != text:     # written whole, then renamed: runs started at once
        tmp = folder / f".spiceinit.{name}"            # in one folder never read it half written
        tmp.write_text(text)
        os.replace(tmp, rc)
    deck = folder / f"model_{name}.sp"
    deck.write_text(f"* model block simulation: {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{name}: ngspice ran over {timeout} s") from e
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = out.stdout + out.stderr
    (folder / f"model_{name}.log").write_text(log)
    if out.returncode != 0:
        raise SimError(f"{name}: ngspice exited {out.returncode}; see {folder}/model_{name}.log:\n{log[-2000:]}")
    if re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|no such vector|doAnalyses: ", log, re.M):
        raise SimError(f"{name}: ngspice reported an error; see {folder}/model_{name}.log")
    return out.stdout


def values(stdout: str, names: list[str], what: str) -> dict[str, float]:
    """Lines 'VAL name number' printed by a deck: every name must be there, once, and finite."""
    vals: dict[str, float] = {}
    for line in stdout.splitlines():
        if line.startswith("VAL "):
            parts = line.split()
            if len(parts) != 3:
                raise SimError(f"{what}: unparsed line {line!r}")
            try:
                x = float(parts[2])
            except ValueError as e:
                raise SimError(f"{what}: unparsed value in {line!r}") from e
            if parts[1] in vals:
                raise SimError(f"{what}: {parts[1]} printed twice")
            vals[parts[1]] = x
    missing = [n for n in names if n not in vals]
    if missing:
        raise SimError(f"{what}: the deck printed no {', '.join(missing[:6])}"
                       f"{' ...' if len(missing) > 6 else ''}")
    bad = [n for n in names if not math.isfinite(vals[n])]
    if bad:
        raise SimError(f"{what}: non-finite {', '.join(bad)}")
    return vals


def table(path: Path, what: str, cols: int, rows: int | None = None, t_end: float | None = None) -> np.ndarray:
    """A deck's wrdata file: it must exist and parse, with `cols` finite columns (and `rows` rows, or a
    first column of time that reaches `t_end`)."""
    if not path.is_file():
        raise SimError(f"{what}: {path.name} was not written")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SimError(f"{what}: {path.name} does not parse: {e}") from e
    bad = (d.shape[1] != cols or len(d) == 0 or not np.all(np.isfinite(d))
           or (rows is not None and len(d) != rows) or (t_end is not None and d[-1, 0] < t_end * 0.999))
    if bad:
        reach = f", to {d[-1, 0]:.3e} s" if t_end is not None and len(d) else ""
        want = f"{rows} rows of " if rows is not None else ""
        raise SimError(f"{what}: {path.name} holds {d.shape}{reach}, not {want}{cols} finite columns"
                       + (f" to {t_end:.3e} s" if t_end is not None else ""))
    return d


def exit_with(name: str, main: Callable[[], int], errors: tuple[type[Exception], ...] = ()) -> NoReturn:
    """A command's entry: main()'s status, or status 1 with the reason when a block simulation or a
    record fails (a check that can't run fails, never passes)."""
    try:
        status = main()
    except (SimError, RuntimeError, ValueError, *errors) as e:
        print(f"{name}: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status)
