import numpy
import pytest

from dowsa import blocks, ring

RATES = (31e6, 46e6)
PERIODS = (8, 10)
LEVELS = {"p": (55e6, 125e6), "n": (53e6, 121e6)}
START = 6e-9


def pwm_edges(rate, periods, duty):
    rises = START + numpy.arange(periods + 3) / rate
    return rises, rises + duty / rate


def synthetic_crossings(rises, falls, levels, tau_up, tau_down, high_when_up, seed, jitter=0.3e-12):
    """State crossings of a ring whose frequency relaxes to each PWM level with a first-order pole of its own for
    each direction, with unequal states and some timing noise."""
    low, high = levels
    edges = numpy.sort(numpy.concatenate(([0.0], rises, falls)))
    targets = [0.0 if high_when_up else 1.0] + [1.0 if (edge in rises) == high_when_up else 0.0 for edge in edges[1:]]
    stop = edges[-1] + 2 / RATES[0]
    time = numpy.arange(0.0, stop, 2e-12)
    segment = numpy.searchsorted(edges, time, side="right") - 1

    # each segment's start value and phase, then the closed form inside it
    values, phases = [targets[0]], [0.0]
    for k in range(len(edges) - 1):
        tau = tau_up if targets[k] > 0.5 else tau_down
        length = edges[k + 1] - edges[k]
        gap = values[k] - targets[k]
        phases.append(phases[k] + low * length + (high - low) * (targets[k] * length + gap * tau * (1 - numpy.exp(-length / tau))))
        values.append(targets[k] + gap * numpy.exp(-length / tau))
    target = numpy.array(targets)[segment]
    tau = numpy.where(target > 0.5, tau_up, tau_down)
    since = time - edges[segment]
    gap = numpy.array(values)[segment] - target
    phase = numpy.array(phases)[segment] + low * since + (high - low) * (target * since + gap * tau * (1 - numpy.exp(-since / tau)))

    rng = numpy.random.default_rng(seed)
    unequal = 0.03 * (numpy.arange(30) % 2 - 0.5) + rng.normal(0, 0.01, 30)
    boundaries = numpy.arange(1, int(30 * phase[-1]) - 1)
    found = numpy.interp(boundaries + unequal[boundaries % 30], 30 * phase, time)
    return found + rng.normal(0, jitter, len(found))


def mean_frequency(levels, duty, rate, tau_up, tau_down):
    return levels[0] + (levels[1] - levels[0]) * (duty + (tau_down - tau_up) * rate)


def readings(taus, duties=(0.497, 0.496), periods=PERIODS):
    found = []
    for k, (rate, count) in enumerate(zip(RATES, periods)):
        rises, falls = pwm_edges(rate, count, duties[k])
        reading = {"rate": rate, "duty": duties[k]}
        for name in "pn":
            crossings = synthetic_crossings(rises, falls, LEVELS[name], *taus[name], name == "p", seed=k)
            reading[name] = ring.pwm_mean_frequency(crossings, rises, rises[0], rises[-1] + 1e-12)
        found.append(reading)
    return found


SWINGS = {name: high - low for name, (low, high) in LEVELS.items()}


def test_mean_frequency_of_a_synthetic_ring():
    rises, falls = pwm_edges(RATES[0], PERIODS[0], 0.497)
    crossings = synthetic_crossings(rises, falls, LEVELS["p"], 0.45e-9, 0.5e-9, True, seed=3)
    found, error = ring.pwm_mean_frequency(crossings, rises, rises[0], rises[-1] + 1e-12)
    expected = mean_frequency(LEVELS["p"], 0.497, RATES[0], 0.45e-9, 0.5e-9)
    assert found == pytest.approx(expected, abs=3e3)
    assert 0 < error < 3e3


@pytest.mark.parametrize("sign", [1, -1])
def test_lag_asymmetry_of_poles_5_ps_apart(sign):
    # ring P's down pole is 5 ps slower than its up pole (or faster), ring N's are equal; unequal duties at the two
    # rates must not read as a lag
    taus = {"p": (0.45e-9, 0.45e-9 + sign * 5e-12), "n": (0.47e-9, 0.47e-9)}
    found = blocks.lag_asymmetry(readings(taus), SWINGS)
    assert found["delta"][0] == pytest.approx(sign * 5e-12, abs=2e-12)
    assert found["p"][0] == pytest.approx(sign * 5e-12, abs=2e-12)
    assert found["n"][0] == pytest.approx(0.0, abs=2e-12)
    assert 0 < found["delta"][1] < 3e-12


def test_lag_asymmetry_of_ring_n():
    # the same 5 ps on ring N enters the pair's asymmetry with the other sign, and a common one cancels
    taus = {"p": (0.45e-9, 0.46e-9), "n": (0.47e-9, 0.485e-9)}
    found = blocks.lag_asymmetry(readings(taus), SWINGS)
    assert found["p"][0] == pytest.approx(10e-12, abs=2e-12)
    assert found["n"][0] == pytest.approx(15e-12, abs=2e-12)
    assert found["delta"][0] == pytest.approx(-5e-12, abs=2e-12)


def test_too_few_pwm_periods_fail():
    rises, falls = pwm_edges(RATES[1], 2, 0.5)
    crossings = synthetic_crossings(rises, falls, LEVELS["p"], 0.45e-9, 0.45e-9, True, seed=1)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequency(crossings, rises, rises[0], rises[-1] + 1e-12)
    with pytest.raises(ValueError):
        readings({"p": (0.45e-9, 0.45e-9), "n": (0.45e-9, 0.45e-9)}, periods=(3, 3))


def test_garbled_readings_fail():
    rises, falls = pwm_edges(RATES[1], 8, 0.5)
    crossings = synthetic_crossings(rises, falls, LEVELS["p"], 0.45e-9, 0.45e-9, True, seed=1)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequency(crossings[::-1], rises, rises[0], rises[-1] + 1e-12)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequency(crossings[crossings > rises[2]], rises, rises[0], rises[-1] + 1e-12)
    reading = {"rate": 46e6, "duty": 0.5, "p": (88e6, 1e3), "n": (88e6, 1e3)}
    with pytest.raises(ValueError):
        blocks.lag_asymmetry([reading], SWINGS)
    with pytest.raises(ValueError):
        blocks.lag_asymmetry([reading, dict(reading, rate=45e6)], SWINGS)
    with pytest.raises(ValueError):
        blocks.lag_asymmetry([reading, dict(reading, rate=31e6)], {"p": 70e6, "n": 0.0})
