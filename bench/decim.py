import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dowsa import ideal, loop, model, spice

FCLK = loop.FCLK
VDD = 1.8
TD = 1e-9
VH = 0.1
TYPICAL_CODE = 11
LOCK_TIMEOUT = 1024  # dowsa_cal's wait for locked before it ends with error
VCO_SETTLE = 32
LC_RATIO = 3.5
VCO_STATES = 33
SOURCES = ["tb/tb_decim.sv", "rtl/*.sv", "model/*.sv"]
FIGURES = ["clocks", "words_compared", "word_failures", "valid_failures", "advance_failures", "lock_failures",
           "count_failures", "invalid_words", "model_invalid_words", "lock_clock", "cal_done_clock", "trim_lc",
           "trim_vco", "cal_error", "unknown_outputs", "complete"]
FAILURES = ["word_failures", "valid_failures", "advance_failures", "lock_failures", "count_failures"]


def lc_frequency(c_int, code, vdd=VDD, td=TD, vh=VH):
    """Zero-input limit cycle of the ideal loop at a TRIM_LC code."""
    return 1 / (4 * vh * loop.R_FB * c_int * model.trim_scale(code) / vdd + 4 * td)


def expected_lc_code(c_int, vdd=VDD, td=TD):
    return min(range(32), key=lambda code: abs(lc_frequency(c_int, code, vdd, td) - FCLK / LC_RATIO))


def expected_vco_code(f_low, f_high):
    """The code nearest 33 states a clock for both rings together, rings alike."""
    return min(range(32), key=lambda code: abs(30 * (f_low + f_high) * model.trim_scale(code) / FCLK - VCO_STATES))


def trim_parameters(lc_code, vco_code):
    """Model parameters whose ideal limit cycle and ring sum land exactly on the given trim codes."""
    c_int = ideal.trimmed_c_int(VDD, TD) * model.trim_scale(TYPICAL_CODE) / model.trim_scale(lc_code)
    ring = model.trim_scale(TYPICAL_CODE) / model.trim_scale(vco_code)
    return {"c_int": c_int, "f_low_p": 0.3 * FCLK * ring, "f_high_p": 0.8 * FCLK * ring,
            "f_low_n": 0.3 * FCLK * ring, "f_high_n": 0.8 * FCLK * ring}


def tone_amplitude(dbfs=-3.0):
    """Source amplitude in volts for a tone below the 1 Vpp differential full scale."""
    return 0.5 * 10 ** (dbfs / 20)


def expected_trims(parameters):
    """TRIM_LC and TRIM_VCO codes that the calibration must find with these model parameters."""
    return (expected_lc_code(parameters["c_int"]), expected_vco_code(parameters["f_low_p"], parameters["f_high_p"]))


def scenarios():
    """Each run: its name, bench settings, model parameters and what its calibration must end in: None (no
    calibration), "trims" (the expected codes) or "timeout" (error with the reset codes)."""
    tone = {"amplitude": tone_amplitude(), "tone": ideal.coherent_tone(0.67e6, 1024), "phase": 0.3}
    typical = trim_parameters(TYPICAL_CODE, TYPICAL_CODE)
    calibrate = {"words": 50, "cal_clock": 300, "clock_limit": 40000}
    still = {**calibrate, "still_clock": calibrate["cal_clock"] + 8}
    return [
        ("tone", {**tone, "words": 1000, "reset_clock": 20000, "clock_limit": 45000}, typical, None),
        ("invalid", {**tone, "words": 300, "clock_limit": 14000}, {**typical, "three_edge_clocks": 200}, None),
        ("cal_lc31_vco0", calibrate, trim_parameters(31, 0), "trims"),
        ("cal_lc0_vco31", calibrate, trim_parameters(0, 31), "trims"),
        ("cal_signal", {**tone, **calibrate, "words": 100, "cal_clock": 3000}, trim_parameters(7, 19), "trims"),
        ("cal_still", still, trim_parameters(7, 19), "timeout"),
    ]


def compile_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = []
    for pattern in SOURCES:
        found = sorted(Path().glob(pattern))
        if not found:
            raise FileNotFoundError(f"no source matches {pattern}")
        sources += [str(path) for path in found]
    image = folder / "tb_decim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_decim", "-o", str(image), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def plusargs(settings):
    return [f"+{name}={value:.12g}" if isinstance(value, float) else f"+{name}={value}"
            for name, value in settings.items()]


