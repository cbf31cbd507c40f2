"""Whole converter on transistors at one corner: trims, a settling run, three DC runs and the model at the same corner.

Simulated besides the three DC runs (about 8 CPU-min each at tt, run side by side):
- the PWM loop at zero input for TRIM_LC and TRIM_VCO (dowsa.limit_cycle.trims), two runs of about 0.8 CPU-min
- the settling run, 12 clocks from the start conditions at the confirming run's codes and side by side with it,
  about 1 CPU-min
- the ring pair held at each level, stepped between them and run at two PWM rates (blocks.response) at the kept
  TRIM_VCO, after the trims and beside the settling run, about 2.7 CPU-min; where a third trims run moves the
  codes, the settling run is made again at the kept ones
- the op-amp (blocks.opamp: a0, GBW, R_in, R_fb) and the comparator (blocks.comparator: thresholds and delays),
  0.2 CPU-min together, side by side with the trims
- the model in Icarus: one short run for C_int and six DC runs of 40 words, a few CPU-seconds in all

Each DC run also saves the 30 ring taps and vm, from which each ring's phase is read at every rising PWM edge
(dowsa.phase), so that P + N and P - N cover whole PWM periods.

The model that gain_error_pct and the phase figures compare with takes each ring's levels and lags from the ring
pair's own run, the feedback levels at the rails, and C_int from the trims' loop run, as the model bench does. A
second model takes the levels fitted to the DC runs instead, with no ring lag, and gates nothing. Neither carries
noise or sampler apertures.
"""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from dowsa import adc, blocks, decim, limit_cycle, loop, model, phase, spice, state


FULL_SCALE = 1.0
INPUTS = (-0.5, 0.0, 0.5)
TAGS = {-0.5: "minus50", 0.0: "zero", 0.5: "plus50"}
SETTLE_CLOCKS = 12  # 3.4 limit cycles: the loop keeps its period from its first cycle after the start conditions
WARM_UP_CLOCKS = 10
RECORD_CLOCKS = 120
STEP = "100p"
C_INT_GUESS = 2.6e-12  # sets only the comparator's input slope, ahead of the trims
MODEL_WORDS = 32  # the model's code is the mean of these, so its limit-cycle residue averages out
MODEL_SETTLE_WORDS = 8
MODEL_PROCESSES = 3


def progress(line):
    print(line, file=sys.stderr, flush=True)


def children_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def settle(where, folder, trim_vco, trim_lc):
    stop = SETTLE_CLOCKS * adc.PERIOD
    deck = adc.preamble("Dowsa settling run", where) + adc.sources(where, 0.0, trim_vco, trim_lc) + adc.instance()
    deck += adc.start_conditions(where["vdd"])
    deck += ".control\n"
    # An explicit step limit, because a late start time would otherwise shrink it to a fiftieth of the saved span
    deck += f"option klu\ntran {STEP} {stop:.6e} {stop - 0.2e-9:.6e} {STEP}\n"
    deck += "\n".join(state.dump_lines()) + "\n.endc\n.end\n"
    spice.run(deck, folder, "settle")
    return state.read_state(folder / "state.raw")


