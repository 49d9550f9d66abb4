# The eye map's deck is the lane's deck 0 (bench/eyemap.py deck_text through bench/lane.py deck_text's keyword
# arguments): the two texts may differ only in the title, the AFE's file and subcircuit, the saved vectors and
# the data file's name, so that the eye map's slice 0 sees the lane's stimulus, channel and solver.
import difflib

import pytest

import model  # noqa: F401  (first: bench/eyemap.py imports the package model/)
import common
import eyemap
import lane


@pytest.fixture(scope="module")
def texts():
    c = common.corner("tt", 1.0)
    trims = [19, 20, 20, 21]
    p_lane = lane.plan(0, lane.PHASE_PS * 1e-12, trims)
    p_em = eyemap.plan(lane.PHASE_PS * 1e-12, trims)
    t_lane = lane.deck_text(p_lane, c, "HDR", "CELLS", "CHAN", lane.MAXSTEP_PS * 1e-12)
    t_em = eyemap.deck_text(p_em, c, "HDR", "CELLS", "CHAN", "AFE_EM")
    return p_lane, p_em, t_lane, t_em


def changed_lines(a, b):
    return [d for d in difflib.ndiff(a.split("\n"), b.split("\n")) if d[:2] in ("- ", "+ ")]


def test_only_the_named_lines_differ(texts):
    # the sources' breakpoint lines ("+ ...") follow the eye map's longer pattern; every other line is the
    # lane's but the title, the AFE's file, the transmitters' bit counts, the saved vectors, the run's length
    # and the data file
    _, _, t_lane, t_em = texts
    keep = lambda t: [ln for ln in t.split("\n") if not ln.startswith("+ ")]  # noqa: E731
    diff = changed_lines("\n".join(keep(t_lane)), "\n".join(keep(t_em)))
    allowed = ("* lane deck 0:", "* eye-map deck", ".include ", "* transmitter tv", "save ", "tran 1p ", "wrdata ")
    assert diff and all(d[2:].startswith(allowed) for d in diff), [d for d in diff if not d[2:].startswith(allowed)]
    assert sum(d[2:].startswith(".include ") for d in diff) == 2          # rx_afe.sp out, the eye map's AFE in


def test_the_lanes_own_afe_and_name_are_the_defaults(texts):
    _, _, t_lane, _ = texts
    assert ".include " + str(common.include("spice/rx_afe.sp")) in t_lane
    assert t_lane.split("\n.control")[0].rstrip().endswith(" rx_afe")


def test_the_eye_maps_deck_keeps_the_lanes_solver_sources_and_channel(texts):
    _, _, t_lane, t_em = texts
    for line in t_lane.split("\n"):
        if line.startswith((".options", "VVDDA", "VVDDCK", "Vhi", "Vlo", "Iiref", "Riref", "Ciref", "Rph", "Xch",
                            "Rf", "Cf", "Cac")):
            assert line in t_em.split("\n"), line
    assert ".include CHAN" in t_em and ".include HDR" in t_em and ".include CELLS" in t_em


def test_the_eye_maps_deck_names_its_own_afe_vectors_and_file(texts):
    _, _, t_lane, t_em = texts
    assert ".include AFE_EM" in t_em and common.include("spice/rx_afe.sp").as_posix() not in t_em
    assert t_em.split("\n.control")[0].rstrip().endswith(" rx_afe_em")
    assert "wrdata eyemap.txt " + " ".join(eyemap.VECTORS) in t_em
    assert "wrdata lane.txt" not in t_em and "wrdata lane.txt" in t_lane
    assert "save " + " ".join(eyemap.VECTORS) in t_em
