import numpy

from dowsa import loop

STAGES = 15
SUM_TARGET = 1.1  # f_low + f_high over fclk, 33 states a clock
CODES = range(32)
HOLD = 100e-9  # the bias lines recover over tens of ns
FINAL_INTERVALS = 16
# The mean of both rails still ripples at 15 f, because a rising transition draws a broad pulse from the top rail
# and a falling one a sharp pulse into the bottom rail. Only a window of two stage intervals removes it.
WINDOW_INTERVALS = 2


def _vectors(time, *signals):
    time = numpy.asarray(time, float)
    signals = [numpy.asarray(signal, float) for signal in signals]
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("a waveform needs a time vector of two points or more")
    for signal in signals:
        if signal.shape != time.shape:
            raise ValueError(f"a waveform of {signal.shape} points does not match {time.shape} time points")
        if not numpy.all(numpy.isfinite(signal)):
            raise ValueError("a waveform holds a non-finite value")
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time must be finite and rising")
    return time, signals


def edges(time, tap, reference, start=-numpy.inf, stop=numpy.inf):
    """Rising crossings of a tap through the reference (a level or a waveform) within [start, stop]."""
    time, (tap,) = _vectors(time, tap)
    difference = tap - numpy.broadcast_to(numpy.asarray(reference, float), tap.shape)
    found = loop.crossings(time, difference, 0.0, +1)
    return found[(found >= start) & (found <= stop)]


def frequency(time, tap, reference, start=-numpy.inf, stop=numpy.inf, least_cycles=8):
    """Mean ring frequency over the whole periods between the first and last rising crossing in the window."""
    return loop.frequency(edges(time, tap, reference, start, stop), least_cycles)


def tap_frequency(time, taps, reference, start, stop, least_edges=8):
    """Ring frequency from the rising crossings of all its taps within [start, stop].

    The taps of a ring rise one after another, 15 times a period, so a short record still holds enough edges.
    """
    found = numpy.sort(numpy.concatenate([edges(time, tap, reference, start, stop) for tap in taps]))
    if len(found) < least_edges + 1:
        raise ValueError(f"{len(found)} tap edges between {start * 1e9:.3g} and {stop * 1e9:.3g} ns, "
                         f"{least_edges + 1} needed for a frequency")
    return (len(found) - 1) / (found[-1] - found[0]) / len(taps)


def window_average(time, signal, width, instants):
    """Boxcar mean of the signal over width, centred on each instant, from its running integral."""
    time, (signal,) = _vectors(time, signal)
    if not width > 0:
        raise ValueError("the averaging window must be positive")
    instants = numpy.asarray(instants, float)
    if numpy.any(instants - width / 2 < time[0]) or numpy.any(instants + width / 2 > time[-1]):
        raise ValueError("an averaging window runs past the waveform")
    integral = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    return (numpy.interp(instants + width / 2, time, integral) - numpy.interp(instants - width / 2, time, integral)) / width


def supply_current(top, bottom):
    """A ring's current as the mean of what its starve devices draw from the top rail and return to the bottom one.

    Rising transitions draw on the top rail and falling ones on the bottom, one of them every stage interval
    1 / (30 f), and the clamp and switch bursts of a level step show on both rails.
    """
    top, bottom = numpy.asarray(top, float), numpy.asarray(bottom, float)
    if top.shape != bottom.shape or top.ndim != 1:
        raise ValueError(f"rail currents of {top.shape} and {bottom.shape} points do not pair up")
    return (top + bottom) / 2


