# Link model tests

import math
import time

import control
import numpy as np
import pytest

from model.link import (BER_TARGET, LinkError, Q, Q_inverse, ber, bins, density, link, longest_run, noise,
                        open_eye, output_variance, photocurrent, report, response, sample)
from model.prbs import BIT_TIME, EDGE_TIME, prbs, prbs7

ZT = 1000.0
SAMPLES_PER_BIT = 32
SAMPLE_RATE = SAMPLES_PER_BIT / BIT_TIME
SEED = 11

# Gaussian tail at BER 1e-12, from a table of the normal distribution
Q_AT_TARGET = 7.0345


def flat(gain=ZT):
    return lambda frequency: np.full(np.shape(frequency), gain, dtype=complex)


def white_noise(white, flicker=0.0):
    """Input density white + flicker / f, as the link takes it."""
    return lambda frequency: density(frequency, white, flicker)


def example_chain():
    """Chain of the size the blocks give: pole pair, zero, output pole, and the offset loop's high-pass."""
    s = control.tf("s")
    natural = 2 * math.pi * 1.2e9
    forward = (3.2e3 * natural**2 / (s**2 + natural / 0.6 * s + natural**2)
               * (1 + s / (2 * math.pi * 3e9)) / (1 + s / (2 * math.pi * 2.5e9)))
    full = forward * s / (s + 2 * math.pi * 0.3e6)
    return (lambda frequency: full(2j * math.pi * frequency),
            lambda frequency: forward(2j * math.pi * frequency))


def test_prbs_period_and_weight():
    for order in (7, 15):
        period = 2**order - 1
        bits = prbs(order, 2 * period)
        print(f"PRBS{order}: period {period}, {sum(bits[:period])} ones, longest runs "
              f"{longest_run(bits[:period], 1)[1]} ones and {longest_run(bits[:period], 0)[1]} zeros")
        assert bits[:period] == bits[period:]
        shorter = [divisor for divisor in range(1, period) if period % divisor == 0]
        assert all(bits[:period - divisor] != bits[divisor:period] for divisor in shorter)
        assert sum(bits[:period]) == 2**(order - 1)
        assert longest_run(bits[:period], 1)[1] == order
        assert longest_run(bits[:period], 0)[1] == order - 1
    assert prbs(7, 300) == prbs7(300)
    with pytest.raises(ValueError):
        prbs(9, 10)
    with pytest.raises(ValueError):
        prbs(15, 10, seed=0)


def test_flat_channel_white_noise():
    white = 1e-23
    sigma = ZT * math.sqrt(white * SAMPLE_RATE / 2)
    expected = 2 * Q_AT_TARGET * sigma / ZT
    results = link(flat(), flat(), white_noise(white), 0.0, False, SEED)
    print(f"flat channel: OMA {results['oma'] * 1e6:.4f} uA against 2 Q sigma / Zt = {expected * 1e6:.4f} uA")
    assert Q_inverse(BER_TARGET) == pytest.approx(Q_AT_TARGET, abs=1e-3)
    assert results["sigma_analytic"] == pytest.approx(sigma, rel=1e-3)
    assert results["oma"] == pytest.approx(expected, rel=0.01)
    for order, pattern in results["patterns"].items():
        assert pattern["opening"] == pytest.approx(ZT, rel=1e-9)
        assert pattern["oma"] == pytest.approx(expected, rel=0.01)
    assert results["budget"]["isi"] == pytest.approx(0.0, abs=1e-6 * expected)
    assert results["budget"]["wander"] == pytest.approx(0.0, abs=1e-6 * expected)


def test_noise_variance_and_seed():
    count = 4096 * SAMPLES_PER_BIT
    frequency = bins(count)

    # Check white noise on a flat channel against white times half the sample rate
    white = 2e-23
    record = noise(density(frequency, white, 0.0), np.full(len(frequency), ZT, dtype=complex), count, SAMPLES_PER_BIT,
                   SEED)
    expected = white * SAMPLE_RATE / 2 * ZT**2
    print(f"white noise: variance {np.var(record):.4e} V^2 against {expected:.4e} V^2")
    assert output_variance(density(frequency, white, 0.0), frequency, np.full(len(frequency), ZT)) == pytest.approx(expected, rel=1e-3)
    assert np.var(record) == pytest.approx(expected, rel=0.01)

    # Check white and 1/f noise through the example chain against the density's integral
    transfer, _ = example_chain()
    gain = transfer(frequency)
    flicker = white * 3e6
    record = noise(density(frequency, white, flicker), gain, count, SAMPLES_PER_BIT, SEED)
    expected = output_variance(density(frequency, white, flicker), frequency, gain)
    print(f"shaped noise: variance {np.var(record):.4e} V^2 against the integral {expected:.4e} V^2")
    assert np.var(record) == pytest.approx(expected, rel=0.03)

    # Draw again with the same seed and with another
    assert np.array_equal(record, noise(density(frequency, white, flicker), gain, count, SAMPLES_PER_BIT,
                                        SEED))
    spectrum = density(frequency, white, flicker)
    assert not np.array_equal(record, noise(spectrum, gain, count, SAMPLES_PER_BIT, SEED + 1))


