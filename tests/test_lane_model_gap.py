# The model's gap to the transistors' pooled eye (bench/lane.py: model_eye, model_gap_pct, and main's
# figures model_eye_height_mv and model_gap_pct, row model_match).
import re

import pytest

import common
import lane

TRIMS = [21, 21, 21, 22]


class FakeModel:
    """Stands in for the built model: slice k's held value (mV) of sent bit n is held[(deck, n)]."""

    def __init__(self, held, short=False):
        self.held, self.short, self.calls = held, short, []

    def held_mv(self, victim, a, b, t_start, codes, k, n):
        self.calls.append((len(victim), len(a), len(b), t_start, list(codes), k, list(n)))
        deck = {tuple(lane.plan(d, lane.PHASE_PS * 1e-12, TRIMS)["victim"]): d for d in range(4)}[tuple(victim)]
        out = [self.held[(deck, i)] for i in n]
        return out[:-1] if self.short else out


def deck(d, samples):
    """A deck's analysis with slice 0 samples (held V, bit, position, index n)."""
    p = lane.plan(d, lane.PHASE_PS * 1e-12, TRIMS)
    s0 = [(v, bit, (n + d) % 127, n) for v, bit, n in samples]
    return {"deck": d, "plan": p, "checked": 141, "pad_diff": 0.0, "pad_cm": 0.0, "s0": s0, "codes": [5, 2],
            "power": 1e-3, "power_vdda": 6e-4, "power_vddck": 4e-4, "pat_err": 0, "chk_err": 0,
            "int_to_ckc": 30e-12, "ph_to_int": 60e-12, "margin": 50e-12, "latency_ps": 790.0, "lsb": 0.06,
            "counts": {"iterations": 20000, "timepoints": 5200, "rejected": 0}}


# transistors: deck 0 worst one 0.13 V, deck 1 worst zero -0.01 V: pooled eye 140 mV;
# model (mV): worst one 110 in deck 1, worst zero -5 in deck 0: model eye 115 mV
RES = [deck(0, [(0.13, 1, 10), (-0.05, 0, 14), (0.2, 1, 18)]), deck(1, [(0.16, 1, 11), (-0.01, 0, 15)])]
HELD = {(0, 10): 150.0, (0, 14): -5.0, (0, 18): 170.0, (1, 11): 110.0, (1, 15): -40.0}


@pytest.mark.parametrize("order", [1, -1])
def test_model_eye_over_the_same_samples_in_either_order(order):
    m = FakeModel(HELD)
    assert lane.model_eye(m, RES[::order]) == pytest.approx(0.115, abs=1e-12)
    # each deck asked once, slice 0, its own patterns, start and codes, the samples' indices in order
    for r, call in zip(RES[::order], m.calls):
        p = r["plan"]
        assert call == (len(p["victim"]), len(p["a"]), len(p["b"]), p["t_start"], TRIMS, 0,
                        [s[3] for s in r["s0"]])


def test_model_eye_takes_the_sent_bit_not_the_models_sign():
    held = dict(HELD)
    held[(1, 15)] = 30.0                     # a zero the model holds above the worst one: a closed eye
    assert lane.model_eye(FakeModel(held), RES) == pytest.approx(0.110 - 0.030, abs=1e-12)


def test_model_eye_with_too_few_values_fails():
    with pytest.raises(common.BenchError):
        lane.model_eye(FakeModel(HELD, short=True), RES)


def test_model_eye_with_a_nan_fails():
    held = dict(HELD)
    held[(0, 18)] = float("nan")
    with pytest.raises(common.BenchError):
        lane.model_eye(FakeModel(held), RES)


@pytest.mark.parametrize("model_mv,eye_mv,gap", [(120.0, 100.0, 20.0), (80.0, 100.0, 20.0),
                                                 (100.0, 120.0, 100 * 20 / 120), (100.0, 80.0, 25.0),
                                                 (130.172, 133.205, 2.27694)])
def test_gap_is_taken_against_the_transistors_in_both_orders(model_mv, eye_mv, gap):
    assert lane.model_gap_pct(model_mv, eye_mv) == pytest.approx(gap, rel=1e-5)


@pytest.mark.parametrize("model_mv,eye_mv", [(100.0, 0.0), (float("nan"), 100.0), (100.0, float("nan"))])
def test_gap_of_garbled_eyes_fails(model_mv, eye_mv):
    with pytest.raises(common.BenchError):
        lane.model_gap_pct(model_mv, eye_mv)


def test_main_prints_the_models_eye_and_its_gap(monkeypatch, tmp_path, capsys):
    """The bench's own main with the model, the training and the decks stood in for."""
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(common, "rundir", lambda bench, c, tag="": tmp_path)
    monkeypatch.setattr(lane.model, "build", lambda c, wd, log=None: FakeModel(HELD))
    monkeypatch.setattr(lane.export_logic, "write_table", lambda m, phase_ps, path: [19, 18, 18, 19])
    monkeypatch.setattr(lane.train, "train", lambda table, wd: {"trims": TRIMS, "ready": True, "failures": [],
                                                                "cpu_s": 1.0})
    monkeypatch.setattr(lane, "run_decks", lambda *a, **k: (RES, 10.0))
    monkeypatch.setattr("sys.argv", ["lane.py", "--corner", "tt"])
    lane.main()
    out = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(out["eye_height_mv"]) == pytest.approx(140.0)
    assert float(out["model_eye_height_mv"]) == pytest.approx(115.0)
    assert float(out["model_gap_pct"]) == pytest.approx(100 * 25 / 140, rel=1e-5)


def test_main_prints_the_decks_counts(tmp_path, monkeypatch, capsys):
    # the decks' Newton iterations and time points from their logs' `rusage all`, summed over the decks
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(common, "rundir", lambda bench, c, tag="": tmp_path)
    monkeypatch.setattr(lane, "run_decks", lambda *a, **k: (RES, 10.0))
    monkeypatch.setattr("sys.argv", ["lane.py", "--corner", "tt", "--trims", "21,21,21,22"])
    lane.main()
    out = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert int(out["deck_iterations"]) == 20000 * len(RES)
    assert int(out["deck_timepoints"]) == 5200 * len(RES)
    assert int(out["deck_rejected"]) == 0


def test_a_log_without_its_counts_fails_the_deck():
    log = "Transient iterations = 18567\nTransient timepoints = 4335\nRejected timepoints = 0\n"
    assert lane.run_counts(log, "deck 0") == {"iterations": 18567, "timepoints": 4335, "rejected": 0}
    with pytest.raises(common.BenchError, match="Rejected timepoints"):
        lane.run_counts(log.replace("Rejected timepoints = 0\n", ""), "deck 0")
    with pytest.raises(common.BenchError, match="Transient iterations"):
        lane.run_counts("Transient iterations for the last time point = 0\n", "deck 0")
