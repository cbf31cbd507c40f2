import numpy
import pytest

from dowsa import decim, loop, phase

VDD = 1.8
F_LOW, F_HIGH = 48e6, 128e6
PWM_PERIOD = 22.3e-9
STEP = 5e-12


DELAY = 1.7e-9
RAMP = 50e-12


def high_time(time, duty):
    """Exact time that the PWM has spent high since its first rising edge at DELAY."""
    since = numpy.maximum(time - DELAY, 0.0)
    whole = numpy.floor(since / PWM_PERIOD)
    return whole * duty * PWM_PERIOD + numpy.minimum(since - whole * PWM_PERIOD, duty * PWM_PERIOD)


def control_wave(time, duty):
    """ctlp with straight ramps through the exact edge times, so that their crossings read exactly."""
    since = time - DELAY
    rest = since - numpy.floor(since / PWM_PERIOD) * PWM_PERIOD
    on = duty * PWM_PERIOD
    distance = numpy.where(rest < on, numpy.minimum(rest, on - rest), -numpy.minimum(rest - on, PWM_PERIOD - rest))
    distance = numpy.where(since < 0, since, distance)
    return numpy.clip(VDD / 2 + VDD / RAMP * distance, 0.0, VDD)


def ring_states(time, high, start, duty):
    """Continuous phase in states of a ring at F_HIGH while the PWM is high (high true) or low, F_LOW otherwise."""
    at_high = high_time(time, duty) if high else time - high_time(time, duty)
    return start + decim.STATES * (F_LOW * time + (F_HIGH - F_LOW) * at_high)


def ring_taps(states):
    """Taps that cross mid-rail at states j + 1 + 15 m, as a one-edge ring's do."""
    return [VDD / 2 * (1 + numpy.sin(numpy.pi * (states - j - 1) / decim.STAGES)) for j in range(decim.STAGES)]


def converter(duty, periods=30, start_p=0.37, start_n=11.8):
    time = numpy.arange(0, periods * PWM_PERIOD + 3e-9, STEP)
    states_p, states_n = ring_states(time, True, start_p, duty), ring_states(time, False, start_n, duty)
    return time, ring_taps(states_p) + ring_taps(states_n), numpy.full_like(time, VDD / 2), control_wave(time, duty)


def expected(duty):
    mean_p = F_LOW + (F_HIGH - F_LOW) * duty
    mean_n = F_LOW + (F_HIGH - F_LOW) * (1 - duty)
    return (mean_p + mean_n) * decim.STATES / loop.FCLK, (mean_p - mean_n) * decim.STATES / loop.FCLK


@pytest.mark.parametrize("duty", [0.27, 0.5, 0.73])
def test_whole_periods_recover_the_mean_rates(duty):
    time, taps, reference, control = converter(duty)
    found = phase.record_reading(time, taps, reference, control, VDD / 2, 0.0)
    total, difference = expected(duty)
    assert found["sum"] == pytest.approx(total, rel=1e-4)
    assert found["difference"] == pytest.approx(difference, rel=1e-4, abs=1e-4 * total)
    assert abs(found["sum_halves"]) < 1e-4 * total and abs(found["difference_halves"]) < 1e-4 * total
    assert found["periods"] == 30


def test_swapped_rings_swap_the_sign():
    # Ring P steps down at the rising PWM edge here and ring N up
    time, taps, reference, control = converter(0.7)
    found = phase.record_reading(time, taps[15:] + taps[:15], reference, control, VDD / 2, 0.0)
    total, difference = expected(0.7)
    assert found["difference"] == pytest.approx(-difference, rel=1e-4)
    assert found["sum"] == pytest.approx(total, rel=1e-4)


def test_a_window_off_whole_periods_is_not_taken():
    # From the second rising edge on, still whole periods
    time, taps, reference, control = converter(0.3)
    late = phase.record_reading(time, taps, reference, control, VDD / 2, DELAY + 1.5 * PWM_PERIOD)
    assert late["difference"] == pytest.approx(expected(0.3)[1], rel=1e-4)
    assert late["periods"] == 28


def test_fewer_than_two_periods_fail():
    time, taps, reference, control = converter(0.6, periods=1)
    with pytest.raises(ValueError, match="PWM periods"):
        phase.record_reading(time, taps, reference, control, VDD / 2, 0.0)
    with pytest.raises(ValueError, match="PWM periods"):
        phase.whole_periods([1e-9, 2e-9], [0.0, 10.0], [0.0, 5.0])


def test_missing_or_garbled_taps_fail():
    time, taps, reference, control = converter(0.6, periods=4)
    with pytest.raises(ValueError):
        phase.record_reading(time, taps[:29], reference, control, VDD / 2, 0.0)
    broken = [tap.copy() for tap in taps]
    broken[3][1000] = numpy.nan
    with pytest.raises(ValueError):
        phase.record_reading(time, broken, reference, control, VDD / 2, 0.0)
    with pytest.raises(ValueError):
        phase.record_reading(time, taps, reference[:-1], control, VDD / 2, 0.0)


def test_a_tap_crossing_twice_fails():
    time, taps, reference, control = converter(0.6, periods=4)
    crossings = loop.crossings(time, taps[4] - VDD / 2, 0.0, +1)
    glitch = (time > crossings[1] + 20e-12) & (time < crossings[1] + 30e-12)
    broken = [tap.copy() for tap in taps]
    broken[4][glitch] = 0.0
    with pytest.raises(ValueError, match="twice"):
        phase.record_reading(time, broken, reference, control, VDD / 2, 0.0)


def test_edges_outside_the_crossings_fail():
    with pytest.raises(ValueError, match="outside"):
        phase.states_at([1e-9, 2e-9, 3e-9, 4e-9, 5e-9], [0.5e-9, 2.5e-9])
    with pytest.raises(ValueError, match="outside"):
        phase.states_at([1e-9, 2e-9, 3e-9, 4e-9, 5e-9], [2.5e-9, 4.5e-9])


def test_model_rows_read_as_states():
    # Ring P at 16.5 states a clock and ring N at 15, rising edges every 3.5 clocks
    edges = numpy.arange(12) * 3.5 * phase.PERIOD
    rows = []
    for moment in edges:
        rows.append([moment, 1, 16.5 * moment / phase.PERIOD / 30, 15 * moment / phase.PERIOD / 30 + 0.2])
        rows.append([moment + phase.PERIOD, 0, 0.0, 0.0])
    found = phase.model_reading(numpy.array(rows), -1.0)
    assert found["sum"] == pytest.approx(31.5) and found["difference"] == pytest.approx(1.5)
    assert found["periods"] == 11


def test_garbled_model_rows_fail():
    with pytest.raises(ValueError):
        phase.model_reading(numpy.zeros((5, 3)), 0.0)
    with pytest.raises(ValueError):
        phase.model_reading(numpy.array([[1e-9, 1, numpy.nan, 0.0]] * 4), 0.0)


def test_even_order_in_both_orders():
    assert phase.even_order(-5.4, 0.0, 5.4) == 0
    assert phase.even_order(-5.4, 0.1, 5.2) == pytest.approx(0.4 / 10.6 * 100)
    assert phase.even_order(-5.2, -0.1, 5.4) == pytest.approx(0.4 / 10.6 * 100)
    with pytest.raises(ValueError):
        phase.even_order(5.4, 0.0, -5.4)


def test_common_change_of_each_side():
    found = phase.common_change({-0.5: 33.33, 0.0: 33.0, 0.5: 32.67})
    assert found[-0.5] == pytest.approx(1.0) and found[0.5] == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        phase.common_change({-0.5: 33.0, 0.5: 33.0})
