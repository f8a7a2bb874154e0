# Bench figure reader tests

from pathlib import Path

import pytest

from model import sim

CASES = Path(__file__).parent / "cases"


def test_reads_each_run_and_its_post_log():
    print("sim: two runs of one corner, one with a post log and a repeated name")
    found = sim.read(CASES / "sim", "tt")
    assert found["tt_iavg_5e-06"]["zt100"] == [3015.6]
    assert found["tt_iavg_5e-06"]["bw_mhz"] == [1236.3]
    assert found["tt_iavg_0.0002"]["pm_deg"] == [107.8, 139.67]
    assert found["tt_iavg_0.0002"]["dj_pp_ps"] == [19.037]


def test_other_corner_is_not_read():
    print("sim: a corner with no run must fail, and tt must not match tt_low")
    with pytest.raises(sim.SimError, match="no run"):
        sim.read(CASES / "sim", "tt_low")


def test_missing_folder_fails():
    print("sim: a missing run folder must fail")
    with pytest.raises(sim.SimError, match="no run"):
        sim.read(CASES / "absent", "tt")


def test_garbled_log_fails():
    print("sim: a log whose figures are unparsed must fail")
    with pytest.raises(sim.SimError, match="no figure"):
        sim.read(CASES / "sim_garbled", "tt")
