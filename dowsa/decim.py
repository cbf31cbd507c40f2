import numpy

from dowsa import loop

STAGES = 15
STATES = 2 * STAGES
COMB = (4, 5)
DECIMATION = 40
GAIN = COMB[0] * COMB[1] * DECIMATION ** 2
SPAN = sum(COMB) - len(COMB) + 2 * DECIMATION - 1


def decode(words):
    """Phase state 0 to 29 of each sampled 15-tap word (tap 0 first).

    Odd taps are inverted, which turns the ring into a thermometer with one boundary at the travelling edge.
    The count of ones then gives the position, and tap 0 tells the half period.
    """
    words = numpy.atleast_2d(numpy.asarray(words, dtype=int))
    if words.shape[-1] != STAGES or not numpy.isin(words, (0, 1)).all():
        raise ValueError(f"a tap word has {STAGES} bits of 0 or 1, not {words.shape[-1]} of {numpy.unique(words)}")
    normal = words ^ (numpy.arange(STAGES) % 2)
    ones = normal.sum(axis=-1)
    return numpy.where(normal[:, 0] == 1, ones, STATES - ones) % STATES


def edge_count(words):
    """Travelling edges held in each 15-tap word: adjacent taps at the same level, tap 14 to tap 0 included."""
    words = numpy.atleast_2d(numpy.asarray(words, dtype=int))
    if words.shape[-1] != STAGES or not numpy.isin(words, (0, 1)).all():
        raise ValueError(f"a tap word has {STAGES} bits of 0 or 1, not {words.shape[-1]} of {numpy.unique(words)}")
    return (words == numpy.roll(words, -1, axis=-1)).sum(axis=-1)


def valid(words):
    """A word is valid when its ring holds exactly one edge."""
    return edge_count(words) == 1


def held_states(words):
    """Phase states with each invalid word replaced by the last state plus the last advance, modulo 30.

    Returns the states and the number of words replaced. The first word must be valid, so there is a state to hold.
    """
    states = decode(words)
    good = valid(words)
    if len(states) and not good[0]:
        raise ValueError("the first word holds no single edge, so there is no state to continue from")
    held, last_advance = states.copy(), 0
    for k in range(1, len(held)):
        if good[k]:
            last_advance = (held[k] - held[k - 1]) % STATES
        else:
            held[k] = (held[k - 1] + last_advance) % STATES
    return held, int((~good).sum())


def advance(states):
    """Phase advance per clock, unwrapped modulo 30 (both rings stay below the clock)."""
    return numpy.diff(numpy.asarray(states, dtype=int)) % STATES


def moving_sum(values, taps):
    values = numpy.asarray(values, dtype=numpy.int64)
    return numpy.convolve(values, numpy.ones(taps, dtype=numpy.int64))[taps - 1:len(values)]


def carrier_comb(steps):
    """The 4-tap and 5-tap moving sums at the clock rate (nulls at fclk/4 and fclk/5)."""
    for taps in COMB:
        steps = moving_sum(steps, taps)
    return steps


def sinc2(values, decimation=DECIMATION, last=True):
    """Second-order sinc decimator. Output words are aligned so that the last one ends on the last input."""
    filtered = moving_sum(moving_sum(values, decimation), decimation)
    if last:
        return filtered[::-1][::decimation][::-1]
    return filtered[decimation - 1::decimation]


def output_codes(states_p, states_n):
    """Decimator output from the phase states of ring P (rising edge) and ring N (falling edge).

    Each ring's advance passes the carrier comb, ring N is subtracted from ring P, and sinc2 decimates by 40.
    The last word covers the last 86 clocks.
    """
    states_p, states_n = numpy.asarray(states_p), numpy.asarray(states_n)
    if len(states_p) != len(states_n):
        raise ValueError("both rings need the same number of samples")
    difference = carrier_comb(advance(states_p)) - carrier_comb(advance(states_n))
    if len(difference) < 2 * DECIMATION - 1:
        raise ValueError(f"{len(states_p)} samples give no complete output word; at least {SPAN + 1} are needed")
    return sinc2(difference)


def code_steps(codes):
    """Least step between the codes of rising DC inputs, in LSB; negative where the codes are not monotonic."""
    codes = numpy.asarray(codes)
    if len(codes) < 2:
        raise ValueError("a step needs at least two codes")
    return numpy.diff(codes).min()


def droop_db(frequencies):
    """Gain of the carrier comb and sinc2 at each frequency, relative to DC."""
    taps = numpy.ones(1)
    for length in (*COMB, DECIMATION, DECIMATION):
        taps = numpy.convolve(taps, numpy.ones(length))
    response = numpy.abs([numpy.sum(taps * numpy.exp(-2j * numpy.pi * f / loop.FCLK * numpy.arange(len(taps))))
                          for f in numpy.atleast_1d(frequencies)])
    return 20 * numpy.log10(response / taps.sum())
