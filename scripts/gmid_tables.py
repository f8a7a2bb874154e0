#!/usr/bin/env python3
# gm/ID sizing tables

import argparse
import concurrent.futures
import csv
import functools
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)

# Sweep lengths per device. The pfet_01v8_lvt model has no bins under L = 0.35 um, so its list starts there.
FULL_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
LENGTHS = {
    "nfet_01v8": FULL_LENGTHS,
    "pfet_01v8": FULL_LENGTHS,
    "nfet_01v8_lvt": FULL_LENGTHS,
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0),
}
WIDTH = 5.0
SUPPLY = 1.8
VDS = 0.9
VGS_STEP = 0.01
POINTS = 181
OPERATING = ("id", "gm", "gds", "vdsat", "vth", "cgg")
SMALL_SIGNAL = ("gmt", "gdst", "cggt")
COLUMNS = ("l_um", "vgs_v", "id_a", "id_w_a_per_um", "gm_s", "gds_s", "gm_id_per_v", "vdsat_v", "vth_v",
           "cgg_f", "ft_hz", "gm_gds", "gm_op_s", "gds_op_s", "cgg_intrinsic_f")
FREQUENCY = 1e6
SLOPE_TOLERANCE = 0.03
SLOPE_FLOOR = 1e-9

# Every ngspice output line must match one of these; anything else stops the build
BENIGN_LOG = [re.compile(pattern) for pattern in (
    r"^\s*$",
    r"^Note: Compatibility modes selected",
    r"^Circuit: ",
    r"^option SCALE: Scale is set to 1e-06",
    r"^Doing analysis at TEMP = ",
    r"^Using (SPARSE|KLU)",
    r"^\s*Reference value\s*:",
    r"^No\. of Data Rows : \d+$",
    r"^ngspice-\d+ done$",
)]


class TableError(Exception):
    pass


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def model_path(device, instance):
    return f"@m.{instance}.msky130_fd_pr__{device}"


