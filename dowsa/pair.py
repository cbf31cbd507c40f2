from pathlib import Path

from dowsa import adc, limit_cycle, loop, ring, spice, trims

FCLK = loop.FCLK
STEP = "0.1n"  # keeps the frequency within 0.2 % of a 20 ps run
SAMPLE_STEP = "50p"
WARM_UP = 10e-9
CYCLES = 9.3
SLOWEST_LOW = 34e6  # f_low expected at code 11, sets the length of the first runs
DIFFERENTIAL = 0.3
EDGE = 0.5e-9
RAILS = ("vddp", "vssp", "vddn", "vssn")
TAPS_P = [f"tapp{k}" for k in range(15)]
TAPS_N = [f"tapn{k}" for k in range(15)]


def netlist(where, code, load):
    """Bias, comparator, ring pair and the loads of each, with the comparator input held or stepped.

    load is "clocked" (the sampler at fclk), "static" (30 SAFFs with their clock held low) or "average" (stand-ins).
    """
    saff = load == "clocked"
    taps = " ".join(f"tapp{k}" for k in range(14, -1, -1)) + " " + " ".join(f"tapn{k}" for k in range(14, -1, -1))
    trims = " ".join(f"trim_vco{k}" for k in range(4, -1, -1))
    text = adc.preamble("Dowsa ring pair", where, parents=("dowsa_sampler",) if saff else (), std_cells=saff)
    if "away" in where:
        text += f".temp {where['temp']}\n.param vdd={where['vdd']}\n"
    text += "vdda vdda 0 {vdd}\n"
    text += adc.trim_sources("trim_vco", code, where["vdd"])
    text += f"xbias vdda 0 ibop ibcmp vbp vbn vcm {trims} dowsa_bias\n"
    text += "xcmp inp inn ctlp ctln fbp fbn ibcmp vdda 0 dowsa_cmp\n"
    text += f"xrings ctlp ctln vbp vbn vm {taps} vddp vssp vddn vssn vdda 0 dowsa_vco_pair\n"
    text += "vivddp vdda vddp 0\nvivssp vssp 0 0\nvivddn vdda vddn 0\nvivssn vssn 0 0\n"

    # LOADS
    # The op-amp's bias input takes ibop through its own diode.
    text += "xopdiode ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
    text += "xrfbp fbp sump 0 sky130_fd_pr__res_high_po w=1 l=93.6\nxrfbn fbn sumn 0 sky130_fd_pr__res_high_po w=1 l=93.6\n"
    text += "vsump sump 0 {vdd/2}\nvsumn sumn 0 {vdd/2}\n"
    text += "cwctlp ctlp 0 30f\ncwctln ctln 0 30f\ncwvbp vbp 0 20f\ncwvbn vbn 0 20f\ncwvm vm 0 25f\ncwvcm vcm 0 15f\n"
    text += "".join(f"cwt{name} {name} 0 15f\n" for name in TAPS_P + TAPS_N)
    if saff:
        text += f"vddd vddd 0 {where['vddd']}\n"
        text += (f"vclock clocksrc 0 pulse(0 {where['vddd']} {adc.CLOCK_DELAY} {adc.EDGE} {adc.EDGE} "
                 f"{adc.PERIOD / 2 - adc.EDGE:.6e} {adc.PERIOD:.6e})\nrclock clocksrc clk 50\n")
        text += f"xsample {taps} vm clk " + " ".join(f"q{k}" for k in range(29, -1, -1)) + " vddd 0 dowsa_sampler\n"
        text += "".join(f"cwq{k} q{k} 0 12f\n" for k in range(30))
    elif load == "static":
        # The clock stays low, so every SAFF sits in precharge and loads its tap with its idle input
        text += f"vddd vddd 0 {where['vddd']}\n"
        text += "vclock clocksrc 0 0\nrclock clocksrc clk 50\n"
        text += "".join(f"xsaff{name} {name} vm clk q{name} qb{name} vddd 0 dowsa_saff\n" for name in TAPS_P + TAPS_N)
        text += "".join(f"cwq{name} q{name} 0 12f\n" for name in TAPS_P + TAPS_N)
    else:
        # A clocked SAFF loads its tap like 3.9 fF, found at ss from the ring frequency with and without the sampler.
        text += "".join(f"csaff{name} {name} 0 3.9f\n" for name in TAPS_P + TAPS_N)
    return text


