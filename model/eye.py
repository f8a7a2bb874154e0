# Eye of the PRBS7 bench

import math
import os
import sys
from pathlib import Path

import numpy as np

from model import raw
from model.prbs import BIT_TIME, LEAD_IN_BITS, SENT_BITS, T_START, prbs7

MAX_LATENCY_BITS = 3
TRACES = ("v(outp)", "v(outn)")


class EyeError(Exception):
    pass


def raw_path():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise EyeError("give a raw file, or set SIGNOFF_DIR to the run folder that holds prbs.raw")
    return Path(folder) / "prbs.raw"


def read_vdiff(path):
    try:
        time, traces = raw.read(path, TRACES, plot="Transient Analysis")
    except raw.RawError as error:
        raise EyeError(str(error)) from error
    print(f"eye: read {path}, {len(time)} points from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns")
    return time, traces["v(outp)"] - traces["v(outn)"]


def zero_crossings(time, vdiff):
    positive = vdiff > 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    before, after = vdiff[index], vdiff[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def mean_phase(crossings):
    angle = 2 * math.pi * (crossings - T_START) / BIT_TIME
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean / (2 * math.pi)) % 1.0 * BIT_TIME


def measure(time, vdiff):
    sent = np.array(prbs7(SENT_BITS))
    measured = np.arange(LEAD_IN_BITS, SENT_BITS)
    expected = sent[measured] == 1

    # Find the crossings after the lead-in
    crossings = zero_crossings(time, vdiff)
    late = crossings[crossings >= T_START + LEAD_IN_BITS * BIT_TIME]
    if len(late) == 0:
        raise EyeError(f"vdiff has no zero crossing after the lead-in ({len(crossings)} in the whole record)")
    phase = mean_phase(late)
    print(f"eye: {len(late)} crossings after the lead-in, mean phase {phase * 1e12:.2f} ps")

    # Decide every measured bit at each whole-bit latency that the record holds
    best = None
    for latency in range(MAX_LATENCY_BITS + 1):
        centres = T_START + phase + (measured + latency + 0.5) * BIT_TIME
        if centres[-1] > time[-1]:
            print(f"eye: record ends before the last eye centre at latency {latency}")
            break
        samples = np.interp(centres, time, vdiff)
        errors = int(np.count_nonzero((samples > 0) != expected))
        print(f"eye: latency {latency} gives {errors} bit errors")
        if best is None or errors < best[1]:
            best = (latency, errors, samples)
    if best is None:
        raise EyeError(
            f"record ends at {time[-1] * 1e9:.3f} ns, too short for the measured period, "
            f"which needs {(T_START + phase + (SENT_BITS - 0.5) * BIT_TIME) * 1e9:.3f} ns")
    latency, errors, samples = best

    # Offset each crossing in the shifted period from its nearest bit boundary
    delay = latency * BIT_TIME + phase
    position = (crossings - T_START - delay) / BIT_TIME
    boundary = np.rint(position)
    inside = (boundary >= LEAD_IN_BITS) & (boundary < SENT_BITS)
    if not np.any(inside):
        raise EyeError("vdiff has no zero crossing in the measured period")
    offsets = (position[inside] - boundary[inside]) * BIT_TIME
    offsets -= offsets.mean()
    jitter = offsets.max() - offsets.min()
    print(f"eye: {np.count_nonzero(inside)} crossings in the measured period")

    # Take the inner opening from the sent bits
    height = samples[expected].min() - samples[~expected].max()

    return {
        "dj_pp_ps": f"{jitter * 1e12:.3f}",
        "bit_errors": f"{errors}",
        "latency_bits": f"{latency}",
        "eye_height_mv": f"{height * 1e3:.3f}",
        "eye_width_ps": f"{(BIT_TIME - jitter) * 1e12:.3f}",
    }


def main():
    try:
        figures = measure(*read_vdiff(raw_path()))
    except EyeError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 1

    # Print figures only once every step has passed
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
