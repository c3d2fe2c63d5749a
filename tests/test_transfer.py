"""Transfer curve, INL and DNL"""

import numpy as np
import pytest

from scripts import transfer
from scripts.measure import LSB, MeasureError
from scripts.transfer import OVER, UNDER

STEP = LSB / 8


def quantize(inputs, edges):
    """Codes of an ideal converter with the given 257 edges, flags beyond them."""
    return np.searchsorted(edges, inputs, side="right") - 1


def sweep(edges, low=0.48, high=1.32):
    inputs = low + STEP * np.arange(int((high - low) / STEP))
    return inputs, quantize(inputs, edges)


def ideal_edges():
    return 0.5 + LSB * np.arange(OVER + 1)


def test_ideal_converter_has_no_inl():
    inputs, codes = sweep(ideal_edges())
    edges = transfer.transitions(inputs, codes)
    assert edges == pytest.approx(ideal_edges(), abs=STEP / 2 + 1e-9)
    inl, dnl, lsb = transfer.linearity(edges)
    assert lsb == pytest.approx(LSB, rel=1e-3)
    assert transfer.largest(inl) <= 0.07
    assert transfer.largest(dnl) <= 0.13
    assert transfer.codes_found(codes) == 256


def test_bowed_converter_reads_its_bow_with_sign():
    # edges late by up to 2 LSB in the middle of the range
    bowed = ideal_edges() + 2 * LSB * np.sin(np.pi * np.arange(OVER + 1) / OVER)
    inputs, codes = sweep(bowed, high=1.33)
    inl, _, _ = transfer.linearity(transfer.transitions(inputs, codes))
    assert inl[128] == pytest.approx(2.0, abs=0.1)
    assert transfer.largest(inl) == pytest.approx(2.0, abs=0.1)
    inputs, codes = sweep(ideal_edges() - (bowed - ideal_edges()), high=1.33)
    inl, _, _ = transfer.linearity(transfer.transitions(inputs, codes))
    assert inl[128] == pytest.approx(-2.0, abs=0.1)


def test_missing_code_shows_in_dnl_and_count():
    edges = ideal_edges()
    edges[101] = edges[100]
    inputs, codes = sweep(edges)
    _, dnl, _ = transfer.linearity(transfer.transitions(inputs, codes))
    assert dnl[100] == pytest.approx(-1.0, abs=0.07)
    assert transfer.codes_found(codes) == 255


def test_noise_near_an_edge_is_tolerated():
    inputs, codes = sweep(ideal_edges())
    flicker = np.flatnonzero(np.diff(codes) == 1)[50]
    codes[flicker], codes[flicker + 1] = codes[flicker + 1], codes[flicker]
    edges = transfer.transitions(inputs, codes)
    assert edges == pytest.approx(ideal_edges(), abs=STEP / 2 + 1e-9)


def test_sweep_must_cross_both_flags_in_even_rising_steps():
    inputs, codes = sweep(ideal_edges())
    with pytest.raises(MeasureError):
        transfer.transitions(inputs[::-1], codes[::-1])
    with pytest.raises(MeasureError):
        transfer.transitions(inputs[80:], codes[80:])
    with pytest.raises(MeasureError):
        transfer.transitions(inputs[:-80], codes[:-80])
    uneven = inputs.copy()
    uneven[100:] += STEP / 2
    with pytest.raises(MeasureError):
        transfer.transitions(uneven, codes)
    with pytest.raises(MeasureError):
        transfer.linearity(ideal_edges()[:-1])


def test_largest_in_both_orders():
    assert transfer.largest([0.5, -1.5, 1.0]) == 1.5
    assert transfer.largest([1.0, -1.5, 0.5]) == 1.5
    assert transfer.largest([0.2, -0.7]) == 0.7
    assert transfer.largest([-0.7, 0.2]) == 0.7
    with pytest.raises(MeasureError):
        transfer.largest([])
    with pytest.raises(MeasureError):
        transfer.largest([0.1, float("nan")])


def entry(code, over=False, under=False):
    return {"code": code, "over": over, "under": under}


