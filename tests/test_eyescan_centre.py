# The eye scan's centre: the model's rule (model/__init__.py open_codes, centre_code, centre_pick, which give
# Model.centre_codes) against rtl/eye_scan's, and bench/eyescan.py's reading of the harness's printout (parse).
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the package model/ before bench/model.py
import model  # noqa: E402  (first: bench/eyescan.py puts bench/ ahead again when imported)
import common  # noqa: E402
import eyescan  # noqa: E402


def rtl_centre(opened):
    """rtl/eye_scan's S_EVAL and S_CENTRE states, read from rtl/eye_scan.sv and written out in Python: the
    run counters over codes 0..63 (a run replaces the best only when longer), then best_start +
    ((best_len - 1) >> 1); None where best_len stays 0 (the scan fails)."""
    cur_len = cur_start = best_len = best_start = 0
    for code, op in enumerate(opened):
        if op:
            start = code if cur_len == 0 else cur_start
            if cur_len + 1 > best_len:
                best_len, best_start = cur_len + 1, start
            cur_len, cur_start = cur_len + 1, start
        else:
            cur_len = 0
    return None if best_len == 0 else (best_start + ((best_len - 1) >> 1)) & 63


def opened_at(*spans):
    o = [False] * 64
    for a, b in spans:
        for c in range(a, b + 1):
            o[c] = True
    return o


# --- the centre of one slice's open codes -------------------------------------------------------------------

@pytest.mark.parametrize("spans, centre", [
    ([(10, 40)], 25),
    ([(10, 41)], 25),                   # an even run: the middle rounded down
    ([(0, 10)], 5),                     # open at code 0
    ([(50, 63)], 56),                   # open at code 63
    ([(0, 63)], 31),
    ([(7, 7)], 7),
    ([(3, 9), (20, 40)], 30),           # the wider run second
    ([(20, 40), (50, 55)], 30),         # the wider run first
    ([(0, 4), (59, 63)], 2),            # two equally wide runs at the ends: the first, as rtl/eye_scan
    ([(5, 9), (20, 24)], 7),            # two equally wide runs: the first
])
def test_centre_known_answers(spans, centre):
    o = opened_at(*spans)
    assert model.centre_code(o)[1] == centre
    assert rtl_centre(o) == centre


def test_centre_matches_rtl_rule_on_random_maps():
    rng = np.random.default_rng(1)
    for n in range(400):
        o = list(rng.random(64) < rng.uniform(0.2, 0.95))
        got = model.centre_code(o)
        assert (None if got is None else got[1]) == rtl_centre(o), o


def test_no_open_code_is_none():
    assert model.centre_code([False] * 64) is None
    assert rtl_centre([False] * 64) is None


# --- which codes are open: a flash threshold between the held 0s and 1s, with the noise margin ----------------

LSB = 0.03
THR = (np.arange(1, 8) - 4) * LSB


def test_open_codes_known_answers():
    lo1 = [0.05, -0.05, 0.06, 0.06, 0.085]
    hi0 = [-0.05, 0.05, 0.026, 0.026, 0.065]
    # a clear eye; a closed one (1s below 0s); 0s 4 mV under the 30 mV threshold, open with a 3 mV margin
    # and not with 5 mV; both sides between two thresholds (60 and 90 mV): closed
    assert model.open_codes(lo1, hi0, THR, 0.003) == [True, False, True, True, False]
    assert model.open_codes(lo1, hi0, THR, 0.005) == [True, False, False, False, False]
    assert model.open_codes(hi0, lo1, THR, 0.003) == [False, True, False, False, False]   # arguments swapped


def maps_with(spans_by_slice, closed_slice=None):
    """maps for centre_pick: slice k open on its spans (held 1s at +50 mV, 0s at -50 mV), closed elsewhere."""
    out = []
    for k, spans in enumerate(spans_by_slice):
        o = np.array(opened_at(*spans))
        if k == closed_slice:
            o[:] = False
        out.append((np.where(o, 0.05, -0.05), np.where(o, -0.05, 0.05)))
    return out


@pytest.mark.parametrize("narrow_slice", [0, 1, 2, 3])
@pytest.mark.parametrize("swap", [False, True])
def test_centre_pick_takes_the_assignment_of_widest_narrowest_slice(narrow_slice, swap):
    # assignment X: three slices open over 31 codes, one over 11; assignment Y: every slice over 21 codes
    x = [[(10, 40)] if k != narrow_slice else [(30, 40)] for k in range(4)]
    y = [[(k, 20 + k)] for k in range(4)]
    maps = {0: maps_with(y), 1: maps_with(x)} if swap else {0: maps_with(x), 1: maps_with(y)}
    assert model.centre_pick(maps, THR, 0.005) == [10, 11, 12, 13]


def test_centre_pick_equal_narrowest_then_sum_then_first():
    a = [[(10, 30)]] * 4                                    # 21 codes each
    b = [[(10, 30)], [(10, 30)], [(10, 30)], [(0, 40)]]     # 21, 21, 21, 41: the greater sum
    assert model.centre_pick({0: maps_with(a), 1: maps_with(b)}, THR, 0.005) == [20, 20, 20, 20]
    a2 = [[(5, 25)]] * 4
    assert model.centre_pick({0: maps_with(a2), 1: maps_with(a)}, THR, 0.005) == [15, 15, 15, 15]   # equal: first


def test_centre_pick_skips_an_assignment_with_a_closed_slice():
    a = [[(10, 40)]] * 4
    b = [[(0, 5)]] * 4
    assert model.centre_pick({0: maps_with(a, closed_slice=2), 1: maps_with(b)}, THR, 0.005) == [2, 2, 2, 2]


