"""Device stress figures"""

import subprocess

import numpy as np
import pytest

from scripts import device_stress
from scripts.device_stress import StressError

CELL = """* a cell
.subckt cell a b vddh vss
Xn a g b vss sg13_hv_nmos w=1u l=0.45u
Xp g a
+ vddh vddh sg13_hv_pmos w=2u l=0.45u ; load
Xc g vss cparasitic c=1f
.ends cell
"""

DECK = """* stress deck
.lib /kit/models.lib mos_tt
.include "cell.spice"
.subckt cell a b vddh vss
Xn a b b vss sg13_hv_nmos w=9u l=0.45u
.ends cell
.subckt block in out vddh vss
Xone in mid vddh vss cell
Xtwo mid out vddh vss cell
Xshift in out vddh vss shifter
.ends block
.subckt shifter in out vddh vss
Xs out in vss vss sg13_hv_nmos w = 1u l = 0.45u
.ends shifter
xdut a b vddh 0 block
xspare c d vddh 0 cell
.control
xignored q r s t sg13_hv_nmos
.endc
.tran 1p 1n
.end
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL)
    return tmp_path


def test_devices_and_nets_as_ngspice_names_them(deck):
    devices, instances, _ = device_stress.enumerate_devices(DECK, deck, ("block", "shifter"))
    by_path = {device.path: device for device in devices}
    print(sorted(by_path))
    assert sorted(by_path) == ["xdut.xone.xn", "xdut.xone.xp", "xdut.xshift.xs", "xdut.xtwo.xn", "xdut.xtwo.xp"]
    # the first definition of cell wins, and the continued line keeps its bulk
    assert by_path["xdut.xone.xn"] == device_stress.Device("xdut.xone.xn", "sg13_hv_nmos", "a", "xdut.xone.g", "xdut.mid")
    assert by_path["xdut.xtwo.xp"].source == "vddh"
    assert by_path["xdut.xshift.xs"].gate == "a" and by_path["xdut.xshift.xs"].source == "0"
    assert [path for path, _ in instances["shifter"]] == ["xdut.xshift"]
    assert device_stress.control_nets(instances["shifter"]) == ["a", "b"]


def test_unknown_element_in_a_judged_block_fails(deck):
    with pytest.raises(StressError, match="not defined"):
        device_stress.enumerate_devices(DECK.replace("vss shifter", "vss mystery"), deck, ("block",))
    with pytest.raises(StressError, match="neither"):
        device_stress.enumerate_devices(DECK.replace("Xtwo mid", "Etwo mid"), deck, ("block",))


def test_missing_include_or_kind_or_ends_fails(deck):
    with pytest.raises(StressError, match="missing"):
        device_stress.enumerate_devices(DECK.replace("cell.spice", "none.spice"), deck, ("block",))
    with pytest.raises(StressError, match="defines no"):
        device_stress.enumerate_devices(DECK, deck, ("sample_array",))
    with pytest.raises(StressError, match="no .ends"):
        device_stress.enumerate_devices(DECK.replace(".ends shifter", ""), deck, ("block",))
    with pytest.raises(StressError, match="ports"):
        device_stress.enumerate_devices(DECK.replace("xdut a b vddh 0 block", "xdut a b 0 block"), deck, ("block",))


def write_raw(path, names, columns, points=None, flags="real"):
    """A binary raw file laid out as ngspice writes one."""
    columns = np.asarray(columns, dtype="<f8")
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {columns.shape[1] if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.T.tobytes())


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", ["time", "v(xdut.gate)", "vddh"], [time, time * 2, time * 3])
    read_time, waves = device_stress.read_raw(tmp_path / "a.raw")
    assert np.allclose(read_time, time)
    assert np.allclose(waves["xdut.gate"], time * 2) and np.allclose(waves["vddh"], time * 3)


def test_garbled_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [time, time], points=6)
    write_raw(tmp_path / "complex.raw", ["time", "v(a)"], [time, time], flags="complex")
    write_raw(tmp_path / "backward.raw", ["time", "v(a)"], [time[::-1], time])
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    for name in ("short", "complex", "backward", "text", "absent"):
        with pytest.raises(StressError):
            device_stress.read_raw(tmp_path / f"{name}.raw")


def test_raw_file_from_ngspice(tmp_path):
    # a 1 ns RC step: 0.632 of 2 V after one time constant
    (tmp_path / "rc.sp").write_text("rc\nv1 in 0 pwl(0 0 1p 2)\nr1 in x.out 1k\nc1 x.out 0 1p\n.save v(x.out)\n"
                                    ".control\nset filetype=binary\nrun\nwrite rc.raw\n.endc\n.tran 1p 3n\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, waves = device_stress.read_raw(tmp_path / "rc.raw")
    assert np.interp(1.001e-9, time, waves["x.out"]) == pytest.approx(2 * (1 - np.exp(-1)), abs=0.01)


# Known waveforms: VDDH 3.6 V from 10 ns, one control edge at 50 ns
STEP = 1e-12
TIME = np.arange(0, 100e-9, 10 * STEP)


def trapezoid(top, start, rise, flat, base=0.0):
    """base, then a straight rise to top, a flat top and a straight fall back."""
    return np.interp(TIME, [0, start, start + rise, start + rise + flat, start + 2 * rise + flat], [base, base, top, top, base])


def waves(**extra):
    supply = np.interp(TIME, [0, 5e-9, 10e-9], [0, 0, 3.6])
    control = np.interp(TIME, [0, 50e-9, 50.1e-9], [0, 0, 1.2])
    found = {"vddh": supply, "ctl": control, "a": np.zeros_like(TIME), "b": np.zeros_like(TIME), "s1": np.zeros_like(TIME)}
    found.update(extra)
    return found


DEVICES = [device_stress.Device("x.one", "sg13_hv_pmos", "a", "g1", "s1"),
           device_stress.Device("x.two", "sg13_hv_nmos", "b", "g2", "0")]


def test_edge_excursion_and_steady_known_answer():
    # 4.0 V on g1 against drain a for 200 ps flat, 100 ps ramps, 0.2 ns after the edge; 3.5 V on g2 in steady state
    g1 = trapezoid(4.0, 50.2e-9, 100e-12, 200e-12)
    g2 = trapezoid(3.5, 70e-9, 1e-9, 5e-9)
    result = device_stress.figures(TIME, waves(g1=g1, g2=g2), DEVICES, "vddh", ["ctl"])
    assert result["vddh_v"] == pytest.approx(3.6)
    assert result["edge_v"] == pytest.approx(4.0)
    assert result["excursion_v"] == pytest.approx(0.4)
    # above 3.6 V: 200 ps plus 2 x 10 ps of each 100 ps ramp; above 3.96 V: 200 ps plus 2 x 1 ps
    assert result["excursion_ps"] == pytest.approx(220, abs=0.5)
    assert result["excursion_tenth_ps"] == pytest.approx(202, abs=0.5)
    assert result["edge_users"][0][0].path == "x.one"
    assert result["steady_users"][0][0].path == "x.two"
    assert result["steady_v"] == pytest.approx(3.5)
    assert result["edge_time"] == pytest.approx(50.3e-9, abs=0.02e-9)


def test_worst_is_picked_in_both_orders():
    high, low = trapezoid(3.9, 20e-9, 100e-12, 1e-9), trapezoid(3.7, 20e-9, 100e-12, 1e-9)
    for first, second, worst in ((high, low, "x.one"), (low, high, "x.two")):
        result = device_stress.figures(TIME, waves(g1=first, g2=second), DEVICES, "vddh", ["ctl"])
        assert result["edge_users"][0][0].path == worst
        assert result["steady_users"][0][0].path == worst
        assert result["edge_v"] == pytest.approx(3.9)
        assert result["steady_v"] == pytest.approx(3.9)


def test_peak_before_an_edge_is_steady_and_after_is_not():
    before = trapezoid(3.9, 49e-9, 10e-12, 100e-12, base=1.0)
    after = trapezoid(3.9, 50.5e-9, 10e-12, 100e-12, base=1.0)
    zero = np.zeros_like(TIME)
    assert device_stress.figures(TIME, waves(g1=before, g2=zero), DEVICES, "vddh", ["ctl"])["steady_v"] == pytest.approx(3.9)
    assert device_stress.figures(TIME, waves(g1=after, g2=zero), DEVICES, "vddh", ["ctl"])["steady_v"] == pytest.approx(1.0)


def test_supply_is_taken_from_the_node_not_the_corner():
    g1 = trapezoid(3.5, 30e-9, 100e-12, 1e-9)
    found = waves(g1=g1, g2=np.zeros_like(TIME))
    found["vddh"] = found["vddh"] * 3.0 / 3.6
    result = device_stress.figures(TIME, found, DEVICES, "vddh", ["ctl"])
    assert result["vddh_v"] == pytest.approx(3.0)
    assert result["excursion_v"] == pytest.approx(0.5)


def test_missing_nodes_or_edges_fail():
    g1 = trapezoid(3.9, 20e-9, 100e-12, 1e-9)
    complete = waves(g1=g1, g2=g1)
    for absent in ("g2", "vddh", "ctl"):
        partial = {name: wave for name, wave in complete.items() if name != absent}
        with pytest.raises(StressError):
            device_stress.figures(TIME, partial, DEVICES, "vddh", ["ctl"])
    flat = dict(complete, ctl=np.full_like(TIME, 0.6))
    with pytest.raises(StressError, match="no control edge"):
        device_stress.figures(TIME, flat, DEVICES, "vddh", ["ctl"])
    with pytest.raises(StressError, match="no MOS"):
        device_stress.figures(TIME, complete, [], "vddh", ["ctl"])


def test_transitions_of_a_pulse():
    # 10 % to 90 % of each 100 ps edge, within a step of the 10 ps grid
    pulse = np.interp(TIME, [0, 20e-9, 20.1e-9, 30e-9, 30.1e-9], [0, 0, 1.2, 1.2, 0])
    found = device_stress.transitions(TIME, pulse, 10e-9)
    assert np.allclose(found, [(20.01e-9, 20.09e-9), (30.01e-9, 30.09e-9)], rtol=0, atol=10.5e-12)
    assert device_stress.transitions(TIME, pulse * 0.1, 10e-9) == []
    assert device_stress.transitions(TIME, pulse, 40e-9) == []


def test_start_of_an_edge_is_not_steady():
    # peaks 50 ps before the control's rise and at 30 % of it; 150 ps before it is steady
    zero = np.zeros_like(TIME)
    for start, steady in ((49.95e-9, 1.0), (50.02e-9, 1.0), (49.85e-9, 3.9)):
        peak = trapezoid(3.9, start, 10e-12, 10e-12, base=1.0)
        result = device_stress.figures(TIME, waves(g1=peak, g2=zero), DEVICES, "vddh", ["ctl"])
        assert result["steady_v"] == pytest.approx(steady)
        assert result["edge_v"] == pytest.approx(3.9)


def test_readout_controls_must_move():
    pulse = np.interp(TIME, [0, 20e-9, 20.1e-9, 30e-9, 30.1e-9], [0, 0, 1.2, 1.2, 0])
    step_down = 1.2 - np.interp(TIME, [0, 60e-9, 60.1e-9], [0, 0, 1.2])
    device_stress.check_swings(TIME, {"sel": pulse, "reset": step_down}, {"reset": "falls"}, 10e-9)
    with pytest.raises(StressError, match="never rises"):
        device_stress.check_swings(TIME, {"reset": step_down}, {"reset": "rises"}, 10e-9)
    with pytest.raises(StressError, match="never falls"):
        device_stress.check_swings(TIME, {"reset": step_down}, {"reset": "falls"}, 70e-9)
    with pytest.raises(StressError, match="not saved"):
        device_stress.check_swings(TIME, {"sel": pulse}, {"reset": "falls"}, 10e-9)
