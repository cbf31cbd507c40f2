import math
import os

import numpy
import pytest

from dowsa import decim, ideal, loop, model, phase
from test_decim import ring_words

# One folder a pytest worker, because several cases reuse a run name
FOLDER = model.ROOT / "build" / "model" / "test" / os.environ.get("PYTEST_XDIST_WORKER", "serial")
PER_VOLT = loop.modulation_per_volt(1.8)
PER_HERTZ = model.CODE_PER_STATE * decim.STATES / loop.FCLK  # output code per hertz of ring frequency


def dc_record(parameters, modulation, name, **options):
    return model.run(parameters, FOLDER / name, dc=modulation / PER_VOLT, words=8, settle_words=22, **options)


def bits(tap_words):
    return (numpy.asarray(tap_words)[:, None] >> numpy.arange(decim.STAGES)) & 1


@pytest.mark.parametrize("vdd, td, near, samples", [(1.8, 1.0e-9, 0.67e6, 2048), (1.8, 1.0e-9, 0.3e6, 1024),
                                                    (1.71, 1.3e-9, 0.67e6, 1024), (1.71, 1.3e-9, 0.3e6, 1024)])
def test_ideal_parameters_reproduce_the_ideal_loop(vdd, td, near, samples):
    tone = ideal.coherent_tone(near, samples)
    c_int = ideal.trimmed_c_int(vdd, td)
    record = model.run({"vdd": vdd, "td_rise": td, "td_fall": td, "c_int": c_int}, FOLDER / f"ideal_{vdd}_{near:.0f}",
                       amplitude=model.source_amplitude(), tone=tone, words=samples, settle_words=22)
    found = numpy.array(ideal.spectrum_figures(record.codes, tone))

    # The ideal loop's own SFDR moves by about 3 dB when C_int changes by 1 ppm, so the model must lie within 1 dB
    # of the span that the ideal equations give over +-2 ppm.
    modulation = model.source_amplitude() * loop.modulation_per_volt(vdd)
    span = numpy.array([ideal.spectrum_figures(ideal.convert(modulation, tone, samples, vdd=vdd, td=td, settle=20,
                                                             c_int=c_int * (1 + change)), tone)
                        for change in numpy.linspace(-2e-6, 2e-6, 9)])
    assert numpy.all(found >= span.min(axis=0) - 1.0), (found, span.min(axis=0))
    assert numpy.all(found <= span.max(axis=0) + 1.0), (found, span.max(axis=0))
    assert 63.0 <= found[0] <= 65.5


@pytest.mark.parametrize("modulation", [0.5, -0.5])
def test_dc_codes_match_the_ideal_loop(modulation):
    code = dc_record({}, modulation, f"dc_{modulation}").codes.mean()
    assert code == pytest.approx(ideal.convert(modulation, 0.0, 8, settle=20).mean(), rel=0.005)
    assert code == pytest.approx(32000 * 15 * modulation, rel=0.005)


def test_pwm_edges_match_the_ideal_loop_to_a_picosecond():
    record = dc_record({}, 0.5, "edges", pwm_edges=True)
    rises, falls = ideal.pwm_edges(0.5, 0.0, 20e-6, c_int=model.PARAMETERS["c_int"])
    assert len(record.rises) > 200 and len(record.falls) > 200
    assert numpy.abs(record.rises[:200] - rises[:200]).max() < 1e-12
    assert numpy.abs(record.falls[:200] - falls[:200]).max() < 1e-12


def test_higher_ring_n_level_lowers_the_code():
    # Ring N is high (1 - M) / 2 of the time: 8 MHz more there takes 32000 x 30 x 8 MHz x 0.25 / 160 MHz off at M = 0.5
    base = dc_record({}, 0.5, "dc_0.5").codes.mean()
    raised = dc_record({"f_high_n": 136e6}, 0.5, "f_high_n").codes.mean()
    assert raised - base == pytest.approx(-12000, rel=0.05)


