import numpy
import pytest

from dowsa import sampler


def decisions_for(offsets, flip, early):
    return [early if offset < flip else 1 - early for offset in offsets]


def test_rising_flip_at_known_offset():
    offsets = numpy.arange(-0.2e-9, 0.81e-9, 0.05e-9)
    found = sampler.flip_point(offsets, decisions_for(offsets, 0.33e-9, 1), early=1)
    assert found == pytest.approx(0.325e-9, abs=1e-15)


def test_falling_flip_at_known_offset():
    offsets = numpy.arange(-0.2e-9, 0.81e-9, 0.05e-9)
    found = sampler.flip_point(offsets, decisions_for(offsets, 0.12e-9, 0), early=0)
    assert found == pytest.approx(0.125e-9, abs=1e-15)


def test_unsorted_offsets_give_the_same_flip():
    offsets = numpy.array([0.6e-9, -0.1e-9, 0.3e-9, 0.1e-9, 0.5e-9])
    decisions = decisions_for(offsets, 0.2e-9, 1)
    assert sampler.flip_point(offsets, decisions, 1) == pytest.approx(0.2e-9, abs=1e-15)
    assert sampler.flip_point(offsets[::-1], decisions[::-1], 1) == pytest.approx(0.2e-9, abs=1e-15)


def test_swapped_early_value_fails():
    offsets = numpy.arange(0, 1e-9, 0.1e-9)
    with pytest.raises(ValueError):
        sampler.flip_point(offsets, decisions_for(offsets, 0.5e-9, 1), early=0)


def test_second_flip_fails():
    offsets = numpy.arange(0, 1e-9, 0.1e-9)
    decisions = decisions_for(offsets, 0.5e-9, 1)
    decisions[-2] = 1
    with pytest.raises(ValueError):
        sampler.flip_point(offsets, decisions, early=1)


def test_no_flip_in_range_fails():
    offsets = numpy.arange(0, 1e-9, 0.1e-9)
    with pytest.raises(ValueError):
        sampler.flip_point(offsets, [1] * len(offsets), early=1)


def test_garbled_decisions_fail():
    with pytest.raises(ValueError):
        sampler.flip_point([0.0, 1e-10, 2e-10], [1, 0.5, 0], early=1)
    with pytest.raises(ValueError):
        sampler.flip_point([0.0, 1e-10], [1], early=1)


def test_tests_must_alternate():
    edges = {"vm": 0.8, "rising": (numpy.array([-1e-9, 1e-9]), numpy.array([0.0, 1.8])),
             "falling": (numpy.array([-1e-9, 1e-9]), numpy.array([1.8, 0.0]))}
    where = {"name": "tt_1v80_27C", "process": "tt", "vdd": 1.8, "vddd": 1.8, "temp": 27.0}
    with pytest.raises(ValueError):
        sampler.sweep_deck(where, edges, [("rising", 0.0), ("rising", 1e-10)])