def test_centre_pick_no_open_code_fails():
    a = [[(10, 40)]] * 4
    with pytest.raises(common.BenchError, match="no bit assignment"):
        model.centre_pick({0: maps_with(a, closed_slice=0), 1: maps_with(a, closed_slice=3)}, THR, 0.005)


@pytest.mark.parametrize("garble", ["63 codes", "nan", "unequal", "three slices"])
def test_centre_pick_garbled_fails(garble):
    m = maps_with([[(10, 40)]] * 4)
    if garble == "63 codes":
        m[1] = (m[1][0][:63], m[1][1][:63])
    elif garble == "nan":
        m[2][0][20] = np.nan
    elif garble == "unequal":
        m[3] = (m[3][0], m[3][1][:40])
    else:
        m = m[:3]
    with pytest.raises(common.BenchError):
        model.centre_pick({0: m, 1: maps_with([[(10, 40)]] * 4)}, THR, 0.005)


class ScanStub:
    """Stands in for a built Model in Model.centre_codes: its scan maps by (slice, assignment), LSB and noise."""
    lsb, sigma = LSB, 0.005 / 3

    def __init__(self, maps):
        self.maps = maps

    def scan_map(self, phase_ps, k, codes=range(64), o=0):
        return self.maps[o][k]


def test_model_centre_codes_uses_the_rule():
    x = [[(10, 40)], [(30, 40)], [(10, 40)], [(10, 40)]]
    y = [[(k, 20 + k)] for k in range(4)]
    assert model.Model.centre_codes(ScanStub({0: maps_with(x), 1: maps_with(y)}), 36.0) == [10, 11, 12, 13]
    assert model.Model.centre_codes(ScanStub({0: maps_with(y), 1: maps_with(x)}), 36.0) == [10, 11, 12, 13]
    closed = {0: maps_with(x, closed_slice=1), 1: maps_with(y, closed_slice=0)}
    with pytest.raises(common.BenchError, match="at phase 36.0 ps"):
        model.Model.centre_codes(ScanStub(closed), 36.0)


# --- bench/eyescan.py's reading of the harness's printout ---------------------------------------------------

def printout(opened, centre, centres=None, fail=0, words=eyescan.COLLECT):
    lines = [f"PARAM COLLECT {eyescan.COLLECT} DISCARD 4 LOCK_WAIT 64"]
    for c in range(64):
        hi0, lo1 = (2, 5) if opened[c] else (5, 1)
        lines.append(f"MAP {c} valid 1 open {int(opened[c])} hi0 {hi0} lo1 {lo1} words {words}")
    cs = centres or [centre, 31, 31, 31]
    lines += [f"CENTRE {centre} FAIL {fail} FAIL_SLICE 0 CENTRES {cs[0]} {cs[1]} {cs[2]} {cs[3]} TRIM {centre} "
              f"CYCLES 6327", "END", "- /x/bench/logic/tb_eye_scan.sv:150: Verilog $finish", ""]
    return "\n".join(lines)


def test_parse_known_printout():
    o = opened_at((0, 40))
    r = eyescan.parse(printout(o, 20))
    assert r["centre"] == 20 and r["centres"] == [20, 31, 31, 31] and not r["fail"]
    assert r["map"][0] == {"valid": True, "open": True, "hi0": 2, "lo1": 5}     # hi0 and lo1 not swapped
    assert r["map"][63] == {"valid": True, "open": False, "hi0": 5, "lo1": 1}
    assert sorted(c for c, e in r["map"].items() if e["open"]) == list(range(41))
    assert model.centre_code([r["map"][c]["open"] for c in range(64)])[1] == r["centre"]


def test_parse_failed_scan():
    r = eyescan.parse(printout([False] * 64, 32, fail=1))
    assert r["fail"] and r["centre"] == 32


@pytest.mark.parametrize("garble", ["unparsable line", "no END", "code missing", "code twice", "code 64",
                                    "COLLECT", "words short", "no CENTRE", "two CENTRE", "CENTRE not slice 0's",
                                    "timeout", "empty"])
def test_parse_garbled_fails(garble):
    text = printout(opened_at((10, 40)), 25)
    lines = text.split("\n")
    if garble == "unparsable line":
        lines.insert(5, "MAP 4 valid 1 open 1 hi0 2 lo1")
    elif garble == "no END":
        lines = [x for x in lines if x != "END"]
    elif garble == "code missing":
        lines = [x for x in lines if not x.startswith("MAP 17 ")]
    elif garble == "code twice":
        lines.insert(3, lines[2])
    elif garble == "code 64":
        lines.insert(3, "MAP 64 valid 1 open 1 hi0 2 lo1 5 words 16")
    elif garble == "COLLECT":
        lines[0] = "PARAM COLLECT 8 DISCARD 4 LOCK_WAIT 64"
    elif garble == "words short":
        lines[30] = lines[30].replace("words 16", "words 15")
    elif garble == "no CENTRE":
        lines = [x for x in lines if not x.startswith("CENTRE")]
    elif garble == "two CENTRE":
        lines.insert(-3, next(x for x in lines if x.startswith("CENTRE")))
    elif garble == "CENTRE not slice 0's":
        lines = printout(opened_at((10, 40)), 25, centres=[24, 31, 31, 31]).split("\n")
    elif garble == "timeout":
        lines = lines[:20] + ["TIMEOUT no done in 100000 clk_w cycles"]
    else:
        lines = []
    with pytest.raises(common.BenchError):
        eyescan.parse("\n".join(lines))
