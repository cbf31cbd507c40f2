import math
from pathlib import Path

import numpy

from dowsa import adc, limit_cycle, loop, model, pair, ring, sampler, spice

ROOT = Path(__file__).resolve().parent.parent
BAND = 2e6
NOISE_START = 1e3  # lowest frequency of the .noise decks
CMP_SWING = 0.3
CMP_SLOW = 200e-9  # ramp time across the swing for the static thresholds, 3 mV/ns
CMP_SETTLE = 20e-9
WARM_UP = 10e-9
HOLD = 80e-9  # 3 of the slowest time constants of the bias lines that the slow part can tell
SHORT_HOLDS = 6
SHORT_HOLD = 46e-9  # two cycles of the slowest ring and its fast part
SHORT_HOLD_STEP = 0.77e-9  # moves each edge to another phase of the rings
RESPONSE_STEP = "50p"
# The loop's own span of rates, from near full scale to zero input, in whole PWM periods read. The slow rate read
# before and after the fast one, 3 periods each, gave 9 to 14 ps of error at tt, against 2.3 ps for one window a rate.
LAG_SCHEDULE = ((31e6, 6), (46e6, 8))
LAG_SETTLE_PERIODS = 1
LAG_TAIL = 2e-9
# Each rate is moved so that a ring at its mean advances a whole number of its two-state cycles and 0.3 more in a
# PWM period, because at a whole number every edge lands at one phase, and the lag of that one phase is read.
LANDING_STEP = 0.3
# A PWM reading less certain than this leaves the split to the steps' own areas, whose scatter gives their error
STARVE_DEVICES = 30  # 15 pull-up and 15 pull-down starve devices a ring, each alone in its transition


def lag_rate(nominal, mean_frequency, step=LANDING_STEP):
    """The PWM rate next to nominal at which a ring at mean_frequency advances step past whole two-state cycles."""
    cycles = ring.STAGES * mean_frequency / nominal
    return ring.STAGES * mean_frequency / (round(cycles - step) + step)


def deck(name, where, values, parents=()):
    """A plain deck of bench/ with the corner's models and cells ahead of it and its .param values filled in."""
    title, body = (ROOT / "bench" / f"{name}.sp").read_text().split("\n", 1)
    text = adc.preamble(title, where, parents=parents, std_cells=False)
    text += ".param " + " ".join(f"{key}={value:.6g}" for key, value in values.items()) + "\n" if values else ""
    return text + body


def code_bits(prefix, code):
    return {f"{prefix}{4 - k}": bit for k, bit in enumerate(adc.bits(code))}


def opamp(where, folder, trim_lc=adc.TYPICAL_CODE):
    """Open-loop DC gain and unity-gain frequency of the op-amp with its integrator loads, and R_in and R_fb."""
    found = spice.values(spice.run(deck("model_opamp", where, code_bits("lc", trim_lc), ("dowsa_frontend",)), folder, "opamp"))
    for name in ("a0_db", "gbw_hz", "r_in_ohm", "r_fb_ohm"):
        if name not in found:
            raise spice.SimulationError(f"the op-amp deck printed no {name}")
    return {"a0": 10 ** (found["a0_db"] / 20), "gbw": found["gbw_hz"], "r_in": found["r_in_ohm"], "r_fb": found["r_fb_ohm"]}