def test_code_difference_in_both_orders():
    transistor = {0: entry(249), 3: entry(145), 7: entry(6)}
    model = {0: entry(250), 3: entry(142), 7: entry(6)}
    assert transfer.code_difference(transistor, model) == 3
    assert transfer.code_difference(model, transistor) == 3
    model[0] = entry(246)
    assert transfer.code_difference(transistor, model) == 3
    assert transfer.code_difference(model, transistor) == 3


def test_code_difference_counts_flags_beyond_the_codes():
    assert transfer.code_difference({0: entry(255)}, {0: entry(255, over=True)}) == 1
    assert transfer.code_difference({7: entry(1)}, {7: entry(0, under=True)}) == 2
    with pytest.raises(MeasureError):
        transfer.code_difference({0: entry(250), 3: entry(145)}, {0: entry(250)})
    with pytest.raises(MeasureError):
        transfer.code_difference({}, {})


LOG = """housnap model: parameters from model.params
MODEL_CODE input_v=0.495000000 cell=0 code=0 over=0 under=1 expected=-1
MODEL_CODE input_v=0.495390625 cell=1 code=0 over=0 under=0 expected=0
MODEL_CODE input_v=0.495781250 cell=2 code=255 over=1 under=0 expected=256
MODEL_DONE conversions=3 codes=3
"""


def test_conversions_are_read_with_flags():
    conversions = transfer.read_conversions(LOG)
    assert [code for _, _, code, _ in conversions] == [UNDER, 0, OVER]
    assert conversions[1][0] == pytest.approx(0.495390625)
    assert [cell for _, cell, _, _ in conversions] == [0, 1, 2]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("code=0 over=0 under=0", "code=O over=0 under=0"),
    lambda text: text.replace("MODEL_DONE conversions=3 codes=3\n", ""),
    lambda text: text.replace("codes=3", "codes=4"),
    lambda text: text.replace("under=1", "under=1 over=1"),
    lambda text: text + "FATAL: model/housnap_model.sv:1: unknown parameter\n",
    lambda text: text.replace("code=255", "code=256"),
])
def test_garbled_or_short_model_output_fails(damage):
    with pytest.raises(MeasureError):
        transfer.read_conversions(damage(LOG))


def test_csv_files_hold_every_code(tmp_path):
    inputs, codes = sweep(ideal_edges())
    edges = transfer.transitions(inputs, codes)
    inl, dnl, _ = transfer.linearity(edges)
    transfer.write_codes(tmp_path / "inl.csv", edges, inl, dnl)
    transfer.write_curve(tmp_path / "transfer.csv", [(volts, 0, int(code), int(code)) for volts, code in zip(inputs, codes)])
    rows = (tmp_path / "inl.csv").read_text().splitlines()
    assert len(rows) == 257 and rows[0].startswith("code,")
    curve = (tmp_path / "transfer.csv").read_text().splitlines()
    assert curve[1].endswith(",0,under") and curve[-1].endswith(",255,over")


CROSSINGS = """MODEL_CROSSING cell=0 after_release_ns=221.4570
MODEL_CODE input_v=1.280000000 cell=0 code=250 over=0 under=0 expected=251
MODEL_CROSSING cell=7 after_release_ns=none
MODEL_CODE input_v=0.300000000 cell=7 code=0 over=0 under=1 expected=-1
MODEL_DONE conversions=1 codes=2
"""


def test_crossings_are_read_in_order():
    assert transfer.read_crossings(CROSSINGS) == [(0, pytest.approx(221.457)), (7, None)]
    assert transfer.read_crossings(LOG) == []


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("after_release_ns=221.4570", "after_release_ns=22l.4570"),
    lambda text: text.replace("after_release_ns=221.4570", "after_release_ns=-221.4570"),
    lambda text: text.replace("cell=7 after", "cell=8 after"),
    lambda text: text.replace("after_release_ns=none", "after_release_ns="),
])
def test_garbled_crossing_fails(damage):
    with pytest.raises(MeasureError):
        transfer.read_crossings(damage(CROSSINGS))
