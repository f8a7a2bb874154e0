# Block fits from ac runs

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from model import measure


class FitError(RuntimeError):
    """A fit that did not converge or misses its response."""


@dataclass
class Core:
    """Zcore(s) = r0 (1 + s tz) / ((1 + s/(q wn) + s^2/wn^2) prod(1 + s/wp))."""
    r0: float
    fn: float
    q: float
    tz: float
    poles: tuple
    error_db: float = 0.0
    error_deg: float = 0.0


@dataclass
class Buffer:
    """Abuf(s) = gain / (1 + s/wb)."""
    gain: float
    fb: float
    error_db: float = 0.0


@dataclass
class Integrator:
    """A(s) = a0 / ((1 + s/wi)(1 + s/w2)), and the sink's gm after it."""
    a0: float
    fi: float
    f2: float
    gm: float
    error_db: float = 0.0


def core_response(frequency, r0, fn, q, tz, poles):
    s = 2j * np.pi * np.asarray(frequency)
    wn = 2 * np.pi * fn
    response = r0 * (1 + s * tz) / (1 + s / (q * wn) + (s / wn) ** 2)
    for fp in poles:
        response = response / (1 + s / (2 * np.pi * fp))
    return response


def buffer_response(frequency, gain, fb):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / (1 + s / (2 * np.pi * fb))


def integrator_response(frequency, a0, fi, f2):
    s = 2j * np.pi * np.asarray(frequency)
    return a0 / ((1 + s / (2 * np.pi * fi)) * (1 + s / (2 * np.pi * f2)))


def _log_error(model, data):
    """Log-magnitude and phase misfit, as one real vector."""
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def _errors(model, data):
    ratio = model / data
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.angle(ratio, deg=True))))


def _band(frequency, response, low, high):
    frequency, (response,) = measure._checked(frequency, response)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} points lie from {low:g} to {high:g} Hz")
    if np.any(response[inside] == 0):
        raise FitError("the response is zero inside the fitted band")
    return frequency[inside], response[inside]


def core(frequency, response, outputs=2):
    """Fit the pole pair, its zero and the real output poles up to where the response is 30 dB down."""
    level = measure.level_at(frequency, response, 10e6)
    bandwidth = measure.bandwidth(frequency, response)
    edge = frequency[(frequency > bandwidth) & (np.abs(response) < level / 30)]
    if len(edge) == 0:
        raise FitError("the core's response never falls 30 dB in the sweep")
    f, h = _band(frequency, response, 1e6, edge[0])
    w0 = 2 * np.pi * bandwidth

    def unpack(x):
        return (np.exp(x[0]), np.exp(x[1]), np.exp(x[2]), x[3] / w0,
                tuple(np.exp(x[4:])))

    def residual(x):
        return _log_error(core_response(f, *unpack(x)), h)

    # Start from a few pole placements and keep the best fit
    best = None
    for q in (0.5, 0.8, 1.2):
        for spread in (1.5, 3.0, 6.0):
            start = [np.log(level), np.log(1.2 * bandwidth), np.log(q), 0.1]
            start += [np.log(spread * bandwidth * (index + 1)) for index in range(outputs)]
            result = least_squares(residual, start, method="lm", max_nfev=4000)
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise FitError("the core fit did not converge from any start")

    r0, fn, q, tz, poles = unpack(best.x)
    error_db, error_deg = _errors(core_response(f, r0, fn, q, tz, poles), h)
    return Core(r0, fn, q, tz, tuple(sorted(poles)), error_db, error_deg)


def buffer(frequency, gain):
    """Fit the followers' gain and pole from 30 MHz to 3 GHz, above the droop of the sense inputs."""
    f, g = _band(frequency, gain, 30e6, 3e9)

    def residual(x):
        return _log_error(buffer_response(f, np.exp(x[0]), np.exp(x[1])), g)

    result = least_squares(residual, [np.log(abs(g[0])), np.log(5e9)], method="lm")
    if not result.success:
        raise FitError(f"the buffer fit did not converge: {result.message}")
    found = np.exp(result.x)
    error_db, _ = _errors(buffer_response(f, *found), g)
    return Buffer(float(found[0]), float(found[1]), error_db)


def integrator(frequency, gain, sink):
    """Fit the OTA from its sense inputs to the sink gate below 2 MHz, and take the sink's gm at 1 kHz."""
    f, a = _band(frequency, gain, 1, 2e6)

    def residual(x):
        return _log_error(integrator_response(f, *np.exp(x)), a)

    start = [np.log(abs(a[0]) * 2), np.log(1.0), np.log(2e6)]
    result = least_squares(residual, start, method="lm", max_nfev=4000)
    if not result.success:
        raise FitError(f"the integrator fit did not converge: {result.message}")
    a0, fi, f2 = np.exp(result.x)
    error_db, _ = _errors(integrator_response(f, a0, fi, f2), a)

    # Take the sink's gm where nothing but the device acts
    gm = complex(np.interp(1e3, frequency, sink.real) + 1j * np.interp(1e3, frequency, sink.imag))
    if gm.real <= 0 or abs(gm.imag) > 0.01 * gm.real:
        raise FitError(f"the sink's gm at 1 kHz is {gm:.4g} S, not a positive real value")
    return Integrator(float(a0), float(fi), float(f2), gm.real, error_db)
