"""Bench figures from signoff sim, for design records outside CI."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class SimError(RuntimeError):
    """A bench that ran badly or printed no figures."""


def read(folder, corner):
    """{where: {figure: [values]}} from the run and post logs, or a command bench's log, of one corner's runs."""
    found = {}
    logs = sorted(Path(folder).glob("*/run.log")) + sorted(Path(folder).glob("*/command.log"))
    for log in logs:
        if log.parent.name != corner and not log.parent.name.startswith(corner + "_"):
            continue
        text = log.read_text()
        if (log.parent / "post.log").exists():
            text += (log.parent / "post.log").read_text()
        figures = {}
        for name, value in FIGURE.findall(text):
            figures.setdefault(name, []).append(float(value))
        if not figures:
            raise SimError(f"sim: {log} holds no figure")
        found[log.parent.name] = figures
    if not found:
        raise SimError(f"sim: no run of {corner} in {folder}")
    return found


def run(config, bench, corner, root=ROOT, at=(), label=None):
    """Run one bench at one corner, with parameters set by at; return its figures by where, and the rows it missed."""
    folder = Path(root, "build", "signoff", f"{Path(config).stem}.sim.{label or bench}")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    for setting in at:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    text = done.stdout + done.stderr

    # A missed row exits non-zero with its figures; anything else that fails is an error
    missed = re.findall(r"^row \S+, missed .*$", text, re.M)
    if done.returncode and not missed:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError(f"sim: {bench} at {corner} in {root} failed (exit {done.returncode})\n{tail}")
    return read(folder / "spec" / bench, corner), missed
