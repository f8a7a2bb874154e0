"""Corner headers for the project's own ngspice runs, read from the locked limits and the crossings."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "liftia.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"


def corners():
    """The corners of the specification and the crossings, by name."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        found.update({entry["name"]: entry for entry in tomllib.loads(path.read_text())["corner"]})
    return found


def crossing_names():
    """The names of the crossings' corners."""
    return {entry["name"] for entry in tomllib.loads(CROSSINGS.read_text())["corner"]}


def header(corner):
    """Model lines, temperature and vdd for one corner entry."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not (folder / "sky130.lib.spice").exists():
        raise SystemExit(f"corners: the model library {folder / 'sky130.lib.spice'} is missing")
    lines = [f".lib {folder / 'sky130.lib.spice'} {corner['process']}"]

    # Override the passive parameters after the section, since the kit pairs its passive corners with
    # typical transistors only and ngspice keeps the last definition of a parameter
    for part in ("res", "cap"):
        level = corner.get(part, "typ")
        if level != "typ":
            lines.append(f".include {folder / 'continuous' / f'parameters_{part}_{level}.spice'}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