def parse(text):
    """Figures printed by the testbench; every one must be there exactly once and be an integer."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in FIGURES:
            if name in figures:
                raise ValueError(f"{name} printed twice")
            figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the testbench printed no {', '.join(missing)}")
    return figures


def run(image, folder, name, settings, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image.resolve()), *plusargs(settings), *plusargs(parameters)]
    log = folder / f"{name}.log"

    # The child is reaped here, so its own CPU time is read even with two runs in parallel
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode:
        raise RuntimeError(f"vvp failed in run {name}:\n{text[-2000:]}")
    figures = parse(text)
    figures["notes"] = [line for line in text.splitlines() if line.startswith("note:")]
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


def judge(figures, calibration, parameters, settings=None):
    """Failures of one run, with the reasons. calibration is None, "trims" or "timeout", as in scenarios()."""
    failures = sum(figures[key] for key in FAILURES)
    reasons = [f"{key} {figures[key]}" for key in FAILURES if figures[key]]
    if not figures["complete"]:
        failures += 1
        reasons.append(f"clock limit reached after {figures['words_compared']} words")
    if figures["invalid_words"] != min(figures["model_invalid_words"], 65535):
        failures += 1
        reasons.append(f"invalid_count {figures['invalid_words']} against {figures['model_invalid_words']}")
    if parameters.get("three_edge_clocks") and not figures["model_invalid_words"]:
        failures += 1
        reasons.append("no invalid word reached the decimators")
    found = (figures["trim_lc"], figures["trim_vco"])
    if calibration not in (None, "trims", "timeout"):
        raise ValueError(f"no calibration outcome {calibration!r}")
    if calibration == "trims":
        trims = expected_trims(parameters)
        if not figures["cal_done_clock"] or found != trims:
            failures += 1
            reasons.append(f"trims {found} against {trims}")
    elif calibration == "timeout":
        # The still ring stops before the first measurement, so the first wait for locked runs out
        latest = (settings or {}).get("cal_clock", 0) + VCO_SETTLE + LOCK_TIMEOUT + 16
        if not figures["cal_done_clock"] or figures["cal_done_clock"] > latest:
            failures += 1
            reasons.append(f"calibration ended at clock {figures['cal_done_clock']}, by clock {latest} expected")
        if found != (TYPICAL_CODE, TYPICAL_CODE):
            failures += 1
            reasons.append(f"trims {found} after the time-out, the reset codes expected")
    elif found != (TYPICAL_CODE, TYPICAL_CODE) or figures["cal_done_clock"]:
        failures += 1
        reasons.append("the trims left code 11 without a calibration")
    if figures["cal_error"] != (calibration == "timeout"):
        failures += 1
        reasons.append(f"cal_error {figures['cal_error']}")
    return failures, reasons


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rtl/bench"))
    image = compile_bench(folder)
    runs = scenarios()
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run, image, folder / name, name, settings, parameters)
                for name, settings, parameters, _ in runs]
        results = [job.result() for job in jobs]

    failures = unknown = compared = 0
    for (name, settings, parameters, calibration), figures in zip(runs, results):
        count, reasons = judge(figures, calibration, parameters, settings)
        failures += count
        unknown += figures["unknown_outputs"]
        compared += figures["words_compared"]
        print(f"{name}_failures = {count}")
        print(f"note: run {name}: {figures['words_compared']} words, {figures['clocks']} clocks, "
              f"{figures['cpu_s']:.1f} s CPU" + (f", {'; '.join(reasons)}" if reasons else ""))
        for line in figures["notes"]:
            print(f"note: run {name}: {line.removeprefix('note: ')}")
        if calibration == "trims":
            trims = expected_trims(parameters)
            print(f"{name}_trim_lc = {figures['trim_lc']}")
            print(f"{name}_trim_vco = {figures['trim_vco']}")
            print(f"note: run {name}: expected TRIM_LC {trims[0]} and TRIM_VCO {trims[1]}, "
                  f"calibration done at clock {figures['cal_done_clock']}")
        elif calibration == "timeout":
            print(f"{name}_cal_error = {figures['cal_error']}")
            print(f"note: run {name}: ring P's taps held all low from clock {settings['still_clock']}, "
                  f"calibration started at clock {settings['cal_clock']} ended at clock {figures['cal_done_clock']} "
                  f"with TRIM_LC {figures['trim_lc']} and TRIM_VCO {figures['trim_vco']}")

    invalid = results[1]
    print(f"words_compared = {compared}")
    print(f"invalid_words = {invalid['invalid_words']}")
    print(f"model_invalid_words = {invalid['model_invalid_words']}")
    print(f"cpu_total_s = {sum(figures['cpu_s'] for figures in results):.1f}")
    print(f"cpu_total_min = {spice.cpu_minutes():.2f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
