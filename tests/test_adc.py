import numpy
import pytest

from dowsa import adc


def clock_wave(time, period=6.25e-9, delay=1e-9):
    return numpy.where(((time - delay) % period) < period / 2, 1.8, 0.0) * (time >= delay)


def test_output_delays_from_each_ring_edge():
    time = numpy.arange(0, 40e-9, 5e-12)
    clock = clock_wave(time)
    ring_p = numpy.where(time > 1e-9 + 6.25e-9 + 0.4e-9, 1.8, 0.0)
    ring_n = numpy.where(time > 1e-9 + 3.125e-9 + 0.9e-9, 1.8, 0.0)
    taps = [ring_p] * 15 + [ring_n] * 15
    delays = adc.output_delays(time, clock, taps, 1.8)
    assert delays.min() == pytest.approx(0.4e-9, abs=10e-12)
    assert delays.max() == pytest.approx(0.9e-9, abs=10e-12)


def test_output_delays_swapped_rings_differ():
    time = numpy.arange(0, 40e-9, 5e-12)
    clock = clock_wave(time)
    late = numpy.where(time > 1e-9 + 6.25e-9 + 0.4e-9, 1.8, 0.0)
    delays = adc.output_delays(time, clock, [late] * 30, 1.8)
    # Timed from the falling edge, ring N's copy of the same change reads 3.525 ns
    assert delays.max() == pytest.approx(0.4e-9 + 3.125e-9, abs=10e-12)


def test_quiet_taps_fail():
    time = numpy.arange(0, 40e-9, 5e-12)
    with pytest.raises(ValueError):
        adc.output_delays(time, clock_wave(time), [numpy.zeros_like(time)] * 30, 1.8)


def test_sampled_states_read_after_each_edge():
    # Tap words of state 3 before 20 ns and state 4 after, on both rings
    time = numpy.arange(0, 40e-9, 5e-12)
    clock = clock_wave(time)
    def word(state):
        normal = numpy.array([1 if k < state else 0 for k in range(15)])
        return normal ^ (numpy.arange(15) % 2)
    before, after = word(3), word(4)
    taps = [numpy.where(time < 20e-9, 1.8 * before[k], 1.8 * after[k]) for k in range(15)] * 2
    states_p, states_n = adc.sampled_states(time, clock, taps, 1.8)
    assert set(states_p) == {3, 4} and set(states_n) == {3, 4}
    assert list(states_p).index(4) == list(states_n).index(4) or abs(list(states_p).index(4) - list(states_n).index(4)) == 1


def test_trim_bits_msb_first():
    assert adc.bits(11) == [0, 1, 0, 1, 1]
    with pytest.raises(ValueError):
        adc.bits(32)
