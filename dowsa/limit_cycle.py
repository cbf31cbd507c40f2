import numpy

from dowsa import adc, loop, spice

STOP = 270e-9
SKIP = 50e-9
STEP = "100p"
SEARCH_CODES = (0, 11, 31)


def deck(where, trim_lc, trim_vco=adc.TYPICAL_CODE, stop=STOP):
    taps_p = " ".join(f"tapp{k}" for k in range(14, -1, -1))
    taps_n = " ".join(f"tapn{k}" for k in range(14, -1, -1))
    vco = " ".join(f"trim_vco{k}" for k in range(4, -1, -1))
    lc = " ".join(f"trim_lc{k}" for k in range(4, -1, -1))
    vdd = where["vdd"]
    text = adc.preamble("Dowsa PWM loop at zero input", where, parents=("dowsa_frontend",), std_cells=False)
    text += f"vdda vdda 0 {vdd}\nvsrcp srcp 0 {vdd / 2}\nvsrcn srcn 0 {vdd / 2}\nrsrcp srcp vinp 1k\nrsrcn srcn vinn 1k\n"
    text += adc.trim_sources("trim_vco", trim_vco, vdd) + adc.trim_sources("trim_lc", trim_lc, vdd)
    text += f"xbias vdda 0 ibop ibcmp vbp vbn vcm {vco} dowsa_bias\n"
    text += f"xfront vinp vinn ctlp ctln {lc} ibop ibcmp vcm vdda 0 dowsa_frontend\n"
    text += f"xrings ctlp ctln vbp vbn vm {taps_p} {taps_n} vdda 0 vdda 0 vdda 0 dowsa_vco_pair\n"
    # Each tap carries 15 fF of wire and the 3.9 fF that its sampler adds on average
    text += "".join(f"cload{ring}{k} tap{ring}{k} 0 18.9f\n" for ring in "pn" for k in range(15))
    text += "cwctlp ctlp 0 30f\ncwctln ctln 0 30f\ncwvm vm 0 25f\ncwvbp vbp 0 20f\ncwvbn vbn 0 20f\n"
    text += adc.start_conditions(vdd).replace("xadc.", "")
    saved = "v(ctlp) v(ctln) v(tapp0) v(tapn0) v(vm)"
    text += f".control\nsave {saved}\noption klu\ntran {STEP} {stop:.4e}\nwrdata pwm.txt {saved}\n.endc\n.end\n"
    return text


def measure(where, folder, trim_lc, stop=STOP):
    spice.run(deck(where, trim_lc, stop=stop), folder, "pwm")
    moment, ctlp, ctln, tapp, tapn, vm = spice.read_table(folder / "pwm.txt", 5)
    keep = moment > SKIP
    moment, ctlp, ctln, tapp, tapn = moment[keep], ctlp[keep], ctln[keep], tapp[keep], tapn[keep]
    half, reference = where["vdd"] / 2, numpy.mean(vm[keep])
    rises_p, falls_p = loop.crossings(moment, ctlp, half, +1), loop.crossings(moment, ctlp, half, -1)
    rises_n, falls_n = loop.crossings(moment, ctln, half, +1), loop.crossings(moment, ctln, half, -1)
    if 3 <= len(rises_p) < 9 and stop == STOP:
        # A slow loop gets one longer run, sized from the periods it showed
        return measure(where, folder, trim_lc, SKIP + 10 / loop.frequency(rises_p, least_cycles=2))
    if len(rises_p) < 9:
        # Fewer than 8 periods: the loop is stuck or far too slow, so only a count of its edges is reported
        return {"f_lc": len(rises_p) / (moment[-1] - moment[0]), "duty": None, "offset": None}
    f_lc = loop.frequency(rises_p)
    edges_p, edges_n = loop.crossings(moment, tapp, reference, +1), loop.crossings(moment, tapn, reference, +1)
    low_p, high_p = loop.ring_levels(edges_p, rises_p, falls_p)
    low_n, high_n = loop.ring_levels(edges_n, rises_n, falls_n)
    offset = loop.offset_volts(loop.frequency(edges_p), loop.frequency(edges_n), high_p - low_p, high_n - low_n, where["vdd"])
    return {"f_lc": f_lc, "duty": loop.duty(rises_p, falls_p, rises_p[0], rises_p[-1]), "offset": offset}


def search(where, folder, pool):
    """TRIM_LC by the calibration rule from runs at a few codes; the typical code where the loop does not run."""
    found = dict(zip(SEARCH_CODES, pool.map(lambda code: measure(where, folder / f"code{code}", code), SEARCH_CODES)))
    running = {code: 1 / run["f_lc"] for code, run in found.items() if run["duty"] is not None}
    return (loop.pick_lc_code(running) if len(running) >= 2 else adc.TYPICAL_CODE), found