def temp_tag(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def table_path(folder, device, corner, temp):
    return Path(folder) / f"{device}_{corner}_{temp_tag(temp)}.csv"


def normalize_device(device):
    name = device.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


# Write decks

def sweep_points(sign):
    return [sign * VGS_STEP * point for point in range(POINTS)]


def vector_names(index):
    return [f"{name}{index}" for name in OPERATING + SMALL_SIGNAL]


def sweep_deck(device, corner, temp, data_name):
    sign = 1 if DEVICES[device] == "n" else -1
    rail = 0.0 if sign > 0 else SUPPLY
    lengths = LENGTHS[device]
    lines = [
        f"gm/ID sweep {device} {corner} {temp} C",
        f".lib {LIBRARY} {corner}",
        f".temp {temp}",
        f"vs s 0 {rail}",
        "vga ga s 0 ac 1",
        f"vda da s {sign * VDS}",
        "vgb gb s 0",
        f"vdb db s {sign * VDS} ac 1",
    ]

    # Pair each length with a gate-driven and a drain-driven copy. gm, gds and cgg are taken from AC
    # currents at the pins because the model's own gm and cgg leave out the source and drain
    # resistance and the overlap capacitance, which moves them by up to 40 % at L = 0.15 um.
    for index, length in enumerate(lengths):
        size = f"w={WIDTH} l={length} nf=1 {junctions(WIDTH)}"
        lines += [
            f"vmg{index} ga ga{index} 0",
            f"vmd{index} da da{index} 0",
            f"xa{index} da{index} ga{index} s s sky130_fd_pr__{device} {size}",
            f"vmb{index} db db{index} 0",
            f"xb{index} db{index} gb s s sky130_fd_pr__{device} {size}",
        ]
    lines.append(".save " + " ".join(f"vm{kind}{index}#branch" for index in range(len(lengths)) for kind in "gdb"))

    # Step the bias and take one AC point at each step
    omega = 2 * math.pi * FREQUENCY
    biases = " ".join(f"{value:.2f}" for value in sweep_points(sign))
    lines += [
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        f"foreach bias {biases}",
        "  alter vga dc = $bias",
        "  alter vgb dc = $bias",
        f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "  let vgsnow = $bias",
    ]
    written = ["vgsnow"]
    for index in range(len(lengths)):
        model = model_path(device, f"xa{index}")
        lines += [f"  let {name}{index} = {model}[{name}]" for name in OPERATING]
        lines += [
            f"  let gmt{index} = real(vmd{index}#branch)",
            f"  let gdst{index} = real(vmb{index}#branch)",
            f"  let cggt{index} = imag(vmg{index}#branch) / {omega:.10e}",
        ]
        written += vector_names(index)
    lines += [
        f"  wrdata {data_name} " + " ".join(written),
        "  destroy all",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Run and parse ngspice

def run_ngspice(run_dir, stem, deck):
    run_dir = Path(run_dir)
    deck_path = run_dir / f"{stem}.cir"
    data_path = run_dir / f"{stem}.txt"
    log_path = run_dir / f"{stem}.log"
    data_path.unlink(missing_ok=True)
    deck_path.write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise TableError(f"{stem}: cannot start ngspice: {error}") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"{stem}: ngspice exited with {result.returncode}, see {log_path}")
    for line in (result.stdout + result.stderr).splitlines():
        if not any(pattern.search(line) for pattern in BENIGN_LOG):
            raise TableError(f"{stem}: unexpected ngspice output {line.strip()!r}, see {log_path}")
    if not data_path.is_file():
        raise TableError(f"{stem}: ngspice wrote no data file {data_path}")
    return data_path


def read_data(path, stem, sign, lengths):
    # Expect the frequency, the bias and every vector of every length on each line
    width = 2 + len(lengths) * (len(OPERATING) + len(SMALL_SIGNAL))
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: cannot parse {line.strip()!r}") from error
        if len(values) != width:
            raise TableError(f"{path}:{number}: {len(values)} fields, expected {width}")
        rows.append(values)
    data = np.array(rows)
    if data.shape[0] != POINTS:
        raise TableError(f"{stem}: {data.shape[0]} bias points, expected {POINTS}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{stem}: data holds non-finite values")
    if not np.allclose(data[:, 0], FREQUENCY):
        raise TableError(f"{stem}: AC frequency column is not {FREQUENCY:g} Hz")
    if np.max(np.abs(data[:, 1] - np.array(sweep_points(sign)))) > 1e-9:
        raise TableError(f"{stem}: bias column does not step from 0 to {sign * SUPPLY} V")

    names = [name for index in range(len(lengths)) for name in vector_names(index)]
    return {name: data[:, 2 + column] for column, name in enumerate(names)}


def sweep_job(device, corner, temp, run_dir):
    start = time.monotonic()
    stem = f"sweep_{device}_{corner}_{temp_tag(temp)}"
    sign = 1 if DEVICES[device] == "n" else -1
    path = run_ngspice(run_dir, stem, sweep_deck(device, corner, temp, f"{stem}.txt"))
    vectors = read_data(path, stem, sign, LENGTHS[device])
    vgs = np.abs(np.array(sweep_points(sign)))

    # Derive the table columns per length, as magnitudes for the pfet
    rows = []
    worst = 0.0
    for index, length in enumerate(LENGTHS[device]):
        drain = np.abs(vectors[f"id{index}"])
        gm = np.abs(vectors[f"gmt{index}"])
        gds = np.abs(vectors[f"gdst{index}"])
        cgg = vectors[f"cggt{index}"]
        if np.any(drain <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise TableError(f"{stem}: L={length} has a zero or negative id, gds or cgg")
        gm_id = gm / drain
        ft = gm / (2 * math.pi * cgg)

        # Compare gm/id with the slope of ln(id), which is exact for an exponential
        slope = np.gradient(np.log(drain), VGS_STEP)
        region = drain > SLOPE_FLOOR
        region[[0, -1]] = False
        mismatch = np.abs(gm_id[region] / slope[region] - 1)
        if mismatch.size and mismatch.max() > SLOPE_TOLERANCE:
            point = int(np.flatnonzero(region)[np.argmax(mismatch)])
            raise TableError(f"{stem}: L={length} gm/id {gm_id[point]:.4g} disagrees with d ln(id)/dVgs "
                             f"{slope[point]:.4g} at |vgs|={vgs[point]:.2f} V")
        worst = max(worst, float(mismatch.max()) if mismatch.size else 0.0)

        for point in range(POINTS):
            rows.append((length, vgs[point], drain[point], drain[point] / WIDTH, gm[point], gds[point],
                         gm_id[point], abs(vectors[f"vdsat{index}"][point]), abs(vectors[f"vth{index}"][point]),
                         cgg[point], ft[point], gm[point] / gds[point], abs(vectors[f"gm{index}"][point]),
                         abs(vectors[f"gds{index}"][point]), vectors[f"cgg{index}"][point]))
    return device, corner, temp, rows, worst, time.monotonic() - start


def write_table(folder, device, corner, temp, rows):
    # Refuse a table whose length column differs from the device's own list
    expected = [length for length in LENGTHS[device] for _ in range(POINTS)]
    if [row[0] for row in rows] != expected:
        raise TableError(f"{device} {corner} {temp} C: rows do not cover L = {LENGTHS[device]} um "
                         f"with {POINTS} points each")
    path = table_path(folder, device, corner, temp)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.2f}"] + [f"{value:.6e}" for value in row[2:]])
    return path


def build(out, run_dir):
    start = time.monotonic()
    out = Path(out)
    run_dir = Path(run_dir)
    out.mkdir(parents=True, exist_ok=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not LIBRARY.is_file():
        raise TableError(f"model library {LIBRARY} not found")

    # Pin ngspice to one thread in the run folder
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")

    jobs = [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPERATURES]
    print(f"sweeping {len(jobs)} device/corner/temperature sets, 2 ngspice runs at a time in {run_dir}",
          flush=True)
    for device in DEVICES:
        print(f"  {device:14s} L = {', '.join(f'{length:g}' for length in LENGTHS[device])} um", flush=True)

    # Run the sweeps two at a time
    done = 0
    worst = 0.0
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(sweep_job, *job, run_dir) for job in jobs]
        try:
            for future in concurrent.futures.as_completed(futures):
                device, corner, temp, rows, mismatch, elapsed = future.result()
                path = write_table(out, device, corner, temp, rows)
                worst = max(worst, mismatch)
                done += 1
                print(f"[{done:2d}/{len(jobs)}] {device:14s} {corner} {temp:4d} C  {len(rows)} rows  "
                      f"gm/id vs d ln(id)/dVgs within {100 * mismatch:.2f} %  {elapsed:5.1f} s  -> {path.name}",
                      flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    load_table.cache_clear()
    print(f"gm/id agrees with d ln(id)/dVgs within {100 * worst:.2f} % above {SLOPE_FLOOR:g} A "
          f"(limit {100 * SLOPE_TOLERANCE:.0f} %)")
    print(f"wrote {len(jobs)} tables to {out} in {time.monotonic() - start:.1f} s")


# Look up tables

@functools.lru_cache(maxsize=None)
def load_table(folder, device, corner, temp):
    path = table_path(folder, device, corner, temp)
    if not path.is_file():
        raise TableError(f"no table {path}; run the build step first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise TableError(f"{path}: unexpected header {header}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(value) for value in row]
            except ValueError as error:
                raise TableError(f"{path}:{number}: cannot parse {row}") from error
            if len(values) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(values)} fields, expected {len(COLUMNS)}")
            rows.append(values)
    data = np.array(rows)
    lengths = LENGTHS[device]
    if len(data) != len(lengths) * POINTS:
        raise TableError(f"{path}: {len(data)} rows, expected {len(lengths) * POINTS} for L = {lengths} um")
    tables = {}
    for length in lengths:
        selected = data[np.isclose(data[:, 0], length)]
        if len(selected) != POINTS:
            raise TableError(f"{path}: L={length} has {len(selected)} rows, expected {POINTS}")
        tables[length] = {name: selected[:, column] for column, name in enumerate(COLUMNS)}
    return tables


def interpolate_length(table, gm_id):
    # Walk down from the top of the sweep while gm/id keeps rising. The pfet_01v8 at short L has a
    # second gm/id peak in deep subthreshold, so the global maximum would pick the wrong branch.
    start = POINTS - 1
    while start > 0 and table["gm_id_per_v"][start - 1] > table["gm_id_per_v"][start]:
        start -= 1
    branch = slice(start, POINTS)
    x = table["gm_id_per_v"][branch][::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise TableError(f"gm/id {gm_id:g} outside the table range {x[0]:.3g} to {x[-1]:.3g} 1/V")

    def pick(name, logarithmic=False):
        y = table[name][branch][::-1]
        if logarithmic:
            return float(np.exp(np.interp(gm_id, x, np.log(y))))
        return float(np.interp(gm_id, x, y))

    return {"id_w": pick("id_w_a_per_um", True), "ft": pick("ft_hz", True),
            "gm_gds": pick("gm_gds", True), "vgs": pick("vgs_v")}


def lookup(device, corner, temp, length, gm_id, tables=REPO / "build/tables"):
    """Return id/W (A/um), fT (Hz), gm/gds and vgs (V, a magnitude for the pfet) at a target gm/id."""
    device = normalize_device(device)
    gm_id = float(gm_id)
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    temp = int(temp)
    if temp not in TEMPERATURES:
        raise TableError(f"no tables at {temp} C, expected one of {TEMPERATURES}")
    data = load_table(str(tables), device, corner, temp)
    lengths = LENGTHS[device]
    length = float(length)
    if not lengths[0] <= length <= lengths[-1]:
        raise TableError(f"L={length:g} um outside the {device} table range "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")

    # Interpolate linearly between the neighbouring table lengths
    upper = next(index for index, value in enumerate(lengths) if value >= length - 1e-9)
    if math.isclose(lengths[upper], length, abs_tol=1e-9):
        return interpolate_length(data[lengths[upper]], gm_id)
    low, high = lengths[upper - 1], lengths[upper]
    below = interpolate_length(data[low], gm_id)
    above = interpolate_length(data[high], gm_id)
    fraction = (length - low) / (high - low)
    return {name: below[name] + fraction * (above[name] - below[name]) for name in below}


def print_lookup(device, corner, temp, length, gm_id, tables):
    result = lookup(device, corner, temp, length, gm_id, tables)
    vgs_label = "|vgs|" if DEVICES[normalize_device(device)] == "p" else "vgs"
    print(f"{normalize_device(device)} {corner} {int(temp)} C  L={float(length):g} um  gm/id={gm_id:g} 1/V")
    print(f"  id/W    {result['id_w']:.4e} A/um")
    print(f"  fT      {result['ft'] / 1e9:.4g} GHz")
    print(f"  gm/gds  {result['gm_gds']:.2f}")
    print(f"  {vgs_label:6s}  {result['vgs']:.4f} V")


# Draw figures

def plot(tables, img):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    img = Path(img)
    img.mkdir(parents=True, exist_ok=True)
    footnote = (f"Generated by scripts/gmid_tables.py plot from its ngspice tables "
                f"(W = {WIDTH:g} um, |Vds| = {VDS} V)")
    colors = {"nfet_01v8": "tab:blue", "pfet_01v8": "tab:red", "nfet_01v8_lvt": "tab:green",
              "pfet_01v8_lvt": "tab:purple"}

    def finish(figure, axes, ylabel, title, name, xmax=30, ymin=None):
        axes.set_xlabel("gm/id (1/V)")
        axes.set_ylabel(ylabel)
        axes.set_yscale("log")
        axes.set_xlim(0, xmax)
        axes.set_ylim(bottom=ymin)
        axes.grid(True, which="both", alpha=0.3)
        axes.set_title(title, fontsize=10)
        axes.legend(fontsize=7)
        figure.text(0.01, 0.01, footnote, fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = img / name
        figure.savefig(path, dpi=90)
        plt.close(figure)
        print(f"wrote {path} ({path.stat().st_size // 1024} KB)")

    # Draw id/W and fT at each device's shortest length and at 0.5 um
    for column, scale, ylabel, title, name, ymin in (
            ("id_w_a_per_um", 1.0, "id/W (A/um)", "Current density, tt 27 C", "gmid_idw.png", 1e-12),
            ("ft_hz", 1e-9, "fT (GHz)", "Transit frequency, tt 27 C", "gmid_ft.png", 1e-4)):
        figure, axes = plt.subplots(figsize=(6, 4))
        for device in DEVICES:
            data = load_table(str(tables), device, "tt", 27)
            for length, style in ((LENGTHS[device][0], "-"), (0.5, "--")):
                table = data[length]
                keep = table["vgs_v"] >= 0.05
                axes.plot(table["gm_id_per_v"][keep], table[column][keep] * scale, style,
                          color=colors[device], label=f"{device} L={length} um")
        finish(figure, axes, ylabel, title, name, ymin=ymin)

    # Draw the corner spread of nfet_01v8_lvt
    figure, axes = plt.subplots(figsize=(6, 4))
    palette = {"ss": "tab:blue", "tt": "tab:gray", "ff": "tab:red"}
    styles = {-40: ":", 27: "-", 85: "--"}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            table = load_table(str(tables), "nfet_01v8_lvt", corner, temp)[0.15]
            keep = table["vgs_v"] >= 0.05
            axes.plot(table["gm_id_per_v"][keep], table["id_w_a_per_um"][keep], styles[temp],
                      color=palette[corner], label=f"{corner} {temp} C")
    finish(figure, axes, "id/W (A/um)", "nfet_01v8_lvt L=0.15 um across corners", "gmid_corners.png",
           xmax=40, ymin=1e-12)


def main():
    parser = argparse.ArgumentParser(description="gm/ID sizing tables for the SKY130 1.8 V devices")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="run the ngspice sweeps and write the tables")
    build_parser.add_argument("--out", default=str(REPO / "build/tables"), help="table folder")
    build_parser.add_argument("--run-dir", default=str(REPO / "build/tables/runs"),
                              help="folder for decks, logs and raw files")

    lookup_parser = commands.add_parser("lookup", help="interpolate a table at a target gm/id")
    lookup_parser.add_argument("device", choices=list(DEVICES))
    lookup_parser.add_argument("corner", choices=list(CORNERS))
    lookup_parser.add_argument("temp", type=int)
    lookup_parser.add_argument("length", type=float, help="channel length (um)")
    lookup_parser.add_argument("gm_id", type=float, help="target gm/id (1/V)")
    lookup_parser.add_argument("--tables", default=str(REPO / "build/tables"), help="table folder")

    plot_parser = commands.add_parser("plot", help="draw the PNG figures from the tables")
    plot_parser.add_argument("--tables", default=str(REPO / "build/tables"), help="table folder")
    plot_parser.add_argument("--img", default=str(REPO / "doc/img"), help="figure folder")

    arguments = parser.parse_args()
    try:
        if arguments.command == "build":
            build(arguments.out, arguments.run_dir)
        elif arguments.command == "lookup":
            print_lookup(arguments.device, arguments.corner, arguments.temp, arguments.length,
                         arguments.gm_id, arguments.tables)
        else:
            plot(arguments.tables, arguments.img)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
