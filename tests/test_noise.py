import math
import os

import numpy
import pytest

from dowsa import blocks, decim, loop, model

FOLDER = model.ROOT / "build" / "model" / "test_noise" / os.environ.get("PYTEST_XDIST_WORKER", "serial")
PER_HERTZ = model.CODE_PER_STATE * decim.STATES / loop.FCLK  # output code per hertz of ring P minus ring N
MODULATION = 0.5
IN_BAND = 2e-2  # well above the quantization's share of a word, which the difference of two runs keeps
WORDS = 1024


def decimator_gain(frequency):
    """Power gain from ring P minus ring N to the output words, against DC: one clock of phase advance, the comb and
    the sinc2, as dowsa.model.noise_bandwidth takes them."""
    phase = numpy.pi * numpy.asarray(frequency, float) / loop.FCLK
    gain = numpy.sinc(phase / numpy.pi) ** 2
    for length in (*decim.COMB, decim.DECIMATION, decim.DECIMATION):
        with numpy.errstate(invalid="ignore", divide="ignore"):
            ratio = numpy.sin(length * phase) / (length * numpy.sin(phase))
        gain = gain * numpy.where(numpy.abs(numpy.sin(phase)) < 1e-12, 1.0, ratio) ** 2
    return gain


def expected_rms(in_band, corner, duty, f_lc):
    """Word rms that a first-order common noise of the given in-band rms gives at M = 2 duty - 1.

    The noise multiplies the rings' swing, which ring P minus ring N carries as a square wave between +1 and -1, so
    its mean M takes the noise through the decimator and each harmonic of the limit cycle mixes the noise near it
    down into the band.
    """
    frequency = numpy.linspace(-400e6, 400e6, 400001)
    shape = 1 / (1 + (frequency / corner) ** 2)
    band = numpy.linspace(blocks.NOISE_START, blocks.BAND, 20001)
    density = in_band ** 2 / numpy.trapezoid(1 / (1 + (band / corner) ** 2), band)  # one-sided, at DC
    power = 0.0
    for k in range(-40, 41):
        weight = (2 * duty - 1) ** 2 if k == 0 else (2 * math.sin(math.pi * k * duty) / (math.pi * k)) ** 2
        power += weight * numpy.trapezoid(density / 2 * shape * decimator_gain(frequency + k * f_lc), frequency)
    swing = model.PARAMETERS["f_high_p"] - model.PARAMETERS["f_low_p"]
    return PER_HERTZ * swing * math.sqrt(power)


def relative_noise(common):
    return {(device, level, kind): common if kind == "common" else 1e-4
            for device in "np" for level in ("low", "high") for kind in ("own", "common")}


def dc_run(parameters, name, pwm_edges=False):
    volts = MODULATION / loop.modulation_per_volt(model.PARAMETERS["vdd"])
    return model.run(parameters, FOLDER / name, dc=volts, words=WORDS, settle_words=22, pwm_edges=pwm_edges)


def test_model_carries_the_in_band_rms():
    # The rings do not feed back into the loop, so a noisy run minus the clean one is the noise's part alone
    clean = dc_run({}, "clean", pwm_edges=True)
    rises, falls = clean.rises[len(clean.rises) // 4:], clean.falls[len(clean.falls) // 4:]
    duty = loop.duty(rises, falls, rises[0], rises[-1])
    f_lc = loop.frequency(rises)
    assert duty == pytest.approx((1 + MODULATION) / 2, abs=0.01)
    found = {}
    for corner in (1e6, 2.4e6, 10e6):
        _, common = blocks.ring_noise(relative_noise(IN_BAND), 48e6, 128e6, corner)
        noisy = dc_run({"fm_noise_common": common, "fm_noise_corner": corner, "seed": 11}, f"noisy{corner:.0f}")
        found[corner] = numpy.std(noisy.codes - clean.codes) / expected_rms(1.0, corner, duty, f_lc)
    assert found == pytest.approx({corner: IN_BAND for corner in found}, rel=0.05), found


def test_white_density_of_the_former_sizing_falls_short():
    # A density of the in-band rms spread flat over the band carries only part of it through a 2.4 MHz corner
    span = blocks.BAND - blocks.NOISE_START
    _, common = blocks.ring_noise(relative_noise(1e-3), 48e6, 128e6, 2.4e6)
    assert common * math.sqrt(span) == pytest.approx(1e-3 / math.sqrt(2.4 / 2 * math.atan(2 / 2.4)), rel=0.01)
    _, white = blocks.ring_noise(relative_noise(1e-3), 48e6, 128e6, 0.0)
    assert white * math.sqrt(span) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("corner, share", [(1e6, 0.5 * math.atan(2)), (2.4e6, 1.2 * math.atan(2 / 2.4)),
                                           (10e6, 5 * math.atan(0.2))])
def test_band_share_of_a_first_order_corner(corner, share):
    assert blocks.common_band_share(corner) == pytest.approx(share, rel=0.002)


def test_band_share_refuses_a_bad_filter():
    for corner, step in ((-1e6, 3.125e-9), (1e6, 0.0), (float("nan"), 3.125e-9)):
        with pytest.raises(ValueError):
            blocks.common_band_share(corner, step)
