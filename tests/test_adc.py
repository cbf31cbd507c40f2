import sys
from pathlib import Path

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


def word(state):
    normal = numpy.array([1 if k < state else 0 for k in range(15)])
    return normal ^ (numpy.arange(15) % 2)


def test_sampled_states_read_after_each_edge():
    # Tap words of state 3 before 20 ns and state 4 after, on both rings
    time = numpy.arange(0, 40e-9, 5e-12)
    clock = clock_wave(time)
    before, after = word(3), word(4)
    taps = [numpy.where(time < 20e-9, 1.8 * before[k], 1.8 * after[k]) for k in range(15)] * 2
    states_p, states_n, invalid = adc.sampled_states(time, clock, taps, 1.8)
    assert set(states_p) == {3, 4} and set(states_n) == {3, 4} and invalid == 0
    assert list(states_p).index(4) == list(states_n).index(4) or abs(list(states_p).index(4) - list(states_n).index(4)) == 1


def test_words_captured_one_clock_after_their_edge():
    # Ring P's outputs change 4 ns after its edge at 7.25 ns: the capture edge at 13.5 ns sees the new word, a read
    # half a clock after the edge would not
    time = numpy.arange(0, 40e-9, 5e-12)
    clock = clock_wave(time)
    change = 7.25e-9 + 4e-9
    taps = [numpy.where(time < change, 1.8 * word(3)[k], 1.8 * word(4)[k]) for k in range(15)] * 2
    words_p, _ = adc.sampled_words(time, clock, taps, 1.8)
    assert adc.decim.decode(words_p).tolist()[:3] == [3, 4, 4]


def test_ring_n_captured_on_falling_edges():
    # Ring N changes 1 ns after the falling edge at 4.125 ns, so its first word (edge at 4.125 ns) is already new
    time = numpy.arange(0, 40e-9, 5e-12)
    clock = clock_wave(time)
    taps = [numpy.full_like(time, 1.8 * word(3)[k]) for k in range(15)]
    taps += [numpy.where(time < 5.125e-9, 1.8 * word(7)[k], 1.8 * word(8)[k]) for k in range(15)]
    words_p, words_n = adc.sampled_words(time, clock, taps, 1.8)
    assert adc.decim.decode(words_n).tolist()[:2] == [8, 8]
    assert adc.decim.decode(words_p).tolist()[:2] == [3, 3]


def test_invalid_words_counted_and_held():
    time = numpy.arange(0, 60e-9, 5e-12)
    clock = clock_wave(time)
    garbled = word(5).copy()
    garbled[9] ^= 1
    steps = [(0, word(2)), (15e-9, word(5)), (21e-9, garbled), (27e-9, word(11))]
    taps = []
    for k in range(15):
        column = numpy.zeros_like(time)
        for start, bits in steps:
            column[time >= start] = 1.8 * bits[k]
        taps.append(column)
    states_p, states_n, invalid = adc.sampled_states(time, clock, taps + taps, 1.8)
    assert invalid == 2
    assert 8 in states_p.tolist() and 8 in states_n.tolist()


def test_no_valid_word_fails():
    time = numpy.arange(0, 40e-9, 5e-12)
    taps = [numpy.full_like(time, 1.8)] * 30
    with pytest.raises(ValueError):
        adc.sampled_states(time, clock_wave(time), taps, 1.8)


def test_even_order_known_answer():
    assert adc.even_order(-100000, 0, 100000) == 0
    assert adc.even_order(-100000, -1000, 96000) == pytest.approx(2000 / 196000 * 100)
    assert adc.even_order(-96000, 1000, 100000) == pytest.approx(2000 / 196000 * 100)


def test_even_order_needs_rising_codes():
    with pytest.raises(ValueError):
        adc.even_order(100000, 0, -100000)


def test_duty_per_clock_known_answer():
    time = numpy.arange(0, 100e-9, 1e-12)
    control = numpy.where((time % 10e-9) < 2.5e-9, 1.8, 0.0)
    duty = adc.duty_per_clock(time, control, 0.9, numpy.arange(1e-9, 90e-9, 10e-9))
    assert duty == pytest.approx(numpy.full(8, 0.25), abs=1e-3)
    inverted = adc.duty_per_clock(time, 1.8 - control, 0.9, numpy.arange(1e-9, 90e-9, 10e-9))
    assert inverted == pytest.approx(numpy.full(8, 0.75), abs=1e-3)