def comparator(where, folder, slope):
    """Thresholds from a slow ramp and delays from ramps at the integrator's slope, to the feedback drivers' edges.

    The thresholds are the differential inputs at which ctlp rises (vth_high) and falls (vth_low) on the slow ramp.
    Each delay runs from the fast ramp's crossing of its static threshold to the mean crossing of fbp and fbn.
    """
    values = {"swing": CMP_SWING, "slow": CMP_SLOW, "settle": CMP_SETTLE, "slope": slope}
    spice.run(deck("model_cmp", where, values), folder, "cmp")
    moment, difference, ctlp, ctln, fbp, fbn = spice.read_table(Path(folder) / "cmp.txt", 5)
    half = where["vdd"] / 2
    rises, falls = loop.crossings(moment, ctlp, half, +1), loop.crossings(moment, ctlp, half, -1)
    if len(rises) != 2 or len(falls) != 2:
        raise spice.SimulationError(f"ctlp rose {len(rises)} and fell {len(falls)} times over two ramps, twice each expected")
    high, low = float(numpy.interp(rises[0], moment, difference)), float(numpy.interp(falls[0], moment, difference))
    fast = moment > 2 * CMP_SLOW + CMP_SETTLE / 2
    reached_high = loop.crossings(moment[fast], difference[fast], high, +1)
    reached_low = loop.crossings(moment[fast], difference[fast], low, -1)
    drivers = []
    for signal, direction in ((fbn, +1), (fbp, -1), (fbn, -1), (fbp, +1)):
        found = loop.crossings(moment[fast], signal[fast], half, direction)
        if len(found) != 1:
            raise spice.SimulationError("a feedback driver did not switch exactly once on a fast ramp")
        drivers.append(found[0])
    return {"vth_high": high, "vth_low": low, "td_rise": (drivers[0] + drivers[1]) / 2 - reached_high[0],
            "td_fall": (drivers[2] + drivers[3]) / 2 - reached_low[0]}


def frontend_noise(where, folder, trim_lc):
    """In-band noise of the front end referred to the input, in V rms over 1 kHz to 2 MHz."""
    text = spice.run(deck("model_noise", where, code_bits("lc", trim_lc), ("dowsa_frontend",)), folder, "noise")
    found = spice.values(text)
    if "frontend_noise_uvrms" not in found:
        raise spice.SimulationError("the front-end noise deck printed no frontend_noise_uvrms")
    return found["frontend_noise_uvrms"] * 1e-6


def starve_noise(where, folder, trim_vco):
    """Relative in-band current noise of the starve devices at both levels: each device's own, and the part that
    the bias lines bring to every stage of both rings alike."""
    found = spice.values(spice.run(deck("model_starve", where, code_bits("vco", trim_vco)), folder, "starve"))
    result = {}
    for device in ("n", "p"):
        for level in ("low", "high"):
            current = abs(found[f"{device}_{level}_ua"]) * 1e-6
            total, own = found[f"{device}_{level}_noise_na"] * 1e-9, found[f"{device}_{level}_own_noise_na"] * 1e-9
            result[(device, level, "own")] = own / current
            result[(device, level, "common")] = math.sqrt(max(total ** 2 - own ** 2, 0.0)) / current
    common = [math.sqrt(max(found[f"n_low_{at}_pa"] ** 2 - found[f"n_low_own_{at}_pa"] ** 2, 0.0)) for at in ("1mhz", "10mhz")]
    result["corner"] = noise_corner(*common)
    return result


def noise_corner(at_1mhz, at_10mhz):
    """Corner of a first-order low-pass from its densities at 1 and 10 MHz."""
    ratio = (at_1mhz / at_10mhz) ** 2
    if not 1 < ratio < 100:
        raise ValueError(f"densities of {at_1mhz:.3g} and {at_10mhz:.3g} at 1 and 10 MHz fit no single pole")
    return 1e6 * math.sqrt((100 - ratio) / (ratio - 1))


def common_band_share(corner, step=model.PARAMETERS["step"], start=NOISE_START, stop=BAND, points=4001):
    """Mean power gain over the band of the filter that the model puts on the common ring noise.

    The model holds each white sample for step and passes it through a first-order low-pass of unity DC gain at
    corner, discretised at step (white where the corner is 0), so the gain is that filter's and the hold's.
    """
    if not corner >= 0 or not step > 0 or not 0 < start < stop:
        raise ValueError(f"no band share for a {corner:.3g} Hz corner, a {step:.3g} s step over {start:.3g} to {stop:.3g} Hz")
    frequency = numpy.linspace(start, stop, points)
    gain = numpy.sinc(frequency * step) ** 2
    if corner > 0:
        pole = math.exp(-2 * math.pi * corner * step)
        gain = gain * (1 - pole) ** 2 / numpy.abs(1 - pole * numpy.exp(-2j * math.pi * frequency * step)) ** 2
    return float(numpy.trapezoid(gain, frequency) / (stop - start))