def comparator_input(where, edges, start_high):
    """Differential input through 1 kOhm a side, flipping at each edge time with a real ramp."""
    middle, level = where["vdd"] / 2, 1 if start_high else -1
    half = DIFFERENTIAL / 2
    points_p, points_n = ["0", f"{middle + level * half:.4f}"], ["0", f"{middle - level * half:.4f}"]
    for moment in edges:
        points_p += [f"{moment:.6e}", f"{middle + level * half:.4f}"]
        points_n += [f"{moment:.6e}", f"{middle - level * half:.4f}"]
        level = -level
        points_p += [f"{moment + EDGE:.6e}", f"{middle + level * half:.4f}"]
        points_n += [f"{moment + EDGE:.6e}", f"{middle - level * half:.4f}"]
    return (f"vsrcp srcp 0 pwl({' '.join(points_p)})\nvsrcn srcn 0 pwl({' '.join(points_n)})\n"
            "rsrcp srcp inp 1k\nrsrcn srcn inn 1k\n")


def rail_currents():
    """Each ring's starve rails through their ammeters, flowing from vdda and to ground: vddp vssp vddn vssn."""
    return [f"i(vi{rail})" for rail in RAILS]


def tap_levels(vdd):
    """A valid ring state with one defect, the small asymmetry that starts each ring."""
    levels = [(k % 2) * vdd for k in range(15)]
    levels[14] = levels[13]
    return levels


def three_edges(vdd):
    """The valid state with taps 5 to 9 inverted, which adds two edges to the one that the odd ring holds."""
    levels = [(k % 2) * vdd for k in range(15)]
    return levels[:5] + [vdd - level for level in levels[5:10]] + levels[10:]


def start_conditions(vdd, high, levels=None):
    """Both rings one defect away from a valid state, or at the given tap levels, the comparator output already at
    its level."""
    levels = tap_levels(vdd) if levels is None else levels
    cards = [f"v(tap{name}{k})={level:g}" for name in "pn" for k, level in enumerate(levels)]
    cards += [f"v(ctlp)={vdd if high else 0:g}", f"v(ctln)={0 if high else vdd:g}"]
    return "".join(".ic " + " ".join(cards[i:i + 8]) + "\n" for i in range(0, len(cards), 8))


def sampler_conditions(vdd, vddd):
    """Ring P's SAFFs precharged with their latch reset; ring N's clock starts high, so its SAFFs start decided
    on their taps. Without these the operating point spends minutes in gmin stepping."""
    cards = [f"v(q{k})=0" for k in range(15)] + [f"v(xsample.qbp{k})={vddd:g}" for k in range(15)]
    for k, level in enumerate(tap_levels(vdd)):
        high = level > vdd / 2
        cards += [f"v(xsample.xsn{k}.outn)={0 if high else vddd:g}", f"v(xsample.xsn{k}.outp)={vddd if high else 0:g}",
                  f"v(q{15 + k})={vddd if high else 0:g}", f"v(xsample.qbn{k})={0 if high else vddd:g}"]
    return "".join(".ic " + " ".join(cards[i:i + 8]) + "\n" for i in range(0, len(cards), 8))


def static_conditions(vddd):
    """Every idle SAFF latch reset, so the operating point does not search for its balanced state."""
    cards = [card for name in TAPS_P + TAPS_N for card in (f"v(q{name})=0", f"v(qb{name})={vddd:g}")]
    return "".join(".ic " + " ".join(cards[i:i + 8]) + "\n" for i in range(0, len(cards), 8))


