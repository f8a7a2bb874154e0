#!/usr/bin/env python3
"""Follower p-well junction: the fixed estimate against the kit's diode."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from model import sim

ROOT = sim.ROOT
CONFIGS = {"signoff/liftia.toml": ["tt", "ss_hot", "ss_cold", "ff_cold"],
           "signoff/crossings.toml": ["ss_cold_low", "ss_hot_low", "ff_hot_low", "ff_hot_high", "ff_cold_high",
                                      "tt_low", "tt_high"]}
ESTIMATE = re.compile(r"^cwell([pn]) (\w+) vdd \S+$", re.M)
# The copy takes the kit's diode for the drawn well (66.4 um2, 33.7 um of edge) less the area part that
# extraction already holds: 8 fF is 22.2 um2 of the diode's area term at the corner where it is largest.
DIODE = r"xdwell\1 \2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=44.2 perim=33.7"
LIMIT_PCT = 2.0


def diode_copy(folder):
    """A copy of the project with the kit's diode in place of the estimate."""
    shutil.rmtree(folder, ignore_errors=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    if (ROOT / "build" / "gds").is_dir():
        shutil.copytree(ROOT / "build" / "gds", folder / "build" / "gds")
    fixture = folder / "benches" / "fixture.inc"
    text, count = ESTIMATE.subn(DIODE, fixture.read_text())
    if count != 2:
        raise SystemExit(f"junction: expected two estimated junctions in the bench fixture, found {count}")
    fixture.write_text(text)


def main():
    copy = ROOT / "build" / "junction"
    diode_copy(copy)
    print(f"junction: kit diode copy in {copy}")
    rows, flattering, failed = [], 0, []

    # Run the ac bench at every corner in both trees
    for config, corners in CONFIGS.items():
        for corner in corners:
            print(f"junction: ac at {corner}")
            try:
                estimate = sim.run(config, "ac", corner)[0]
                diode = sim.run(config, "ac", corner, root=copy)[0]
            except sim.SimError as error:
                # The kit's diode can leave ngspice with no operating point; such a corner is no comparison.
                failed.append(corner)
                print(f"junction: no comparison at {corner}: {str(error).splitlines()[0]}")
                continue
            for where in estimate:
                bw = estimate[where]["bw_mhz"][-1], diode[where]["bw_mhz"][-1]
                peak = estimate[where]["peaking_db"][-1], diode[where]["peaking_db"][-1]
                bw_pct = (bw[0] / bw[1] - 1) * 100
                peak_pct = (peak[0] / peak[1] - 1) * 100
                flag = bw_pct > LIMIT_PCT or peak_pct < -LIMIT_PCT
                flattering += flag
                rows.append((where, *bw, bw_pct, *peak, peak_pct, " FLATTERS" if flag else ""))

    # Print the table, positive bandwidth or negative peaking error flatters
    print(f"{'where':28s} {'bw est':>8s} {'bw kit':>8s} {'err %':>6s} {'pk est':>7s} {'pk kit':>7s} {'err %':>6s}")
    for row in rows:
        print(f"{row[0]:28s} {row[1]:8.1f} {row[2]:8.1f} {row[3]:6.2f} {row[4]:7.3f} {row[5]:7.3f} {row[6]:6.2f}{row[7]}")
    print(f"junction: {flattering} of {len(rows)} points flatter bandwidth or peaking by more than {LIMIT_PCT} %")
    if failed:
        print(f"junction: no comparison at {', '.join(failed)}, so the check fails")
    return 1 if flattering or failed else 0


if __name__ == "__main__":
    sys.exit(main())
