# Link model

from numbers import Integral

import numpy as np
from scipy import optimize, special

from model.measure import integrate
from model.prbs import BIT_TIME, EDGE_TIME, prbs

BER_TARGET = 1e-12
ORDERS = (7, 15)
SAMPLES_PER_BIT = 32
NOISE_BITS = 2**15 - 1
MAX_LATENCY_BITS = 8
MIDBAND = 100e6
CURVE_BER = np.logspace(-3, -15, 25)


class LinkError(ValueError):
    """An input that the link model can't use."""


def Q(x):
    """Gaussian tail, the chance that a unit normal variable exceeds x."""
    return special.ndtr(-np.asarray(x, dtype=float))


def Q_inverse(probability):
    return float(-special.ndtri(probability))


def photocurrent(bits, samples_per_bit=SAMPLES_PER_BIT):
    """One period of the pattern at unit OMA (levels +0.5 and -0.5) with linear edges from each bit edge."""
    level = np.asarray(bits, dtype=float) - 0.5
    previous = np.roll(level, 1)
    time = np.arange(samples_per_bit) * (BIT_TIME / samples_per_bit)
    ramp = np.clip(time / EDGE_TIME, 0.0, 1.0)
    return (previous[:, None] + (level - previous)[:, None] * ramp).ravel()


def bins(count, samples_per_bit=SAMPLES_PER_BIT):
    """Frequencies of the real FFT of a record of count samples."""
    return np.fft.rfftfreq(count, BIT_TIME / samples_per_bit)


def evaluate(transfer, frequency, name):
    """A transfer function at every frequency, checked to be finite."""
    try:
        gain = np.asarray(transfer(frequency), dtype=complex)
    except Exception as error:
        raise LinkError(f"{name}(f) can't be evaluated: {error}") from error
    if gain.shape != frequency.shape:
        raise LinkError(f"{name}(f) returned {gain.shape} values for {frequency.shape} frequencies")
    bad = ~np.isfinite(gain)
    if np.any(bad):
        raise LinkError(f"{name}(f) is not finite at {np.count_nonzero(bad)} frequencies, "
                        f"the first at {frequency[bad][0]:g} Hz")
    return gain


def response(waveform, gain):
    """Periodic steady-state response of one period of a sampled waveform."""
    return np.fft.irfft(np.fft.rfft(waveform) * gain, len(waveform))


def density(frequency, white, flicker):
    """One-sided input noise current density white + flicker / f, with nothing at DC."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.zeros_like(frequency)
    above = frequency > 0
    spectrum[above] = white + flicker / frequency[above]
    return spectrum


def noise(spectrum, gain, count, samples_per_bit, seed):
    """Seeded output noise record, white Gaussian samples shaped by sqrt(S(f)) and the transfer."""
    sample_rate = samples_per_bit / BIT_TIME

    # Scale each bin so that the record's variance is the integral of S(f) |H(f)|^2
    generator = np.random.default_rng(seed)
    shaped = np.fft.rfft(generator.standard_normal(count))
    shaped *= np.sqrt(spectrum * sample_rate / 2) * gain
    return np.fft.irfft(shaped, count)


def output_variance(spectrum, frequency, gain):
    """Integral of the output noise density from the record's lowest bin to half the sample rate."""
    return integrate(frequency[1:], spectrum[1:] * np.abs(gain[1:])**2)


def open_eye(bits, wave, samples_per_bit=SAMPLES_PER_BIT, max_latency_bits=MAX_LATENCY_BITS):
    """Sampling delay (in samples from the bit edge) with the widest inner opening, and that opening."""
    ones = np.asarray(bits, dtype=bool)
    best = None
    for latency in range(max_latency_bits + 1):
        grid = np.roll(wave, -latency * samples_per_bit).reshape(len(ones), samples_per_bit)
        opening = grid[ones].min(axis=0) - grid[~ones].max(axis=0)
        phase = int(np.argmax(opening))
        if best is None or opening[phase] > best[1]:
            best = (latency * samples_per_bit + phase, float(opening[phase]))
    delay, opening = best
    if opening <= 0:
        raise LinkError(f"the noiseless eye is closed (inner opening {opening:.3g} V per A of OMA "
                        f"within {max_latency_bits} bits of latency)")
    return delay, opening