def run_deck(text, saved, folder, name, stop, step=STEP):
    text += ".control\nsave " + " ".join(saved) + "\n"
    text += f"option klu\ntran {step} {stop:.6e}\n"
    text += f"wrdata {name}.txt " + " ".join(saved) + "\n.endc\n.end\n"
    spice.run(text, folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt", len(saved))


def held(where, folder, code, low_guess, high=True, step=STEP):
    """Comparator held at one level: ring P at it and ring N at the other, both frequencies from one run.

    A run too short for 8 periods of the slow ring is repeated once, long enough for the rate that it showed.
    """
    text = netlist(where, code, "average") + comparator_input(where, [], high) + start_conditions(where["vdd"], high)
    name = f"held{code}{'high' if high else 'low'}"
    for _ in range(2):
        stop = WARM_UP + CYCLES / low_guess
        moment, tapp, tapn, vm = run_deck(text, ["v(tapp0)", "v(tapn0)", "v(vm)"], folder, name, stop, step)
        slow = ring.edges(moment, tapn if high else tapp, vm, start=WARM_UP)
        if len(slow) >= 9 or len(slow) < 3:
            break
        low_guess = 0.95 * (len(slow) - 1) / (slow[-1] - slow[0])
    found_p = ring.frequency(moment, tapp, vm, start=WARM_UP)
    found_n = ring.frequency(moment, tapn, vm, start=WARM_UP)
    high_frequency, low_frequency = (found_p, found_n) if high else (found_n, found_p)
    levels = {("p", "high" if high else "low"): found_p, ("n", "low" if high else "high"): found_n}
    return {"high": high_frequency, "low": low_frequency, "sum": (high_frequency + low_frequency) / FCLK, "levels": levels}


def search(where, folder):
    """TRIM_VCO by the calibration rule from held runs: one at code 11, one at the code that the rings' sum gives
    as it follows their current, and a third only where that confirmation misses by more than half a code.
    Returns the code and every held run by its code."""
    runs = {}

    def run(codes):
        code = codes[0]
        guess = SLOWEST_LOW * (16 + code) / 27
        if runs:
            nearest = min(runs, key=lambda known: abs(known - code))
            guess = 0.9 * runs[nearest]["low"] * (16 + code) / (16 + nearest)
        runs[code] = held(where, folder / f"code{code}", code, guess)
        return (runs[code]["sum"],)

    codes, _ = trims.find(run, (ring.SUM_TARGET,), (adc.TYPICAL_CODE,), powers=(limit_cycle.SUM_POWER,))
    return codes[0], runs


def differential_source(points, vdd):
    """Differential input from (time, volts) points, through 1 kOhm a side. B sources with pwl(time) carry it,
    because a PWL source makes ngspice cut its step tenfold after each of its points."""
    kept = [points[0]]
    for moment, volts in points[1:]:
        if moment > kept[-1][0]:
            kept.append((moment, volts))
        elif volts != kept[-1][1]:
            raise ValueError(f"the input jumps at {moment * 1e9:.4g} ns")
    values = ", ".join(f"{moment:.6e}, {volts:.5f}" for moment, volts in kept)
    return (f"bdiff diff 0 v = pwl(time, {values})\n"
            f"bsrcp srcp 0 v = {vdd / 2:.4f} + 0.5*v(diff)\nbsrcn srcn 0 v = {vdd / 2:.4f} - 0.5*v(diff)\n"
            "rsrcp srcp inp 1k\nrsrcn srcn inn 1k\n")


def step_points(edges, start_high):
    """The comparator_input steps as (time, differential volts) points."""
    level = 1 if start_high else -1
    points = [(0.0, level * DIFFERENTIAL)]
    for moment in edges:
        points.append((moment, level * DIFFERENTIAL))
        level = -level
        points.append((moment + EDGE, level * DIFFERENTIAL))
    return points


def pwm_points(start, level, rate, periods, slope, vth_high, vth_low, before=3e-9, after=2e-9):
    """A PWM at rate from the comparator, its input ramping at slope through each threshold as the integrator
    drives it, from before a crossing to after it, and held in between.

    The input holds level (differential volts) at start, and the first crossing comes before + EDGE later, falling
    where the level is above the thresholds. Returns the points, the time at which the next crossing of the same
    schedule would start its ramp, and the level held there.
    """
    half = 1 / (2 * rate)
    before = min(before, 0.8 * (vth_high - vth_low) / slope, half - after - 2 * EDGE)
    if before < 0.5e-9:
        raise ValueError(f"a {rate / 1e6:.4g} MHz PWM leaves no ramp at {slope * 1e-9:.3g} V/ns across the thresholds")
    points, held, high = [], level, level > (vth_high + vth_low) / 2
    for k in range(2 * periods):
        direction = -1 if high else 1
        threshold = vth_low if high else vth_high
        crossing = start + before + EDGE + k * half
        points += [(crossing - before - EDGE, held), (crossing - before, threshold - direction * slope * before),
                   (crossing + after, threshold + direction * slope * after)]
        held = threshold + direction * slope * after
        high = not high
    return points, start + 2 * periods * half, held
