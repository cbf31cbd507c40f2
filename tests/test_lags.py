import math

import numpy
import pytest

from dowsa import blocks, ring

RATES = tuple(blocks.lag_rate(rate, 88.5e6) for rate in (31e6, 46e6))
PERIODS = (8, 10)
LEVELS = {"p": (55e6, 125e6), "n": (53e6, 121e6)}
START = 6e-9


def pwm_edges(rate, periods, duty, start=START):
    rises = start + numpy.arange(periods + 3) / rate
    return rises, rises + duty / rate


def synthetic_crossings(rises, falls, levels, tau_up, tau_down, high_when_up, seed, scatter=40e-12, jitter=0.3e-12):
    """State crossings of a ring whose frequency relaxes to each PWM level with a first-order pole of its own for
    each direction, with unequal states and some timing noise. Each edge takes effect up to scatter late, by where
    in the two-state cycle it lands."""
    low, high = levels
    edges = numpy.sort(numpy.concatenate((rises, falls)))
    targets = [0.0 if high_when_up else 1.0] + [1.0 if (edge in rises) == high_when_up else 0.0 for edge in edges]

    def advance(phase, value, target, tau, length):
        gap = value - target
        return (phase + low * length + (high - low) * (target * length + gap * tau * -numpy.expm1(-length / tau)),
                target + gap * numpy.exp(-length / tau))

    # each switching instant, its start value and phase, the edge delayed by its landing phase
    switches, values, phases = [0.0], [targets[0]], [0.0]
    for k, edge in enumerate(edges):
        tau = tau_up if targets[k] > 0.5 else tau_down
        landing, _ = advance(phases[-1], values[-1], targets[k], tau, edge - switches[-1])
        landing = (30 * landing) % 2 / 2
        moment = edge + scatter * (1 + numpy.cos(2 * numpy.pi * landing + targets[k + 1])) / 2
        phase, value = advance(phases[-1], values[-1], targets[k], tau, moment - switches[-1])
        switches.append(moment)
        values.append(value)
        phases.append(phase)

    time = numpy.arange(0.0, edges[-1] + 2 / RATES[0], 2e-12)
    segment = numpy.searchsorted(switches, time, side="right") - 1
    target = numpy.array(targets)[segment]
    tau = numpy.where(target > 0.5, tau_up, tau_down)
    phase, _ = advance(numpy.array(phases)[segment], numpy.array(values)[segment], target, tau,
                       time - numpy.array(switches)[segment])

    rng = numpy.random.default_rng(seed)
    unequal = 0.03 * (numpy.arange(30) % 2 - 0.5) + rng.normal(0, 0.01, 30)
    boundaries = numpy.arange(1, int(30 * phase[-1]) - 1)
    found = numpy.interp(boundaries + unequal[boundaries % 30], 30 * phase, time)
    return found + rng.normal(0, jitter, len(found))


def mean_frequency(levels, duty, rate, tau_up, tau_down):
    return levels[0] + (levels[1] - levels[0]) * (duty + (tau_down - tau_up) * rate)


def two_rates(duties, periods):
    """PWM edges at both rates one after the other in one record, and the windows of whole periods to read."""
    rises, falls, windows, start = [], [], [], START
    for rate, duty, count in zip(RATES, duties, periods):
        more_rises, more_falls = pwm_edges(rate, count, duty, start)
        rises.append(more_rises)
        falls.append(more_falls)
        windows.append((more_rises[1] - 1e-12, more_rises[count + 1] + 1e-12))
        start = more_rises[-1] + 1 / rate
    return numpy.concatenate(rises), numpy.concatenate(falls), windows


def lags(taus, duties=(0.497, 0.496), periods=PERIODS, scatter=40e-12):
    rises, falls, windows = two_rates(duties, periods)
    frequencies = {}
    for name in "pn":
        crossings = synthetic_crossings(rises, falls, LEVELS[name], *taus[name], name == "p", seed=ord(name), scatter=scatter)
        frequencies[name] = ring.pwm_mean_frequencies(crossings, rises, falls, windows)
    return blocks.lag_asymmetry(RATES, duties, frequencies, SWINGS)


SWINGS = {name: high - low for name, (low, high) in LEVELS.items()}