def test_duty_per_clock_edges_outside_fail():
    time = numpy.arange(0, 100e-9, 1e-12)
    with pytest.raises(ValueError):
        adc.duty_per_clock(time, numpy.zeros_like(time), 0.9, [50e-9, 150e-9])
    with pytest.raises(ValueError):
        adc.duty_per_clock(time, numpy.zeros_like(time), 0.9, [50e-9])


def test_trim_bits_msb_first():
    assert adc.bits(11) == [0, 1, 0, 1, 1]
    with pytest.raises(ValueError):
        adc.bits(32)


def test_predicted_advance_known_answer():
    # 0.3 and 0.8 of a 160 MHz clock: 9 and 24 states a clock, 16.5 at half duty
    low, high = 0.3 * 160e6, 0.8 * 160e6
    assert adc.predicted_advance([0.0, 0.5, 1.0], low, high) == pytest.approx([9.0, 16.5, 24.0])


def test_fitted_levels_recover_a_line_in_both_orders():
    duty = numpy.linspace(0.2, 0.8, 40)
    advance = adc.predicted_advance(duty, 0.35 * 160e6, 0.74 * 160e6)
    low, high = adc.fitted_levels(duty, advance)
    assert (low / 160e6, high / 160e6) == pytest.approx((0.35, 0.74), abs=1e-9)
    low, high = adc.fitted_levels(duty[::-1], advance[::-1])
    assert (low / 160e6, high / 160e6) == pytest.approx((0.35, 0.74), abs=1e-9)


def test_fitted_levels_need_two_duties():
    with pytest.raises(ValueError):
        adc.fitted_levels([0.5, 0.5, 0.5], [16.0, 16.5, 17.0])
    with pytest.raises(ValueError):
        adc.fitted_levels([0.2, 0.5], [16.0])


def test_gain_error_of_known_slopes():
    # 2 % steeper than the model, in both orders of magnitude of the offset
    assert adc.gain_error(-102000, 102000, -100000, 100000) == pytest.approx(2.0)
    assert adc.gain_error(-98000 + 500, 98000 + 500, -100000, 100000) == pytest.approx(-2.0)
    assert adc.gain_error(-50000, 50000, -100000, 100000) == pytest.approx(-50.0)


def test_gain_error_needs_rising_expected_codes():
    with pytest.raises(ValueError):
        adc.gain_error(-100, 100, 100, -100)


def driver_pair(time, low, high, share=0.3):
    # fbn high for share of each 20 ns period with 100 ps edges, fbp its complement
    phase = (time % 20e-9) / 20e-9
    ramp = numpy.clip(numpy.minimum(phase, share - phase) / (100e-12 / 20e-9), 0, 1)
    fbn = low + (high - low) * ramp
    return [low + high - fbn, fbn]


def test_feedback_levels_known_answer():
    # Uneven steps: dense near the edges, as a transient writes them
    edges = (numpy.arange(0, 200e-9, 20e-9)[:, None] + numpy.arange(0, 300e-12, 5e-12)).ravel()
    time = numpy.unique(numpy.concatenate([numpy.arange(0, 200e-9, 0.5e-9), edges, edges + 6e-9 - 100e-12]))
    low, high = adc.feedback_levels(time, driver_pair(time, 0.03, 1.74), 1.8)
    assert low == pytest.approx(0.03, abs=1e-3) and high == pytest.approx(1.74, abs=1e-3)


def test_feedback_levels_average_the_drivers_in_both_orders():
    time = numpy.arange(0, 200e-9, 10e-12)
    strong, weak = driver_pair(time, 0.0, 1.8), driver_pair(time, 0.1, 1.6)
    first = adc.feedback_levels(time, [strong[0], weak[1]], 1.8)
    second = adc.feedback_levels(time, [weak[1], strong[0]], 1.8)
    assert first == pytest.approx((0.05, 1.7), abs=1e-3) and second == pytest.approx(first)