def test_offset_adds_twice_its_input_value():
    # Keep sigma 40 times below the offset, so that only one tail counts
    white = 6.25e-25
    offset = 4e-3
    clean = link(flat(), flat(), white_noise(white), 0.0, False, SEED)
    for sign in (1, -1):
        shifted = link(flat(), flat(), white_noise(white), sign * offset, True, SEED)
        added = shifted["oma"] - clean["oma"]
        print(f"offset {sign * offset * 1e3:+.1f} mV adds {added * 1e6:.4f} uA against 2 offset / Zt = "
              f"{2 * offset / ZT * 1e6:.4f} uA")
        assert added == pytest.approx(2 * offset / ZT, rel=0.01)
        assert shifted["budget"]["offset"] == pytest.approx(added, rel=1e-6)


def test_offset_worse_sign_in_both_orders():
    # Give the ones a smaller margin than the zeros, then the other way round
    signs = np.array([1.0, 1.0, -1.0, -1.0])
    for samples in (np.array([0.3, 0.3, -0.5, -0.5]), np.array([0.5, 0.5, -0.3, -0.3])):
        worse = max(np.mean(Q(signs * (samples + side * 0.1) / 0.05)) for side in (1, -1))
        print(f"margins {signs * samples}: BER {ber(1.0, samples, signs, 0.05, 0.1):.4e} against {worse:.4e}")
        assert ber(1.0, samples, signs, 0.05, 0.1) == pytest.approx(np.mean(Q((0.3 - 0.1) / 0.05)) / 2, rel=1e-9)
        assert ber(1.0, samples, signs, 0.05, -0.1) == pytest.approx(worse, rel=1e-9)


def test_single_pole_isi_by_hand():
    tau = 1e-9
    bits = np.array(prbs(7, 127))
    current = photocurrent(bits)
    wave = response(current, 1 / (1 + 2j * math.pi * bins(len(current)) * tau))

    # Take the one after the run of six zeros, which follows the run of seven ones
    start, length = longest_run(bits, 0)
    one = (start + length) % len(bits)
    assert length == 6 and bits[one] == 1 and longest_run(bits, 1)[0] == (start - 7) % len(bits)

    # Hand value at the end of that bit: a linear edge of rise time tr through a pole acts as a step
    # scaled by k = (tau / tr)(exp(tr / tau) - 1), and the falling edge 7 bits back still adds k exp(-7)
    k = tau / EDGE_TIME * (math.exp(EDGE_TIME / tau) - 1)
    expected = 0.5 - k * math.exp(-BIT_TIME / tau) + k * math.exp(-7 * BIT_TIME / tau)
    end = ((one + 1) % len(bits)) * SAMPLES_PER_BIT
    print(f"single pole: one after six zeros ends at {wave[end]:.5f}, by hand {expected:.5f}")
    assert wave[end] == pytest.approx(expected, abs=5e-4)

    # Check that it is the eye's worst one at that instant, and the zero after seven ones mirrors it
    delay = SAMPLES_PER_BIT
    ones = sample(wave, delay)[bits == 1]
    assert ones.min() == pytest.approx(wave[end], abs=1e-12)
    # The ones run starts from an unsettled level, which moves the zero's end by under 4e-4
    start, length = longest_run(bits, 1)
    zero_end = ((start + length + 1) % len(bits)) * SAMPLES_PER_BIT
    settled = 0.5 - k * math.exp(-BIT_TIME / tau)
    print(f"single pole: zero after seven ones ends at {wave[zero_end]:.5f}, by hand {-settled:.5f}")
    assert wave[zero_end] == pytest.approx(-settled, abs=1e-3)
    delay, opening = open_eye(bits, wave)
    print(f"single pole: widest opening {opening:.5f} at {delay} samples, at least {2 * settled:.5f}")
    assert 2 * settled - 1e-3 <= opening <= 2 * settled + 0.02