def test_fast_settling_loses_area_at_each_up_step():
    # A ring that rises with tau and falls at once loses tau of high time each PWM cycle. The slow share takes its
    # part of the step without a mean error, because it is linear.
    base = dc_record({}, 0.0, "settle_base", pwm_edges=True)
    rate = (len(base.rises) - 1) / (base.rises[-1] - base.rises[0])
    loss = model.full_scale() * 1e-9 * rate
    late_p = dc_record({"tau_fast_p_up": 1e-9}, 0.0, "settle_p").codes.mean()
    late_n = dc_record({"tau_fast_n_up": 1e-9, "slow_share_n": 0.5, "tau_slow": 30e-9}, 0.0, "settle_n").codes.mean()
    assert late_p - base.codes.mean() == pytest.approx(-loss, rel=0.05)
    assert late_n - base.codes.mean() == pytest.approx(loss / 2, rel=0.05)


def test_slow_settling_delays_the_tone():
    samples = 512
    tone = ideal.coherent_tone(0.67e6, samples)
    share, tau = 0.5, 40e-9
    phases = []
    for name, parameters in (("delay_base", {}), ("delay_slow", {"slow_share_p": share, "slow_share_n": share,
                                                                 "tau_slow": tau})):
        codes = model.run(parameters, FOLDER / name, amplitude=model.source_amplitude(), tone=tone, words=samples,
                          settle_words=22).codes
        phases.append(numpy.angle(numpy.fft.rfft(codes)[round(tone * samples / ideal.OUTPUT_RATE)]))
    omega = 2 * math.pi * tone
    delay = -((phases[1] - phases[0] + math.pi) % (2 * math.pi) - math.pi) / omega
    expected = -numpy.angle(1 - share + share / (1 + 1j * omega * tau)) / omega
    assert delay == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("name, sign", [("aperture_rising", 1), ("aperture_falling", -1), ("aperture_rising", 0)])
def test_aperture_moves_one_kind_of_boundary(name, sign):
    # A boundary into an odd state is a rising tap. Read 0.15 ns late it comes 30 f 0.15 ns of a state early,
    # so odd states grow by that much on average (the mean ring frequency is 88 MHz at zero input).
    aperture = 0.15e-9 * abs(sign)
    record = dc_record({name: aperture}, 0.0, f"{name}_{sign}", taps=True)
    found = numpy.concatenate([decim.decode(bits(record.taps[:, ring])) for ring in (0, 1)])
    expected = 0.5 + sign * 30 * 88e6 * 0.15e-9 / 2
    assert (found % 2).mean() == pytest.approx(expected, abs=0.04)


def test_input_noise_reaches_the_output_at_its_density():
    samples = 512
    clean = model.run({}, FOLDER / "noise_clean", words=samples, settle_words=22).codes
    noisy = model.run({"vn_input": 1e-6, "seed": 0}, FOLDER / "noise_input", words=samples, settle_words=22).codes
    expected = 1e-6 * model.code_per_volt() * math.sqrt(model.noise_bandwidth())
    assert math.sqrt(noisy.var() - clean.var()) == pytest.approx(expected, rel=0.2)


def test_ring_fm_noise_walks_its_own_phase():
    # White FM noise of density n makes the phase walk by 30^2 n^2 / 2 states^2 a second. The walk is read from the
    # unwrapped advances against a clean run, over lags of 8 clocks; quantization adds about 1/3 state^2.
    density, lag = 1e3, 8
    clean = dc_record({}, 0.0, "walk_clean", taps=True).taps
    noisy = dc_record({"fm_noise_p": density, "seed": 2}, 0.0, "walk_noisy", taps=True).taps
    walks = [numpy.cumsum(decim.advance(decim.decode(bits(noisy[:, ring])))
                          - decim.advance(decim.decode(bits(clean[:, ring])))) for ring in (0, 1)]
    spread = numpy.mean((walks[0][lag:] - walks[0][:-lag]) ** 2)
    assert spread == pytest.approx(30 ** 2 * density ** 2 / 2 * lag / loop.FCLK + 1 / 3, rel=0.25)
    assert not walks[1].any()


