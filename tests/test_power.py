"""Power over one conversion from the energy probes"""

import pytest

from scripts import power
from scripts.measure import MeasureError


def figures(energy=(0.10, 0.55)):
    values = {}
    for index, name in enumerate(power.SUPPLIES):
        values[f"{name}_rise"] = energy[0]
        values[f"{name}_fall"] = energy[0] + (energy[1] - energy[0]) / (index + 1)
    return values


def test_power_known_answer():
    # 0.45 nJ over 1.5 us is 300 uW, and each later supply draws a half, a third and a quarter of it
    parts = power.average_power(figures(), 1.5e-6)
    assert parts["vddh_uw"] == pytest.approx(300.0)
    assert parts["vddl_uw"] == pytest.approx(150.0)
    assert parts["vrst_uw"] == pytest.approx(75.0)


def test_power_of_a_returned_charge_is_negative():
    parts = power.average_power(figures(energy=(0.55, 0.10)), 1.5e-6)
    assert parts["vddh_uw"] == pytest.approx(-300.0)


def test_negative_busy_time_fails():
    with pytest.raises(MeasureError):
        power.average_power(figures(), -1.5e-6)


def test_missing_probe_fails():
    values = figures()
    del values["vrst_fall"]
    with pytest.raises(MeasureError):
        power.average_power(values, 1.5e-6)


def test_probes_read_every_supply_at_both_busy_edges():
    lines = power.energy_probes(1.2)
    assert ".meas tran readout_begin when v(busy_probe)=0.6 rise=1" in lines
    for name, (node, source) in power.SUPPLIES.items():
        assert f"b{name}_energy 0 {name}_energy i=-v({node})*i({source})" in lines
        assert f".meas tran {name}_fall find v({name}_energy) when v(busy_probe)=0.6 fall=1" in lines
