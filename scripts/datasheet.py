#!/usr/bin/env python3
"""Datasheet tables from one signoff run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from model import sim
from model.bench import CURRENTS
from model.measure import MeasureError, worst

ROOT = sim.ROOT
DRAWN = ("top", "core", "tia_bias", "tia_filter", "tia_buffer", "tia_offset", "la_input")
CONFIGS = ("liftia", *DRAWN, "crossings")
CELLS = {"top": "liftia", "core": "tia_core"}
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")
EXTRACTED = re.compile(r"^\* \S+, extracted by Magic", re.M)
PLOTS = {
    "datasheet_zt.png": "Differential transimpedance at 200 uA average, one curve a corner. Solid lines are the "
                        "transistors (the whole IP drawn and extracted), dashed lines the model.",
    "datasheet_eye.png": "PRBS7 eye at 1 Gb/s of the prbs run with the least eye height, folded over two bits.",
    "datasheet_noise.png": "Input-referred current noise density at each corner, of the transistors (solid) and of "
                           "the model (dashed).",
    "datasheet_ber.png": "Bit error ratio against OMA, and the bathtub, at the corner with the largest OMA at BER "
                         "1e-12, from the model.",
    "datasheet_supply.png": "Gain from vdd to the differential output at 200 uA average, one curve a corner.",
    "datasheet_monitor.png": "Monitor current against the average photocurrent (5 to 200 uA) and its error against "
                             "a tenth of it, one curve a corner. No row reads this DC sweep (benches/imon_curve.sp), "
                             "so make datasheet runs it with signoff sim on the same sources, beside the run named "
                             "here.",
}

# Figures of the model bench, with their labels and units
COMPARISON = [
    ("model_bw_mhz", "-3 dB bandwidth", "MHz", "model"),
    ("circuit_bw_mhz", "-3 dB bandwidth", "MHz", "transistors"),
    ("bw_error_pct", "bandwidth error (model_agreement, at most 10 %)", "%", "model"),
    ("model_zt_dbohm", "transimpedance at 100 MHz", "dBohm", "model"),
    ("circuit_zt_dbohm", "transimpedance at 100 MHz", "dBohm", "transistors"),
    ("model_f_low_mhz", "low-frequency corner", "MHz", "model"),
    ("model_peaking_db", "peaking", "dB", "model"),
    ("model_noise_na", "input-referred noise to 1 GHz", "nA", "model"),
]
BUDGET = [
    ("sigma_na", "input-referred noise, rms", "nA"),
    ("budget_noise_ua", "noise term", "uA"),
    ("budget_isi_ua", "intersymbol interference term", "uA"),
    ("budget_offset_ua", "offset term", "uA"),
    ("budget_wander_ua", "baseline wander term", "uA"),
    ("offset_mv", "output offset, entered or measured", "mV"),
    ("wander_mv", "baseline wander left by the offset loop", "mV"),
    ("oma_prbs7_ua", "OMA at BER 1e-12, PRBS7", "uA"),
    ("oma_prbs15_ua", "OMA at BER 1e-12, PRBS15", "uA"),
    ("oma_ua", "sensitivity (stretch row, at most 12 uA)", "uA"),
]
BRINGUP = [("pd_v", "pd (V)", 3), ("outp_v", "outp (V)", 3), ("outn_v", "outn (V)", 3), ("ibias_v", "ibias (V)", 3),
           ("supply_ma", "supply (mA)", 2)]


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    reason: str
    specification: bool
    limit: str = ""
    status: str = ""
    values: list = field(default_factory=list)

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None],
                   default=0.0)

    def worst(self, pairs):
        """(value, where) of the least margin among pairs."""
        margins = {index: self.margin(value) for index, (value, _) in enumerate(pairs)}
        return pairs[worst(margins, "min")]

    def at(self, corner):
        return [(value, where) for value, where in self.values if where.split()[0].rstrip(",") == corner]


@dataclass
class Config:
    name: str
    corners: list
    rows: list
    report: dict
    folder: Path


def number(value, digits=4):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.{digits}g}"


def finite(value, name, where):
    if not math.isfinite(value):
        raise DatasheetError(f"{where} prints {name} = {value}")
    return value


def conditions(where):
    """Readable form of signoff's where, for example 'ss_cold, iavg 200 uA, ipp 20 uA'."""
    head, _, statistic = where.partition(", ")
    corner, *points = head.split()
    words = [corner]
    for point in points:
        name, _, value = point.partition("=")
        try:
            amount = float(value)
        except ValueError:
            raise DatasheetError(f"can't read the point {point!r} of {where!r}") from None
        words.append(f"{name} {amount * 1e6:g} uA" if name in ("iavg", "ipp", "ilight", "ihigh") else f"{name} {amount:g}")
    if statistic:
        words.append(statistic.replace("3sigma", "3 sigma"))
    return ", ".join(words)