def test_common_fm_noise_moves_both_rings_alike():
    # A relative density n on both rings at M = 0, where each spends half its time at 48 and half at 128 MHz, walks
    # each phase as FM noise of 88 MHz x n would, and both walks are the same
    density, lag = 1e-5, 8
    clean = dc_record({}, 0.0, "walk_clean", taps=True).taps
    noisy = dc_record({"fm_noise_common": density, "seed": 3}, 0.0, "walk_common", taps=True).taps
    walks = [numpy.cumsum(decim.advance(decim.decode(bits(noisy[:, ring])))
                          - decim.advance(decim.decode(bits(clean[:, ring])))) for ring in (0, 1)]
    spread = numpy.mean((walks[0][lag:] - walks[0][:-lag]) ** 2)
    assert spread == pytest.approx(30 ** 2 * (88e6 * density) ** 2 / 2 * lag / loop.FCLK + 1 / 3, rel=0.25)
    assert numpy.corrcoef(walks[0], walks[1])[0, 1] > 0.9


def test_common_fm_noise_corner_keeps_the_low_frequencies():
    # A corner of 1 MHz leaves the walk over 64 clocks (400 ns) nearly alone, and one of 10 kHz cuts it
    density, lag = 1e-5, 64
    clean = dc_record({}, 0.0, "walk_clean", taps=True).taps
    spreads = []
    for corner in (0.0, 1e6, 1e4):
        noisy = dc_record({"fm_noise_common": density, "fm_noise_corner": corner, "seed": 3}, 0.0, f"walk_corner{corner:.0f}",
                          taps=True).taps
        walk = numpy.cumsum(decim.advance(decim.decode(bits(noisy[:, 0]))) - decim.advance(decim.decode(bits(clean[:, 0]))))
        spreads.append(numpy.mean((walk[lag:] - walk[:-lag]) ** 2))
    assert spreads[1] == pytest.approx(spreads[0], rel=0.5)
    assert spreads[2] < 0.3 * spreads[0]


def test_noise_repeats_with_its_seed():
    parameters = {"vn_input": 1e-6, "fm_noise_n": 1e5}
    first, second, other = (model.run({**parameters, "seed": seed}, FOLDER / f"seed_{k}", words=4, settle_words=2).codes
                            for k, seed in enumerate((7, 7, 8)))
    assert list(first) == list(second)
    assert list(first) != list(other)


def test_three_edge_start_is_counted_and_then_locks():
    record = dc_record({"three_edge_clocks": 50}, 0.0, "three_edges", taps=True)
    for ring in (0, 1):
        counts = decim.edge_count(bits(record.taps[:, ring]))
        assert list(counts[:50]) == [3] * 50 and (counts[50:] == 1).all()
    # the decimator starts on the pair sampled 7 clocks in
    assert record.invalid[-1] == 2 * (50 - 7)
    assert record.locked[-1]


def three_edge_word(state):
    word = ring_words([state])[0].copy()
    edge = state % 15
    for k in range(5, 10):
        word[(edge + k) % 15] ^= 1
    return word


def test_decimator_model_follows_decim():
    rng = numpy.random.default_rng(5)
    clocks = 700
    states_p = numpy.cumsum(rng.integers(9, 25, clocks)) % 30
    states_n = numpy.cumsum(rng.integers(9, 25, clocks)) % 30
    words_p, words_n = ring_words(states_p), ring_words(states_n)
    for k in (300, 301, 450):
        words_p[k] = three_edge_word(states_p[k])
    words_n[500] = three_edge_word(states_n[500])
    codes, invalid, locked = model.decimate(words_p, words_n, FOLDER / "decimator")

    held_p, _ = decim.held_states(words_p)
    held_n, _ = decim.held_states(words_n)
    compared = 0
    for index, code in enumerate(codes):
        end = 40 * index + 46
        if end - 86 >= 7:
            assert code == decim.output_codes(held_p[:end + 1], held_n[:end + 1])[-1]
            compared += 1
    assert compared >= 14
    assert invalid[-1] == 4 and locked[-1]
    assert not locked[(numpy.arange(len(codes)) * 40 + 46 > 500) & (numpy.arange(len(codes)) * 40 + 46 < 560)].any()


