import math

import pytest

from dowsa import blocks


@pytest.mark.parametrize("corner", [0.5e6, 2.4e6, 6e6])
def test_noise_corner_of_a_known_pole(corner):
    def density(frequency):
        return 40e-12 / math.sqrt(1 + (frequency / corner) ** 2)

    assert blocks.noise_corner(density(1e6), density(10e6)) == pytest.approx(corner, rel=1e-6)


def test_noise_corner_needs_a_falling_density():
    with pytest.raises(ValueError):
        blocks.noise_corner(10e-12, 12e-12)
    with pytest.raises(ValueError):
        blocks.noise_corner(100e-12, 1e-12)


def test_ring_noise_of_known_devices():
    # Own noise of 1e-3 in every device at both levels: 30 devices a ring, each half the time at each level
    relative = {(device, level, kind): 1e-3 if kind == "own" else 2e-3
                for device in "np" for level in ("low", "high") for kind in ("own", "common")}
    own, common = blocks.ring_noise(relative, 48e6, 128e6)
    span = blocks.BAND - blocks.NOISE_START
    expected_own = math.sqrt((48e6 ** 2 + 128e6 ** 2) / 2 * 2 * (1e-3) ** 2 * 15 / 900 / span)
    assert own == pytest.approx(expected_own, rel=1e-9)
    # white, only the model's hold on each noise sample takes its 4e-5 of the band's power
    assert common == pytest.approx(2e-3 / math.sqrt(span), rel=1e-4)
    assert common != pytest.approx(2e-3 / math.sqrt(span), rel=1e-6)
    _, filtered = blocks.ring_noise(relative, 48e6, 128e6, 2.4e6)
    assert filtered == pytest.approx(common / math.sqrt(1.2 * math.atan(2 / 2.4)), rel=1e-3)


def test_c_int_for_a_known_period():
    # T = 2 x 0.2 V x 30.8 kOhm x 2.6 pF / 1.8 V + 2 x 2 ns
    thresholds = {"vth_high": 0.1, "vth_low": -0.1, "td_rise": 1e-9, "td_fall": 1e-9}
    period = 2 * 0.2 * 30.8e3 * 2.6e-12 / 1.8 + 4e-9
    assert blocks.c_int_for(period, thresholds, 1.8, 30.8e3) == pytest.approx(2.6e-12, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.c_int_for(3e-9, thresholds, 1.8, 30.8e3)


def test_ring_sum_of_known_levels():
    # 48 + 128 MHz on each ring is 176 / 160 of fclk; a ring 16 MHz faster at both levels adds 0.1 to one ring
    assert blocks.ring_sum({"p": (48e6, 128e6), "n": (48e6, 128e6)}) == pytest.approx(1.1, rel=1e-12)
    assert blocks.ring_sum({"p": (56e6, 136e6), "n": (48e6, 128e6)}) == pytest.approx(1.15, rel=1e-12)
    with pytest.raises(ValueError):
        blocks.ring_sum({"p": (48e6, 128e6)})
    with pytest.raises(ValueError):
        blocks.ring_sum({"p": (48e6, 128e6), "n": (0.0, 128e6)})