def config_rows(name):
    """Corners and rows of one configuration, with those of the file it includes first."""
    path = ROOT / "signoff" / f"{name}.toml"
    try:
        own = tomllib.loads(path.read_text())
        included = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path} or its include: {error}") from error
    corners = [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])]
    rows = []
    for entry, specification in [(entry, True) for entry in included.get("spec", [])] + \
                                [(entry, False) for entry in own.get("spec", [])]:
        bench, _, _ = entry["figure"].partition(".")
        rows.append(Row(entry["name"], entry.get("about", entry["name"]), bench, entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        entry.get("corners", corners), entry.get("reason", ""), specification))
    if not corners or not rows:
        raise DatasheetError(f"{path} gives no corner or no row")
    return corners, rows


def read_table(path):
    """{about: (limit, status)} from signoff's table.md."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst"):
        raise DatasheetError(f"{path} does not begin with signoff's table header")
    found = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\) \| ", line.strip().removeprefix("| ").removesuffix(" |"))]
        if len(cells) != 8 or not STATUS.match(cells[7]):
            raise DatasheetError(f"{path}:{line_number}: can't read the line {line!r}")
        found[cells[0].replace(r"\|", "|")] = (cells[1], cells[7])
    return found


def read_values(path):
    """{row: [(value, where)]} from signoff's values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not begin with signoff's header")
    found = {}
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            row, where, value, _, _ = line
            found.setdefault(row, []).append((float(value), where))
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: can't read the line {line!r}") from None
    return found


def load(run_root, name):
    """One configuration's rows with the run's limits, status and values."""
    folder = run_root / name
    print(f"datasheet: reading {folder}", flush=True)
    corners, rows = config_rows(name)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"can't read {folder / 'report.json'}: {error}") from error
    if len(table) != len(rows):
        raise DatasheetError(f"{folder} holds {len(table)} rows where signoff/{name}.toml has {len(rows)}")
    for row in rows:
        if row.about not in table:
            raise DatasheetError(f"row {row.name} ({row.about!r}) is not in {folder / 'spec' / 'table.md'}")
        row.limit, row.status = table[row.about]
        if row.status.startswith("not measured"):
            raise DatasheetError(f"row {row.name} was not measured in {folder}")
        row.values = values.get(row.name, [])
        strays = sorted({where for _, where in row.values if where.split()[0].rstrip(",") not in row.corners})
        if strays:
            raise DatasheetError(f"row {row.name} has values at {', '.join(strays)}, outside its corners")
        for corner in row.corners:
            if not row.at(corner):
                raise DatasheetError(f"row {row.name} has no value at {corner} in {folder / 'spec' / 'values.csv'}")
    return Config(name, corners, rows, report, folder)


