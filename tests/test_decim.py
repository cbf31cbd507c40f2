import numpy
import pytest

from dowsa import decim


def ring_words(states):
    """Tap words of an ideal 15-stage ring at the given phase states."""
    words = []
    for state in states:
        edge, half = state % 15, state // 15
        normal = numpy.array([1 if k < edge else 0 for k in range(15)])
        if half:
            normal = 1 - normal
        words.append(normal ^ (numpy.arange(15) % 2))
    return numpy.array(words)


def test_decode_every_state():
    assert list(decim.decode(ring_words(range(30)))) == list(range(30))


def test_decode_rejects_garbled_word():
    with pytest.raises(ValueError):
        decim.decode([[0, 1, 2] + [0] * 12])
    with pytest.raises(ValueError):
        decim.decode([[0, 1] * 7])


def test_every_ideal_state_holds_one_edge():
    assert list(decim.edge_count(ring_words(range(30)))) == [1] * 30
    assert decim.valid(ring_words(range(30))).all()


def test_three_edges_are_counted():
    # Taps 2-3, 7-8 and 11-12 equal: three edges travel in the ring
    word = [0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1]
    assert list(decim.edge_count([word])) == [3]
    assert not decim.valid([word])[0]


def test_edge_count_rejects_garbled_word():
    with pytest.raises(ValueError):
        decim.edge_count([[0, 1, 2] + [0] * 12])
    with pytest.raises(ValueError):
        decim.edge_count([[0, 1] * 7])


def test_held_states_continue_at_the_last_advance():
    words = ring_words([3, 12, 21, 0, 9])
    bad = [0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1]
    words[2] = bad
    words[3] = bad
    states, replaced = decim.held_states(words)
    assert list(states) == [3, 12, 21, 0, 9]
    assert replaced == 2
    # A different last advance gives a different continuation, so the hold is not a copy of the last state
    words = ring_words([3, 5, 7, 0])
    words[3] = bad
    states, replaced = decim.held_states(words)
    assert list(states) == [3, 5, 7, 9] and replaced == 1


def test_held_states_need_a_valid_first_word():
    with pytest.raises(ValueError):
        decim.held_states([[0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1]])


def test_advance_unwraps_modulo_30():
    assert list(decim.advance([28, 7, 29, 0])) == [9, 22, 1]


def phase_states(frequency_ratio, clocks, start=0.0):
    return (numpy.floor(start + 30 * frequency_ratio * numpy.arange(clocks)).astype(int)) % 30


def test_dc_code_matches_gain():
    # Ring P at 0.55 fclk and ring N at 0.55 fclk give zero; 0.6 and 0.5 give 32000 x 3
    clocks = 200
    zero = decim.output_codes(phase_states(0.55, clocks), phase_states(0.55, clocks, 0.5))
    assert abs(zero[-1]) <= 32000 * 2 / 86 * 2
    code = decim.output_codes(phase_states(0.6, clocks), phase_states(0.5, clocks, 0.3))
    assert code[-1] == pytest.approx(32000 * 3, abs=2 * 1600)


def test_swapped_rings_change_sign():
    clocks = 200
    forward = decim.output_codes(phase_states(0.7, clocks), phase_states(0.4, clocks))[-1]
    swapped = decim.output_codes(phase_states(0.4, clocks), phase_states(0.7, clocks))[-1]
    assert forward > 200000 and swapped == -forward


def test_ramp_gives_known_codes():
    # A ring whose advance grows by one state every 40 clocks: each word is the triangle-weighted mean x 32000
    steps = numpy.repeat(numpy.arange(10, 20), 40)
    states_p = numpy.concatenate([[0], numpy.cumsum(steps)]) % 30
    states_n = numpy.zeros_like(states_p)
    codes = decim.output_codes(states_p, states_n)
    direct = decim.sinc2(decim.carrier_comb(steps))
    assert list(codes) == list(direct)
    assert numpy.all(numpy.diff(codes[1:]) == 32000)


def test_wrong_modulus_or_dropped_tap_fails():
    clocks = 200
    states_p, states_n = phase_states(0.8, clocks), phase_states(0.3, clocks)
    good = decim.output_codes(states_p, states_n)[-1]
    assert good == pytest.approx(32000 * 15, abs=2 * 1600)
    wrong_modulus = numpy.diff(states_p) % 32
    assert decim.sinc2(decim.carrier_comb(wrong_modulus))[-1] != pytest.approx(32000 * 24, abs=2 * 1600)
    dropped = decim.moving_sum(decim.moving_sum(decim.advance(states_p), 4), 4)
    assert decim.sinc2(dropped)[-1] == pytest.approx(16 / 20 * 32000 * 24, abs=2 * 1600)


def test_too_short_record_fails():
    with pytest.raises(ValueError):
        decim.output_codes(numpy.zeros(50, dtype=int), numpy.zeros(50, dtype=int))


def test_code_steps_catch_a_fold():
    assert decim.code_steps([-200000, 3, 200000]) == 199997
    assert decim.code_steps([-200000, 250000, 200000]) < 0


def test_droop_of_the_comb_and_sinc2():
    # The loss across the band that the datasheet plots: 4.3 dB at 1.5 MHz and 7.9 dB at 2 MHz
    assert decim.droop_db([0.0])[0] == pytest.approx(0.0, abs=1e-9)
    assert list(decim.droop_db([1.5e6, 2e6])) == pytest.approx([-4.27, -7.93], abs=0.01)
    assert decim.droop_db([4e6])[0] < -100