def test_eye_latency():
    # Delay a flat eye by 1.25 bits, so the search must look past the first bit
    bits = np.array(prbs(7, 127))
    wave = ZT * np.roll(photocurrent(bits), 40)
    delay, opening = open_eye(bits, wave)
    ramp_end = math.ceil(EDGE_TIME / BIT_TIME * SAMPLES_PER_BIT)
    print(f"delayed flat eye: opens {opening:.1f} V/A at {delay} samples")
    assert delay == 40 + ramp_end
    assert opening == pytest.approx(ZT)


def test_worse_pattern_in_both_orders():
    # Block DC alone: PRBS7's one extra one in 127 then moves its threshold most
    def blocked(frequency):
        return np.where(np.asarray(frequency) > 0, ZT, 0.0).astype(complex)

    results = link(blocked, flat(), white_noise(1e-24), 0.0, False, SEED)
    omas = {order: pattern["oma"] for order, pattern in results["patterns"].items()}
    print(f"DC blocked: PRBS7 {omas[7] * 1e6:.4f} uA, PRBS15 {omas[15] * 1e6:.4f} uA, worse PRBS{results['worse_order']}")
    assert omas[7] > omas[15]
    assert results["worse_order"] == 7 and results["oma"] == omas[7]

    # The example chain's offset loop droops most over PRBS15's longer runs
    transfer, forward = example_chain()
    results = link(transfer, forward, white_noise(5e-23, 1.5e-16), 4e-3, False, SEED)
    omas = {order: pattern["oma"] for order, pattern in results["patterns"].items()}
    print(f"example chain: PRBS7 {omas[7] * 1e6:.4f} uA, PRBS15 {omas[15] * 1e6:.4f} uA, "
          f"worse PRBS{results['worse_order']}")
    assert omas[15] > omas[7]
    assert results["worse_order"] == 15 and results["oma"] == omas[15]


def test_example_chain():
    transfer, forward = example_chain()
    began = time.process_time()
    results = link(transfer, forward, white_noise(5e-23, 1.5e-16), 4e-3, False, SEED)
    used = time.process_time() - began
    figures = report(results)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"example chain: {used:.2f} s of CPU for one link")

    # Check that the budget adds up and its first step is the ideal eye's
    budget = results["budget"]
    assert sum(budget.values()) == pytest.approx(results["oma"], rel=1e-12)
    assert budget["noise"] == pytest.approx(2 * Q_inverse(BER_TARGET) * results["sigma"] / results["zt"], rel=1e-6)
    assert results["sigma"] == pytest.approx(results["sigma_analytic"], rel=0.02)

    # Check the curves at the sensitivity
    curve = results["oma_curve"]
    assert np.all(np.diff(curve["oma"]) > 0)
    assert np.interp(12, -np.log10(curve["ber"]), curve["oma"]) == pytest.approx(results["oma"], rel=1e-6)
    bathtub = results["bathtub"]
    centre = np.flatnonzero(bathtub["phase_s"] == 0)[0]
    assert bathtub["ber"][centre] == pytest.approx(BER_TARGET, rel=1e-3)
    assert bathtub["ber"][0] > 1e-3 and bathtub["ber"][-1] > 1e-3


@pytest.mark.parametrize("change, message", [
    ({"input_noise": white_noise(-1e-23)}, "not negative"),
    ({"input_noise": white_noise(1e-23, float("nan"))}, "not negative"),
    ({"input_noise": white_noise(0.0)}, "noise is zero"),
    ({"transfer": lambda frequency: np.where(frequency > 5e9, np.nan, ZT)}, "not finite"),
    ({"transfer": lambda frequency: ZT}, "returned"),
    ({"transfer": flat(-ZT)}, "closed"),
    ({"target": 0.0}, "BER target"),
    ({"target": 0.6}, "BER target"),
    ({"seed": 1.5}, "seed"),
    ({"offset_v": float("inf")}, "offset"),
])
def test_bad_input(change, message):
    arguments = {"transfer": flat(), "forward": flat(), "input_noise": white_noise(1e-23), "offset_v": 0.0,
                 "offset_measured": False, "seed": SEED}
    arguments.update(change)
    target = arguments.pop("target", BER_TARGET)
    print(f"bad input {sorted(change)} must fail with '{message}'")
    with pytest.raises(LinkError, match=message):
        link(target=target, **arguments)