def netlist_kind(config, bench):
    """extracted or schematic, from the cell netlists that the bench's runs read."""
    netlists = sorted((config.folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"no run of bench {bench} in {config.folder / 'spec'} holds its cells.spice")
    kinds = {"extracted" if EXTRACTED.search(path.read_text()) else "schematic" for path in netlists}
    if len(kinds) > 1:
        raise DatasheetError(f"bench {bench} in {config.folder} ran some corners extracted and some schematic")
    return kinds.pop()


def source(config, bench):
    return "model" if bench == "model" else netlist_kind(config, bench)


def status(row):
    return STATUS.match(row.status).group(1)


def verdict(config):
    if config.report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise DatasheetError(f"{config.folder / 'report.json'} gives no verdict")
    return config.report["verdict"]


def limit(row):
    return f"{row.limit} {row.unit}".strip()


def title(row):
    about = re.sub(r", (the specification's limit, )?at the crossings$", "", row.about.split(";")[0])
    return about + " (stretch)" * row.stretch


def corner_cell(row, corner):
    if corner not in row.corners:
        return "n/a"
    value, _ = row.worst(row.at(corner))
    return number(value) + " (missed)" * (row.margin(value) < 0)


def check_cells(cells):
    for cell in cells:
        if not str(cell).strip():
            raise DatasheetError(f"a table cell came out blank in {cells}")
    return cells


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(check_cells(cells)):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for cells in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", r"\|") for cell in check_cells(cells)) + " |")
    return lines + [""]


def figures_table(config, rows):
    header = ["Row", "Limit", *config.corners, "Source", "Status"]
    body = [[title(row), limit(row), *(corner_cell(row, corner) for corner in config.corners),
             source(config, row.bench), status(row)] for row in rows]
    lines = list_table(header, body, [30, 14, *[8] * len(config.corners), 10, 10])

    # Say why a row stands at fewer corners
    for row in rows:
        if row.corners != config.corners:
            reason = f", because {row.reason}" if row.reason else ""
            lines += [f"{title(row)} is judged at {', '.join(row.corners)} alone{reason}.", ""]
    return lines


def bringup(liftia, run):
    """DC levels of the ac bench at each corner, one line per average photocurrent where they differ."""
    folder = liftia.folder / "spec" / "ac"
    label = source(liftia, "ac")
    body = []
    for corner in liftia.corners:
        lines = []
        for where, figures in sim.read(folder, corner).items():
            found = re.search(r"_iavg_([-+0-9.e]+)(?:_lowgain_([0-9.]+))?$", where)
            if not found:
                raise DatasheetError(f"the ac run {folder / where} names no iavg")

            # Take the normal mode's levels only
            if found.group(2) is not None and float(found.group(2)) != 0:
                continue
            cells = []
            for name, _, digits in BRINGUP:
                if len(figures.get(name, [])) != 1:
                    raise DatasheetError(f"{folder / where / 'run.log'} prints {name} "
                                         f"{len(figures.get(name, []))} times, not once")
                cells.append(f"{finite(figures[name][0], name, folder / where):.{digits}f}")
            lines.append((float(found.group(1)), cells))
        lines.sort()

        # Merge the photocurrents whose levels agree
        if all(cells == lines[0][1] for _, cells in lines):
            averages = " and ".join(f"{current * 1e6:g}" for current, _ in lines)
            body.append([corner, f"{averages} uA", *lines[0][1]])
        else:
            body += [[corner, f"{current * 1e6:g} uA", *cells] for current, cells in lines]
    text = [f"The levels are the operating point of the ac bench ({label}) in {run}. A row stands for both "
            "average photocurrents where their levels agree to the digits shown.", ""]
    return text + list_table(["Corner", "iavg", *(heading for _, heading, _ in BRINGUP)], body,
                             [12, 14, 12, 12, 12, 12, 12])


def model_figures(liftia):
    """{corner: {figure: value}} and {corner: model.json} of the model bench."""
    folder = liftia.folder / "spec" / "model"
    figures, records = {}, {}
    for corner in liftia.corners:
        runs = sim.read(folder, corner)
        if list(runs) != [corner]:
            raise DatasheetError(f"the model bench has runs {', '.join(runs)} at {corner}, where one was expected")
        figures[corner] = {}
        for name in [name for name, *_ in COMPARISON + BUDGET]:
            values = runs[corner].get(name, [])
            if len(values) != len(CURRENTS):
                raise DatasheetError(f"{folder / corner / 'run.log'} prints {name} {len(values)} times, not once "
                                     f"for each of the {len(CURRENTS)} average photocurrents")
            figures[corner][name] = [finite(value, name, folder / corner) for value in values]
        path = folder / corner / "model.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DatasheetError(f"can't read {path}: {error}") from error
        if not isinstance(records[corner].get("offset_measured"), bool):
            raise DatasheetError(f"{path} gives no offset_measured of true or false")
    return figures, records


def row_named(config, name):
    for row in config.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"signoff/{config.name}.toml has no row {name}")


