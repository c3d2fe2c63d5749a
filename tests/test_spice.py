"""Shared runs of identical decks"""

from pathlib import Path

import pytest

from scripts import spice
from scripts.spice import SimulationError

DECK = '* housnap trim at {corner}\n.include "{netlist}"\naclock [d_clk] clock_source\n' \
       '.model clock_source d_source(input_file="clock.txt")\n.tran 50p 1u\n.end\n'


def deck(tmp_path, corner="tt", netlist_text="r1 a 0 1k\n", netlist_name="cells.spice", clock="0 0s\n"):
    """A deck in its own run folder, with a netlist and a clock file of the given contents."""
    folder = tmp_path / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / netlist_name).write_text(f"* The cells of bench {corner}\n{netlist_text}")
    (folder / "trim").mkdir(exist_ok=True)
    (folder / "trim" / "clock.txt").write_text(clock)
    return folder, DECK.format(corner=corner, netlist=folder / netlist_name)


def test_fingerprint_reads_the_files_not_their_places(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    first, text = deck(tmp_path, "tt")
    second, other = deck(tmp_path, "tt_temp_-40", netlist_name="netlist.spice")
    # another title line and another folder, with the same contents, give the same digest
    assert spice.fingerprint(text, first / "trim") == spice.fingerprint(other, second / "trim")


@pytest.mark.parametrize("change", ["netlist", "clock", "deck"])
def test_fingerprint_changes_with_any_file_it_reads(tmp_path, monkeypatch, change):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    first, text = deck(tmp_path, "a")
    second, other = deck(tmp_path, "b", netlist_text="r1 a 0 2k\n" if change == "netlist" else "r1 a 0 1k\n",
                         clock="0 1s\n" if change == "clock" else "0 0s\n")
    if change == "deck":
        other = other.replace(".tran 50p 1u", ".tran 50p 2u")
    assert spice.fingerprint(text, first / "trim") != spice.fingerprint(other, second / "trim")


def test_fingerprint_reads_the_startup_file(tmp_path, monkeypatch):
    folder, text = deck(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    before = spice.fingerprint(text, folder / "trim")
    (tmp_path / ".spiceinit").write_text("set num_threads=2\n")
    assert spice.fingerprint(text, folder / "trim") != before


def fake_ngspice(monkeypatch, calls, fail=False):
    def simulate(folder, name, minutes):
        calls.append(folder)
        if fail:
            raise SimulationError(f"{name}: timestep too small")
        log = f"ran in {folder}\nbus_high = 1.24\n"
        (folder / f"{name}.log").write_text(log)
        return log
    monkeypatch.setattr(spice, "simulate", simulate)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def test_identical_deck_takes_the_first_log(tmp_path, monkeypatch, capsys):
    calls = []
    fake_ngspice(monkeypatch, calls)
    shared = tmp_path / "shared_runs"
    first, text = deck(tmp_path, "tt")
    second, other = deck(tmp_path, "tt_temp_-40")
    log = spice.run(first, "trim", text, shared=shared)
    again = spice.run(second, "trim", other, shared=shared)
    assert again == log and len(calls) == 1
    assert (second / "trim" / "trim.log").read_text() == log
    assert f"reused trim: the same deck, with the same files, ran in {first / 'trim'}" in capsys.readouterr().out


def test_changed_deck_runs_again(tmp_path, monkeypatch):
    calls = []
    fake_ngspice(monkeypatch, calls)
    shared = tmp_path / "shared_runs"
    first, text = deck(tmp_path, "tt")
    second, other = deck(tmp_path, "slow_cold", netlist_text="r1 a 0 2k\n")
    spice.run(first, "trim", text, shared=shared)
    spice.run(second, "trim", other, shared=shared)
    assert calls == [first / "trim", second / "trim"]


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    calls = []
    fake_ngspice(monkeypatch, calls, fail=True)
    shared = tmp_path / "shared_runs"
    first, text = deck(tmp_path, "tt")
    for _ in range(2):
        with pytest.raises(SimulationError, match="timestep too small"):
            spice.run(first, "trim", text, shared=shared)
    assert len(calls) == 2 and not list(shared.glob("*.log"))


def test_without_shared_every_run_runs(tmp_path, monkeypatch):
    calls = []
    fake_ngspice(monkeypatch, calls)
    first, text = deck(tmp_path, "tt")
    spice.run(first, "trim", text)
    spice.run(first, "trim", text)
    assert len(calls) == 2


def test_included_path_is_taken_from_the_deck_folder(tmp_path):
    assert spice.included('"cells.spice"', tmp_path) == tmp_path / "cells.spice"
    assert spice.included("'/opt/models.lib'", tmp_path) == Path("/opt/models.lib")
    assert spice.included("cells.spice") == Path("cells.spice")
