# Symbol of the IP against its subcircuit

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "cells" / "liftia.sym"
CELL = ROOT / "cells" / "liftia.spice"


def subcircuit_ports():
    match = re.search(r"(?im)^\.subckt\s+liftia\s+(.*)$", CELL.read_text())
    assert match, "cells/liftia.spice has no .subckt liftia"
    return match[1].split()


def symbol_pins():
    pins = re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", SYMBOL.read_text())
    return [(name, (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2) for x0, y0, x1, y1, name in pins]


def test_symbol_netlists_with_the_subcircuit_ports(tmp_path):
    print("symbol: one instance of liftia.sym, a label on each pin, netlisted by xschem in batch")
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")

    # Label each pin with its own name, so the instance line shows which net each pin took
    lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1}}"]
    for index, (name, x, y) in enumerate(symbol_pins()):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab={name}}}")
    (tmp_path / "one.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "home").mkdir()
    run = subprocess.run(["xschem", "-q", "-x", "-n", "-s", "-o", str(tmp_path), "-N", "one.spice", "one.sch"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
                         env={**os.environ, "HOME": str(tmp_path / "home")})
    netlist = tmp_path / "one.spice"
    assert netlist.exists(), f"xschem wrote no netlist: {run.stdout}{run.stderr}"
    instance = re.search(r"(?m)^x1 (.*)$", netlist.read_text())
    assert instance, "the netlist has no line for x1"
    *nets, model = instance[1].split()
    print(f"symbol: x1 {' '.join(nets)} {model}")
    assert model == "liftia"
    assert nets == subcircuit_ports()