def common_in_band(relative):
    """Relative in-band noise that the bias lines bring to both rings, the mean over both devices and levels."""
    return float(numpy.mean([(relative[("n", level, "common")] + relative[("p", level, "common")]) / 2
                             for level in ("low", "high")]))


def ring_noise(relative, f_low, f_high, corner=0.0):
    """White-equivalent frequency noise densities from the starve devices' relative noise, over the band.

    A ring's frequency is the mean of its 30 starve devices' currents, each alone in its own transition, so their
    own noise adds in power over 30 squared. The bias lines move every stage of both rings together. Each ring spends
    half its time at each level. The common density is sized so that, after the model's filter at corner, the band
    holds the .noise figure. Returns (own, in Hz/sqrt(Hz) for each ring, and common, relative per sqrt(Hz)).
    """
    span = BAND - NOISE_START
    own = 0.0
    for level, frequency in (("low", f_low), ("high", f_high)):
        share = (relative[("n", level, "own")] ** 2 + relative[("p", level, "own")] ** 2) * (STARVE_DEVICES / 2)
        own += frequency ** 2 * share / STARVE_DEVICES ** 2 / 2
    common = common_in_band(relative) / math.sqrt(span * common_band_share(corner))
    return math.sqrt(own / span), common


def response(where, folder, code, slope, vth_high, vth_low, mean_frequency, load="average"):
    """Both rings' levels, level-change responses and lag asymmetry from the comparator's drivers, in one run.

    The comparator input steps up, then down and up with each level held 80 ns, then SHORT_HOLDS times more with
    shorter, unequal holds. The first step only brings the bias lines to their running state. The two long holds
    give the levels and the slow part, and every step after the first an area, timed from the feedback drivers'
    edge, which is the model's PWM edge. A step's area moves with the phase at which the edge lands, so it gives
    each ring's mean lag only. The input then ramps through the thresholds at slope as the integrator drives it,
    at each rate of LAG_SCHEDULE, and each ring's mean frequency over whole PWM periods gives its tau_down - tau_up.
    mean_frequency is the rings' expected mean at half duty, which sets the rates (lag_rate), and load is the taps'
    load as pair.netlist takes it.
    """
    edges = [WARM_UP + k * HOLD for k in range(3)]
    for k in range(SHORT_HOLDS):
        edges.append(edges[-1] + SHORT_HOLD + k * SHORT_HOLD_STEP)
    steps_stop = edges[-1] + SHORT_HOLD + SHORT_HOLDS * SHORT_HOLD_STEP
    points = pair.step_points(edges, False)
    moment, level, windows = steps_stop, points[-1][1], []
    for nominal, periods in LAG_SCHEDULE:
        rate = lag_rate(nominal, mean_frequency)
        # one period more than read, so the last one read ends before the next rate starts
        more, end, level = pair.pwm_points(moment, level, rate, periods + LAG_SETTLE_PERIODS + 1, slope, vth_high, vth_low)
        windows.append((moment + LAG_SETTLE_PERIODS / rate, end))
        points, moment = points + more, end
    stop = moment + LAG_TAIL
    text = pair.netlist(where, code, load) + pair.differential_source(points, where["vdd"])
    text += pair.start_conditions(where["vdd"], False)
    if load == "clocked":
        text += pair.sampler_conditions(where["vdd"], where["vddd"])
    saved = ["v(fbp)", "v(fbn)", "v(vm)"] + pair.rail_currents() + [f"v({name})" for name in pair.TAPS_P + pair.TAPS_N]
    columns = pair.run_deck(text, saved, folder, "response", stop, RESPONSE_STEP)
    moment, fbp, fbn, vm = columns[:4]
    half = where["vdd"] / 2
    switched = []
    for k, edge in enumerate(edges[1:], start=1):
        rising = k % 2 == 0
        found = [loop.crossings(moment, fbn, half, +1 if rising else -1), loop.crossings(moment, fbp, half, -1 if rising else +1)]
        near = [times[(times > edge) & (times < edge + 5e-9)] for times in found]
        if any(len(times) != 1 for times in near):
            raise spice.SimulationError(f"the feedback drivers did not follow the comparator input's step at {edge * 1e9:.1f} ns")
        switched.append(float(numpy.mean([times[0] for times in near])))
    ends = edges[2:] + [steps_stop]
    rises, falls = pwm_edges(moment, fbp, fbn, half, steps_stop)

    found = {}
    crossings = {}
    for k, name in enumerate("pn"):
        current = ring.supply_current(columns[4 + 2 * k], columns[5 + 2 * k])
        taps = columns[8 + 15 * k:23 + 15 * k]
        crossings[name] = ring.state_crossings(moment, taps, vm)
        after = [ring.tap_frequency(moment, taps, vm, end - 30e-9, end) for end in [edges[1]] + ends]
        low, high = (after[1], after[2]) if name == "p" else (after[2], after[1])
        slow = {}
        for index in (0, 1):
            slow[index] = ring.slow_part(moment, current, switched[index], after[index + 1], ends[index])
        share, tau_slow = (float(numpy.mean([slow[index][0] for index in slow])),
                           float(numpy.mean([slow[index][1] for index in slow if slow[index][0] > 0] or [0.0])))
        areas = {"up": [], "down": []}
        for index, (edge, end) in enumerate(zip(switched, ends)):
            pwm_rising = index % 2 == 1
            direction = "up" if pwm_rising == (name == "p") else "down"
            areas[direction].append(ring.phase_lag(crossings[name], edge, end, share, tau_slow))
        for direction in ("up", "down"):
            found[(name, direction)] = {"area": float(numpy.mean(areas[direction])), "spread": float(numpy.ptp(areas[direction])),
                                        "error": float(numpy.std(areas[direction], ddof=1) / math.sqrt(len(areas[direction]))),
                                        "share": share, "tau_slow": tau_slow}
        found[(name, "levels")] = (low, high)

    rates, duties, periods = [], [], []
    for (start, end), (_, count) in zip(windows, LAG_SCHEDULE):
        inside = rises[rises >= start][:count + 1]
        if len(inside) < count + 1 or inside[-1] > end:
            raise spice.SimulationError(f"the feedback drivers gave fewer than {count} PWM periods from {start * 1e9:.4g} ns")
        rates.append((len(inside) - 1) / (inside[-1] - inside[0]))
        duties.append(loop.duty(rises, falls, inside[0], inside[-1]))
        periods.append((inside[0] - 1e-12, inside[-1] + 1e-12))

    # windows at one rate are averaged, with each jackknife replicate
    labels = sorted(set(rate for rate, _ in LAG_SCHEDULE))
    groups = [labels.index(rate) for rate, _ in LAG_SCHEDULE]
    share = numpy.array([[float(group == label) for label in range(len(labels))] for group in groups])
    share /= share.sum(axis=0)
    frequencies = {}
    for name in "pn":
        means, replicates = ring.pwm_mean_frequencies(crossings[name], rises, falls, periods, groups)
        frequencies[name] = (means @ share, replicates @ share)
    rates, duties = list(numpy.array(rates) @ share), list(numpy.array(duties) @ share)
    swings = {name: found[(name, "levels")][1] - found[(name, "levels")][0] for name in "pn"}
    found["lags"] = lag_asymmetry(rates, duties, frequencies, swings)
    found["step_lags"] = step_asymmetry(found)
    found["lag_runs"] = {"rates": rates, "duties": duties, "frequencies": frequencies}
    return found


