import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dowsa import adc, blocks, ideal, model, spice

PROCESSES = 3
TONES = (0.67e6, 0.3e6)
LEVEL_DBFS = -3.0
WORDS = 4096
SETTLE_WORDS = 22
BOUND_WORDS = 2048  # the SFDR at the asymmetry's two-error bounds, worse tone only


def progress(line):
    print(line, file=sys.stderr, flush=True)


def children_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def tone_figures(parameters, folder, near, trims):
    tone = ideal.coherent_tone(near, WORDS)
    record = model.run(parameters, folder, amplitude=model.source_amplitude(LEVEL_DBFS), tone=tone, words=WORDS,
                       settle_words=SETTLE_WORDS, **trims)
    sndr, sfdr = ideal.spectrum_figures(record.codes, tone)
    return tone, sndr, sfdr, int(record.invalid[-1])


def asymmetry_moved(parameters, change):
    """The parameters with ring P's tau_down - tau_up, and so the pair's asymmetry, moved by change."""
    moved = dict(parameters)
    half = change / 2 / (1 - parameters["slow_share_p"])
    moved["tau_fast_p_down"] = max(parameters["tau_fast_p_down"] + half, 0.0)
    moved["tau_fast_p_up"] = max(parameters["tau_fast_p_up"] - half, 0.0)
    return moved


def bound_sfdr(parameters, folder, near, trims):
    tone = ideal.coherent_tone(near, BOUND_WORDS)
    record = model.run(parameters, folder, amplitude=model.source_amplitude(LEVEL_DBFS), tone=tone, words=BOUND_WORDS,
                       settle_words=SETTLE_WORDS, **trims)
    return ideal.spectrum_figures(record.codes, tone)[1]


def idle(parameters, folder, trims):
    record = model.run(parameters, folder, words=WORDS, settle_words=SETTLE_WORDS, **trims)
    return model.idle_tone_dbfs(record.codes, *model.mean_levels(parameters, trims["trim_vco"]))


def main():
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    with ThreadPoolExecutor(PROCESSES) as pool:
        parameters, figures = blocks.characterise(where, folder, pool, log=progress)
        trims = {"trim_lc": figures["trim_lc"], "trim_vco": figures["trim_vco"]}
        guess = parameters["c_int"]
        before = children_seconds()
        parameters["c_int"] = blocks.calibrated_c_int(parameters, folder / "model_lc", figures["f_lc"], **trims)
        progress(f"model: C_int at code 11 {guess * 1e12:.4f} pF from the delays, {parameters['c_int'] * 1e12:.4f} pF "
                 "from the model's own limit cycle; tones and idle record started")
        tones = [pool.submit(tone_figures, parameters, folder / f"model_tone{k}", near, trims) for k, near in enumerate(TONES)]
        # A mismatch sample's idle tone gates nothing, so its record is left out
        idle_job = None if sample else pool.submit(idle, parameters, folder / "model_idle", trims)
        results = [job.result() for job in tones]
        worse = min(zip(TONES, results), key=lambda pair: pair[1][2])[0]
        error = figures["lags_used"]["delta"][1]
        bounds = [pool.submit(bound_sfdr, asymmetry_moved(parameters, sign * 2 * error), folder / f"model_bound{k}", worse, trims)
                  for k, sign in enumerate((-1, 1))]
        idle_tone = idle_job.result() if idle_job else None
        bounds = [job.result() for job in bounds]
        icarus = children_seconds() - before
    progress("model: done")

    print(f"trim_vco_code = {figures['trim_vco']}")
    print(f"trim_lc_code = {figures['trim_lc']}")
    print(f"lc_freq_mhz = {figures['f_lc'] / 1e6:.4f}")
    for name, value in sorted(parameters.items()):
        print(f"model_{name} = {value:.6g}")
    for tone, sndr, sfdr, invalid in results:
        tag = f"{tone / 1e6:.2f}".replace(".", "p")
        print(f"tone_{tag}_mhz = {tone / 1e6:.4f}")
        print(f"sndr_{tag}_db = {sndr:.2f}\nsfdr_{tag}_db = {sfdr:.2f}\ninvalid_words_{tag} = {invalid}")
    print(f"sndr_db = {min(result[1] for result in results):.2f}")
    print(f"sfdr_db = {min(result[2] for result in results):.2f}")
    print(f"sfdr_delta_minus_2se_db = {bounds[0]:.2f}")
    print(f"sfdr_delta_plus_2se_db = {bounds[1]:.2f}")
    if idle_tone is not None:
        print(f"idle_tone_dbfs = {idle_tone:.2f}")
    # The model takes the combined reading; each reading alone is printed beside it
    for source, lags in (("", figures["lags_used"]), ("_rates", figures["lags"]), ("_steps", figures["step_lags"])):
        for name in "pn":
            print(f"lag_difference_{name}{source}_ps = {lags[name][0] * 1e12:.2f}\n"
                  f"lag_difference_{name}{source}_se_ps = {lags[name][1] * 1e12:.2f}")
        print(f"delta{source}_ps = {lags['delta'][0] * 1e12:.2f}\ndelta{source}_se_ps = {lags['delta'][1] * 1e12:.2f}")
    print(f"frontend_noise_uvrms = {figures['frontend_noise'] * 1e6:.3f}")
    print(f"noise_uvrms = {figures['noise'] * 1e6:.3f}")
    print(f"common_fm_noise_ppm = {figures['common_noise_rms'] * 1e6:.1f}")
    print(f"common_fm_noise_carried_ppm = {figures['common_noise_carried'] * 1e6:.1f}")
    # The loop runs give both trims, so TRIM_VCO has no runs of its own
    for name, stage in (("trim_vco", None), ("trim_lc", "trims"), ("response", "response"), ("aperture", "aperture")):
        spent = sum(seconds for path, seconds in spice.CPU_SECONDS.items() if stage and f"/{stage}/" in path)
        print(f"cpu_{name}_min = {spent / 60:.2f}")
    print(f"cpu_blocks_min = {sum(spice.CPU_SECONDS.values()) / 60:.2f}")
    print(f"cpu_model_min = {icarus / 60:.2f}")


if __name__ == "__main__":
    spice.bench_main(main, "model")
