"""Bench figures from signoff sim, for design records outside CI."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def run(config, bench, corner, root=ROOT):
    """Run one bench at one corner; return {where: {figure: [values]}} from each run's logs, and missed rows."""
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], cwd=root,
                          capture_output=True, text=True)
    folder = Path(root, "build", "signoff", f"{Path(config).stem}.sim.{bench}", "spec", bench)
    found = {}
    for log in sorted(folder.glob("*/run.log")):
        if log.parent.name != corner and not log.parent.name.startswith(corner + "_"):
            continue
        figures = {}
        text = log.read_text()
        if (log.parent / "post.log").exists():
            text += (log.parent / "post.log").read_text()
        for name, value in FIGURE.findall(text):
            figures.setdefault(name, []).append(float(value))
        found[log.parent.name] = figures
    # A missed row exits non-zero with its figures; anything else that fails is an error
    text = done.stdout + done.stderr
    missed = re.findall(r"^row \S+, missed .*$", text, re.M)
    if (done.returncode and not missed) or not found or not all(found.values()):
        tail = "\n".join(text.splitlines()[-15:])
        raise RuntimeError(f"sim: {bench} at {corner} in {root} gave no figures (exit {done.returncode})\n{tail}")
    return found, missed
