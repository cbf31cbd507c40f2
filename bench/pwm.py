import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


def main():
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pwm"))

    # A mismatch sample only needs the untrimmed offset, which TRIM_LC does not move
    if os.environ.get("SIGNOFF_SEED"):
        run = measure(where, folder / "sample", adc.TYPICAL_CODE)
        print(f"lc_freq_mhz = {run['f_lc'] / 1e6:.4f}")
        if run["offset"] is not None:
            print(f"offset_mv = {run['offset'] * 1e3:.4f}")
        return

    with ThreadPoolExecutor(3) as pool:
        code, found = search(where, folder, pool)
        away = adc.drifted(where)
        later = [pool.submit(measure, point, folder / point["name"], code) for point in away]
        if code not in found:
            found[code] = measure(where, folder / f"code{code}", code)
        drift = [job.result() for job in later]
    chosen = found[code]

    print(f"cpu_total_min = {sum(spice.CPU_SECONDS.values()) / 60:.2f}")
    print(f"lc_freq_untrimmed_mhz = {found[adc.TYPICAL_CODE]['f_lc'] / 1e6:.4f}")
    print(f"trim_lc_code = {code}")
    print(f"lc_freq_mhz = {chosen['f_lc'] / 1e6:.4f}")
    print(f"lc_freq_drift_mhz = {loop.worst([run['f_lc'] for run in drift]) / 1e6:.4f}")
    if chosen["duty"] is None:
        # A stuck or very slow loop is a result, not a failed simulation: the figures below are left out, so their rows fail
        print(f"note: the loop gives fewer than 8 periods at code {code}; ratio, duty and offset are not measured")
        return
    print(f"lc_ratio_distance = {loop.ratio_distance(chosen['f_lc']):.4f}")
    print(f"pwm_duty = {chosen['duty']:.4f}")
    print(f"offset_mv = {chosen['offset'] * 1e3:.4f}")
    running = [loop.ratio_distance(run["f_lc"]) for run in drift if run["duty"] is not None]
    if len(running) < len(drift):
        print("note: the loop gives fewer than 8 periods at a supply and temperature extreme, so its drift distance is not measured")
        return
    print(f"lc_ratio_distance_drift = {loop.worst(running):.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "pwm")