def comparison(liftia, figures, run):
    corners = liftia.corners
    transistors = netlist_kind(liftia, "model")
    body = []
    for name, label, unit, kind in COMPARISON:
        body.append([label, unit, kind if kind == "model" else transistors,
                     *(" / ".join(number(value) for value in figures[corner][name]) for corner in corners)])

    # Add the whole-circuit rows that the model is set beside
    for name, label in (("low_corner", "low-frequency corner, 200 uA"), ("peaking", "peaking, worst"),
                        ("noise", "noise row, worst")):
        row = row_named(liftia, name)
        body.append([label, row.unit, source(liftia, row.bench), *(corner_cell(row, corner) for corner in corners)])
    currents = " / ".join(f"{current * 1e6:g} uA" for current in CURRENTS)
    text = [f"The model and transistor figures are printed by the model bench in {run}, at average photocurrents "
            f"of {currents} in each cell. The last three lines are rows of the whole circuit in the same run, "
            "worst of both average photocurrents.", ""]
    return text + list_table(["Figure", "Unit", "Source", *corners], body, [34, 8, 10, *[10] * len(corners)])


def budget(liftia, figures, records, run):
    corners = liftia.corners

    # Take each corner's budget at the average photocurrent that needs the larger OMA
    worse = {corner: max(range(len(CURRENTS)), key=lambda index: figures[corner]["oma_ua"][index])
             for corner in corners}
    body = [["average photocurrent", "uA", *(f"{CURRENTS[worse[corner]] * 1e6:g}" for corner in corners)]]
    for name, label, unit in BUDGET:
        cells = [number(figures[corner][name][worse[corner]]) for corner in corners]
        if name == "offset_mv":
            cells = [cell + (" measured" if records[corner]["offset_measured"] else " entered")
                     for cell, corner in zip(cells, corners)]
        body.append([label, unit, *cells])
    text = [f"Every figure in this table is the model's, printed by the model bench in {run}, at the average "
            "photocurrent that needs the larger OMA at each corner.", ""]
    return text + list_table(["Figure", "Unit", *corners], body, [38, 8, *[12] * len(corners)])


def drawn_blocks(configs, run):
    """Area, wiring and layout checks of every drawn cell, each from its own configuration."""
    body = []
    for name in DRAWN:
        config = configs[name]
        cell = CELLS.get(name, name)
        figures = config.report.get("figures", {})
        for figure in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if figure not in figures:
                raise DatasheetError(f"{config.folder / 'report.json'} gives no {figure}")
        checks = []
        for check in ("drc", "lvs", "pex") + (("lef",) if name == "top" else ()):
            result = config.report.get("checks", {}).get(check)
            if not result or not result.get("items"):
                raise DatasheetError(f"{config.folder / 'report.json'} has no {check} result")
            item = next((item for item in result["items"] if item["name"] == cell), result["items"][0])
            checks.append(f"{check} {item['status']}")
        body.append([cell, f"signoff/{name}.toml", f"{figures[f'{cell}.area_um2']:.0f}",
                     f"{figures[f'{cell}.wiring_fF']:.0f}", ", ".join(checks), verdict(config)])
    text = [f"From ``signoff run`` on each configuration in {run}. The area is the drawn cell's bounding box, and "
            "the wiring capacitance is what extraction adds to the cell's devices.", ""]
    return text + list_table(["Cell", "Configuration", "Area (um2)", "Wiring (fF)", "Checks", "Verdict"], body,
                             [12, 22, 10, 10, 30, 10])


def plots(images, datasheet, run):
    lines = []
    for name, caption in PLOTS.items():
        path = images / name
        if not path.is_file():
            raise DatasheetError(f"plot {path} is missing; run scripts/plot_datasheet.py first")
        lines += [f".. figure:: {os.path.relpath(path, datasheet.parent)}", "",
                  f"   {caption} Drawn by scripts/plot_datasheet.py from {run}.", ""]
    return lines


