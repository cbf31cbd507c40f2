import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from dowsa import decim, ideal, loop

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("dowsa_model_run.sv", "dowsa_model.sv", "dowsa_decim_model.sv")]
CODE_PER_STATE = decim.GAIN  # output LSB for one state of advance a clock
IDEAL_SETTLE = 202  # words dropped so the record lines up with dowsa.ideal.convert's default one

# Ideal values. v_fb_high None follows vdd.
PARAMETERS = {
    "vdd": 1.8,
    "r_source": loop.R_SOURCE,
    "r_in": loop.R_IN,
    "r_fb": loop.R_FB,
    "c_int": ideal.trimmed_c_int(1.8, 1e-9),
    "a0": 1e9,
    "gbw": 1e15,
    "vth_high": 0.1,
    "vth_low": -0.1,
    "td_rise": 1e-9,
    "td_fall": 1e-9,
    "v_fb_high": None,
    "v_fb_low": 0.0,
    "f_low_p": 48e6,
    "f_high_p": 128e6,
    "f_low_n": 48e6,
    "f_high_n": 128e6,
    "tau_fast_p_up": 0.0,
    "tau_fast_p_down": 0.0,
    "tau_fast_n_up": 0.0,
    "tau_fast_n_down": 0.0,
    "slow_share_p": 0.0,
    "slow_share_n": 0.0,
    "tau_slow": 0.0,
    "aperture_rising": 0.0,
    "aperture_falling": 0.0,
    "tapq_delay": 1e-9,
    "phase_p": 0.123,
    "phase_n": 0.456,
    "vn_input": 0.0,
    "fm_noise_p": 0.0,
    "fm_noise_n": 0.0,
    "fm_noise_common": 0.0,
    "fm_noise_corner": 0.0,
    "seed": 1,
    "three_edge_clocks": 0,
    "step": 3.125e-9,
}
WHOLE = ("seed", "three_edge_clocks")


@dataclass
class Record:
    codes: numpy.ndarray                 # output words after the settling ones
    invalid: numpy.ndarray               # invalid words counted so far, at each output word
    locked: numpy.ndarray                # lock flag at each output word
    rises: numpy.ndarray = field(default_factory=lambda: numpy.zeros(0))  # pwm edges in seconds, when asked
    falls: numpy.ndarray = field(default_factory=lambda: numpy.zeros(0))
    taps: numpy.ndarray = field(default_factory=lambda: numpy.zeros((0, 2), dtype=int))  # ring P and N words a clock
    phases: numpy.ndarray = field(default_factory=lambda: numpy.zeros((0, 4)))  # pwm edge: seconds, level, P and N cycles


def settings(parameters=None):
    """The ideal parameters with the given ones in their place; an unknown name fails."""
    merged = dict(PARAMETERS)
    for name, value in (parameters or {}).items():
        if name not in PARAMETERS:
            raise ValueError(f"the model has no parameter {name!r}")
        merged[name] = value
    if merged["v_fb_high"] is None:
        merged["v_fb_high"] = merged["vdd"]
    return merged


def source_amplitude(dbfs=-3.0):
    """Peak differential source voltage for a level relative to the 1 Vpp differential full scale."""
    return 0.5 * 10 ** (dbfs / 20)


def trim_scale(code):
    """Scale of a trimmed element at a TRIM_LC or TRIM_VCO code, against code 11."""
    return (16 + code) / 27


def mean_levels(parameters, trim_vco):
    """The two rings' mean low and high frequency at a TRIM_VCO code, from the model's levels at code 11."""
    merged = settings(parameters)
    scale = trim_scale(trim_vco)
    return (scale * (merged["f_low_p"] + merged["f_low_n"]) / 2, scale * (merged["f_high_p"] + merged["f_high_n"]) / 2)


def full_scale(f_low=48e6, f_high=128e6):
    """Output code for M = 1 with rings of the given levels."""
    return CODE_PER_STATE * decim.STATES * (f_high - f_low) / loop.FCLK


def code_per_volt(parameters=None):
    """Output code per volt of differential source voltage, from the mean swing of the two rings."""
    merged = settings(parameters)
    swing = (merged["f_high_p"] - merged["f_low_p"] + merged["f_high_n"] - merged["f_low_n"]) / 2
    modulation = merged["r_fb"] / ((merged["v_fb_high"] - merged["v_fb_low"]) * (merged["r_in"] + merged["r_source"]))
    return full_scale(0.0, swing) * modulation


def noise_bandwidth():
    """One-sided bandwidth that white noise at the rings' input sees through the comb and sinc2."""
    taps = numpy.ones(1)
    for length in (*decim.COMB, decim.DECIMATION, decim.DECIMATION):
        taps = numpy.convolve(taps, numpy.ones(length))
    return loop.FCLK / 2 * (taps ** 2).sum() / taps.sum() ** 2