def test_mean_frequency_of_a_synthetic_ring():
    rises, falls, windows = two_rates((0.497, 0.496), PERIODS)
    crossings = synthetic_crossings(rises, falls, LEVELS["p"], 0.45e-9, 0.5e-9, True, seed=3, scatter=0.0)
    found, replicates = ring.pwm_mean_frequencies(crossings, rises, falls, windows)
    expected = [mean_frequency(LEVELS["p"], duty, rate, 0.45e-9, 0.5e-9) for rate, duty in zip(RATES, (0.497, 0.496))]
    assert found == pytest.approx(expected, abs=3e3)
    # one replicate for each PWM period read, each close to the whole record's reading
    assert replicates.shape == (sum(PERIODS), 2)
    assert numpy.abs(replicates - found).max() < 3e3


@pytest.mark.parametrize("sign", [1, -1])
def test_lag_asymmetry_of_poles_5_ps_apart(sign):
    # ring P's down pole is 5 ps slower than its up pole (or faster), ring N's are equal; unequal duties at the two
    # rates must not read as an asymmetry
    taus = {"p": (0.45e-9, 0.45e-9 + sign * 5e-12), "n": (0.47e-9, 0.47e-9)}
    found = lags(taus, scatter=0.0)
    assert found["delta"][0] == pytest.approx(sign * 5e-12, abs=2e-12)
    assert found["p"][0] == pytest.approx(sign * 5e-12, abs=2e-12)
    assert found["n"][0] == pytest.approx(0.0, abs=2e-12)
    assert 0 < found["delta"][1] < 1e-12