def pwm_edges(moment, fbp, fbn, half, start):
    """Rising and falling PWM edges after start, each the mean of the two feedback drivers' crossings."""
    edges = []
    for direction in (+1, -1):
        found = [loop.crossings(moment, fbn, half, direction), loop.crossings(moment, fbp, half, -direction)]
        found = [times[times > start] for times in found]
        if len(found[0]) != len(found[1]) or not len(found[0]) or numpy.any(numpy.abs(found[0] - found[1]) > 2e-9):
            raise spice.SimulationError("the feedback drivers do not switch together in the PWM runs")
        edges.append((found[0] + found[1]) / 2)
    return edges[0], edges[1]


def lag_asymmetry(rates, duties, frequencies, swings):
    """Each ring's tau_down - tau_up and the pair's asymmetry from its mean frequencies at two PWM rates.

    A ring's mean over whole PWM periods is f_low + swing (share + (tau_down - tau_up) rate), where share is the
    duty for ring P and one minus it for ring N. frequencies maps each ring to its two means and their jackknife
    replicates (ring.pwm_mean_frequencies), both rings read over the same PWM periods, and swings each ring to its
    high minus low level. Returns {ring: (difference, error)} and "delta": (ring P's difference minus ring N's,
    error), each error the jackknife's over the PWM periods.
    """
    if len(rates) != 2 or len(duties) != 2:
        raise ValueError(f"two PWM rates and duties needed, {len(rates)} and {len(duties)} given")
    spread = rates[1] - rates[0]
    if not abs(spread) > 0.1 * max(rates):
        raise ValueError(f"PWM rates of {rates[0] / 1e6:.4g} and {rates[1] / 1e6:.4g} MHz are too close")
    differences = {}
    for name in "pn":
        if not swings[name] > 0:
            raise ValueError(f"ring {name}'s swing is not positive")
        means, replicates = numpy.asarray(frequencies[name][0], float), numpy.asarray(frequencies[name][1], float)
        if means.shape != (2,) or replicates.ndim != 2 or replicates.shape[1] != 2 or len(replicates) < 4:
            raise ValueError(f"ring {name} needs a mean frequency at each rate and at least 4 jackknife replicates")
        shares = numpy.array([duty if name == "p" else 1 - duty for duty in duties])
        values = numpy.vstack([means, replicates])
        differences[name] = ((values[:, 1] - values[:, 0]) / swings[name] - (shares[1] - shares[0])) / spread
    if len(differences["p"]) != len(differences["n"]):
        raise ValueError("both rings must be read over the same PWM periods")
    differences["delta"] = differences["p"] - differences["n"]
    found = {}
    for name, values in differences.items():
        count = len(values) - 1
        error = math.sqrt((count - 1) / count * numpy.sum((values[1:] - values[1:].mean()) ** 2))
        found[name] = (float(values[0]), error)
    return found


