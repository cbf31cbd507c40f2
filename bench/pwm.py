import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from dowsa import adc, loop, spice

STOP = 320e-9
SKIP = 80e-9
STEP = "50p"
SEARCH_CODES = (0, 11, 31)
TARGET_RATIO = 3.5


def deck(where, trim_lc, trim_vco=adc.TYPICAL_CODE):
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
    text += f"xrings ctlp ctln vbp vbn vm {taps_p} {taps_n} vdda 0 dowsa_vco_pair\n"
    # Each tap carries its sampler's input and the wire to it
    text += "".join(f"cload{ring}{k} tap{ring}{k} 0 18f\n" for ring in "pn" for k in range(15))
    text += "cwctlp ctlp 0 30f\ncwctln ctln 0 30f\ncwvm vm 0 25f\ncwvbp vbp 0 20f\ncwvbn vbn 0 20f\n"
    text += adc.start_conditions(vdd).replace("xadc.", "")
    saved = "v(ctlp) v(ctln) v(tapp0) v(tapn0) v(vm)"
    text += f".control\nsave {saved}\noption klu\ntran {STEP} {STOP}\nwrdata pwm.txt {saved}\n.endc\n.end\n"
    return text


def measure(where, folder, trim_lc):
    spice.run(deck(where, trim_lc), folder, "pwm")
    moment, ctlp, ctln, tapp, tapn, vm = spice.read_table(folder / "pwm.txt", 5)
    keep = moment > SKIP
    moment, ctlp, ctln, tapp, tapn = moment[keep], ctlp[keep], ctln[keep], tapp[keep], tapn[keep]
    half, reference = where["vdd"] / 2, numpy.mean(vm[keep])
    rises_p, falls_p = loop.crossings(moment, ctlp, half, +1), loop.crossings(moment, ctlp, half, -1)
    rises_n, falls_n = loop.crossings(moment, ctln, half, +1), loop.crossings(moment, ctln, half, -1)
    f_lc = loop.frequency(rises_p)
    edges_p, edges_n = loop.crossings(moment, tapp, reference, +1), loop.crossings(moment, tapn, reference, +1)
    low_p, high_p = loop.ring_levels(edges_p, rises_p, falls_p)
    low_n, high_n = loop.ring_levels(edges_n, rises_n, falls_n)
    offset = loop.offset_volts(loop.frequency(edges_p), loop.frequency(edges_n), high_p - low_p, high_n - low_n, where["vdd"])
    return {"f_lc": f_lc, "duty": loop.duty(rises_p, falls_p, rises_p[0], rises_p[-1]), "offset": offset}


def pick_code(periods):
    """TRIM_LC code whose predicted limit cycle is nearest fclk / 3.5, from periods at a few codes.

    The period is linear in C_int, which scales as 16 + code.
    """
    codes = numpy.array(sorted(periods))
    slope, intercept = numpy.polyfit(16 + codes, [periods[code] for code in codes], 1)
    target = TARGET_RATIO / loop.FCLK
    candidates = numpy.arange(32)
    return int(candidates[numpy.argmin(numpy.abs(intercept + slope * (16 + candidates) - target))])


def main():
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pwm"))
    with ThreadPoolExecutor(len(SEARCH_CODES)) as pool:
        found = dict(zip(SEARCH_CODES, pool.map(lambda code: measure(where, folder / f"code{code}", code), SEARCH_CODES)))
    code = pick_code({code: 1 / run["f_lc"] for code, run in found.items()})
    if code not in found:
        found[code] = measure(where, folder / f"code{code}", code)
    chosen = found[code]
    away = adc.drifted(where)
    with ThreadPoolExecutor(len(away)) as pool:
        drift = list(pool.map(lambda point: measure(point, folder / point["name"], code), away))
    print(f"lc_freq_untrimmed_mhz = {found[adc.TYPICAL_CODE]['f_lc'] / 1e6:.4f}")
    print(f"trim_lc_code = {code}")
    print(f"lc_freq_mhz = {chosen['f_lc'] / 1e6:.4f}")
    print(f"lc_ratio_distance = {loop.ratio_distance(chosen['f_lc']):.4f}")
    print(f"pwm_duty = {chosen['duty']:.4f}")
    print(f"offset_mv = {chosen['offset'] * 1e3:.4f}")
    print(f"lc_freq_drift_mhz = {loop.worst([run['f_lc'] for run in drift]) / 1e6:.4f}")
    print(f"lc_ratio_distance_drift = {loop.worst([loop.ratio_distance(run['f_lc']) for run in drift]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pwm bench failed: {error}", file=sys.stderr)
        sys.exit(1)