def test_lag_asymmetry_of_ring_n():
    # the same 5 ps on ring N enters the pair's asymmetry with the other sign, and a common one cancels
    taus = {"p": (0.45e-9, 0.46e-9), "n": (0.47e-9, 0.485e-9)}
    found = lags(taus, scatter=0.0)
    assert found["p"][0] == pytest.approx(10e-12, abs=2e-12)
    assert found["n"][0] == pytest.approx(15e-12, abs=2e-12)
    assert found["delta"][0] == pytest.approx(-5e-12, abs=2e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_landing_phase_scatter_stays_within_the_error(sign):
    # each edge takes effect up to 40 ps late by where it lands, as a single step's area scatters on the pair;
    # the reading must stay within three of its own errors, which must stay below 4 ps
    taus = {"p": (0.45e-9, 0.45e-9 + sign * 5e-12), "n": (0.47e-9, 0.47e-9)}
    found = lags(taus)
    assert abs(found["delta"][0] - sign * 5e-12) < 3 * found["delta"][1]
    assert 0 < found["delta"][1] < 4e-12


def test_too_few_pwm_periods_fail():
    rises, falls, windows = two_rates((0.5, 0.5), (3, 3))
    crossings = synthetic_crossings(rises, falls, LEVELS["p"], 0.45e-9, 0.45e-9, True, seed=1)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequencies(crossings, rises, falls, windows)
    with pytest.raises(ValueError):
        lags({"p": (0.45e-9, 0.45e-9), "n": (0.45e-9, 0.45e-9)}, periods=(8, 4))


def test_edges_landing_at_one_phase_fail():
    # 30.6 MHz puts 45 two-state cycles of a ring at 91.8 MHz in each PWM period
    rate = 15 * 91.8e6 / 45
    rises, falls = pwm_edges(rate, 8, 0.5)
    crossings = synthetic_crossings(rises, falls, (61.6e6, 122e6), 0.45e-9, 0.45e-9, True, seed=1, scatter=0.0)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequencies(crossings, rises, falls, [(rises[1] - 1e-12, rises[-2])])


def test_rates_spread_the_landing_phases():
    for mean in (86e6, 88e6, 88.87e6, 90e6):
        for nominal in (31e6, 46e6):
            rate = blocks.lag_rate(nominal, mean)
            assert rate == pytest.approx(nominal, rel=0.04)
            assert (15 * mean / rate) % 1 == pytest.approx(0.3)


def test_garbled_readings_fail():
    rises, falls, windows = two_rates((0.5, 0.5), PERIODS)
    crossings = synthetic_crossings(rises, falls, LEVELS["p"], 0.45e-9, 0.45e-9, True, seed=1)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequencies(crossings[::-1], rises, falls, windows)
    with pytest.raises(ValueError):
        ring.pwm_mean_frequencies(crossings[crossings > windows[0][0] + 5e-9], rises, falls, windows)
    means = {name: ([88e6, 88.1e6], numpy.full((8, 2), 88e6)) for name in "pn"}
    with pytest.raises(ValueError):
        blocks.lag_asymmetry([46e6], [0.5], means, SWINGS)
    with pytest.raises(ValueError):
        blocks.lag_asymmetry([46e6, 45e6], [0.5, 0.5], means, SWINGS)
    with pytest.raises(ValueError):
        blocks.lag_asymmetry(RATES, [0.5, 0.5], means, {"p": 70e6, "n": 0.0})
    with pytest.raises(ValueError):
        blocks.lag_asymmetry(RATES, [0.5, 0.5], {"p": means["p"], "n": ([88e6], numpy.full((8, 1), 88e6))}, SWINGS)
    with pytest.raises(ValueError):
        blocks.lag_asymmetry(RATES, [0.5, 0.5], {"p": means["p"], "n": ([88e6, 88e6], numpy.full((7, 2), 88e6))}, SWINGS)


def test_jackknife_error_of_a_known_spread():
    # replicates that scatter by 1 kHz at the second rate give (n - 1) / sqrt(n) kHz of the mean's error there
    count = 16
    scatter = numpy.where(numpy.arange(count) % 2, 1e3, -1e3)
    frequencies = {"p": ([88e6, 88.1e6], numpy.column_stack([numpy.full(count, 88e6), 88.1e6 + scatter])),
                   "n": ([88e6, 88e6], numpy.full((count, 2), 88e6))}
    found = blocks.lag_asymmetry(RATES, [0.5, 0.5], frequencies, SWINGS)
    spread = RATES[1] - RATES[0]
    assert found["p"][0] == pytest.approx(0.1e6 / SWINGS["p"] / spread)
    assert found["p"][1] == pytest.approx(math.sqrt((count - 1) / count * count) * 1e3 / SWINGS["p"] / spread)
    assert found["n"] == (0.0, 0.0)
    assert found["delta"][1] == pytest.approx(found["p"][1])


def test_settling_parameters_split_the_mean_lag():
    # mean areas of 0.5 and 0.6 ns, ring P 20 ps slower down than up and ring N 10 ps faster; ring N's slow part
    # takes 10 % of its step with 30 ns, so its fast part carries the rest of each figure
    found = {("p", "up"): {"area": 0.49e-9, "share": 0.0, "tau_slow": 0.0},
             ("p", "down"): {"area": 0.51e-9, "share": 0.0, "tau_slow": 0.0},
             ("n", "up"): {"area": 0.62e-9, "share": 0.1, "tau_slow": 30e-9},
             ("n", "down"): {"area": 0.58e-9, "share": 0.1, "tau_slow": 30e-9},
             "lags": {"p": (20e-12, 1e-12), "n": (-10e-12, 1e-12), "delta": (30e-12, 1.4e-12)},
             "step_lags": {"p": (20e-12, 5e-12), "n": (-40e-12, 5e-12), "delta": (60e-12, 7e-12)}}
    parameters = blocks.settling_parameters(found)
    assert parameters["tau_fast_p_up"] == pytest.approx(0.49e-9, rel=1e-9)
    assert parameters["tau_fast_p_down"] == pytest.approx(0.51e-9, rel=1e-9)
    fast = (0.6e-9 - 0.1 * 30e-9) / 0.9
    assert fast < 0
    assert parameters["tau_fast_n_up"] == 0.0 and parameters["tau_fast_n_down"] == 0.0
    found[("n", "up")]["tau_slow"] = found[("n", "down")]["tau_slow"] = 3e-9
    parameters = blocks.settling_parameters(found)
    fast = (0.6e-9 - 0.1 * 3e-9) / 0.9
    assert parameters["tau_fast_n_up"] == pytest.approx(fast + 10e-12 / 0.9 / 2, rel=1e-9)
    assert parameters["tau_fast_n_down"] == pytest.approx(fast - 10e-12 / 0.9 / 2, rel=1e-9)
    assert parameters["slow_share_n"] == pytest.approx(0.1) and parameters["tau_slow"] == pytest.approx(3e-9)


def test_pwm_input_ramps_through_each_threshold_on_schedule():
    from dowsa import pair

    slope, rate = 25e6, 31e6
    points, end, held = pair.pwm_points(100e-9, 0.3, rate, 2, slope, 0.1, -0.1)
    time, volts = numpy.array(points).T
    assert numpy.all(numpy.diff(time) >= 0) and end == pytest.approx(100e-9 + 2 / rate)
    # falls through vth_low first, since the input starts above both thresholds, then alternates
    for k, threshold in enumerate((-0.1, 0.1, -0.1, 0.1)):
        crossing = 100e-9 + 3e-9 + pair.EDGE + k / (2 * rate)
        assert numpy.interp(crossing, time, volts) == pytest.approx(threshold, abs=1e-9)
        assert (numpy.interp(crossing + 1e-9, time, volts) - threshold) == pytest.approx((-1) ** (k + 1) * slope * 1e-9)
    assert held == pytest.approx(0.1 + slope * 2e-9)
    with pytest.raises(ValueError):
        pair.pwm_points(0.0, 0.3, 200e6, 2, slope, 0.1, -0.1)
    with pytest.raises(ValueError):
        pair.differential_source([(0.0, 0.0), (1e-9, 0.1), (1e-9, 0.2)], 1.8)


def test_readings_combine_by_their_errors():
    areas = {("p", "up"): {"area": 0.40e-9, "spread": 60e-12, "error": 30e-12, "share": 0.0, "tau_slow": 0.0},
             ("p", "down"): {"area": 0.46e-9, "spread": 20e-12, "error": 40e-12, "share": 0.0, "tau_slow": 0.0},
             ("n", "up"): {"area": 0.50e-9, "spread": 0.0, "error": 3e-12, "share": 0.0, "tau_slow": 0.0},
             ("n", "down"): {"area": 0.48e-9, "spread": 0.0, "error": 4e-12, "share": 0.0, "tau_slow": 0.0}}
    steps = blocks.step_asymmetry(areas)
    assert steps["p"] == pytest.approx((60e-12, 50e-12)) and steps["n"] == pytest.approx((-20e-12, 5e-12))
    assert steps["delta"] == pytest.approx((80e-12, math.hypot(50e-12, 5e-12)))
    # ring P: 10 ps at 5 ps against 60 ps at 50 ps; ring N: 0 at 5 ps against -20 ps at 5 ps
    rates = {"p": (10e-12, 5e-12), "n": (0.0, 5e-12), "delta": (10e-12, 7e-12)}
    combined = blocks.combined_asymmetry([rates, steps])
    assert combined["p"][0] == pytest.approx((10e-12 / 25 + 60e-12 / 2500) / (1 / 25 + 1 / 2500))
    assert combined["p"][1] == pytest.approx(1 / math.sqrt(1 / 25e-24 + 1 / 2500e-24))
    assert combined["n"] == pytest.approx((-10e-12, 5e-12 / math.sqrt(2)))
    assert combined["delta"][0] == pytest.approx(combined["p"][0] - combined["n"][0])
    # the same readings in the other order, and a reading with no error standing alone
    swapped = blocks.combined_asymmetry([steps, rates])
    assert all(swapped[name] == pytest.approx(combined[name]) for name in ("p", "n", "delta"))
    exact = dict(rates, p=(12e-12, 0.0))
    assert blocks.combined_asymmetry([exact, steps])["p"] == (12e-12, 0.0)
    found = dict(areas, step_lags=steps, lags=rates)
    parameters = blocks.settling_parameters(found)
    assert parameters["tau_fast_p_down"] - parameters["tau_fast_p_up"] == pytest.approx(combined["p"][0])
    assert parameters["tau_fast_p_down"] + parameters["tau_fast_p_up"] == pytest.approx(0.86e-9)
    for garbled in ([], [dict(rates, n=(float("nan"), 1e-12))], [dict(rates, n=(0.0, -1e-12))]):
        with pytest.raises(ValueError):
            blocks.combined_asymmetry(garbled)