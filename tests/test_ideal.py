import numpy
import pytest

from dowsa import decim, ideal, loop

SAMPLES = 4096


def amplitude(vdd, dbfs=-3.0):
    return 0.5 * 10 ** (dbfs / 20) * loop.modulation_per_volt(vdd)


@pytest.mark.parametrize("near", [0.67e6, 0.3e6])
@pytest.mark.parametrize("vdd, td", [(1.71, 1.3e-9), (1.8, 1.0e-9), (1.89, 0.7e-9)])
def test_ideal_loop_reaches_the_planned_figures(vdd, td, near):
    # Quantization, carrier comb and stagger alone give about 64 dB SNDR at -3 dBFS in 2 MHz.
    # The 0.3 MHz tone keeps the low harmonics in band, where the sinc2 droop cannot hide them.
    tone = ideal.coherent_tone(near, SAMPLES)
    sndr, sfdr = ideal.spectrum_figures(ideal.convert(amplitude(vdd), tone, SAMPLES, vdd=vdd, td=td), tone)
    assert 63.0 <= sndr <= 65.5
    assert sfdr >= 72


def test_without_the_comb_the_carrier_folds_in():
    # The same loop through sinc2 alone loses about 6 dB, as the plan's review found
    tone = ideal.coherent_tone(0.67e6, SAMPLES)
    clocks = (SAMPLES + 200) * decim.DECIMATION + decim.SPAN + 1
    ups, downs = ideal.pwm_edges(amplitude(1.8), tone, clocks / loop.FCLK + 20e-9, c_int=ideal.trimmed_c_int(1.8, 1e-9))
    rising = numpy.arange(clocks) / loop.FCLK + 1e-9
    phase_p = ideal.ring_phase(rising, ups, downs, 48e6, 128e6, True)
    phase_n = ideal.ring_phase(rising + 0.5 / loop.FCLK, ups, downs, 48e6, 128e6, False)
    states_p = numpy.floor(30 * (phase_p + 0.123)).astype(int) % 30
    states_n = numpy.floor(30 * (phase_n + 0.456)).astype(int) % 30
    plain = decim.sinc2(decim.advance(states_p) - decim.advance(states_n))[-SAMPLES:]
    sndr, _ = ideal.spectrum_figures(plain, tone)
    assert 53 <= sndr <= 60


def test_full_scale_code():
    # DC at -3 dBFS of M gives 32000 x 15 M
    codes = ideal.convert(amplitude(1.8), 0.0, 8)
    assert numpy.mean(codes) == pytest.approx(32000 * 15 * amplitude(1.8), rel=0.01)


def test_incoherent_tone_is_refused():
    with pytest.raises(ValueError):
        ideal.spectrum_figures(numpy.ones(1024), 1234.5)


def test_spectrum_of_a_known_tone():
    # A tone of half the full-scale code reads -6.02 dBFS at its own bin
    tone = ideal.coherent_tone(0.67e6, 1024)
    codes = 0.5 * 1000 * numpy.sin(2 * numpy.pi * tone * numpy.arange(1024) / ideal.OUTPUT_RATE)
    frequencies, dbfs = ideal.spectrum_dbfs(codes, 1000)
    peak = numpy.argmax(dbfs)
    assert frequencies[peak] == pytest.approx(tone)
    assert dbfs[peak] == pytest.approx(-6.02, abs=0.01)