def convert(where, folder, share, trim_vco, trim_lc, settled):
    stop = adc.CLOCK_DELAY + (WARM_UP_CLOCKS + RECORD_CLOCKS + 0.5) * adc.PERIOD
    saved = (["v(clk)"] + [f"v(q{k})" for k in range(30)] + ["i(vdda)", "i(vddd)", "v(xadc.ctlp)", "v(xadc.vm)",
             "v(xadc.xfront.fbp)", "v(xadc.xfront.fbn)"] + [f"v(xadc.tap{name}{k})" for name in "pn" for k in range(15)])
    deck = adc.preamble(f"Dowsa DC conversion at {share:+.0%} of full scale", where)
    deck += adc.sources(where, share * FULL_SCALE / 2, trim_vco, trim_lc) + adc.instance()
    deck += "\n".join(state.ic_lines(settled)) + "\n"
    deck += ".control\n"
    deck += "save " + " ".join(saved) + "\n"
    deck += f"option klu\ntran {STEP} {stop:.6e}\n"
    deck += "wrdata convert.txt " + " ".join(saved) + "\n.endc\n.end\n"
    spice.run(deck, folder, "convert")
    progress(f"convert: DC run at {share:+.0%} done")
    columns = spice.read_table(folder / "convert.txt", len(saved))
    moment, clock, taps, control = columns[0], columns[1], columns[2:32], columns[34]
    states_p, states_n, invalid = adc.sampled_states(moment, clock, taps, where["vddd"])
    keep = slice(-(decim.SPAN + 1), None)
    codes = decim.output_codes(states_p[keep], states_n[keep])
    window = moment > adc.CLOCK_DELAY + WARM_UP_CLOCKS * adc.PERIOD
    supply = -numpy.mean(columns[32][window]) * where["vdd"] - numpy.mean(columns[33][window]) * where["vddd"]
    delays = adc.output_delays(moment[window], clock[window], [tap[window] for tap in taps], where["vddd"])

    # Per-clock record over the kept words: each ring's advance and the share of its clock with ctlp high
    edges = {"p": loop.crossings(moment, clock, where["vddd"] / 2, +1), "n": loop.crossings(moment, clock, where["vddd"] / 2, -1)}
    last = min(len(edges["p"]), len(edges["n"][edges["n"] > edges["p"][0]])) - 1
    clocks = {name: edges[name][edges[name] >= edges["p"][0]][:last][-(decim.SPAN + 1):] for name in edges}
    duty = {name: adc.duty_per_clock(moment, control, where["vdd"] / 2, clocks[name]) for name in clocks}
    f_lc = loop.frequency(loop.crossings(moment[window], control[window], where["vdd"] / 2, +1))
    feedback = adc.feedback_levels(moment[window], [columns[36][window], columns[37][window]], where["vdd"])
    reading = phase.record_reading(moment, columns[38:68], columns[35], control, where["vdd"] / 2,
                                   adc.CLOCK_DELAY + WARM_UP_CLOCKS * adc.PERIOD)
    return {"code": int(codes[-1]), "power_mw": supply * 1e3, "advance_p": numpy.mean(decim.advance(states_p[keep])),
            "advance_n": numpy.mean(decim.advance(states_n[keep])), "delay_min": delays.min(), "delay_max": delays.max(),
            "invalid": invalid, "advances_p": decim.advance(states_p[keep]), "advances_n": decim.advance(states_n[keep]),
            "duty_p": duty["p"], "duty_n": duty["n"], "vm_ripple": numpy.ptp(columns[35][window]), "f_lc": f_lc,
            "feedback": feedback, "phase": reading}


def ring_response(where, folder, trim_vco, slope, thresholds, mean_frequency):
    """Each ring's held levels and the model's settling parameters from the ring pair held, stepped and run at two
    PWM rates, as the model bench takes them."""
    found = blocks.response(where, folder, trim_vco, slope, thresholds["vth_high"], thresholds["vth_low"], mean_frequency)
    return {name: found[(name, "levels")] for name in "pn"}, blocks.settling_parameters(found)


def model_parameters(where, amplifier, thresholds, f_lc, levels, settling, trim_vco, trim_lc):
    """The model's parameters at code 11 from the block runs, feedback at the rails. C_int is the first guess from
    the delays, for blocks.calibrated_c_int to replace."""
    scale_vco, scale_lc = model.trim_scale(trim_vco), model.trim_scale(trim_lc)
    return {
        "vdd": where["vdd"], "r_in": amplifier["r_in"], "r_fb": amplifier["r_fb"], "a0": amplifier["a0"], "gbw": amplifier["gbw"],
        "c_int": blocks.c_int_for(1 / f_lc, thresholds, where["vdd"], amplifier["r_fb"]) / scale_lc,
        "vth_high": thresholds["vth_high"], "vth_low": thresholds["vth_low"],
        "td_rise": thresholds["td_rise"], "td_fall": thresholds["td_fall"],
        "f_low_p": levels["p"][0] / scale_vco, "f_high_p": levels["p"][1] / scale_vco,
        "f_low_n": levels["n"][0] / scale_vco, "f_high_n": levels["n"][1] / scale_vco,
        **settling,
    }


