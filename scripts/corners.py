"""Corner headers for the project's own ngspice runs, read from the locked limits."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "liftia.limits.toml"


def corners():
    """The corners of the specification, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SystemExit(f"corners: no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Model lines, temperature and vdd for one corner entry."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"corners: the model library {library} is missing")
    text = "\n".join(_section(library, corner["process"]))

    # Swap in the passive corner, since the kit pairs its passive corners with typical transistors only
    resistance, capacitance = corner.get("res", "typ"), corner.get("cap", "typ")
    if resistance != "typ":
        text = text.replace("res_nom", f"res_{resistance}").replace("cap_nom", f"cap_{capacitance}")
        text = text.replace("res_typical__cap_typical", f"res_{resistance}__cap_{capacitance}")
    return f"{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
