import numpy

from dowsa import decim, loop, ring

PERIOD = 1 / loop.FCLK
LEAST_PERIODS = 2
LEAST_SPACING = 0.1  # a state interval shorter than this share of the median is a tap crossing vm twice


def states_at(crossings, instants):
    """A ring's phase in states at each PWM edge, from its state crossings (one state each).

    The ring changes its rate at the edge, so the state interval around the edge is split between the rates of the
    intervals on either side of it rather than read as one straight line. A straight line errs by up to a quarter
    of a state at each edge, 1e-4 of a 100-clock record.
    """
    crossings, instants = numpy.asarray(crossings, float), numpy.asarray(instants, float)
    if crossings.ndim != 1 or len(crossings) < 4 or not numpy.all(numpy.isfinite(crossings)):
        raise ValueError("a ring's phase needs four state crossings or more")
    spacing = numpy.diff(crossings)
    if numpy.any(spacing <= 0) or spacing.min() < LEAST_SPACING * numpy.median(spacing):
        raise ValueError("the state crossings are not one edge moving round the ring (a tap crosses vm twice)")
    if not numpy.all(numpy.isfinite(instants)):
        raise ValueError("an instant is not a number")
    index = numpy.searchsorted(crossings, instants, side="right") - 1
    if numpy.any(index < 1) or numpy.any(index > len(crossings) - 3):
        raise ValueError("an instant lies outside the ring's state crossings, or within one state of their ends")
    before = (instants - crossings[index]) / spacing[index - 1]
    after = (crossings[index + 1] - instants) / spacing[index + 1]
    return index + before / (before + after)


def edge_states(time, taps, reference, edges):
    """A ring's phase in states at each PWM edge, from the crossings of its 15 taps through the reference."""
    return states_at(ring.state_crossings(time, taps, reference), edges)


def rates(edges, states_p, states_n):
    """P + N and P - N in states a clock over the whole PWM periods between the first and the last edge."""
    span = (edges[-1] - edges[0]) / PERIOD
    advance_p, advance_n = states_p[-1] - states_p[0], states_n[-1] - states_n[0]
    return (advance_p + advance_n) / span, (advance_p - advance_n) / span


def whole_periods(edges, states_p, states_n):
    """Both rings' sum and difference in states a clock from their phases at each rising PWM edge, over the whole
    record and over each half of its periods. The difference of a figure between the halves is its resolution.
    """
    edges = numpy.asarray(edges, float)
    states_p, states_n = numpy.asarray(states_p, float), numpy.asarray(states_n, float)
    if edges.ndim != 1 or edges.shape != states_p.shape or edges.shape != states_n.shape:
        raise ValueError("each rising PWM edge needs one phase of each ring")
    if not (numpy.all(numpy.isfinite(edges)) and numpy.all(numpy.isfinite(states_p)) and numpy.all(numpy.isfinite(states_n))):
        raise ValueError("a PWM edge or a ring phase is not a number")
    if len(edges) < LEAST_PERIODS + 1:
        raise ValueError(f"{max(len(edges) - 1, 0)} whole PWM periods, {LEAST_PERIODS} needed")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("the PWM edges do not rise in time")
    middle = (len(edges) - 1) // 2
    whole = rates(edges, states_p, states_n)
    first = rates(edges[:middle + 1], states_p[:middle + 1], states_n[:middle + 1])
    second = rates(edges[middle:], states_p[middle:], states_n[middle:])
    return {"sum": whole[0], "difference": whole[1], "sum_halves": second[0] - first[0],
            "difference_halves": second[1] - first[1], "periods": len(edges) - 1}


def record_reading(time, taps, reference, control, level, start):
    """The whole-period reading of a transistor run from its 30 taps (ring P first), vm and ctlp, from the first
    rising edge of ctlp after start to the last one."""
    if len(taps) != decim.STATES:
        raise ValueError(f"both rings need {decim.STATES} taps, {len(taps)} given")
    edges = loop.crossings(time, control, level, +1)
    edges = edges[edges > start]
    if len(edges) < LEAST_PERIODS + 1:
        raise ValueError(f"{max(len(edges) - 1, 0)} whole PWM periods after {start * 1e9:.3g} ns, {LEAST_PERIODS} needed")
    states_p = edge_states(time, taps[:decim.STAGES], reference, edges)
    states_n = edge_states(time, taps[decim.STAGES:], reference, edges)
    return whole_periods(edges, states_p, states_n)


def model_reading(phases, start):
    """The same reading of a model run from the rows (time, level, phase of ring P, of ring N) that it wrote at
    each PWM edge, phases in cycles, from the first rising edge after start."""
    phases = numpy.asarray(phases, float)
    if phases.ndim != 2 or phases.shape[1] != 4:
        raise ValueError("the model's PWM-edge phases need rows of time, level and both rings' phases")
    rising = phases[(phases[:, 1] == 1) & (phases[:, 0] > start)]
    return whole_periods(rising[:, 0], decim.STATES * rising[:, 2], decim.STATES * rising[:, 3])


def common_change(sums):
    """Change of P + N at -50 % and +50 % against zero input, in %, from {share: sum}."""
    if not {-0.5, 0.0, 0.5} <= set(sums) or not sums[0.0] > 0:
        raise ValueError(f"P + N at -50 %, 0 and +50 % needed, with a positive sum at zero: {sums}")
    return {share: (sums[share] - sums[0.0]) / sums[0.0] * 100 for share in (-0.5, 0.5)}


def even_order(minus, zero, plus):
    """Even-order part of P - N at a symmetric pair of inputs, in % of the step between them."""
    span = plus - minus
    if not span > 0:
        raise ValueError(f"P - N of {minus:.4g} and {plus:.4g} states a clock does not rise with the input")
    return abs(plus + minus - 2 * zero) / span * 100