def fitted_parameters(parameters, runs, trim_vco):
    """The same model with each ring's levels fitted to the DC runs, which already hold the rings' mean lag, so it
    runs without ring settling."""
    levels = adc.ring_levels(runs)
    scale = model.trim_scale(trim_vco)
    fitted = {name: 0.0 if name.startswith(("tau_", "slow_share_")) else value for name, value in parameters.items()}
    fitted.update({"f_low_p": levels["p"][0] / scale, "f_high_p": levels["p"][1] / scale,
                   "f_low_n": levels["n"][0] / scale, "f_high_n": levels["n"][1] / scale})
    return fitted


def span_difference(fitted, parameters, name):
    """Difference of a ring's fitted span from its held one, in %."""
    held = parameters[f"f_high_{name}"] - parameters[f"f_low_{name}"]
    return ((fitted[f"f_high_{name}"] - fitted[f"f_low_{name}"]) - held) / held * 100


def model_codes(parameters, folder, trim_vco, trim_lc, shares=INPUTS):
    """The model's mean code at each DC input, and the phase reading of its rings at its PWM edges after the
    settling words."""
    start = (MODEL_SETTLE_WORDS * decim.DECIMATION + 10) * adc.PERIOD

    def one(share):
        record = model.run(parameters, folder / f"dc_{tag(share)}", dc=share * FULL_SCALE / 2, words=MODEL_WORDS,
                           settle_words=MODEL_SETTLE_WORDS, trim_lc=trim_lc, trim_vco=trim_vco, phases=True)
        return float(numpy.mean(record.codes)), phase.model_reading(record.phases, start)

    with ThreadPoolExecutor(min(len(shares), MODEL_PROCESSES)) as pool:
        results = list(pool.map(one, shares))
    codes = {share: result[0] for share, result in zip(shares, results)}
    return codes, {share: result[1] for share, result in zip(shares, results)}


def tag(share):
    return TAGS.get(share) or f"{share * 100:+.0f}".replace("+", "plus").replace("-", "minus")


def phase_figures(prefix, readings):
    """Lines of P + N and P - N at each input with their halves' difference, the common change and the even-order
    part, from {share: reading}."""
    lines = []
    for share, reading in readings.items():
        lines += [f"{prefix}pn_sum_{tag(share)} = {reading['sum']:.5f}",
                  f"{prefix}pn_difference_{tag(share)} = {reading['difference']:.5f}",
                  f"{prefix}pn_sum_halves_{tag(share)} = {reading['sum_halves']:.5f}",
                  f"{prefix}pn_difference_halves_{tag(share)} = {reading['difference_halves']:.5f}"]
    common = phase.common_change({share: reading["sum"] for share, reading in readings.items()})
    lines += [f"{prefix}common_change_{tag(share)}_pct = {common[share]:.4f}" for share in (-0.5, 0.5)]
    differences = [readings[share]["difference"] for share in (-0.5, 0.0, 0.5)]
    lines.append(f"{prefix}even_order_pct = {phase.even_order(*differences):.4f}")
    return lines