def step_asymmetry(found):
    """Each ring's tau_down - tau_up and the pair's asymmetry from the steps' mean areas, with the standard errors
    of those means."""
    result = {}
    for name in "pn":
        up, down = found[(name, "up")], found[(name, "down")]
        result[name] = (down["area"] - up["area"], math.hypot(up["error"], down["error"]))
    result["delta"] = (result["p"][0] - result["n"][0], math.hypot(result["p"][1], result["n"][1]))
    return result


def combined_asymmetry(readings):
    """Each ring's tau_down - tau_up as the inverse-variance mean of independent readings {ring: (value, error)},
    and the pair's asymmetry from them. A reading with no error stands alone."""
    if not readings:
        raise ValueError("no lag reading to combine")
    result = {}
    for name in "pn":
        pairs = [reading[name] for reading in readings]
        if any(not (math.isfinite(value) and math.isfinite(error) and error >= 0) for value, error in pairs):
            raise ValueError(f"ring {name}'s lag readings are not finite values with errors: {pairs}")
        exact = [value for value, error in pairs if error == 0]
        if exact:
            result[name] = (float(numpy.mean(exact)), 0.0)
            continue
        weights = numpy.array([1 / error ** 2 for _, error in pairs])
        result[name] = (float(weights @ [value for value, _ in pairs] / weights.sum()), float(1 / math.sqrt(weights.sum())))
    result["delta"] = (result["p"][0] - result["n"][0], math.hypot(result["p"][1], result["n"][1]))
    return result


