import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from dowsa import adc, blocks, decim, loop, model, spice, state


FULL_SCALE = 1.0
INPUTS = (-0.5, 0.0, 0.5)
SETTLE_CLOCKS = 24
WARM_UP_CLOCKS = 10
RECORD_CLOCKS = 120
STEP = "100p"
PROCESSES = 4
MODEL_WORDS = 32  # the model's code is the mean of these, so its limit-cycle residue averages out
MODEL_SETTLE_WORDS = 8


def progress(line):
    print(line, file=sys.stderr, flush=True)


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
    saved = ["v(clk)"] + [f"v(q{k})" for k in range(30)] + ["i(vdda)", "i(vddd)", "v(xadc.ctlp)", "v(xadc.vm)"]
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
    return {"code": int(codes[-1]), "power_mw": supply * 1e3, "advance_p": numpy.mean(decim.advance(states_p[keep])),
            "advance_n": numpy.mean(decim.advance(states_n[keep])), "delay_min": delays.min(), "delay_max": delays.max(),
            "invalid": invalid, "advances_p": decim.advance(states_p[keep]), "advances_n": decim.advance(states_n[keep]),
            "duty_p": duty["p"], "duty_n": duty["n"], "vm_ripple": numpy.ptp(columns[35][window])}


def model_codes(parameters, folder, trim_vco, trim_lc):
    """The model's mean code at each DC input, with the parameters of this corner's block runs."""
    codes = {}
    for share in INPUTS:
        record = model.run(parameters, folder / f"dc{share:+.0%}".replace("%", ""), dc=share * FULL_SCALE / 2,
                           words=MODEL_WORDS, settle_words=MODEL_SETTLE_WORDS, trim_lc=trim_lc, trim_vco=trim_vco)
        codes[share] = float(numpy.mean(record.codes))
    return codes


def main():
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/convert"))
    with ThreadPoolExecutor(PROCESSES) as pool:
        parameters, figures = blocks.characterise(where, folder / "blocks", pool, log=progress)
    trim_vco, trim_lc = figures["trim_vco"], figures["trim_lc"]
    print(f"trim_vco_code = {trim_vco}\ntrim_lc_code = {trim_lc}")

    progress("convert: settling run started")
    settled = settle(where, folder / "settle", trim_vco, trim_lc)
    progress("convert: settling run done; DC runs at -50 %, 0 and +50 % and the model started")

    with ThreadPoolExecutor(len(INPUTS) + 1) as pool:
        modelled = pool.submit(model_codes, parameters, folder / "model", trim_vco, trim_lc)
        runs = list(pool.map(lambda share: convert(where, folder / f"dc{share:+.0%}".replace("%", ""), share, trim_vco, trim_lc, settled),
                             INPUTS))
        expected = modelled.result()
    progress("convert: DC runs and the model done")

    for share, run in zip(INPUTS, runs):
        tag = {-0.5: "minus50", 0.0: "zero", 0.5: "plus50"}[share]
        print(f"code_{tag} = {run['code']}")
        print(f"advance_p_{tag} = {run['advance_p']:.4f}\nadvance_n_{tag} = {run['advance_n']:.4f}")
    print(f"code_step_min = {decim.code_steps([run['code'] for run in runs])}")
    for share, tag in ((-0.5, "minus50"), (0.0, "zero"), (0.5, "plus50")):
        print(f"model_code_{tag} = {expected[share]:.1f}")
    print(f"gain_error_pct = {adc.gain_error(runs[0]['code'], runs[-1]['code'], expected[-0.5], expected[0.5]):.4f}")
    print(f"even_order_pct = {adc.even_order(*[run['code'] for run in runs]):.4f}")
    print(f"invalid_words = {sum(run['invalid'] for run in runs)}")
    print(f"vm_ripple_mv = {max(run['vm_ripple'] for run in runs) * 1e3:.2f}")
    print(f"power_mw = {runs[INPUTS.index(0.0)]['power_mw']:.4f}")
    print(f"tapq_delay_min_ns = {min(run['delay_min'] for run in runs) * 1e9:.4f}")
    print(f"tapq_delay_max_ns = {max(run['delay_max'] for run in runs) * 1e9:.4f}")
    dc_runs = [seconds for path, seconds in spice.CPU_SECONDS.items() if "/dc" in path]
    print(f"cpu_blocks_and_settle_min = {sum(spice.CPU_SECONDS.values()) / 60 - sum(dc_runs) / 60:.2f}")
    print(f"cpu_dc_run_max_min = {max(dc_runs) / 60:.2f}")
    print(f"cpu_total_min = {sum(spice.CPU_SECONDS.values()) / 60:.2f}")


if __name__ == "__main__":
    spice.bench_main(main, "convert")
