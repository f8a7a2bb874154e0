# ngspice runs of the model's block benches

import math
import re
import subprocess
from pathlib import Path

from model.sim import FIGURE, ROOT

BENCHES = ROOT / "benches" / "model"
START_UP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
RUN_LIMIT = 900


class SpiceError(RuntimeError):
    """A block bench that failed, redefined a cell or printed too little."""


def deck(name, folder, header, netlist, params, top=False, fixture=False):
    """Write the run deck of benches/model/NAME.sp: header, cells, optional top level and fixture, then the bench."""
    body = (BENCHES / f"{name}.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]

    # Put the cells first, so that ngspice keeps them and not a later copy
    # The top level's schematic joins the blocks only where the netlist holds no drawn liftia of its own.
    if top and not re.search(r"(?im)^\.subckt\s+liftia\s", Path(netlist).read_text()):
        lines.append(f".include {ROOT / 'cells' / 'liftia.spice'}")
    if fixture:
        lines.append(f".include {ROOT / 'benches' / 'fixture.inc'}")
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += body[1:]

    path = Path(folder) / f"model_{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, expect=()):
    """Run one deck in its folder and return its printed values; fail on any error or redefinition."""
    path = Path(path)
    folder = path.parent
    (folder / ".spiceinit").write_text(START_UP)
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path.name} ran past {RUN_LIMIT} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)

    # Fail on what ngspice reports only as a warning or a note
    problems = [line for line in text.splitlines()
                if re.search(r"redefinition|error|singular|no convergence|timestep too small", line, re.I)]
    if done.returncode != 0 or problems:
        shown = "\n".join(problems[:8]) or text[-2000:]
        raise SpiceError(f"{path.name} failed (exit {done.returncode}), see {log}:\n{shown}")

    values = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in expect if name not in values]
    if missing:
        raise SpiceError(f"{path.name} printed no {', '.join(missing)}, see {log}")
    unset = [name for name in expect if not math.isfinite(values[name])]
    if unset:
        raise SpiceError(f"{path.name} printed {', '.join(unset)} with no finite value, see {log}")
    return values
