# The eye map's misses (bench/eyemap.py): map_of (the eye scan's rule on 128 samples), compare_maps (the
# logic's map beside the model's at the run codes: eyemap.misses and the # MISS lines) and least_worse_log10
# (the model's error rate printed beside, model_log10_ber_c).
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the package model/ before bench/model.py
import model  # noqa: E402,F401  (first: bench/eyemap.py imports the package model/)
import common  # noqa: E402
import eyemap  # noqa: E402
import prbs  # noqa: E402

BITS = prbs.prbs(7, eyemap.SCAN)


def samples(one, zero, odd=None, every=8):
    """The 128 samples of a PRBS7 reference: code `one` for a sent 1, `zero` for a sent 0; every `every`-th
    sample of each reference at odd[ref] instead, when odd is given."""
    out = []
    for i, b in enumerate(BITS):
        k = one if b else zero
        if odd is not None and i % every == 3:
            k = odd[b]
        out.append((b, k))
    return out


# --- map_of ---------------------------------------------------------------------------------------------------

def test_map_of_known_answers():
    assert eyemap.map_of(samples(5, 2)) == (True, 5, 2)
    assert eyemap.map_of(samples(5, 2, odd={1: 3, 0: 1})) == (True, 3, 2)     # lowest 1-code, highest 0-code
    assert eyemap.map_of(samples(5, 2, odd={1: 6, 0: 4})) == (True, 5, 4)
    assert eyemap.map_of(samples(4, 3, odd={1: 3, 0: 3})) == (False, 3, 3)    # equal: closed
    assert eyemap.map_of(samples(5, 2, odd={1: 1, 0: 6})) == (False, 1, 6)


def test_map_of_one_reference_only_is_closed():
    assert eyemap.map_of([(1, 5)] * eyemap.SCAN) == (False, 5, 0)
    assert eyemap.map_of([(0, 2)] * eyemap.SCAN) == (False, 7, 2)


@pytest.mark.parametrize("garble", ["127 samples", "empty", "bits shorter than codes", "code 8", "code -1",
                                    "reference 2", "three fields"])
def test_map_of_garbled_fails(garble):
    s = samples(5, 2)
    if garble == "127 samples":
        s = s[:-1]
    elif garble == "empty":
        s = []
    elif garble == "bits shorter than codes":
        s = list(zip(BITS[:100], [5] * eyemap.SCAN))
    elif garble == "code 8":
        s[40] = (1, 8)
    elif garble == "code -1":
        s[0] = (0, -1)
    elif garble == "reference 2":
        s[9] = (2, 5)
    else:
        s[9] = (1, 5, 0)
    with pytest.raises(common.BenchError):
        eyemap.map_of(s)


# --- compare_maps: the misses ---------------------------------------------------------------------------------

def entry(open_, lo1, hi0, valid=True):
    return {"valid": valid, "open": open_, "lo1": lo1, "hi0": hi0}


def logic_map(**changes):
    """The logic's map over 0..63: open 5/2 at 0..40, closed 3/4 above; changes {cN: entry} replace code N."""
    m = {k: entry(True, 5, 2) if k <= 40 else entry(False, 3, 4) for k in range(64)}
    for k, e in changes.items():
        m[int(k[1:])] = e
    return m


MODEL = {0: (True, 5, 2), 19: (True, 5, 2), 40: (True, 4, 3), 41: (False, 3, 4)}


def test_known_misses():
    # as CI-32073ff at tt: code 40 closed 3/3 in the logic, open 4/3 in the model: one miss (open, lo1)
    m = eyemap.compare_maps([0, 19, 40, 41], logic_map(c40=entry(False, 3, 3)), MODEL)
    assert [(k, d) for k, d, _, _ in m] == [(40, ["open", "lo1"])]
    assert m[0][2] == entry(False, 3, 3) and m[0][3] == (True, 4, 3)


def test_no_miss():
    logic = logic_map(c40=entry(True, 4, 3))
    assert eyemap.compare_maps([0, 19, 40, 41], logic, MODEL) == []


@pytest.mark.parametrize("codes", [[0, 19, 40, 41], [41, 40, 19, 0]])
def test_misses_at_the_first_and_last_code_in_both_orders(codes):
    logic = logic_map(c0=entry(True, 6, 2), c40=entry(True, 4, 3), c41=entry(False, 3, 5))
    m = eyemap.compare_maps(codes, logic, MODEL)
    assert sorted((k, tuple(d)) for k, d, _, _ in m) == [(0, ("lo1",)), (41, ("hi0",))]
    assert [k for k, _, _, _ in m] == [k for k in codes if k in (0, 41)]


