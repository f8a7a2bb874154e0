#!/usr/bin/env python3
"""Datasheet plots from one signoff run."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from model import raw, sim
from model.bench import CURRENTS

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.eye import EyeError, mean_phase, read_vdiff, zero_crossings  # noqa: E402
from model.measure import MeasureError, worst  # noqa: E402
from model.prbs import BIT_TIME, LEAD_IN_BITS, SENT_BITS, T_START  # noqa: E402

LIMITS = sim.ROOT / "signoff" / "liftia.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
ZT_RUN = "iavg_0.0002"
DPI = 100
FLOOR = 1e-18


class PlotError(Exception):
    pass


def model_record(spec, corner):
    path = spec / "model" / corner / "model.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"can't read {path}: {error}") from error
    for key in ("frequency_hz", "zt_model_ohm", "noise_frequency_hz", "noise_in_model_a2hz", "noise_in_circuit_a2hz",
                "oma_curve", "bathtub"):
        if key not in record:
            raise PlotError(f"{path} has no {key}")
    return record


def series(record, *keys, where):
    """Arrays of one record, checked for equal length and finite values."""
    arrays = []
    for key in keys:
        value = record
        for part in key.split("."):
            value = value.get(part) if isinstance(value, dict) else None
        array = np.asarray(value if value is not None else [], dtype=float)
        if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
            raise PlotError(f"{where}: {key} is not a list of finite numbers")
        arrays.append(array)
    if len({len(array) for array in arrays}) != 1:
        raise PlotError(f"{where}: {', '.join(keys)} differ in length")
    return arrays


def label(where):
    """Readable run name, for example 'ff_cold, iavg 200 uA, ipp 20 uA'."""
    corner = max((corner for corner in CORNERS if where == corner or where.startswith(corner + "_")), key=len)
    words = where[len(corner) + 1:].split("_")
    if len(words) % 2:
        raise PlotError(f"can't read the run name {where}")
    points = [f"{name} {float(value) * 1e6:g} uA" for name, value in zip(words[::2], words[1::2])]
    return ", ".join([corner, *points])


def shown(ratio):
    """Error ratios above the plot's floor; lower ones are left out of the line."""
    return np.where(ratio >= FLOOR, ratio, np.nan)


def frequency_axes(axes, ylabel, title):
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)


def finish(figure, footnote):
    figure.text(0.01, 0.01, footnote, fontsize=5.5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def differential(spec, bench, corner):
    """Frequency and differential output of one ac run at 200 uA."""
    path = spec / bench / f"{corner}_{ZT_RUN}" / f"{bench}.raw"
    try:
        frequency, traces = raw.read(path, ["v(outp)", "v(outn)"], plot="AC Analysis")
    except raw.RawError as error:
        raise PlotError(str(error)) from error
    return frequency, traces["v(outp)"] - traces["v(outn)"]


def transimpedance(spec, footnote):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for index, corner in enumerate(CORNERS):
        frequency, response = differential(spec, "ac", corner)
        axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=f"C{index}", label=corner)
        record = model_record(spec, corner)
        model_frequency, model_zt = series(record, "frequency_hz", "zt_model_ohm", where=f"model.json of {corner}")
        axes.semilogx(model_frequency, 20 * np.log10(model_zt), "--", color=f"C{index}", linewidth=1)
    axes.set_xlim(1e3, 2e10)
    frequency_axes(axes, "|Zt| (dBohm)", "Differential transimpedance, iavg 200 uA (dashed: model)")
    return "datasheet_zt.png", finish(figure, footnote)


def eye(spec, footnote):
    folder = spec / "prbs"
    heights = {}
    for corner in CORNERS:
        for where, figures in sim.read(folder, corner).items():
            if len(figures.get("eye_height_mv", [])) != 1:
                raise PlotError(f"{folder / where} prints eye_height_mv {len(figures.get('eye_height_mv', []))} times")
            heights[where] = figures["eye_height_mv"][0]
    where = worst(heights, "min")
    print(f"plot_datasheet: least eye height {heights[where]} mV at {where}", flush=True)
    time, vdiff = read_vdiff(folder / where / "prbs.raw")

    # Centre the eye between the mean crossings of the measured period
    start = T_START + LEAD_IN_BITS * BIT_TIME
    crossings = zero_crossings(time, vdiff)
    crossings = crossings[crossings >= start]
    if len(crossings) == 0:
        raise PlotError(f"{folder / where / 'prbs.raw'} has no crossing after the lead-in")
    origin = start + mean_phase(crossings) - BIT_TIME / 2
    keep = (time >= origin) & (time <= T_START + (SENT_BITS + 1) * BIT_TIME)

    # Draw each two-bit stretch as its own trace
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    window = np.floor((time[keep] - origin) / (2 * BIT_TIME))
    for index in np.unique(window):
        inside = window == index
        phase = (time[keep][inside] - origin - index * 2 * BIT_TIME) / 1e-12
        axes.plot(phase, vdiff[keep][inside] * 1e3, color="C0", linewidth=0.5, alpha=0.5)
    axes.set_xlim(0, 2 * BIT_TIME / 1e-12)
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.set_title(f"PRBS7 eye at 1 Gb/s, least eye height: {label(where)}", fontsize=10)
    axes.grid(True, alpha=0.3)
    return "datasheet_eye.png", finish(figure, footnote)