def sample(wave, delay, samples_per_bit=SAMPLES_PER_BIT):
    """Value of the waveform at every bit's sampling instant."""
    return np.roll(wave, -delay)[::samples_per_bit]


def ber(oma, samples, signs, sigma, offset):
    """Bit error ratio, mean over the bits of Q(sign * (OMA s + offset) / sigma), at the offset's worse sign."""
    return max(float(np.mean(Q(signs * (oma * samples + side * offset) / sigma))) for side in (1, -1))


def sensitivity(samples, signs, sigma, offset, target=BER_TARGET):
    """OMA at which the bit error ratio falls to the target."""
    if not 0 < target < 0.5:
        raise LinkError(f"a BER target must lie between 0 and 0.5, not {target:g}")
    margins = signs * samples
    if np.min(margins) <= 0:
        raise LinkError("the noiseless eye is closed, so no OMA reaches the target")

    # Bracket the root: at zero OMA the BER is at least 0.5, and here every bit's own tail is below the target
    upper = 1.01 * (Q_inverse(target) * sigma + abs(offset)) / np.min(margins)

    def excess(oma):
        return np.log(ber(oma, samples, signs, sigma, offset)) - np.log(target)

    return optimize.brentq(excess, 0.0, upper, xtol=1e-9 * upper)


def longest_run(bits, value=1):
    """Start and length of the longest run of one value in a periodic pattern."""
    bits = np.asarray(bits)
    if np.all(bits == value):
        raise LinkError("the pattern holds a single level, so it has no longest run")

    # Begin the search just after a bit of the other value, so no run wraps
    start = int(np.flatnonzero(bits != value)[0]) + 1
    turned = np.roll(bits, -start) == value
    edges = np.diff(np.concatenate(([0], turned.astype(int), [0])))
    begins, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    longest = int(np.argmax(ends - begins))
    return (int(begins[longest]) + start) % len(bits), int(ends[longest] - begins[longest])


def input_spectrum(input_noise, frequency):
    """The input noise density at every bin above DC, checked, with nothing at DC."""
    spectrum = np.zeros_like(frequency)
    try:
        spectrum[1:] = input_noise(frequency[1:])
    except Exception as error:
        raise LinkError(f"the input noise density can't be evaluated: {error}") from error
    bad = ~np.isfinite(spectrum) | (spectrum < 0)
    if np.any(bad):
        raise LinkError(f"the input noise density must be finite and not negative, not "
                        f"{spectrum[bad][0]} at {frequency[bad][0]:g} Hz")
    if not np.any(spectrum > 0):
        raise LinkError("the input noise is zero, so the sensitivity at a BER target is not defined")
    return spectrum