def prepare(where, folder, log=progress):
    """Trims, op-amp, comparator, the settling run and the ring pair's response, as every DC run and model here
    needs them. The settling run starts with the trims' confirming run, at its codes, because those are nearly
    always the codes kept. A third trims run starts nothing: its codes are run after it, so that no more than three
    simulations run at once. The response run needs the kept loop run's ring levels, so it starts after the trims."""
    with ThreadPoolExecutor(3) as pool:
        settling = {}

        def start(trim_lc, trim_vco):
            if (trim_lc, trim_vco) not in settling:
                log(f"convert: settling run started at TRIM_LC {trim_lc}, TRIM_VCO {trim_vco}")
                settling[(trim_lc, trim_vco)] = pool.submit(settle, where, folder / "settle" / f"lc{trim_lc}_vco{trim_vco}",
                                                            trim_vco, trim_lc)

        def started(codes):
            if codes != limit_cycle.START and not settling:
                start(*codes)

        opamp_job = pool.submit(blocks.opamp, where, folder / "opamp")
        slope = blocks.integrator_slope(where["vdd"], loop.R_FB, C_INT_GUESS)
        comparator_job = pool.submit(blocks.comparator, where, folder / "comparator", slope)
        codes, loop_runs = limit_cycle.trims(where, folder / "trims", started)
        if codes is None:
            raise spice.SimulationError("the PWM loop does not run at TRIM_LC and TRIM_VCO code 11, so no trim can be found")
        trim_lc, trim_vco = codes
        log(f"convert: trims done (TRIM_VCO {trim_vco}, TRIM_LC {trim_lc}); ring pair response started")
        start(trim_lc, trim_vco)

        # The lag runs' PWM rates are set from the rings' mean at half duty in the kept loop run
        thresholds = comparator_job.result()
        mean_frequency = numpy.mean(loop.mean_frequencies(loop_runs[codes]["levels"], 0.5))
        levels, lags = pool.submit(ring_response, where, folder / "response" / f"vco{trim_vco}", trim_vco, slope, thresholds,
                                   mean_frequency).result()
        return {"trim_lc": trim_lc, "trim_vco": trim_vco, "f_lc": loop_runs[codes]["f_lc"], "amplifier": opamp_job.result(),
                "thresholds": thresholds, "settled": settling[codes].result(), "levels": levels, "lags": lags}


def models(where, setup, folder, runs=None, shares=INPUTS):
    """The block-run model's parameters with C_int calibrated to the trims' loop run, its codes and phase readings
    at each input, and the same for the model with the levels fitted to the DC runs where runs are given."""
    trims = {"trim_lc": setup["trim_lc"], "trim_vco": setup["trim_vco"]}
    parameters = model_parameters(where, setup["amplifier"], setup["thresholds"], setup["f_lc"], setup["levels"], setup["lags"],
                                  **trims)
    parameters["c_int"] = blocks.calibrated_c_int(parameters, folder / "model_lc", setup["f_lc"], **trims)
    found = {"parameters": parameters}
    found["codes"], found["phases"] = model_codes(parameters, folder / "model", shares=shares, **trims)
    if runs is not None:
        # The loop in the model does not see the rings, so the calibrated C_int holds for both models
        found["fitted"] = fitted_parameters(parameters, runs, setup["trim_vco"])
        found["fitted_codes"], _ = model_codes(found["fitted"], folder / "model_fitted", shares=shares, **trims)
    return found