def readme_results(configs, run):
    liftia, crossings = configs["liftia"], configs["crossings"]
    verdicts = [f"SIGNOFF {verdict(configs[name])} on signoff/{name}.toml" for name in CONFIGS]
    text = [f"The figures below come from {run}, in which `signoff run` ended in {', '.join(verdicts[:-1])} and "
            f"{verdicts[-1]}. Every block and the top level are drawn and extracted (capacitance only). Each row "
            f"gives its worst value over the {len(liftia.corners)} corners and the point that set it. The "
            "[datasheet](doc/datasheet.rst) gives every corner and the crossings.", ""]
    body = []
    for config in (liftia, *(configs[name] for name in DRAWN)):
        for row in config.rows:
            value, where = row.worst(row.values)
            if len({value for value, _ in row.values}) == 1 and len(row.values) > 1:
                where = f"all {len(row.values)} points"
            else:
                where = conditions(where)
            name = title(row) + ("" if config is liftia else f" (signoff/{config.name}.toml)")
            body.append([name, limit(row), f"{number(value)} {row.unit}".strip(), where, source(config, row.bench),
                         status(row)])
    text += markdown_table(["Row", "Limit", "Worst", "Where", "Source", "Status"], body)

    # Sum up the crossings and the planted faults
    met = sum(STATUS.match(row.status).group(1) == "met" for row in crossings.rows)
    text += [f"At the {len(crossings.corners)} crossings of signoff/crossings.toml, {met} of {len(crossings.rows)} "
             "rows are met.", ""]
    faults = []
    for name in CONFIGS:
        if "faults" not in configs[name].report.get("checks", {}):
            raise DatasheetError(f"{configs[name].folder / 'report.json'} has no faults check")
        faults += [(name, item) for item in configs[name].report["checks"]["faults"].get("items", [])]
    if not faults:
        raise DatasheetError("no configuration of the run reports a planted fault")
    body = []
    for name, item in faults:
        found = re.match(r"caught by (\S+?):? ", item["text"])
        result = f"caught by {found.group(1)}" if item["status"] == "pass" and found else \
            f"{item['status']}: {item['text']}"
        body.append([item["name"], f"signoff/{name}.toml", result])
    return text + markdown_table(["Planted fault", "Configuration", "Result"], body)


def replaced(path, blocks, comment):
    """Text of path with each generated block between its markers."""
    text = path.read_text()
    for name, lines in blocks.items():
        begin, end = comment(f"generated by scripts/datasheet.py, do not edit: {name}"), comment(f"end of {name}")
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{path} needs one pair of markers for {name}: {begin!r} and {end!r}")
        head, rest = text.split(begin, 1)
        text = head + begin + "\n\n" + "\n".join(lines) + "\n" + end + rest.split(end, 1)[1]
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_root", type=Path, help="folder holding every configuration's folder of one signoff run")
    parser.add_argument("--run", required=True, help="names the run, for example 'the CI run at commit abc1234'")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--images", type=Path, default=ROOT / "doc" / "img")
    arguments = parser.parse_args()
    run = arguments.run.strip()
    if not run:
        print("datasheet: error: --run must name the run", file=sys.stderr)
        return 1

    # Read every configuration of the run
    try:
        configs = {name: load(arguments.run_root, name) for name in CONFIGS}
        liftia = configs["liftia"]

        # Gather the model bench and the bring-up levels
        print("datasheet: reading the model bench and the ac operating points", flush=True)
        figures, records = model_figures(liftia)

        # Build each generated part
        blocks = {
            "bring-up": bringup(liftia, run),
            "figures": [f"From ``signoff run signoff/liftia.toml`` in {run}, verdict {verdict(liftia)}.", ""]
                       + figures_table(liftia, [row for row in liftia.rows if row.specification])
                       + [line for name in DRAWN for line in
                          [f"From ``signoff run signoff/{name}.toml`` in the same run, on {CELLS.get(name, name)} "
                           "alone.", ""] + figures_table(configs[name], configs[name].rows)],
            "own rows": [f"From ``signoff run signoff/liftia.toml`` in {run}.", ""]
                        + figures_table(liftia, [row for row in liftia.rows if not row.specification]),
            "crossings": [f"From ``signoff run signoff/crossings.toml`` in {run}, verdict "
                          f"{verdict(configs['crossings'])}.", ""]
                         + figures_table(configs["crossings"], configs["crossings"].rows),
            "model": comparison(liftia, figures, run),
            "budget": budget(liftia, figures, records, run),
            "drawn": drawn_blocks(configs, run),
            "plots": plots(arguments.images, arguments.datasheet, run),
        }
        results = {"results": readme_results(configs, run)}

        # Write only once every part has been read and placed
        texts = {arguments.datasheet: replaced(arguments.datasheet, blocks, lambda words: f".. {words}"),
                 arguments.readme: replaced(arguments.readme, results, lambda words: f"<!-- {words} -->")}
        for path, text in texts.items():
            path.write_text(text)
            print(f"datasheet: wrote {path}", flush=True)
    except (DatasheetError, sim.SimError, MeasureError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
