import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dowsa import adc, decim, loop, pair, ring, spice


FCLK = loop.FCLK
SAMPLE_CLOCKS = 14


def sampled_words(where, folder, code):
    """The SAFFs clocked at fclk on both rings, comparator flipped halfway: the tap words as the decimator reads them."""
    stop = adc.CLOCK_DELAY + SAMPLE_CLOCKS * adc.PERIOD
    text = pair.netlist(where, code, "clocked") + pair.comparator_input(where, [stop / 2], False)
    text += pair.start_conditions(where["vdd"], False) + pair.sampler_conditions(where["vdd"], where["vddd"])
    saved = ["v(clk)"] + [f"v(q{k})" for k in range(30)]
    columns = pair.run_deck(text, saved, folder, "sampled", stop, pair.SAMPLE_STEP)
    moment, clock, outputs = columns[0], columns[1], columns[2:]
    # The first two clocks hold the words that the initial conditions wrote, not a decision
    words_p, words_n = adc.sampled_words(moment, clock, outputs, where["vddd"])
    return words_p[2:], words_n[2:]


def main():
    began = time.time()
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/mismatch"))
    code = adc.TYPICAL_CODE
    low_guess = 0.9 * pair.SLOWEST_LOW
    with ThreadPoolExecutor(3) as pool:
        high_job = pool.submit(pair.held, where, folder / "high", code, low_guess, True)
        low_job = pool.submit(pair.held, where, folder / "low", code, low_guess, False)
        words_job = pool.submit(sampled_words, where, folder / "sampled", code)
        levels = {**high_job.result()["levels"], **low_job.result()["levels"]}
        words_p, words_n = words_job.result()

    invalid = int((~decim.valid(words_p)).sum() + (~decim.valid(words_n)).sum())
    for (name, level), value in sorted(levels.items()):
        print(f"f_{level}_{name}_ratio = {value / FCLK:.5f}")
    low, high = ring.worst_levels(levels)
    print(f"f_low_ratio = {low / FCLK:.5f}")
    print(f"f_high_ratio = {high / FCLK:.5f}")
    for level in ("low", "high"):
        mean = (levels[("p", level)] + levels[("n", level)]) / 2
        print(f"ring_mismatch_{level}_pct = {(levels[('p', level)] - levels[('n', level)]) / mean * 100:.4f}")
    print(f"invalid_words = {invalid}")
    print(f"words_read = {len(words_p) + len(words_n)}")
    print(f"cpu_min = {sum(spice.CPU_SECONDS.values()) / 60:.2f}")
    print(f"mismatch bench took {time.time() - began:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    spice.bench_main(main, "mismatch")