def test_feedback_levels_stuck_or_garbled_fail():
    time = numpy.arange(0, 200e-9, 10e-12)
    with pytest.raises(ValueError):
        adc.feedback_levels(time, [numpy.full_like(time, 1.8)], 1.8)
    with pytest.raises(ValueError):
        adc.feedback_levels(time, [numpy.zeros(10)], 1.8)
    broken = driver_pair(time, 0.0, 1.8)[0]
    broken[5] = numpy.nan
    with pytest.raises(ValueError):
        adc.feedback_levels(time, [broken], 1.8)


def dc_run(duty_p, low_p, high_p, low_n, high_n):
    # ctlp high for duty_p of each clock: ring P at its high level then, ring N at its low one
    duty_p = numpy.asarray(duty_p, dtype=float)
    return {"duty_p": duty_p, "duty_n": duty_p, "advances_p": adc.predicted_advance(duty_p, low_p, high_p),
            "advances_n": adc.predicted_advance(1 - duty_p, low_n, high_n)}


def test_ring_levels_of_each_ring_in_both_orders():
    levels = (0.30 * 160e6, 0.76 * 160e6, 0.32 * 160e6, 0.74 * 160e6)
    runs = [dc_run(numpy.linspace(0.2, 0.3, 20), *levels), dc_run(numpy.linspace(0.45, 0.55, 20), *levels),
            dc_run(numpy.linspace(0.7, 0.8, 20), *levels)]
    for order in (runs, runs[::-1]):
        found = adc.ring_levels(order)
        assert [value / 160e6 for value in found["p"] + found["n"]] == pytest.approx([0.30, 0.76, 0.32, 0.74], abs=1e-9)


def test_ring_levels_need_runs_of_more_than_one_duty():
    with pytest.raises(ValueError):
        adc.ring_levels([])
    with pytest.raises(ValueError):
        adc.ring_levels([dc_run([0.5] * 10, 48e6, 128e6, 48e6, 128e6)])


def test_ring_levels_follow_the_run_means_not_each_clock():
    # Each clock's advance is off by half a state, up in the clocks of higher duty and down in the others, and the
    # errors cancel within each run: a line through every clock would be steeper
    levels = (0.30 * 160e6, 0.76 * 160e6, 0.32 * 160e6, 0.74 * 160e6)
    runs = []
    for centre in (0.25, 0.5, 0.75):
        duty = numpy.tile([centre - 0.1, centre + 0.1], 20)
        run = dc_run(duty, *levels)
        run["advances_p"] = run["advances_p"] + numpy.tile([-0.5, 0.5], 20)
        runs.append(run)
    found = adc.ring_levels(runs)
    assert [value / 160e6 for value in found["p"]] == pytest.approx([0.30, 0.76], abs=1e-9)


def test_fitted_model_takes_the_dc_levels_and_drops_the_lags():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import convert

    held = {"f_low_p": 48e6, "f_high_p": 110e6, "f_low_n": 49e6, "f_high_n": 112e6, "c_int": 2.26e-12,
            "tau_fast_p_up": 4.6e-10, "tau_fast_n_down": 5.1e-10, "slow_share_p": 0.1, "tau_slow": 2e-8}
    # Levels at code 11: TRIM_VCO 16 scales them by 32 / 27
    levels = (0.30 * 160e6, 0.76 * 160e6, 0.32 * 160e6, 0.74 * 160e6)
    runs = [dc_run(numpy.full(10, duty), *levels) for duty in (0.25, 0.5, 0.75)]
    fitted = convert.fitted_parameters(held, runs, 16)
    assert fitted["f_low_p"] == pytest.approx(0.30 * 160e6 * 27 / 32)
    assert fitted["f_high_n"] == pytest.approx(0.74 * 160e6 * 27 / 32)
    assert fitted["c_int"] == held["c_int"] and fitted["tau_slow"] == 0 and fitted["tau_fast_p_up"] == 0
    assert fitted["slow_share_p"] == 0 and held["tau_fast_p_up"] == 4.6e-10

    # Ring P's span 62 MHz held, 70 fitted; ring N's 63 held, 56 fitted
    spans = {"f_low_p": 40e6, "f_high_p": 110e6, "f_low_n": 50e6, "f_high_n": 106e6}
    assert convert.span_difference(spans, held, "p") == pytest.approx(8 / 62 * 100)
    assert convert.span_difference(spans, held, "n") == pytest.approx(-7 / 63 * 100)
