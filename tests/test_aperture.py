"""Aperture delay from held values"""

import pytest

from scripts import aperture, measure

MIDDLE = (aperture.samples()[0] + aperture.samples()[-1]) / 2


def held_values(instants, gain=0.99, offset=-0.004, slope=aperture.SLEW):
    """Held values of a sampler with a straight transfer, sampling each slewing rail at the given instants."""
    rising = [gain * (aperture.CENTRE + slope * (instant - MIDDLE)) + offset for instant in instants]
    falling = [gain * (aperture.CENTRE - slope * (instant - MIDDLE)) + offset for instant in instants]
    low = [gain * aperture.STATIC[0] + offset] * 8
    high = [gain * aperture.STATIC[1] + offset] * 8
    return rising, falling, low, high


def test_known_delays_come_back():
    falls = [time - 0.1e-9 for time in aperture.samples()]
    delays = [0.5e-9 + 0.01e-9 * k for k in range(8)]
    instants = [fall + delay for fall, delay in zip(falls, delays)]
    found = aperture.aperture_delays(*held_values(instants), falls, aperture.SLEW)
    assert found == pytest.approx(delays, abs=1e-13)


def test_slope_off_by_two_moves_the_delays():
    falls = aperture.samples()
    instants = [fall + 0.4e-9 for fall in falls]
    found = aperture.aperture_delays(*held_values(instants), falls, 2 * aperture.SLEW)
    assert found[0] != pytest.approx(0.4e-9, abs=20e-12)


def test_swapped_runs_move_the_instants():
    falls = aperture.samples()
    instants = [fall + 0.4e-9 for fall in falls]
    rising, falling, low, high = held_values(instants)
    found = aperture.aperture_delays(falling, rising, low, high, falls, aperture.SLEW)
    assert found[0] != pytest.approx(0.4e-9, abs=20e-12)


def test_static_runs_that_are_not_a_sampler_fail():
    falls = aperture.samples()
    rising, falling, low, _ = held_values(falls)
    with pytest.raises(measure.MeasureError):
        aperture.aperture_delays(rising, falling, low, low, falls, aperture.SLEW)


def test_spread_in_both_orders():
    assert aperture.spread([1e-12, 5e-12, 3e-12]) == pytest.approx(4e-12)
    assert aperture.spread([5e-12, 1e-12, 3e-12]) == pytest.approx(4e-12)
    with pytest.raises(measure.MeasureError):
        aperture.spread([])
    with pytest.raises(measure.MeasureError):
        aperture.spread([1e-12, float("nan")])


class Corner:
    vdd = 3.3
    vddl = 1.2


def test_each_cell_is_read_soon_after_its_own_edge():
    deck = aperture.top(Corner(), aperture.static(0.9))
    reads = {}
    for line in deck.splitlines():
        if line.startswith(".meas tran held"):
            name, at = line.split()[2], line.split("at=")[1]
            reads[name] = float(at)
    assert len(reads) == 8
    for k, time in enumerate(aperture.samples()):
        assert reads[f"held{k}"] == pytest.approx(time + 1.2e-9, abs=1e-12)