def main():
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/convert"))

    # TRIMS, BLOCKS AND SETTLING
    progress("convert: trims, op-amp and comparator started")
    setup = prepare(where, folder)
    trim_lc, trim_vco = setup["trim_lc"], setup["trim_vco"]
    print(f"trim_vco_code = {trim_vco}\ntrim_lc_code = {trim_lc}")

    # DC RUNS
    progress("convert: settling and response runs done; DC runs at -50 %, 0 and +50 % started")
    with ThreadPoolExecutor(len(INPUTS)) as pool:
        runs = list(pool.map(lambda share: convert(where, folder / f"dc{share:+.0%}".replace("%", ""), share, trim_vco, trim_lc,
                                                   setup["settled"]), INPUTS))

    # MODELS AT THE SAME CORNER
    progress("convert: DC runs done; model started")
    before = children_minutes()
    found = models(where, setup, folder, runs)
    parameters, fitted, expected, fitted_codes = found["parameters"], found["fitted"], found["codes"], found["fitted_codes"]
    model_minutes = children_minutes() - before
    progress("convert: model done")

    # CODES
    zero = runs[INPUTS.index(0.0)]
    for share, run in zip(INPUTS, runs):
        print(f"code_{tag(share)} = {run['code']}")
        print(f"model_code_{tag(share)} = {expected[share]:.1f}")
        print(f"fit_model_code_{tag(share)} = {fitted_codes[share]:.1f}")
        print(f"advance_p_{tag(share)} = {run['advance_p']:.4f}\nadvance_n_{tag(share)} = {run['advance_n']:.4f}")
    print(f"code_step_min = {decim.code_steps([run['code'] for run in runs])}")
    print(f"gain_error_pct = {adc.gain_error(runs[0]['code'], runs[-1]['code'], expected[-0.5], expected[0.5]):.4f}")
    print(f"fit_gain_error_pct = {adc.gain_error(runs[0]['code'], runs[-1]['code'], fitted_codes[-0.5], fitted_codes[0.5]):.4f}")
    print(f"even_order_codes_pct = {adc.even_order(*[run['code'] for run in runs]):.4f}")

    # RING PHASES AT THE PWM EDGES
    print("\n".join(phase_figures("", {share: run["phase"] for share, run in zip(INPUTS, runs)})))
    print("\n".join(phase_figures("model_", found["phases"])))

    # CONVERTER
    print(f"invalid_words = {sum(run['invalid'] for run in runs)}")
    print(f"vm_ripple_mv = {max(run['vm_ripple'] for run in runs) * 1e3:.2f}")
    print(f"power_mw = {zero['power_mw']:.4f}")
    print(f"tapq_delay_min_ns = {min(run['delay_min'] for run in runs) * 1e9:.4f}")
    print(f"tapq_delay_max_ns = {max(run['delay_max'] for run in runs) * 1e9:.4f}")
    print(f"lc_freq_mhz = {zero['f_lc'] / 1e6:.4f}")
    print(f"loop_lc_freq_mhz = {setup['f_lc'] / 1e6:.4f}")
    print(f"dc_v_fb_low = {numpy.mean([run['feedback'][0] for run in runs]):.6g}")
    print(f"dc_v_fb_high = {numpy.mean([run['feedback'][1] for run in runs]):.6g}")

    # MODEL PARAMETERS
    for name in ("c_int", "f_low_p", "f_high_p", "f_low_n", "f_high_n", "tau_fast_p_up", "tau_fast_p_down", "tau_fast_n_up",
                 "tau_fast_n_down", "slow_share_p", "slow_share_n", "tau_slow"):
        print(f"model_{name} = {parameters[name]:.6g}")
    for name in ("f_low_p", "f_high_p", "f_low_n", "f_high_n"):
        print(f"fit_{name} = {fitted[name]:.6g}")
    for name in "pn":
        print(f"fit_span_diff_{name}_pct = {span_difference(fitted, parameters, name):.3f}")

    def spent(stage):
        return sum(seconds for path, seconds in spice.CPU_SECONDS.items() if f"/{stage}/" in path) / 60

    dc_runs = [seconds for path, seconds in spice.CPU_SECONDS.items() if "/dc" in path]
    print(f"cpu_trims_min = {spent('trims'):.2f}")
    print(f"cpu_settle_min = {spent('settle'):.2f}")
    print(f"cpu_response_min = {spent('response'):.2f}")
    print(f"cpu_opamp_and_comparator_min = {spent('opamp') + spent('comparator'):.2f}")
    print(f"cpu_blocks_and_settle_min = {sum(spice.CPU_SECONDS.values()) / 60 - sum(dc_runs) / 60:.2f}")
    print(f"cpu_dc_run_max_min = {max(dc_runs) / 60:.2f}")
    print(f"cpu_model_min = {model_minutes:.2f}")


if __name__ == "__main__":
    spice.bench_main(main, "convert")