def test_garbled_or_missing_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model._read_words(tmp_path / "none.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12 0 1\n13 0\n")
    with pytest.raises(ValueError):
        model._read_words(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("12 0 1\n")
    with pytest.raises(ValueError):
        model._read_words(short, 2)
    with pytest.raises(ValueError):
        model.run({"nosuch": 1.0}, tmp_path)
    with pytest.raises(RuntimeError):
        model.run({"aperture_rising": 2e-9}, FOLDER / "refused", words=1)
    with pytest.raises(ValueError):
        model.decimate(numpy.zeros((4, 15), dtype=int), numpy.zeros((3, 15), dtype=int), tmp_path)


def test_idle_tone_reads_the_largest_spur():
    samples = 2048
    times = numpy.arange(samples) / ideal.OUTPUT_RATE
    scale = model.full_scale()
    assert scale == 480000
    for first, second in ((-60, -70), (-70, -60)):
        codes = (scale * 10 ** (first / 20) * numpy.sin(2 * math.pi * 0.8123e6 * times)
                 + scale * 10 ** (second / 20) * numpy.sin(2 * math.pi * 1.4567e6 * times + 1.0) + 1234.0)
        assert model.idle_tone_dbfs(codes) == pytest.approx(-60, abs=0.1)
    # a narrower swing makes the same codes larger against full scale
    assert model.idle_tone_dbfs(codes, 48e6, 88e6) == pytest.approx(-60 + 20 * math.log10(2), abs=0.1)
    with pytest.raises(ValueError):
        model.idle_tone_dbfs(numpy.full(10, 1.0))
    with pytest.raises(ValueError):
        model.idle_tone_dbfs(numpy.concatenate([codes[:100], [numpy.nan]]))


def test_trim_scale_and_mean_levels():
    # Code 11 is the reference, code 0 gives 16 / 27 and code 31 gives 47 / 27 of it
    assert [model.trim_scale(code) for code in (0, 11, 31)] == pytest.approx([16 / 27, 1.0, 47 / 27])
    levels = model.mean_levels({"f_low_p": 40e6, "f_low_n": 44e6, "f_high_p": 120e6, "f_high_n": 130e6}, 0)
    assert levels == pytest.approx((42e6 * 16 / 27, 125e6 * 16 / 27))


@pytest.mark.parametrize("modulation", [0.5, -0.3])
def test_ring_phases_at_the_pwm_edges(modulation):
    plain = dc_record({"f_high_n": 120e6}, modulation, f"phases_plain_{modulation}", pwm_edges=True, taps=True)
    record = dc_record({"f_high_n": 120e6}, modulation, f"phases_{modulation}", pwm_edges=True, taps=True, phases=True)
    assert numpy.array_equal(plain.codes, record.codes) and numpy.array_equal(plain.rises, record.rises)
    assert numpy.array_equal(plain.taps, record.taps)

    # Ring P is high (1 + M) / 2 of the time and ring N (1 - M) / 2, ring N's swing 72 MHz here
    reading = phase.model_reading(record.phases, 22 * decim.DECIMATION / loop.FCLK)
    mean_p = 48e6 + 80e6 * (1 + modulation) / 2
    mean_n = 48e6 + 72e6 * (1 - modulation) / 2
    per_clock = decim.STATES / loop.FCLK
    assert reading["sum"] == pytest.approx((mean_p + mean_n) * per_clock, rel=1e-3)
    assert reading["difference"] == pytest.approx((mean_p - mean_n) * per_clock, rel=1e-3)
    rising = record.phases[record.phases[:, 1] == 1, 0]
    assert numpy.abs(rising[-len(record.rises):] - record.rises[-len(rising):]).max() < 1e-15


def test_garbled_or_missing_phases_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        model._read_phases(tmp_path / "none.txt")
    garbled = tmp_path / "phases.txt"
    for text in ("1e-9 1 0.5\n", "1e-9 2 0.5 0.25\n", "1e-9 1 nan 0.25\n", ""):
        garbled.write_text(text)
        with pytest.raises(ValueError):
            model._read_phases(garbled)