def pattern_link(order, gains, noise_record, zt, offset, target, samples_per_bit, max_latency_bits):
    """Sensitivity of one PRBS and its budget, with the noise record and midband transimpedance given."""
    bits = np.array(prbs(order, 2**order - 1))
    signs = 2.0 * bits - 1.0
    current = photocurrent(bits, samples_per_bit)
    _, full_gain, forward_gain = gains(len(current))

    # Pass one period through the chain with and without the offset loop
    full = response(current, full_gain)
    forward = response(current, forward_gain)
    delay, opening = open_eye(bits, full, samples_per_bit, max_latency_bits)
    forward_delay, _ = open_eye(bits, forward, samples_per_bit, max_latency_bits)

    # Take the noise at the sampling instants
    sigma = float(np.sqrt(np.mean(noise_record[delay % samples_per_bit::samples_per_bit]**2)))

    # Add one impairment at a time: ideal eye, chain without the loop, offset, offset loop
    ideal = signs * zt / 2
    oma_noise = sensitivity(ideal, signs, sigma, 0.0, target)
    forward_samples = sample(forward, forward_delay, samples_per_bit)
    oma_isi = sensitivity(forward_samples, signs, sigma, 0.0, target)
    oma_offset = sensitivity(forward_samples, signs, sigma, offset, target)
    samples = sample(full, delay, samples_per_bit)
    oma = sensitivity(samples, signs, sigma, offset, target)

    # Measure the baseline's droop over the longest run of ones
    baseline = sample(full - forward, delay, samples_per_bit)
    start, length = longest_run(bits)
    droop = baseline[start] - baseline[(start + length - 1) % len(bits)]

    return {
        "order": order,
        "bits": bits,
        "signs": signs,
        "samples": samples,
        "response": full,
        "delay_s": delay * BIT_TIME / samples_per_bit,
        "opening": opening,
        "sigma": sigma,
        "oma": oma,
        "budget": {
            "noise": oma_noise,
            "isi": oma_isi - oma_noise,
            "offset": oma_offset - oma_isi,
            "wander": oma - oma_offset,
        },
        "run_bits": length,
        "wander_v": oma * droop,
        "baseline_pp_v": oma * float(np.ptp(baseline)),
    }


