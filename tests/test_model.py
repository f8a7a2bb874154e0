# Model measurement and fit tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import fit, measure, raw
from model.chain import Chain

CASES = Path(__file__).resolve().parent / "cases" / "raw"
BOLTZMANN = 1.380649e-23


def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_single_pole_bandwidth():
    print("measure: a 1.3 GHz single pole, 2 kohm, has its -3 dB point at 1.3 GHz from a 1 MHz reference")
    frequency = np.logspace(3, 10.5, 601)
    response = single_pole(frequency, 2e3, 1.3e9)
    assert measure.bandwidth(frequency, response, reference=1e6) == pytest.approx(1.3e9, rel=2e-3)
    assert measure.level_at(frequency, response, 1e6) == pytest.approx(2e3, rel=1e-4)

    print("measure: a 300 kHz high-pass before it puts the low corner at 300 kHz from a 10 MHz reference")
    band = response * (1j * frequency / 3e5) / (1 + 1j * frequency / 3e5)
    assert measure.low_corner(frequency, band, reference=10e6) == pytest.approx(3e5, rel=2e-3)
    assert measure.peaking(frequency, band, reference=10e6) == pytest.approx(0.0, abs=0.01)


def test_single_pole_fit():
    print("fit: the buffer fit takes back a gain of 0.9 and a pole at 4 GHz, not 1.8 or 2 GHz")
    frequency = np.logspace(6, 10, 161)
    found = fit.buffer(frequency, single_pole(frequency, 0.9, 4e9))
    assert found.gain == pytest.approx(0.9, rel=1e-3)
    assert found.fb == pytest.approx(4e9, rel=1e-3)

    print("fit: a pole pair with a zero and two output poles comes back from its own response")
    truth = dict(r0=3.5e3, fn=1.2e9, q=0.7, tz=6e-12, poles=(3e9, 7e9))
    frequency = np.logspace(5, 10.5, 221)
    core = fit.core(frequency, fit.core_response(frequency, **truth))
    assert core.r0 == pytest.approx(truth["r0"], rel=1e-3)
    assert core.fn == pytest.approx(truth["fn"], rel=1e-2)
    assert core.q == pytest.approx(truth["q"], rel=1e-2)
    assert core.error_db < 0.05


def pole_raw(folder):
    """Run the single-pole deck, which writes pole.raw into folder."""
    deck = folder / "pole.sp"
    deck.write_text((CASES / "pole.sp").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "pole.raw"


def test_single_pole_raw(tmp_path):
    print("raw: ngspice's ac of a 1 kohm, 159.15 pF node reads -45 degrees and 707 ohm at 1 MHz")
    frequency, traces = raw.read(pole_raw(tmp_path), ["v(a)"], plot="AC Analysis")
    at_pole = traces["v(a)"][np.argmin(np.abs(frequency - 1e6))]
    assert abs(at_pole) == pytest.approx(1e3 / np.sqrt(2), rel=1e-3)
    assert np.angle(at_pole, deg=True) == pytest.approx(-45, abs=0.1)


def test_white_noise_integral():
    print("measure: 4kTR of 1 kohm at 300 K over 1 GHz integrates to 16.6e-9 V^2")
    density = 4 * BOLTZMANN * 300 * 1e3
    frequency = np.linspace(0, 2e9, 401)
    assert measure.integrate(frequency, np.full_like(frequency, density), upper=1e9) == pytest.approx(
        density * 1e9, rel=1e-9)

    print("chain: white input noise through one pole of 2 kohm gives S R^2 pi fp / 2 at the output")
    frequency = np.logspace(3, 13, 2001)
    white = 1e-23
    chain = flat_chain(frequency, white, pole=1e9)
    total = measure.integrate(frequency, chain.output_noise(frequency))
    assert total == pytest.approx(white * 2e3**2 * np.pi / 2 * 1e9, rel=1e-2)

    print("chain: the output noise referred back by Zt gives the input density again")
    assert chain.input_noise(np.array([1e8]))[0] == pytest.approx(white, rel=1e-6)


def flat_chain(frequency, white, pole):
    """A core of 2 kohm with one pole, a unit buffer far out, and a loop too weak to act."""
    core = fit.Core(r0=2e3, fn=1e14, q=0.5, tz=0.0, poles=(pole,))
    buffer = fit.Buffer(gain=1.0, fb=1e14)
    loop = fit.Integrator(a0=1e-12, fi=1.0, f2=1e12, gm=1e-3)
    quiet = np.full_like(frequency, 1e-40)
    return Chain(core, buffer, loop, frequency, np.full_like(frequency, white), quiet, quiet)


@pytest.mark.parametrize("values", [{"tt": 942.7, "ss_hot": 1114.4}, {"ss_hot": 1114.4, "tt": 942.7}])
def test_worst_corner(values):
    print(f"measure: worst of {values}, least for a bandwidth and greatest for a noise")
    assert measure.worst(values, "min") == "tt"
    assert measure.worst(values, "max") == "ss_hot"


def test_worst_corner_rejects():
    print("measure: no values, a NaN or an unknown sense must fail")
    with pytest.raises(measure.MeasureError, match="no values"):
        measure.worst({}, "min")
    with pytest.raises(measure.MeasureError, match="no finite value"):
        measure.worst({"tt": float("nan"), "ss": 1.0}, "max")
    with pytest.raises(measure.MeasureError, match="sense"):
        measure.worst({"tt": 1.0}, "least")


@pytest.mark.parametrize("name, message", [
    ("missing.raw", "not found"),
    ("cut_short.txt", "end of file encountered too early"),
    ("garbled.txt", "can't be read"),
])
def test_bad_raw(name, message):
    print(f"raw: {name} must fail with '{message}'")
    with pytest.raises(raw.RawError, match=message):
        raw.read(CASES / name, ["v(a)"], plot="AC Analysis")


def test_raw_lacks_trace(tmp_path):
    print("raw: a trace that the file lacks, or a plot of the wrong kind, must fail")
    path = pole_raw(tmp_path)
    with pytest.raises(raw.RawError, match="lacks v\\(outp\\)"):
        raw.read(path, ["v(outp)"])
    with pytest.raises(raw.RawError, match="not Noise"):
        raw.read(path, ["v(a)"], plot="Noise Spectral Density Curves")


def test_bench_needs_signoff():
    print("bench: run outside signoff, with no header or netlist, it must exit non-zero and print no figure")
    done = subprocess.run([sys.executable, "-m", "model.bench"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=Path(__file__).resolve().parent.parent)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "SIGNOFF_HEADER" in done.stderr
