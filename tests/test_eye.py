# Eye measurement tests

import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from model.prbs import BIT_TIME, PERIOD_BITS, SENT_BITS, T_START, prbs7, source_lines

ROOT = Path(__file__).resolve().parent.parent

AMPLITUDE = 0.1
DELAY = 1.37e-9
JITTER = 20e-12
RAMP = 200e-12
STEP = 5e-12
STOP = 152e-9
FLIPPED_BITS = (30, 77, 140)


def waveform(stop=STOP):
    """Time grid and vdiff of PRBS7 through a pure delay, crossings moved by +JITTER and -JITTER in turn."""
    bits = prbs7(SENT_BITS)
    corners = [(0.0, 0.0)]
    level = 0.0
    sign = 1
    for index, bit in enumerate(bits):
        new_level = AMPLITUDE if bit else -AMPLITUDE
        if new_level == level:
            continue
        crossing = T_START + DELAY + index * BIT_TIME + sign * JITTER
        corners += [(crossing - RAMP / 2, level), (crossing + RAMP / 2, new_level)]
        level = new_level
        sign = -sign
    time = np.arange(0.0, stop + STEP / 2, STEP)
    corner_time, corner_value = zip(*corners)
    return time, np.interp(time, corner_time, corner_value)


def write_raw(path, time, vdiff, names=("v(outp)", "v(outn)")):
    """Write an ngspice-style binary raw file with outp and outn around 0.9 V."""
    raw = RawWrite(fastacces=False, encoding="utf_8")
    raw.add_trace(Trace("time", time))
    waves = (0.9 + vdiff / 2, 0.9 - vdiff / 2)
    for name, wave in zip(names, waves):
        raw.add_trace(Trace(name, wave, numerical_type="double"))
    raw.save(path)

    # Name ngspice in the header, because RawWrite always names LTspice there
    data = path.read_bytes()
    header, _, binary = data.partition(b"Binary:\n")
    header = re.sub(rb"Command: [^\n]*", b"Command: ngspice-45", header)
    path.write_bytes(header + b"Binary:\n" + binary)
    return path


def run_eye(path):
    result = subprocess.run([sys.executable, "-m", "model.eye", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def assert_fails(path, message):
    result, figures = run_eye(path)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_prbs7_period():
    bits = prbs7(3 * PERIOD_BITS)
    assert bits[:PERIOD_BITS] == bits[PERIOD_BITS:2 * PERIOD_BITS]
    assert all(bits[shift:PERIOD_BITS + shift] != bits[:PERIOD_BITS] for shift in range(1, PERIOD_BITS))
    assert sum(bits[:PERIOD_BITS]) == 64
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_source_include_is_current():
    committed = (ROOT / "benches" / "prbs7_source.inc").read_text().splitlines()
    assert committed == source_lines(prbs7(SENT_BITS))


def test_clean_eye(tmp_path):
    result, figures = run_eye(write_raw(tmp_path / "prbs.raw", *waveform()))
    assert result.returncode == 0
    assert figures["dj_pp_ps"] == pytest.approx(2 * JITTER * 1e12, abs=1.0)
    assert figures["bit_errors"] == 0
    assert figures["latency_bits"] == 1
    assert figures["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, abs=1.0)
    assert figures["eye_width_ps"] == pytest.approx((BIT_TIME - 2 * JITTER) * 1e12, abs=1.0)


def test_flipped_bits(tmp_path):
    time, vdiff = waveform()

    # Invert a narrow slice around the eye centre of each chosen bit
    for bit in FLIPPED_BITS:
        centre = T_START + DELAY + (bit + 0.5) * BIT_TIME
        glitch = np.abs(time - centre) <= 40e-12
        vdiff[glitch] = -vdiff[glitch]

    result, figures = run_eye(write_raw(tmp_path / "prbs.raw", time, vdiff))
    assert result.returncode == 0
    assert figures["bit_errors"] == len(FLIPPED_BITS)
    assert figures["eye_height_mv"] < 0


def test_swapped_outputs(tmp_path):
    time, vdiff = waveform()
    result, figures = run_eye(write_raw(tmp_path / "prbs.raw", time, vdiff, names=("v(outn)", "v(outp)")))
    assert result.returncode == 0
    assert figures["bit_errors"] >= PERIOD_BITS // 3
    assert figures["eye_height_mv"] < 0


def test_missing_file(tmp_path):
    assert_fails(tmp_path / "prbs.raw", "not found")


def test_random_bytes(tmp_path):
    path = tmp_path / "prbs.raw"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(path, "can't be read")


def test_truncated_file(tmp_path):
    path = write_raw(tmp_path / "prbs.raw", *waveform())
    path.write_bytes(path.read_bytes()[:20000])
    assert_fails(path, "can't be read")


def test_truncated_header(tmp_path):
    path = write_raw(tmp_path / "prbs.raw", *waveform())
    path.write_bytes(path.read_bytes()[:100])
    assert_fails(path, "no complete plot")


def test_missing_trace(tmp_path):
    path = write_raw(tmp_path / "prbs.raw", *waveform(), names=("v(outp)", "v(out)"))
    assert_fails(path, "lacks v(outn)")


def test_short_record(tmp_path):
    stop = T_START + (SENT_BITS - 10) * BIT_TIME
    assert_fails(write_raw(tmp_path / "prbs.raw", *waveform(stop)), "too short")


def test_no_crossings(tmp_path):
    time, vdiff = waveform()
    assert_fails(write_raw(tmp_path / "prbs.raw", time, np.abs(vdiff) + 0.01), "no zero crossing")