def link(transfer, forward, input_noise, offset_v, offset_measured, seed, *,
         target=BER_TARGET, samples_per_bit=SAMPLES_PER_BIT, noise_bits=NOISE_BITS,
         midband=MIDBAND, max_latency_bits=MAX_LATENCY_BITS):
    """Sensitivity at the BER target over PRBS7 and PRBS15, its error budget, and the datasheet curves.

    input_noise(f) is the one-sided current density at the input, in A^2/Hz, that the seeded record draws.
    """
    if not np.isfinite(offset_v):
        raise LinkError(f"the residual offset must be finite, not {offset_v}")
    if not isinstance(seed, Integral) or isinstance(seed, bool):
        raise LinkError(f"the seed must be an integer, not {seed!r}")
    if not 0 < target < 0.5:
        raise LinkError(f"a BER target must lie between 0 and 0.5, not {target:g}")
    if not isinstance(samples_per_bit, Integral) or samples_per_bit * EDGE_TIME < 2 * BIT_TIME:
        raise LinkError(f"{samples_per_bit} samples a bit leave fewer than two on each edge")
    if not isinstance(noise_bits, Integral) or noise_bits < 2**max(ORDERS) - 1:
        raise LinkError(f"a noise record of {noise_bits} bits is shorter than the longest pattern")
    offset = abs(float(offset_v))

    # Evaluate each record length's bins once
    cache = {}

    def gains(count):
        if count not in cache:
            frequency = bins(count, samples_per_bit)
            cache[count] = (frequency, evaluate(transfer, frequency, "transfer"),
                            evaluate(forward, frequency, "forward"))
        return cache[count]

    # Refer the output to the input at midband
    zt = float(abs(evaluate(forward, np.array([float(midband)]), "forward")[0]))
    if zt == 0:
        raise LinkError(f"the forward transimpedance at {midband:g} Hz is zero")

    # Draw one noise record for both patterns
    count = noise_bits * samples_per_bit
    frequency, full_gain, _ = gains(count)
    spectrum = input_spectrum(input_noise, frequency)
    noise_record = noise(spectrum, full_gain, count, samples_per_bit, seed)
    sigma_analytic = float(np.sqrt(output_variance(spectrum, frequency, full_gain)))

    # Run every pattern and keep the worse
    patterns = {order: pattern_link(order, gains, noise_record, zt, offset, target, samples_per_bit,
                                    max_latency_bits) for order in ORDERS}
    worse = patterns[max(patterns, key=lambda order: patterns[order]["oma"])]
    samples, signs, sigma = worse["samples"], worse["signs"], worse["sigma"]

    # Sweep the BER target for the OMA curve
    curve_oma = np.array([sensitivity(samples, signs, sigma, offset, level) for level in CURVE_BER])

    # Sweep the sampling instant over one bit at the sensitivity for the bathtub
    delay = round(worse["delay_s"] * samples_per_bit / BIT_TIME)
    shifts = np.arange(-(samples_per_bit // 2), samples_per_bit // 2 + 1)
    bathtub = np.array([ber(worse["oma"], sample(worse["response"], delay + shift, samples_per_bit),
                            signs, sigma, offset) for shift in shifts])

    return {
        "oma": worse["oma"],
        "worse_order": worse["order"],
        "patterns": patterns,
        "budget": dict(worse["budget"]),
        "sigma": sigma,
        "sigma_analytic": sigma_analytic,
        "zt": zt,
        "midband": float(midband),
        "offset_v": offset,
        "offset_measured": bool(offset_measured),
        "target": target,
        "seed": int(seed),
        "wander_v": worse["wander_v"],
        "run_bits": worse["run_bits"],
        "baseline_pp_v": worse["baseline_pp_v"],
        "oma_curve": {"ber": CURVE_BER.copy(), "oma": curve_oma},
        "bathtub": {"phase_s": shifts * BIT_TIME / samples_per_bit, "ber": bathtub},
    }


def report(results):
    """Print the sensitivity and its budget, and return the figures as names and values."""
    zt = results["zt"]
    patterns = results["patterns"]
    budget = results["budget"]
    worse = results["worse_order"]
    source = "measured" if results["offset_measured"] else "the specification's limit, not measured"

    # Print the inputs that set the budget
    print(f"link: midband transimpedance {zt:.1f} ohm at {results['midband'] / 1e6:g} MHz")
    print(f"link: noise at the PRBS{worse} sampling instants {results['sigma'] * 1e3:.3f} mV rms, "
          f"{results['sigma'] / zt * 1e9:.1f} nA at the input (density integral "
          f"{results['sigma_analytic'] * 1e3:.3f} mV, {results['sigma_analytic'] / zt * 1e9:.1f} nA), "
          f"seed {results['seed']}")
    print(f"link: residual output offset {results['offset_v'] * 1e3:.3f} mV ({source})")
    for order, pattern in patterns.items():
        print(f"link: PRBS{order} needs {pattern['oma'] * 1e6:.3f} uA OMA at BER {results['target']:g}, "
              f"sampled {pattern['delay_s'] * 1e12:.1f} ps after the bit edge")

    # Print the budget of the worse pattern
    print(f"link: error budget of PRBS{worse} in uA of OMA, each step added to the one above")
    print(f"link:   noise (ideal eye)        {budget['noise'] * 1e6:8.3f}")
    print(f"link:   bandwidth (ISI)          {budget['isi'] * 1e6:8.3f}")
    print(f"link:   offset                   {budget['offset'] * 1e6:8.3f}")
    print(f"link:   offset loop (wander)     {budget['wander'] * 1e6:8.3f}")
    print(f"link:   sensitivity              {sum(budget.values()) * 1e6:8.3f}")
    print(f"link: baseline wander {results['wander_v'] * 1e3:.3f} mV over the run of "
          f"{results['run_bits']} ones at that OMA")
    print(f"link: baseline moves {results['baseline_pp_v'] * 1e3:.3f} mV peak to peak over the whole "
          f"PRBS{worse} at that OMA")

    return {
        "oma_ua": f"{results['oma'] * 1e6:.3f}",
        "oma_prbs7_ua": f"{patterns[7]['oma'] * 1e6:.3f}",
        "oma_prbs15_ua": f"{patterns[15]['oma'] * 1e6:.3f}",
        "sigma_na": f"{results['sigma'] / zt * 1e9:.2f}",
        "budget_noise_ua": f"{budget['noise'] * 1e6:.3f}",
        "budget_isi_ua": f"{budget['isi'] * 1e6:.3f}",
        "budget_offset_ua": f"{budget['offset'] * 1e6:.3f}",
        "budget_wander_ua": f"{budget['wander'] * 1e6:.3f}",
        "wander_mv": f"{results['wander_v'] * 1e3:.3f}",
        "offset_mv": f"{results['offset_v'] * 1e3:.3f}",
    }