def settling_parameters(found):
    """The model's settling parameters from the measured responses: one slow part a ring (its mean over both steps),
    one slow time constant, and a fast time constant a ring and direction. The steps' areas give each ring's mean,
    and its tau_down - tau_up, the PWM runs' and the steps' readings combined (lag_source), splits it."""
    parameters, slow_taus = {}, []
    for name in "pn":
        shares = [found[(name, direction)]["share"] for direction in ("up", "down")]
        share = float(numpy.mean(shares))
        parameters[f"slow_share_{name}"] = share
        slow_taus += [found[(name, direction)]["tau_slow"] for direction in ("up", "down") if found[(name, direction)]["share"] > 0]
    tau_slow = float(numpy.mean(slow_taus)) if slow_taus else 0.0
    parameters["tau_slow"] = tau_slow
    for name in "pn":
        share = parameters[f"slow_share_{name}"]
        area = numpy.mean([found[(name, direction)]["area"] for direction in ("up", "down")])
        fast = (area - share * tau_slow) / (1 - share)
        difference = lag_source(found)[name][0] / (1 - share)
        parameters[f"tau_fast_{name}_up"] = max(fast - difference / 2, 0.0)
        parameters[f"tau_fast_{name}_down"] = max(fast + difference / 2, 0.0)
    return parameters


def lag_source(found):
    """The asymmetry that the model takes: the PWM runs' and the steps' readings combined by their errors, because
    either can be the better one (the PWM runs' where the edges land at spread ring phases, the steps' elsewhere)."""
    return combined_asymmetry([found["lags"], found["step_lags"]])


def integrator_slope(vdd, r_fb, c_int):
    """Slope of the integrator's differential output at zero input, the feedback alone driving it."""
    return vdd / (r_fb * c_int)


def c_int_for(period, blocks, vdd, r_fb):
    """C_int that gives the measured limit-cycle period at zero input, from T = 2 dv R_fb C / VDD + 2 (td_rise + td_fall)."""
    span = blocks["vth_high"] - blocks["vth_low"]
    rest = period - 2 * (blocks["td_rise"] + blocks["td_fall"])
    if span <= 0 or rest <= 0:
        raise ValueError(f"no C_int gives a {period * 1e9:.3g} ns limit cycle with these thresholds and delays")
    return rest * vdd / (2 * span * r_fb)


def noise_referred(frontend, fm_own, f_low, f_high, vdd):
    """The in-band input-referred noise: the front end's, and both rings' own frequency noise through the swing."""
    swing = f_high - f_low
    rings = math.sqrt(2) * fm_own * math.sqrt(BAND - NOISE_START) / swing / loop.modulation_per_volt(vdd)
    return math.sqrt(frontend ** 2 + rings ** 2)


def loop_trims(where, folder):
    """TRIM_LC and TRIM_VCO by the calibration rule from the loop at zero input, and its limit cycle at the kept codes."""
    codes, runs = limit_cycle.trims(where, Path(folder))
    if codes is None:
        raise spice.SimulationError("the loop gives fewer than 8 periods at TRIM_LC and TRIM_VCO code 11")
    return codes[0], codes[1], runs[codes]["f_lc"], runs


def ring_sum(levels):
    """Both rings' two levels over fclk, each ring at its mean: what the calibration counts as the advance a clock,
    from {ring: (low, high)}."""
    if sorted(levels) != ["n", "p"] or any(len(pair) != 2 or not all(value > 0 for value in pair) for pair in levels.values()):
        raise ValueError(f"both rings need a positive low and high level: {levels}")
    return sum(low + high for low, high in levels.values()) / 2 / loop.FCLK