def noise(spec, footnote):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for index, corner in enumerate(CORNERS):
        record = model_record(spec, corner)
        frequency, model, circuit = series(record, "noise_frequency_hz", "noise_in_model_a2hz",
                                           "noise_in_circuit_a2hz", where=f"model.json of {corner}")
        if np.any(model < 0) or np.any(circuit < 0):
            raise PlotError(f"model.json of {corner} holds a negative noise density")
        axes.loglog(frequency, np.sqrt(circuit) * 1e12, color=f"C{index}", label=corner)
        axes.loglog(frequency, np.sqrt(model) * 1e12, "--", color=f"C{index}", linewidth=1)
    frequency_axes(axes, "input noise (pA/rtHz)", "Input-referred current noise density (dashed: model)")
    return "datasheet_noise.png", finish(figure, footnote)


def error_ratio(spec, footnote):
    folder = spec / "model"
    oma = {}
    for corner in CORNERS:
        figures = sim.read(folder, corner)[corner]
        if len(figures.get("oma_ua", [])) != len(CURRENTS):
            raise PlotError(f"{folder / corner / 'run.log'} prints oma_ua {len(figures.get('oma_ua', []))} times, "
                            f"not once for each of {len(CURRENTS)} average photocurrents")

        # Take the OMA at the current whose curves model.json holds
        oma[corner] = figures["oma_ua"][CURRENTS.index(max(CURRENTS))]
    corner = worst(oma, "max")
    print(f"plot_datasheet: largest OMA {oma[corner]} uA at {corner}", flush=True)
    record = model_record(spec, corner)
    curve_oma, curve_ber = series(record, "oma_curve.oma_ua", "oma_curve.ber", where=f"model.json of {corner}")
    phase, tub = series(record, "bathtub.phase_ps", "bathtub.ber", where=f"model.json of {corner}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4))
    left.semilogy(curve_oma, shown(curve_ber))
    left.axhline(1e-12, color="0.5", linestyle=":", linewidth=1)
    left.set_xlabel("OMA (uA)")
    left.set_ylabel("bit error ratio")
    left.set_ylim(FLOOR, 1)
    left.grid(True, which="both", alpha=0.3)
    right.semilogy(phase, shown(tub))
    right.axhline(1e-12, color="0.5", linestyle=":", linewidth=1)
    right.set_xlabel("sampling phase (ps)")
    right.set_ylim(FLOOR, 1)
    right.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Model at {corner}: BER against OMA, and bathtub", fontsize=10)
    return "datasheet_ber.png", finish(figure, footnote)


def supply_gain(spec, footnote):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for index, corner in enumerate(CORNERS):
        frequency, response = differential(spec, "psrr", corner)
        gain = np.abs(response)
        axes.semilogx(frequency, 20 * np.log10(np.maximum(gain, FLOOR)), color=f"C{index}", label=corner)

    # mark the two bands that the supply rows judge
    axes.hlines(-20, 1e5, 1e8, color="0.4", linestyle=":", linewidth=1)
    axes.hlines(0, 1e8, 2e9, color="0.4", linestyle=":", linewidth=1)
    axes.set_xlim(1e4, 3e9)
    frequency_axes(axes, "vdd to outp - outn (dB)", "Supply gain, iavg 200 uA (dotted: the rows' bounds)")
    return "datasheet_supply.png", finish(figure, footnote)


def monitor(curves, footnote):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4))
    for index, corner in enumerate(CORNERS):
        path = curves / f"{corner}_iavg_5e-05" / "imon.raw"
        try:
            photocurrent, traces = raw.read(path, ["i(vimon)"], plot="DC transfer characteristic")
        except raw.RawError as error:
            raise PlotError(str(error)) from error
        photocurrent = np.real(photocurrent)
        monitor_current = -np.real(traces["i(vimon)"])
        if np.any(photocurrent <= 0):
            raise PlotError(f"{path} sweeps a photocurrent that is not positive")
        left.plot(photocurrent * 1e6, monitor_current * 1e6, color=f"C{index}", label=corner)
        right.plot(photocurrent * 1e6, (monitor_current / (photocurrent / 10) - 1) * 100, color=f"C{index}",
                   label=corner)
    left.set_xlabel("average photocurrent (uA)")
    left.set_ylabel("imon (uA)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("average photocurrent (uA)")
    right.set_ylabel("imon against iavg/10 (%)")
    right.grid(True, alpha=0.3)
    figure.suptitle("Average-current monitor, pin at 0.9 V", fontsize=10)
    return "datasheet_monitor.png", finish(figure, footnote)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_root", type=Path, help="folder holding liftia, core and crossings of one signoff run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="names the run, for example 'the CI run at commit abc1234'")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        print("plot_datasheet: error: --run must name the run", file=sys.stderr)
        return 1
    spec = arguments.run_root / "liftia" / "spec"
    footnote = f"Drawn by scripts/plot_datasheet.py from {arguments.run.strip()}"
    arguments.out.mkdir(parents=True, exist_ok=True)

    try:
        figures = []
        for draw in (transimpedance, eye, noise, error_ratio, supply_gain):
            print(f"plot_datasheet: drawing {draw.__name__.replace('_', ' ')}", flush=True)
            figures.append(draw(spec, footnote))
        # the monitor's sweep is no row's bench, so make datasheet runs it beside the run it names
        print("plot_datasheet: drawing monitor", flush=True)
        curves = arguments.run_root / "liftia.sim.imon_curve" / "spec" / "imon_curve"
        figures.append(monitor(curves, f"Drawn by scripts/plot_datasheet.py from signoff sim of imon_curve beside "
                                       f"{arguments.run.strip()}"))
    except (PlotError, EyeError, MeasureError, sim.SimError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1

    # Write the plots only once all of them are drawn
    for name, figure in figures:
        path = arguments.out / name
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
