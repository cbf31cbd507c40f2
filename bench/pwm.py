import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dowsa import adc, loop, spice
from dowsa.limit_cycle import measure, search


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
    for searched, run in sorted(found.items()):
        print(f"lc_freq_code{searched}_mhz = {run['f_lc'] / 1e6:.4f}")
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