def characterise(where, folder, pool, log=print):
    """Every block run that the model takes a parameter from, at this corner and sample.

    Returns the model's parameters (rings and C_int at TRIM_VCO and TRIM_LC code 11, as the model scales them) and
    the trims with the figures behind them. log gets a line as each stage starts and ends.
    """
    folder = Path(folder)
    vdd = where["vdd"]

    log("model parameters: trims from the loop at zero input, op-amp, comparator and front-end noise started")
    trims_job = pool.submit(loop_trims, where, folder / "trims")
    opamp_job = pool.submit(opamp, where, folder / "opamp")
    slope = integrator_slope(vdd, loop.R_FB, 2.6e-12)
    comparator_job = pool.submit(comparator, where, folder / "comparator", slope)
    noise_job = pool.submit(frontend_noise, where, folder / "noise", adc.TYPICAL_CODE)
    trim_lc, trim_vco, f_lc, runs = trims_job.result()
    log(f"model parameters: TRIM_LC {trim_lc}, TRIM_VCO {trim_vco} from {len(runs)} loop runs, limit cycle "
        f"{f_lc / 1e6:.2f} MHz; ring responses, starve noise and sampler apertures started")
    amplifier, thresholds = opamp_job.result(), comparator_job.result()
    mean_frequency = numpy.mean(loop.mean_frequencies(runs[(trim_lc, trim_vco)]["levels"], 0.5))
    response_job = pool.submit(response, where, folder / "response", trim_vco, slope, thresholds["vth_high"],
                               thresholds["vth_low"], mean_frequency)
    aperture_job = pool.submit(sampler.aperture, where, folder / "aperture", trim_vco)
    starve_job = pool.submit(starve_noise, where, folder / "starve", trim_vco)
    frontend = noise_job.result()
    responses, relative, apertures = response_job.result(), starve_job.result(), aperture_job.result()

    levels = {name: responses[(name, "levels")] for name in "pn"}
    log(f"model parameters: block runs done; held rings sum to {ring_sum(levels):.4f} of fclk at TRIM_VCO {trim_vco}, "
        f"target {ring.SUM_TARGET}")
    f_low = numpy.mean([levels[name][0] for name in "pn"])
    f_high = numpy.mean([levels[name][1] for name in "pn"])
    fm_own, fm_common = ring_noise(relative, f_low, f_high, relative["corner"])
    c_int = c_int_for(1 / f_lc, thresholds, vdd, amplifier["r_fb"])
    scale_vco, scale_lc = model.trim_scale(trim_vco), model.trim_scale(trim_lc)
    parameters = {
        "vdd": vdd, "r_in": amplifier["r_in"], "r_fb": amplifier["r_fb"], "c_int": c_int / scale_lc,
        "a0": amplifier["a0"], "gbw": amplifier["gbw"],
        "vth_high": thresholds["vth_high"], "vth_low": thresholds["vth_low"],
        "td_rise": thresholds["td_rise"], "td_fall": thresholds["td_fall"],
        "f_low_p": levels["p"][0] / scale_vco, "f_high_p": levels["p"][1] / scale_vco,
        "f_low_n": levels["n"][0] / scale_vco, "f_high_n": levels["n"][1] / scale_vco,
        "aperture_rising": apertures["rising"], "aperture_falling": apertures["falling"],
        "vn_input": frontend / math.sqrt(BAND - NOISE_START), "fm_noise_p": fm_own, "fm_noise_n": fm_own,
        "fm_noise_common": fm_common, "fm_noise_corner": relative["corner"],
        **settling_parameters(responses),
    }
    figures = {"trim_vco": trim_vco, "trim_lc": trim_lc, "f_lc": f_lc, "frontend_noise": frontend,
               "noise": noise_referred(frontend, fm_own, f_low, f_high, vdd),
               "common_noise_rms": common_in_band(relative), "lags": responses["lags"],
               "step_lags": responses["step_lags"], "lags_used": lag_source(responses),
               "common_noise_carried": fm_common * math.sqrt((BAND - NOISE_START) * common_band_share(relative["corner"]))}
    return parameters, figures


def calibrated_c_int(parameters, folder, f_lc, trim_lc, trim_vco, words=8):
    """C_int at code 11 that puts the model's own limit cycle at the measured one.

    The period is linear in C_int, with a slope of 2 dv R_fb / VDD; the model's run at the first guess gives the
    rest (comparator delays, op-amp lag), which does not scale with C_int.
    """
    record = model.run(parameters, folder, words=words, settle_words=4, trim_lc=trim_lc, trim_vco=trim_vco,
                       pwm_edges=True)
    period = 1 / loop.frequency(record.rises[len(record.rises) // 4:])
    slope = 2 * (parameters["vth_high"] - parameters["vth_low"]) * parameters["r_fb"] / parameters["vdd"] * model.trim_scale(trim_lc)
    rest = period - slope * parameters["c_int"]
    c_int = (1 / f_lc - rest) / slope
    if not c_int > 0:
        raise ValueError(f"no C_int gives the measured {f_lc / 1e6:.3g} MHz limit cycle in the model")
    return c_int