def idle_tone_dbfs(codes, f_low=48e6, f_high=128e6, band=ideal.BAND):
    """Largest in-band tone of an idle record relative to full scale, with a flat-top window.

    A flat-top window reads a tone's amplitude to 0.1 dB wherever it falls between bins. Its main lobe spans
    5 bins, so the first 6 bins (DC) are left out.
    """
    codes = numpy.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64 or not numpy.isfinite(codes).all():
        raise ValueError("an idle record needs at least 64 finite output words")
    k = numpy.arange(len(codes)) * 2 * math.pi / len(codes)
    window = (0.21557895 - 0.41663158 * numpy.cos(k) + 0.277263158 * numpy.cos(2 * k)
              - 0.083578947 * numpy.cos(3 * k) + 0.006947368 * numpy.cos(4 * k))
    amplitude = 2 * numpy.abs(numpy.fft.rfft((codes - codes.mean()) * window)) / window.sum()
    frequencies = numpy.arange(len(amplitude)) * ideal.OUTPUT_RATE / len(codes)
    in_band = (numpy.arange(len(amplitude)) >= 6) & (frequencies <= band)
    return 20 * math.log10(amplitude[in_band].max() / full_scale(f_low, f_high))


def compile_model(folder):
    """Builds the testbench into the run folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "dowsa_model_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def _simulate(folder, arguments):
    program = compile_model(folder)
    result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=program.parent, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR:" in text:
        raise RuntimeError(f"vvp failed:\n{text}")


def _read_words(path, count):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"the model wrote no output words in {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not all(field.lstrip("-").isdigit() for field in fields):
            raise ValueError(f"{path}:{number} is not a word, an invalid count and a lock flag: {line!r}")
        rows.append([int(field) for field in fields])
    if count is not None and len(rows) != count:
        raise ValueError(f"{path} holds {len(rows)} words, {count} expected")
    rows = numpy.array(rows, dtype=int).reshape(-1, 3)
    return rows[:, 0], rows[:, 1], rows[:, 2].astype(bool)


def _read_edges(path):
    rises, falls = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise ValueError(f"{path}:{number} is not an edge time and a level: {line!r}")
        (rises if fields[1] == "1" else falls).append(float(fields[0]))
    return numpy.array(rises), numpy.array(falls)


def _read_taps(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    if not rows or any(len(row) != 2 or not all(field.isdigit() for field in row) for row in rows):
        raise ValueError(f"{path} does not hold two tap words a line")
    return numpy.array(rows, dtype=int)


def _read_phases(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"the model wrote no ring phases in {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 4 or fields[1] not in ("0", "1") or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{path}:{number} is not an edge time, a level and two ring phases: {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no PWM edge")
    return numpy.array(rows)


def run(parameters, folder, amplitude=0.0, tone=0.0, dc=0.0, words=4096, settle_words=IDEAL_SETTLE, tone_phase=0.0,
        trim_lc=11, trim_vco=11, pwm_edges=False, taps=False, vin_steps=4, phases=False):
    """Runs the model on dc + amplitude sin(2 pi tone t + tone_phase) volts at the source (a constant
    amplitude where tone is 0) and returns its Record.

    Each input update holds the tone's value at the middle of its 1 / (160 MHz vin_steps) interval.
    """
    merged = settings(parameters)
    for code in (trim_lc, trim_vco):
        if not 0 <= code <= 31:
            raise ValueError(f"trim code {code} lies outside 0 to 31")
    if words < 1 or settle_words < 0:
        raise ValueError("at least one word is needed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output, edges, tap_words, ring_phases = folder / "words.txt", folder / "pwm.txt", folder / "taps.txt", folder / "phases.txt"
    for stale in (output, edges, tap_words, ring_phases):
        stale.unlink(missing_ok=True)
    arguments = [f"+{name}={int(value) if name in WHOLE else repr(float(value))}" for name, value in merged.items()]
    arguments += [f"+amplitude={amplitude!r}", f"+tone={tone!r}", f"+tone_phase={tone_phase!r}", f"+dc={dc!r}",
                  f"+trim_lc={trim_lc}", f"+trim_vco={trim_vco}", f"+words={words}", f"+settle_words={settle_words}",
                  f"+vin_steps={vin_steps}", f"+output={output.name}"]
    if pwm_edges:
        arguments.append(f"+pwm_output={edges.name}")
    if taps:
        arguments.append(f"+taps_output={tap_words.name}")
    if phases:
        arguments.append(f"+phase_output={ring_phases.name}")
    _simulate(folder, arguments)
    codes, invalid, locked = _read_words(output, words)
    record = Record(codes, invalid, locked)
    if pwm_edges:
        record.rises, record.falls = _read_edges(edges)
    if taps:
        record.taps = _read_taps(tap_words)
    if phases:
        record.phases = _read_phases(ring_phases)
    return record


def decimate(words_p, words_n, folder):
    """Output words of the decimator model for replayed 15-tap words (tap 0 first), one pair a clock.

    The first pair processed is the eighth (index 7), so a word at index m ends on the pair m = 40 j + 46,
    as in dowsa.ideal.convert. Returns the words with their invalid counts and lock flags.
    """
    words_p, words_n = numpy.atleast_2d(words_p), numpy.atleast_2d(words_n)
    if words_p.shape != words_n.shape or words_p.shape[-1] != decim.STAGES or not numpy.isin(words_p, (0, 1)).all() \
            or not numpy.isin(words_n, (0, 1)).all():
        raise ValueError("both rings need the same number of 15-tap words of 0 and 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    weights = 1 << numpy.arange(decim.STAGES)
    replay, output = folder / "replay.txt", folder / "words.txt"
    output.unlink(missing_ok=True)
    replay.write_text("".join(f"{p} {n}\n" for p, n in zip(words_p @ weights, words_n @ weights)))
    _simulate(folder, [f"+replay={replay.name}", f"+output={output.name}", "+words=1000000"])
    return _read_words(output, None)
