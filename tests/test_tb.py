import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from bench import decim as bench
from dowsa import decim, ideal, loop
from tests.test_decim import ring_words

ROOT = Path(__file__).resolve().parent.parent
THREE_EDGES = [0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1]


def random_words(clocks, invalid_p, invalid_n, seed=5):
    rng = numpy.random.default_rng(seed)
    states_p = (3 + numpy.cumsum(rng.integers(9, 25, clocks))) % 30
    states_n = (17 + numpy.cumsum(rng.integers(9, 25, clocks))) % 30
    words_p, words_n = ring_words(states_p), ring_words(states_n)
    words_p[invalid_p] = THREE_EDGES
    words_n[invalid_n] = THREE_EDGES
    return words_p, words_n


def run_words(folder, words_p, words_n, rtl=ROOT / "rtl"):
    """Words and invalid count of dowsa_logic driven with the given tap words."""
    image = folder / "words.vvp"
    sources = [str(ROOT / "tb" / "tb_words.sv")] + sorted(str(path) for path in rtl.glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    lines = [" ".join(f"{int(''.join(map(str, word[::-1])), 2):04x}" for word in pair) for pair in zip(words_p, words_n)]
    (folder / "words.txt").write_text("\n".join(lines) + "\n")
    subprocess.run(["vvp", "-n", str(image), f"+words={folder / 'words.txt'}", f"+output={folder / 'out.txt'}"],
                   check=True, capture_output=True)
    text = (folder / "out.txt").read_text().split("\n")
    codes = [int(line.split()[2]) for line in text if line.startswith("word ")]
    counts = [int(line.split()[1]) for line in text if line.startswith("invalid_count ")]
    assert len(counts) == 1
    return numpy.array(codes), counts[0]


def matching_offsets(codes, words_p, words_n):
    """Decimation phases at which decim.py gives the RTL's words, the first two words (start-up) left out."""
    held_p, _ = decim.held_states(words_p)
    held_n, _ = decim.held_states(words_n)
    difference = decim.carrier_comb(decim.advance(held_p)) - decim.carrier_comb(decim.advance(held_n))
    filtered = decim.moving_sum(decim.moving_sum(difference, 40), 40)
    found = []
    for offset in range(40):
        reference = filtered[offset::40]
        count = min(len(reference), len(codes) - 2)
        if count > 0 and numpy.array_equal(reference[:count], codes[2:2 + count]):
            found.append((offset, count))
    return found


def test_rtl_words_equal_decim_arithmetic(tmp_path):
    words_p, words_n = random_words(2000, [500, 501, 502, 900, 1300], [700, 1301])
    codes, invalid = run_words(tmp_path, words_p, words_n)
    found = matching_offsets(codes, words_p, words_n)
    assert len(found) == 1 and found[0][1] >= 40
    assert invalid == 7


def test_planted_modulus_fault_changes_the_words(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "decim_modulus_32.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    words_p, words_n = random_words(800, [], [])
    codes, invalid = run_words(tmp_path, words_p, words_n, rtl=copy / "rtl")
    assert matching_offsets(codes, words_p, words_n) == [] and invalid == 0


def test_trim_parameters_land_on_their_codes():
    for lc_code, vco_code in [(0, 31), (31, 0), (7, 19), (19, 7), (11, 11)]:
        assert bench.expected_trims(bench.trim_parameters(lc_code, vco_code)) == (lc_code, vco_code)


def test_expected_codes_known_answers():
    c_int = ideal.trimmed_c_int(bench.VDD, bench.TD)
    assert bench.lc_frequency(c_int, 11) == pytest.approx(loop.FCLK / 3.5, rel=1e-9)
    assert bench.expected_lc_code(c_int) == 11
    # Twice the capacitance needs the least code, half needs the greatest
    assert bench.expected_lc_code(2 * c_int) == 0
    assert bench.expected_lc_code(c_int / 2) == 31
    assert bench.expected_vco_code(48e6, 128e6) == 11
    assert bench.expected_vco_code(24e6, 64e6) == 31
    assert bench.expected_vco_code(96e6, 256e6) == 0


def test_parse_needs_every_figure_once():
    text = "\n".join(f"{name} = 3" for name in bench.FIGURES)
    assert bench.parse(text)["words_compared"] == 3
    with pytest.raises(ValueError):
        bench.parse(text.replace("unknown_outputs = 3", ""))
    with pytest.raises(ValueError):
        bench.parse(text.replace("failures = 3", "failures = x"))
    with pytest.raises(ValueError):
        bench.parse(text + "\nwords_compared = 4")


def test_judge_counts_each_wrong_result():
    parameters = bench.trim_parameters(7, 19)
    good = {name: 0 for name in bench.FIGURES}
    good.update(complete=1, trim_lc=7, trim_vco=19, cal_done_clock=9000, invalid_words=5, model_invalid_words=5)
    assert bench.judge(good, "trims", parameters)[0] == 0
    assert bench.judge({**good, "trim_vco": 18}, "trims", parameters)[0] == 1
    assert bench.judge({**good, "cal_done_clock": 0}, "trims", parameters)[0] == 1
    assert bench.judge({**good, "invalid_words": 4}, "trims", parameters)[0] == 1
    assert bench.judge({**good, "complete": 0, "word_failures": 2}, "trims", parameters)[0] == 3
    assert bench.judge({**good, "cal_error": 1}, "trims", parameters)[0] == 1
    # Without a calibration the trims must stay at code 11
    typical = {**good, "trim_lc": 11, "trim_vco": 11, "cal_done_clock": 0}
    assert bench.judge(typical, None, parameters)[0] == 0
    assert bench.judge({**typical, "trim_lc": 7}, None, parameters)[0] == 1
    with pytest.raises(ValueError):
        bench.judge(typical, True, parameters)


def test_judge_time_out_needs_error_reset_codes_and_an_early_end():
    parameters = bench.trim_parameters(7, 19)
    settings = {"cal_clock": 300}
    ended = {name: 0 for name in bench.FIGURES}
    ended.update(complete=1, trim_lc=11, trim_vco=11, cal_done_clock=300 + 32 + 1024 + 3, cal_error=1)
    assert bench.judge(ended, "timeout", parameters, settings)[0] == 0
    assert bench.judge({**ended, "cal_error": 0}, "timeout", parameters, settings)[0] == 1
    assert bench.judge({**ended, "trim_vco": 19}, "timeout", parameters, settings)[0] == 1
    assert bench.judge({**ended, "cal_done_clock": 0}, "timeout", parameters, settings)[0] == 1
    assert bench.judge({**ended, "cal_done_clock": 3000}, "timeout", parameters, settings)[0] == 1


def test_still_ring_ends_calibration_with_error(tmp_path):
    image = bench.compile_bench(tmp_path)
    name, settings, parameters, calibration = next(run for run in bench.scenarios() if run[3] == "timeout")
    figures = bench.run(image, tmp_path / name, name, settings, parameters)
    assert bench.judge(figures, calibration, parameters, settings)[0] == 0
    assert figures["cal_error"] == 1 and (figures["trim_lc"], figures["trim_vco"]) == (11, 11)
    # The same run with the ring running finds its trims and no error
    running = bench.run(image, tmp_path / "running", "running", {**settings, "still_clock": 0}, parameters)
    assert bench.judge(running, "trims", parameters)[0] == 0 and running["cal_error"] == 0


def test_unknown_tap_reaches_the_outputs(tmp_path):
    image = bench.compile_bench(tmp_path)
    settings = {"words": 20, "clock_limit": 3000}
    parameters = bench.trim_parameters(11, 11)
    clean = bench.run(image, tmp_path / "clean", "clean", settings, parameters)
    assert clean["unknown_outputs"] == 0 and clean["word_failures"] == 0 and clean["words_compared"] >= 20
    unknown = bench.run(image, tmp_path / "unknown", "unknown", {**settings, "unknown_clock": 400}, parameters)
    assert unknown["unknown_outputs"] > 0 and unknown["invalid_words"] == -1


def test_missing_image_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.run(tmp_path / "none.vvp", tmp_path, "none", {}, {})
