#!/usr/bin/env python3
"""Saturation headroom of every MOS at an operating point."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import corners as corner_table

ROOT = corner_table.ROOT
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
LIMIT_V = 0.05

# Devices meant to work out of saturation, by instance name, listed apart from the rest
TRIODE = {
    "xmsw": "booster power-down switch",
    "xmclamp": "power-down clamp",
    "xcl": "MOS capacitor",
    "xcb": "MOS capacitor",
    "xmpdn": "power-down inverter",
    "xminv": "power-down inverter",
    "xmoff": "power-down pull",
    "xmbg": "bias-good detector",
    "xmrc": "replica clamp gate",
    "xmlh": "clamp latch",
    "xmli": "clamp latch",
    "xmfo": "floor comparator",
    "xmfc": "floor comparator",
}
BLOCKS = ("tia_bias", "tia_core", "tia_filter", "tia_buffer", "tia_offset", "la_input")


def read_cells(folder):
    """Each subcircuit's instance lines, as (name, nodes, cell)."""
    cells, current = {}, None
    for path in sorted(Path(folder).glob("*.spice")):
        for line in path.read_text().split("\n"):
            words = re.split(r"\s+(?=\w+=)", line.strip(), maxsplit=1)[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = cells.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                current.append((words[0], words[1:-1], words[-1]))
    return cells


def devices(cells, top_instances):
    """Full ngspice paths of every MOS below the bench's instances."""
    found = []

    def walk(prefix, cell):
        for name, _, child in cells[cell]:
            if MOS.fullmatch(child):
                found.append(f"m.{prefix}.{name}.m{child}")
            elif child in cells:
                walk(f"{prefix}.{name}", child)

    for name, cell in top_instances:
        walk(name, cell)
    return found


def deck(corner, paths, iavg, cells):
    """An operating-point deck that prints each device's bias."""
    lines = [f"* headroom at {corner['name']}", corner_table.header(corner), f".param iavg={iavg}",
             *[f".include {cells}/{block}.spice" for block in BLOCKS], f".include {cells}/liftia.spice",
             f".include {ROOT}/benches/fixture.inc", "vdd vdd 0 {vdd}", "vddload vddload 0 {vdd}",
             "vpdn pdn 0 0", "xdut pd outp outn imon ibias pdn vdd 0 liftia", "iphoto 0 phj dc {iavg}", ".control", "op"]
    for path in paths:
        lines.append("print " + " ".join(f"@{path}[{part}]" for part in ("id", "gm", "vds", "vgs", "vth", "vdsat")))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, paths):
    values = {}
    for match in re.finditer(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)", text, re.M):
        values.setdefault(match[1], {})[match[2]] = float(match[3])
    missing = [path for path in paths if len(values.get(path, {})) < 6]
    if missing:
        raise SystemExit(f"headroom: no operating point for {missing[0]} and {len(missing) - 1} more")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["ss_cold", "ss_hot"])
    parser.add_argument("--iavg", default="5e-6 2e-4")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "headroom"))
    arguments = parser.parse_args()
    table, out = corner_table.corners(), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    cells = read_cells(arguments.cells)
    paths = devices(cells, [("xdut", "liftia"), ("xload", "la_input")])
    print(f"headroom: {len(paths)} MOS devices")
    short = []

    # Run one operating point per corner and current
    for name in arguments.corners:
        for iavg in arguments.iavg.split():
            tag = f"{name}_iavg{iavg}"
            print(f"headroom: running {tag}")
            (out / f"{tag}.sp").write_text(deck(table[name], paths, iavg, Path(arguments.cells).resolve()))
            done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=out, capture_output=True, text=True)
            (out / f"{tag}.log").write_text(done.stdout + done.stderr)
            if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
                raise SystemExit(f"headroom: ngspice failed at {tag}; see {out / tag}.log")
            values = parse(done.stdout, paths)

            # List every conducting device, smallest margin first
            rows = []
            for path in paths:
                bias = values[path]
                margin = abs(bias["vds"]) - abs(bias["vdsat"])
                conducting = abs(bias["vgs"]) > abs(bias["vth"]) - 0.1
                rows.append((margin, path, bias, conducting))
            rows.sort()
            print(f"{'device':58s} {'id uA':>8s} {'gm/id':>6s} {'vds':>7s} {'vdsat':>7s} {'margin':>7s}")
            for margin, path, bias, conducting in rows:
                device = path[2:].rsplit(".m", 1)[0]
                role = next((reason for prefix, reason in TRIODE.items()
                             if device.rsplit(".", 1)[-1].startswith(prefix)), None)
                flag = f" ({role})" if role else " SHORT" if conducting and margin < LIMIT_V else ""
                gm_id = bias["gm"] / abs(bias["id"]) if bias["id"] else 0.0
                print(f"{device:58s} {abs(bias['id']) * 1e6:8.1f} {gm_id:6.1f} {bias['vds']:7.3f} {bias['vdsat']:7.3f} {margin * 1e3:6.0f}m{flag}")
                if flag == " SHORT":
                    short.append(f"{tag} {device} {margin * 1e3:.0f} mV")
    print(f"headroom: {len(short)} device(s) under {LIMIT_V * 1e3:.0f} mV")
    for line in short:
        print(f"headroom: short {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