def _last_exit(time, current, edge, stop, width, final, tolerance):
    """The first instant after the window-averaged current last leaves tolerance of final, on a grid of a fiftieth
    of the window from the edge, and whether it settled there. One that never settles gives the grid's last instant."""
    instants = numpy.arange(edge, stop - width / 2, width / 50)
    averaged = window_average(time, current, width, instants)
    outside = numpy.nonzero(numpy.abs(averaged - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return edge, True
    if outside[-1] + 1 >= len(instants):
        return instants[-1], False
    return instants[outside[-1] + 1], True


def settling_time(time, current, edge, new_frequency, stop=None, tolerance=0.01, hold=HOLD, final_intervals=FINAL_INTERVALS):
    """Time from the control edge to the last exit of the averaged ring current from tolerance of its final value.

    The current is the mean of both rails (supply_current), averaged over WINDOW_INTERVALS stage intervals
    1 / (30 f) of the new level centred on each instant. The record must hold the new level for hold after the
    edge, so that the bias lines have recovered, and the final value is the mean over its last final_intervals
    stage intervals. A current that is still outside at the end reads the whole record.
    """
    time, (current,) = _vectors(time, current)
    if not new_frequency > 0:
        raise ValueError("the ring frequency after the step must be positive")
    stop = time[-1] if stop is None else min(stop, time[-1])
    interval = 1 / (2 * STAGES * new_frequency)
    width = WINDOW_INTERVALS * interval
    tail = final_intervals * interval
    if not time[0] + width / 2 <= edge <= stop - hold:
        raise ValueError(f"the record holds the new level {(stop - edge) * 1e9:.3g} ns after the edge, "
                         f"{hold * 1e9:.3g} ns needed")
    final = window_average(time, current, tail, [stop - tail / 2])[0]
    if final == 0:
        raise ValueError("the final ring current is zero")
    instant, settled = _last_exit(time, current, edge, stop, width, final, tolerance)
    return (instant if settled else stop) - edge


def worst_settling(settles):
    """The longest of the four settling times, from {(ring, direction): seconds} over rings p and n, up and down."""
    wanted = {(name, direction) for name in "pn" for direction in ("up", "down")}
    if set(settles) != wanted:
        raise ValueError(f"settling times for {sorted(wanted)} needed, got {sorted(settles)}")
    return loop.worst(settles.values(), lowest=False)


def former_settling_time(time, current, edge, new_frequency, stop=None, tolerance=0.01, tail_windows=10):
    """Settling as first measured, kept for comparison with the figures recorded before settling_time.

    One rail's current is averaged over 1 / (15 f), two stage intervals of the new level, centred on each instant,
    which removes the ripple of the 15 rising transitions a period. The final value is the mean over the last
    tail_windows such windows before stop, so a tail slower than the record hides in it.
    """
    time, (current,) = _vectors(time, current)
    if not new_frequency > 0:
        raise ValueError("the ring frequency after the step must be positive")
    stop = time[-1] if stop is None else min(stop, time[-1])
    width = 1 / (STAGES * new_frequency)
    tail = tail_windows * width
    if not time[0] + width / 2 <= edge < stop - tail - width:
        raise ValueError(f"the record ends {(stop - edge) * 1e9:.3g} ns after the edge, too short to settle and average")
    final = window_average(time, current, tail, [stop - tail / 2])[0]
    if final == 0:
        raise ValueError("the final ring current is zero")
    instant, _ = _last_exit(time, current, edge, stop, width, final, tolerance)
    return instant - edge


def clocks_to_valid(valid, run=64):
    """Clocks before the first of run valid words in a row, from one flag a clock; the record length when the
    words never hold that long."""
    valid = numpy.asarray(valid)
    if valid.ndim != 1 or valid.dtype != bool:
        raise ValueError("validity needs one true or false flag a clock")
    streak = 0
    for clock, good in enumerate(valid):
        streak = streak + 1 if good else 0
        if streak == run:
            return clock + 1 - run
    return len(valid)


def worse_clocks_to_valid(flags, run=64):
    """Clocks to valid of the worse ring, from one list of flags a ring, and whether the record decides it.

    A record decides when the worse ring holds run valid words in a row within it. An undecided record reads its
    own length, which a longer record may still beat."""
    lengths = {len(numpy.asarray(ring_flags)) for ring_flags in flags}
    if len(lengths) != 1:
        raise ValueError(f"every ring needs a flag for each clock of one record, got lengths {sorted(lengths)}")
    worst = int(loop.worst([clocks_to_valid(ring_flags, run) for ring_flags in flags], lowest=False))
    return worst, worst < lengths.pop()


def pick_code(sums, target=SUM_TARGET):
    """The TRIM_VCO code that the calibration keeps: searching upward from code 0, the first code whose sum reaches
    the target or the one below it, whichever is nearer. Returns None when the codes given do not decide it."""
    for code in sums:
        if code not in CODES:
            raise ValueError(f"trim code {code} is outside 0 to 31")
        if not numpy.isfinite(sums[code]):
            raise ValueError(f"the sum at code {code} is not a number")
    if 0 in sums and sums[0] >= target:
        return 0
    if 31 in sums and sums[31] < target:
        return 31
    for code in sorted(sums):
        below = code - 1
        if code > 0 and below in sums and sums[below] < target <= sums[code]:
            return below if target - sums[below] < sums[code] - target else code
    return None


def worst_levels(frequencies):
    """The lowest low and the highest high frequency over both rings, from {(ring, level): frequency}."""
    lows = [value for (ring, level), value in frequencies.items() if level == "low"]
    highs = [value for (ring, level), value in frequencies.items() if level == "high"]
    if not lows or not highs:
        raise ValueError(f"both levels are needed, got {sorted(frequencies)}")
    return loop.worst(lows, lowest=True), loop.worst(highs, lowest=False)


def sampler_errors(time, channels, reference, vddd, period, margin, late_after, start=-numpy.inf):
    """Missed and late SAFF decisions, each sorted by the direction of the tap crossing nearest the sampling edge.

    channels holds (tap, clock, q) for each flip-flop. A decision is read half a period after the rising clock edge
    and compared with the tap against the reference at that edge. A decision within margin of a tap crossing may go
    either way and is not judged. A right decision is late when q last crosses mid-rail more than late_after after
    the edge.
    """
    time, (reference,) = _vectors(time, reference)
    counts = {"decisions": 0, "missed_rising": 0, "missed_falling": 0, "late_rising": 0, "late_falling": 0}
    if not channels:
        raise ValueError("no flip-flop to judge")
    for tap, clock, output in channels:
        time, (tap, clock, output) = _vectors(time, tap, clock, output)
        sampling = loop.crossings(time, clock, vddd / 2, +1)
        sampling = sampling[(sampling > start) & (sampling + period / 2 <= time[-1])]
        rising = loop.crossings(time, tap - reference, 0.0, +1)
        falling = loop.crossings(time, tap - reference, 0.0, -1)
        crossings = numpy.concatenate((rising, falling))
        directions = numpy.concatenate((numpy.ones(len(rising)), -numpy.ones(len(falling))))
        if len(crossings) == 0:
            raise ValueError("a tap never crosses the reference")
        output_edges = numpy.concatenate((loop.crossings(time, output, vddd / 2, +1), loop.crossings(time, output, vddd / 2, -1)))
        for edge in sampling:
            nearest = numpy.argmin(numpy.abs(crossings - edge))
            if abs(crossings[nearest] - edge) < margin:
                continue
            kind = "rising" if directions[nearest] > 0 else "falling"
            counts["decisions"] += 1
            expected = numpy.interp(edge, time, tap) > numpy.interp(edge, time, reference)
            read = numpy.interp(edge + period / 2, time, output) > vddd / 2
            if read != expected:
                counts[f"missed_{kind}"] += 1
                continue
            changes = output_edges[(output_edges > edge) & (output_edges <= edge + period / 2)]
            if len(changes) and changes.max() > edge + late_after:
                counts[f"late_{kind}"] += 1
    return counts


SLOW_AFTER = 4e-9  # the fast part has gone by then, only the bias lines are still moving
SLOW_SPANS = 3  # a slow part is only told from a drift or the ripple's residue when the record holds 3 of its time constants
SLOW_LEAST = 0.002  # share of the step below the ripple's residue after the window


def _area(values, time):
    return float(numpy.sum(numpy.diff(time) * (values[1:] + values[:-1]) / 2))


def _exponential_moments(spans, first, second):
    """Time constant of a decaying exponential whose first two moments over a window of length spans are first and
    second (the latter taken from the window's start), by bisection on their ratio."""
    ratio = second / first

    def mean_time(tau):
        decay = numpy.exp(-spans / tau)
        return tau - spans * decay / (1 - decay)

    low, high = spans * 1e-4, spans * 1e3
    if not mean_time(low) < ratio < mean_time(high):
        return None
    for _ in range(100):
        middle = numpy.sqrt(low * high)
        low, high = (middle, high) if mean_time(middle) < ratio else (low, middle)
    return float(numpy.sqrt(low * high))


def slow_part(time, current, edge, new_frequency, stop, slow_after=SLOW_AFTER):
    """Share of the step and time constant of the slow part of a ring current's step at edge.

    The current is averaged over two stage intervals of the new level, and its deficit d = (final - i) / (final -
    initial) after slow_after is matched by a exp(-t / tau) with the same first two moments. The fast part has gone
    by slow_after, so only the bias lines' recovery is left. Returns (share, tau), both 0 where nothing is left or
    where the record is too short to tell the slow part from a drift.
    """
    time, (current,) = _vectors(time, current)
    if not new_frequency > 0:
        raise ValueError("the ring frequency after the step must be positive")
    width = WINDOW_INTERVALS / (2 * STAGES * new_frequency)
    tail = FINAL_INTERVALS / (2 * STAGES * new_frequency)
    if not time[0] + tail <= edge < stop - slow_after - tail - width or stop > time[-1]:
        raise ValueError(f"the record from {time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns does not hold the levels "
                         f"around the edge at {edge * 1e9:.3g} ns up to {stop * 1e9:.3g} ns")
    initial = window_average(time, current, tail, [edge - tail / 2])[0]
    final = window_average(time, current, tail, [stop - tail / 2])[0]
    if abs(final - initial) < 1e-3 * max(abs(final), abs(initial)):
        raise ValueError("the current does not step at the edge")
    grid = numpy.arange(edge + slow_after, stop - width / 2, width / 20)
    deficit = (final - window_average(time, current, width, grid)) / (final - initial)
    spans = grid[-1] - grid[0]
    first = _area(deficit, grid)
    second = _area(deficit * (grid - grid[0]), grid)
    tau = _exponential_moments(spans, first, second) if first > 0 else None
    if tau is None or tau > spans / SLOW_SPANS:
        return 0.0, 0.0
    share = first / (tau * (numpy.exp(-slow_after / tau) - numpy.exp(-(slow_after + spans) / tau)))
    return (float(share), tau) if share >= SLOW_LEAST else (0.0, 0.0)


def state_crossings(time, taps, reference):
    """Every crossing of the ring's taps through the reference, in time order. A ring holding one edge moves one
    state, a thirtieth of a cycle, at each, so the index of a crossing counts its phase."""
    time, taps = _vectors(time, *taps)
    if len(taps) != STAGES:
        raise ValueError(f"a ring has {STAGES} taps, {len(taps)} given")
    found = [loop.crossings(time, tap - numpy.broadcast_to(numpy.asarray(reference, float), tap.shape), 0.0, sign)
             for tap in taps for sign in (+1, -1)]
    return numpy.sort(numpy.concatenate(found))


def phase_lag(crossings, edge, stop, share=0.0, tau_slow=0.0):
    """Area of a ring's frequency deficit after a level step at edge, in seconds of the whole step.

    The phase of the last cycle before the edge is carried forward to the edge at the old frequency, and that of
    the last cycle before stop back to it at the final one. The ring is as far behind an instant step as the gap,
    divided by the frequency step. Each frequency comes from the same state one cycle apart, and each phase is the
    mean over a whole cycle of states, so unequal stages cancel. The slow part still running at the end of the
    record (share, tau_slow) is added back first.
    """
    crossings = numpy.asarray(crossings, float)
    count = 2 * STAGES
    before = numpy.nonzero(crossings < edge)[0]
    after = numpy.nonzero((crossings > edge) & (crossings <= stop))[0]
    if len(before) < 2 * count or len(after) < 2 * count:
        raise ValueError(f"{len(before)} state crossings before the edge and {len(after)} after it, "
                         f"two cycles ({2 * count}) needed on each side")
    early, late = before[-count:], after[-count:]
    old = numpy.mean(1 / (crossings[early] - crossings[early - count]))
    since = crossings[late] - edge
    midway = (crossings[late] + crossings[late - count]) / 2 - edge
    measured = 1 / (crossings[late] - crossings[late - count])
    step = numpy.mean(measured) - old
    if abs(step) < 1e-3 * old:
        raise ValueError("the ring frequency does not step at the edge")
    decay = (lambda t: numpy.exp(-t / tau_slow)) if tau_slow > 0 else (lambda t: 0.0 * t)
    new = numpy.mean(measured + step * share * decay(midway))
    step = new - old
    start = numpy.mean(early / count + old * (edge - crossings[early]))
    final = numpy.mean(late / count - step * share * tau_slow * decay(since) - new * since)
    return (start - final) / step


PWM_HARMONICS = 25  # 15 to 40 read the same asymmetry within 1 ps at tt, more only add to its error
LANDING_HARMONICS = 2
LEAST_PWM_PERIODS = 6
LANDING_SPREAD = 0.8  # largest resultant of the landing phases, 1 where every edge lands at one phase
FAST_GUESS = 0.5e-9  # time shape of a landing phase's extra lag, only its first ns matter


def landing_phases(crossings, edges, offsets=None):
    """Where each edge lands in the ring's two-state cycle (one rising and one falling tap crossing), 0 to 1.

    offsets, where given, are the 30 states' own phase offsets in cycles, taken off each crossing first.
    """
    after = numpy.searchsorted(crossings, edges)
    if numpy.any(after < 1) or numpy.any(after >= len(crossings)):
        raise ValueError("an edge lies outside the ring's state crossings")
    count = 2 * STAGES
    states = numpy.arange(len(crossings), dtype=float)
    if offsets is not None:
        states -= count * numpy.asarray(offsets)[numpy.arange(len(crossings)) % count]
    position = numpy.interp(edges, crossings, states)
    return position % 2 / 2


def pwm_mean_frequencies(crossings, rises, falls, windows, groups=None, harmonics=PWM_HARMONICS,
                         landing=LANDING_HARMONICS, least_periods=LEAST_PWM_PERIODS):
    """A ring's mean frequency over the whole PWM periods of each window, and its jackknife replicates.

    Each window takes the rising PWM edges within it, and every state crossing between its first and last is one
    thirtieth of a cycle further on. The phase is fitted as a line in time for each window, a periodic part (a
    Fourier series of the PWM period) for each group of windows at one rate (groups, one label a window, each
    window its own group where None), one offset for each of the 30 states, and, after every PWM edge, an extra lag
    that depends on where the edge lands in the ring's two-state cycle. That lag moves one step's area by tens of
    ps, and its mean over landing phases is kept in the slope. Each group needs least_periods in all. Returns the
    frequencies and, for the error, the same fit with each PWM period left out in turn (one row each, in the order
    of the windows and their periods), because the residuals within a period are not independent and neighbouring
    windows disagree by more than the residuals alone would give.
    """
    crossings = numpy.asarray(crossings, float)
    rises, falls = numpy.asarray(rises, float), numpy.asarray(falls, float)
    if crossings.ndim != 1 or len(crossings) < 2 or numpy.any(numpy.diff(crossings) <= 0) \
            or not numpy.all(numpy.isfinite(crossings)):
        raise ValueError("state crossings must be finite and rising")
    groups = list(range(len(windows))) if groups is None else list(groups)
    if len(groups) != len(windows) or not windows:
        raise ValueError(f"{len(groups)} group labels for {len(windows)} windows")
    count = 2 * STAGES
    periods, indices, clusters, positions, wholes = [], [], [], [], []
    for number, (start, stop) in enumerate(windows):
        inside = rises[(rises >= start) & (rises <= stop)]
        if len(inside) < 3:
            raise ValueError(f"{max(len(inside) - 1, 0)} whole PWM periods between {start * 1e9:.4g} and "
                             f"{stop * 1e9:.4g} ns, 2 needed in each window")
        if crossings[0] >= inside[0] or crossings[-1] <= inside[-1]:
            raise ValueError(f"the ring's state crossings do not span the PWM periods from {inside[0] * 1e9:.4g} ns")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
        wholes.append(len(inside) - 1)
        index = numpy.nonzero((crossings >= inside[0]) & (crossings < inside[-1]))[0]
        positions.append((crossings[index] - inside[0]) / periods[-1])
        indices.append(index)
        clusters.append(number * 100000 + numpy.floor(positions[-1]).astype(int))
    for label in set(groups):
        whole = sum(wholes[k] for k in range(len(windows)) if groups[k] == label)
        if whole < least_periods:
            raise ValueError(f"{whole} whole PWM periods at one rate, {least_periods} needed")
    index, cluster, position = numpy.concatenate(indices), numpy.concatenate(clusters), numpy.concatenate(positions)
    time = crossings[index]
    periods = numpy.array(periods)

    # LINES AND PERIODIC PARTS
    rows = numpy.repeat(numpy.arange(len(windows)), [len(part) for part in indices])
    columns = []
    for number in range(len(windows)):
        inside = rows == number
        columns += [inside.astype(float), inside * position]
    for label in sorted(set(groups)):
        inside = numpy.isin(rows, [k for k in range(len(windows)) if groups[k] == label])
        for harmonic in range(1, harmonics + 1):
            columns += [inside * numpy.cos(2 * numpy.pi * harmonic * position),
                        inside * numpy.sin(2 * numpy.pi * harmonic * position)]
    width = len(columns)
    slopes = [2 * number + 1 for number in range(len(windows))]

    # LANDING PHASES AND STATES
    first = min(start for start, _ in windows) - 2 * periods.max()
    edges = [edges[(edges > first) & (edges < time[-1])] for edges in (rises, falls)]
    shapes = []
    for moments in edges:
        since = time[:, None] - moments[None, :]
        shapes.append(numpy.where(since > 0, -numpy.expm1(-numpy.clip(since, 0, None) / FAST_GUESS), 0.0))
    # A state's offset moves with the level, because the rising and falling transitions do not scale alike with
    # the starve current, so each state has one offset and one more in proportion to the PWM level.
    level = shapes[0].sum(axis=1) - shapes[1].sum(axis=1)
    level -= numpy.floor(level.min())
    state = index % count
    columns += [(state == k).astype(float) for k in range(1, count)]
    columns += [(state == k) * level for k in range(1, count)]
    phase = index / count

    # The landing phases come from the crossings, whose unequal states bend them, so a second pass takes them
    # with the states' offsets from the first.
    offsets = None
    for _ in range(2):
        extra = []
        for moments, shape in zip(edges, shapes):
            phases = landing_phases(crossings, moments, offsets)
            for harmonic in range(1, landing + 1):
                if abs(numpy.mean(numpy.exp(2j * numpy.pi * harmonic * phases))) > LANDING_SPREAD:
                    raise ValueError("the PWM edges land at nearly one phase of the ring (or two opposite ones), so "
                                     "their lag is that phase's")
            for harmonic in range(1, landing + 1):
                extra += [shape @ numpy.cos(2 * numpy.pi * harmonic * phases), shape @ numpy.sin(2 * numpy.pi * harmonic * phases)]
        matrix = numpy.column_stack(columns + extra)
        if len(index) < 2 * matrix.shape[1]:
            raise ValueError(f"{len(index)} state crossings in the PWM periods, too few for the fit")
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, phase, rcond=None)
        if rank < matrix.shape[1]:
            raise ValueError("the state crossings do not fill the PWM periods, so the fit has no single solution")
        offsets = numpy.concatenate(([0.0], solution[width:width + count - 1]))

    # ERROR, ONE PWM PERIOD LEFT OUT AT A TIME
    replicates = []
    for label in numpy.unique(cluster):
        kept = cluster != label
        partial, *_ = numpy.linalg.lstsq(matrix[kept], phase[kept], rcond=None)
        replicates.append(partial[slopes] / periods)
    return solution[slopes] / periods, numpy.array(replicates)
