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
    "xmfsw": "floor switch",
    "xmfpu": "floor comparator pull-up",
    "xmlg": "lowgain inverter",
    "xmhsh": "RD shunt",
    "xmhsw": "extra sink switch",
    "xmbyp": "load-rail bypass",
    "xmsg": "sink gate pass gate",
    "xmsfb": "sink gate follower's bias, in triode while sg is low",
    "xmsfn": "sink gate pass gate",
    "xmsfp": "sink gate pass gate",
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


def deck(corner, paths, iavg, lowgain, folder):
    """The ac bench's own deck at one point, with its analyses swapped for one that prints each device's bias.

    The deck comes from signoff with the schematics, so the headroom is read with the benches' own models,
    options and netlist order, at the operating point that the ac bench itself finds.
    """
    config = "signoff/crossings.toml" if corner in corner_table.crossing_names() else "signoff/liftia.toml"
    done = subprocess.run(["signoff", "sim", config, "ac", "--schematic", "--corner", corner, "--at", f"iavg={iavg}",
                           "--at", f"lowgain={lowgain}", "--out", str(folder), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    runs = sorted(folder.glob("spec/ac/*/run.sp"))
    if len(runs) != 1:
        raise SystemExit(f"headroom: signoff made no ac deck at {corner} (exit {done.returncode})\n{done.stdout[-2000:]}")
    text = runs[0].read_text()
    if "\n.control" not in text or "\n.endc" not in text:
        raise SystemExit(f"headroom: {runs[0]} has no control section")

    # Keep what follows the control section too, since signoff sets the point's parameters there
    head, tail = text.split("\n.control")[0], text.split("\n.endc", 1)[1]
    lines = [head, ".control", "op",
             "let drop_rb_main = v(xdut.xopen.vddb) - v(xdut.boost)",
             "let drop_rb_replica = v(xdut.xopen.vddb) - v(xdut.boostr)", "print drop_rb_main drop_rb_replica"]
    for path in paths:
        lines.append("print " + " ".join(f"@{path}[{part}]" for part in ("id", "gm", "vds", "vgs", "vth", "vdsat")))
    lines += [".endc" + tail]
    return runs[0].parent, "\n".join(lines) + "\n"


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
    parser.add_argument("--iavg", default="5e-6 2e-4", help="averages of the normal mode")
    parser.add_argument("--iavg-high", default="1e-4 1e-3", help="averages of the high-input mode")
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
    points = [(0, iavg) for iavg in arguments.iavg.split()] + [(1, iavg) for iavg in arguments.iavg_high.split()]
    for name in arguments.corners:
        for lowgain, iavg in points:
            tag = f"{name}_iavg{iavg}" + ("_lowgain" if lowgain else "")
            print(f"headroom: running {tag}")
            where, text = deck(name, paths, iavg, lowgain, (out / tag).resolve())
            (where / "headroom.sp").write_text(text)
            (where / ".spiceinit").write_text((out / ".spiceinit").read_text())
            done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=where, capture_output=True, text=True)
            (out / f"{tag}.log").write_text(done.stdout + done.stderr)
            if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
                raise SystemExit(f"headroom: ngspice failed at {tag}; see {out / tag}.log")
            values = parse(done.stdout, paths)
            drops = dict(re.findall(r"^(drop_rb_\w+)\s*=\s*(\S+)", done.stdout, re.M))
            if len(drops) != 2:
                raise SystemExit(f"headroom: no RB drop printed at {tag}")
            print(f"headroom: RB drop from vddb, main {float(drops['drop_rb_main']):.3f} V, "
                  f"replica {float(drops['drop_rb_replica']):.3f} V")

            # List every conducting device, smallest margin first
            rows = []
            for path in paths:
                bias = values[path]
                margin = abs(bias["vds"]) - abs(bias["vdsat"])
                conducting = abs(bias["vgs"]) > abs(bias["vth"]) - 0.1 and abs(bias["id"]) > 1e-7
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