def test_miss_at_code_63_and_a_swapped_edge():
    model = {62: (True, 5, 2), 63: (True, 5, 2)}
    logic = logic_map(c62=entry(True, 5, 2), c63=entry(True, 2, 5))   # lo1 and hi0 exchanged: not open either
    m = eyemap.compare_maps([62, 63], logic, model)
    assert [(k, d) for k, d, _, _ in m] == [(63, ["lo1", "hi0"])]


def test_not_valid_is_a_miss():
    logic = logic_map(c19=entry(False, 0, 0, valid=False))
    m = eyemap.compare_maps([19], logic, {19: (True, 5, 2)})
    assert [(k, d) for k, d, _, _ in m] == [(19, ["not valid", "open", "lo1", "hi0"])]


@pytest.mark.parametrize("garble", ["no code", "code twice", "missing from the logic", "missing from the model",
                                    "model at another code"])
def test_compare_maps_garbled_fails(garble):
    codes, logic, model = [0, 19, 40, 41], logic_map(), dict(MODEL)
    if garble == "no code":
        codes = []
    elif garble == "code twice":
        codes = [0, 19, 19, 40, 41]
    elif garble == "missing from the logic":
        del logic[41]
    elif garble == "missing from the model":
        del model[0]
    else:
        model[42] = (False, 3, 4)
    with pytest.raises(common.BenchError):
        eyemap.compare_maps(codes, logic, model)


# --- least_worse_log10: the model's error rate beside the map -------------------------------------------------

def test_least_worse_both_orders():
    plus = np.array([1e-3, 1e-14, 1e-9, 1e-2, 0.3, 0.4, 0.5])
    minus = np.array([1e-2, 1e-13, 1e-15, 1e-2, 0.3, 0.4, 0.5])
    # the worse sign per threshold: 1e-2, 1e-13, 1e-9, ...; the least of those: 1e-13
    assert eyemap.least_worse_log10([plus, minus]) == pytest.approx(-13.0, abs=1e-12)
    assert eyemap.least_worse_log10([minus, plus]) == pytest.approx(-13.0, abs=1e-12)


def test_least_worse_floor():
    assert eyemap.least_worse_log10([np.zeros(7), np.zeros(7)]) == pytest.approx(-300.0)


@pytest.mark.parametrize("garble", ["nan", "no threshold", "unequal rows"])
def test_least_worse_garbled_fails(garble):
    if garble == "nan":
        rows = [np.full(7, 1e-3), np.array([1e-3] * 6 + [np.nan])]
    elif garble == "no threshold":
        rows = [np.zeros(0), np.zeros(0)]
    else:
        rows = [np.full(7, 1e-3), np.full(6, 1e-3)]
    with pytest.raises(common.BenchError):
        eyemap.least_worse_log10(rows)


def test_the_eye_maps_deck_table_is_read_as_the_lanes(tmp_path):
    # bench/eyemap.py reads its deck's table through lane.read_table with its own vectors: a good table reads,
    # an unparsed line, a NaN, a wrong width or an empty file fails with the bench's error
    import lane
    n = len(eyemap.VECTORS) + 1
    good = np.tile(np.linspace(0.0, 1.0, n), (5, 1))
    good[:, 0] = np.arange(5) * 1e-12
    f = tmp_path / "eyemap.txt"
    np.savetxt(f, good)
    assert lane.read_table(f, eyemap.VECTORS).shape == (5, n)
    bad = good.copy()
    bad[3, 4] = np.nan
    np.savetxt(f, bad)
    with pytest.raises(common.BenchError, match="not finite"):
        lane.read_table(f, eyemap.VECTORS)
    np.savetxt(f, good[:, :-1])
    with pytest.raises(common.BenchError, match="expected rows"):
        lane.read_table(f, eyemap.VECTORS)
    f.write_text(f.read_text() + "1e-12 x\n")
    with pytest.raises(common.BenchError, match="unparsed"):
        lane.read_table(f, eyemap.VECTORS)
    f.write_text("\n\n")
    with pytest.raises(common.BenchError, match="no data"):
        lane.read_table(f, eyemap.VECTORS)
