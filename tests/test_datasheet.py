import json
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet as ds  # noqa: E402

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"

[[spec]]
name = "lane_errors"
figure = "lane.errors"
max = 0
unit = "errors"
about = "PRBS7 errors (transistors)"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 0.8
unit = "pJ/bit"
corners = ["tt"]
about = "analog energy per bit (transistors)"

[[spec]]
name = "model_eye_width"
figure = "model.eye_width_ui"
min = 0.2
unit = "UI"
about = "eye width at an estimated 1e-12 (model)"

[[spec]]
name = "model_eye_width_stretch"
figure = "model.eye_width_ui"
min = 0.3
unit = "UI"
stretch = true
about = "stretch: eye width (model)"

[[spec]]
name = "eye_height_2x"
figure = "lane.eye_height_mv"
min = 50
unit = "mV"
corners = ["ss"]
at = { wl = 2 }
about = "eye height with every wire load doubled"

[[spec]]
name = "channel_loss"
figure = "channel.il_8g_db"
min = 14.0
max = 14.5
unit = "dB"
corners = ["tt"]
about = "insertion loss at 8 GHz"
"""

PROJECT = """
include = "limits.toml"

[[bench]]
name = "channel"
command = "true"
no_corners = "a bench model"

[[fault]]
name = "drop_bit"
patch = "bench/faults/drop_bit.patch"
fails = "spec:model_eye_width"
"""

LOGS = {
    "lane/tt": "errors = 0\neye_height_mv = 120.5\nenergy_pj_per_bit = 0.3\nenergy_vdda_pj_per_bit = 0.2\n"
               "energy_vddck_pj_per_bit = 0.1\ntrim_code_s0 = 21\ntrim_code_s1 = 21\ntrim_code_s2 = 21\n"
               "trim_code_s3 = 22\nint_to_ckc_ps = 30.5\n",
    "lane/ss": "# a comment line\nerrors = 0\neye_height_mv = 70.25\nenergy_pj_per_bit = 0.31\n"
               "energy_vdda_pj_per_bit = 0.2\nenergy_vddck_pj_per_bit = 0.11\ntrim_code_s0 = 46\n"
               "trim_code_s1 = 46\ntrim_code_s2 = 47\ntrim_code_s3 = 47\n",
    "lane/ss_wl_2": "errors = 0\neye_height_mv = 88.75\nenergy_pj_per_bit = 0.32\nenergy_vdda_pj_per_bit = 0.2\n"
                    "energy_vddck_pj_per_bit = 0.12\ntrim_code_s0 = 40\ntrim_code_s1 = 39\ntrim_code_s2 = 39\n"
                    "trim_code_s3 = 40\nint_to_ckc_ps = 50.0\n",
    "model/tt": "eye_width_ui = 0.35\n",
    "model/ss": "eye_width_ui = 0.1\n",
    "channel/tt": "il_8g_db = 14.25\n",
}

VALUES = [("lane_errors", "tt", "0.0", "errors", "schematic"), ("lane_errors", "ss", "0.0", "errors", "schematic"),
          ("energy", "tt", "0.3", "pJ/bit", "schematic"),
          ("model_eye_width", "tt", "0.35", "UI", "schematic"), ("model_eye_width", "ss", "0.1", "UI", "schematic"),
          ("model_eye_width_stretch", "tt", "0.35", "UI", "schematic"),
          ("model_eye_width_stretch", "ss", "0.1", "UI", "schematic"),
          ("eye_height_2x", "ss wl=2", "88.75", "mV", "schematic"),
          ("channel_loss", "tt", "14.25", "dB", "configured")]

PENDING_REASON = "unmet at ss: 0.1 UI against 0.2 (run CI-0000000); the next step is named; more"


def report(verdict="OPEN", status_energy="pass"):
    item = lambda name, st, text, **kw: dict(name=name, status=st, text=text, **kw)  # noqa: E731
    return {
        "version": "test", "name": "lane", "verdict": verdict, "not_run": [],
        "figures": {"spec.lane_errors": 0.0, "spec.energy": 0.3, "spec.model_eye_width": 0.1,
                    "spec.model_eye_width_stretch": 0.1, "spec.eye_height_2x": 88.75, "spec.channel_loss": 14.25},
        "checks": {
            "lock": {"status": "pass", "seconds": 0.0, "items": [], "figures": {}, "notes": []},
            "spec": {"status": "open", "seconds": 12.5, "figures": {}, "items": [
                item("lane_errors", "pass", "0 errors (at most 0) at tt"),
                item("energy", status_energy, "0.3 pJ/bit (at most 0.8) at tt"),
                item("model_eye_width", "fail", "0.1 UI (at least 0.2) at ss", pending=PENDING_REASON),
                item("eye_height_2x", "pass", "88.75 mV (at least 50) at ss wl=2"),
                item("channel_loss", "pass", "14.25 dB (at least 14, at most 14.5) at tt")],
                "notes": ["stretch row model_eye_width_stretch, missed on the schematic: 0.1 UI (at least 0.3) at ss"]},
            "faults": {"status": "open", "seconds": 3.0, "figures": {}, "notes": [], "items": [
                item("drop_bit", "fail", "spec:model_eye_width fails without the fault too",
                     pending="cannot be caught while the row fails")]},
        },
    }


SECTIONS = [
    ("lane", "the lane", [
        ds.fig("eye_height_mv", "eye height"),
        ds.fig(ds.grp("trim_code_s{}", range(4)), "trim codes", unit="code", tag="RTL on model",
               label="trim_code_s0..s3"),
        ds.fig("int_to_ckc_ps", "INT to CKC"),
    ]),
    ("channel", "the channel", [ds.fig("il_8g_db", "loss")]),
]
WL2 = [("lane", "eye_height_mv")]


@pytest.fixture
def run(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "lane.toml").write_text(PROJECT)
    (tmp_path / "pending").write_text(
        "# comment\nlane:spec:model_eye_width  " + PENDING_REASON + "\n"
        "lane:faults:drop_bit  cannot be caught while the row fails\n"
        "datasheet  built; its figures from the next run (hand, 2026-12-21)\n")
    d = tmp_path / "run"
    for where, text in LOGS.items():
        (d / "spec" / where).mkdir(parents=True)
        (d / "spec" / where / "command.log").write_text(text)
    (d / "report.json").write_text(json.dumps(report()))
    (d / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" +
                                            "".join(",".join(v) + "\n" for v in VALUES))
    return tmp_path


def build(tmp, name="CI-0123abc"):
    return ds.build(tmp / "run", name, tmp / "lane.toml", tmp / "pending", SECTIONS, WL2)


def tables(text):
    """Every markdown table row of a block as a dict keyed by its table's header."""
    out, head = [], None
    for line in text.splitlines():
        if not line.startswith("|"):
            head = None
            continue
        cells = [c.strip() for c in line.strip("|").split(" | ")]
        if head is None:
            head = cells
        elif not set(line) <= set("|-"):
            out.append(dict(zip(head, cells)))
    return out


def row(text, key, value):
    found = [r for r in tables(text) if r.get(key) == value]
    assert len(found) == 1, (key, value, found)
    return found[0]


def test_rows_carry_the_run_values_at_their_corners_with_their_tags(run):
    b = build(run)["rows"]
    r = row(b, "row", "B6 model_eye_width")
    assert (r["tt"], r["ss"], r["tag"]) == ("0.35", "**0.1**", "model")
    assert r["status"] == "**missed** (pending)"
    r = row(b, "row", "B1 lane_errors")
    assert (r["tt"], r["ss"], r["ss wl 2"], r["tag"], r["status"]) == ("0", "0", "·", "schematic", "met")
    r = row(b, "row", "eye_height_2x")
    assert (r["tt"], r["ss"], r["ss wl 2"], r["limit"]) == ("·", "·", "88.75", ">= 50")
    assert row(b, "row", "S1 model_eye_width_stretch")["status"] == "stretch, **missed**"
    r = row(b, "row", "channel_loss")
    assert (r["tt"], r["tag"], r["limit"]) == ("14.25", "bench model", ">= 14 and <= 14.5")


def test_energy_and_figures_are_copied_as_printed(run):
    b = build(run)
    r = row(b["energy"], "figure (pJ/bit, tag schematic)",
            "lane.energy_vddck_pj_per_bit (VDDCK: clock buffers, phgen, the CKW buffer)")
    assert (r["tt"], r["ss"], r["ss wl 2"]) == ("0.1", "0.11", "0.12")
    r = row(b["figures"], "figure", "lane.trim_code_s0..s3")
    assert (r["tt"], r["ss wl 2"], r["tag"]) == ("21 21 21 22", "40 39 39 40", "RTL on model")
    r = row(b["figures"], "figure", "lane.int_to_ckc_ps")
    assert (r["tt"], r["ss"], r["unit"]) == ("30.5", "–", "ps")
    assert row(b["figures"], "figure", "channel.il_8g_db")["value (one run, no corner)"] == "14.25"
    r = row(b["figures"], "corner", "ss")
    assert (r["wl 1"], r["wl 2"], r["change"]) == ("70.25", "88.75", "+18.5")
    assert "SIGNOFF OPEN" in b["verdict"] and "Only SIGNOFF PASS is signed off" in b["verdict"]
    assert row(b["faults"], "planted fault", "drop_bit")["in this run"] == "**not caught** (pending)"
    r = row(b["pending"], "item", "lane:spec:model_eye_width")
    assert (r["in this run"], r["reason (signoff/pending, its first clause)"]) == \
        ("fails in this run", "unmet at ss: 0.1 UI against 0.2 (run CI-0000000)")


def test_a_missing_energy_split_fails(run):
    log = run / "run" / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("energy_vddck_pj_per_bit = 0.11\n", ""))
    with pytest.raises(ds.DatasheetError, match="energy_vddck_pj_per_bit"):
        build(run)


def test_a_figure_printed_at_no_corner_fails(run):
    for where in ("tt", "ss", "ss_wl_2"):
        log = run / "run" / "spec" / "lane" / where / "command.log"
        log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines() if "trim_code_s2" not in ln))
    with pytest.raises(ds.DatasheetError, match="printed at no corner|trim_code_s2"):
        build(run)


def test_a_missing_row_value_fails(run):
    csv = run / "run" / "spec" / "values.csv"
    csv.write_text("".join(ln + "\n" for ln in csv.read_text().splitlines() if not ln.startswith("energy,")))
    with pytest.raises(ds.DatasheetError, match="row energy: no value at tt"):
        build(run)


@pytest.mark.parametrize("where, old, new, msg", [
    ("report.json", None, "{\"verdict\": \"OPEN\", \"checks\": ", "not a report"),
    ("spec/model/ss/command.log", "eye_width_ui = 0.1", "eye_width_ui = 0.1.2", "not a number"),
    ("spec/model/ss/command.log", "eye_width_ui = 0.1", "eye width = 0.1", "unparsed line"),
    ("spec/lane/tt/command.log", "errors = 0", "errors = nan", "not a number"),
    ("spec/values.csv", "channel_loss,tt,14.25", "channel_loss,tt,n/a", "not a number"),
    ("spec/values.csv", "channel_loss,tt,14.25", "channel_loss,tt,14.3", "values.csv 14.3 against 14.25"),
    ("spec/values.csv", "row,where,value", "row,corner,value", "header"),
])
def test_a_garbled_run_fails(run, where, old, new, msg):
    p = run / "run" / where
    p.write_text(new if old is None else p.read_text().replace(old, new))
    with pytest.raises(ds.DatasheetError, match=msg):
        build(run)


@pytest.mark.parametrize("change, msg", [
    (lambda r: r.update(verdict="ERROR"), "verdict is ERROR"),
    (lambda r: r.update(verdict="MAYBE"), "verdict 'MAYBE'"),
    (lambda r: r["checks"]["spec"]["items"].pop(0), "row lane_errors: the report gives it no status"),
    (lambda r: r["checks"]["spec"]["items"][2].update(status="pass"), "report says pass"),
    (lambda r: r["checks"].pop("faults"), "no group 'faults'"),
    (lambda r: r["checks"]["lock"].pop("seconds"), "group 'lock' has no status or seconds"),
])
def test_a_report_that_disagrees_or_errs_fails(run, change, msg):
    p = run / "run" / "report.json"
    r = json.loads(p.read_text())
    change(r)
    p.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match=msg):
        build(run)


def test_a_scratch_run_must_say_so(run):
    with pytest.raises(ds.DatasheetError, match="SCRATCH.md"):
        build(run, "CI-0123abc+dev")
    (run / "run" / "SCRATCH.md").write_text("Two lines added by hand.")
    assert "This is not a CI run.** Two lines added by hand." in build(run, "CI-0123abc+dev")["verdict"]
    with pytest.raises(ds.DatasheetError, match="SCRATCH.md"):
        build(run)


def test_rewrite_keeps_the_hand_written_text(run):
    blocks = build(run)
    doc = "# title\nhand-written\n" + "".join(
        f'<!-- generated by doc/datasheet.py, block "{k}", from run none: do not edit by hand -->\nold\n'
        f"{ds.END}\nbetween {k}\n" for k in ds.BLOCKS)
    out = ds.rewrite(doc, blocks, "CI-0123abc")
    assert out.startswith("# title\nhand-written\n") and "between pending\n" in out and "\nold\n" not in out
    assert out.count("from run CI-0123abc: do not edit by hand") == 2 * len(ds.BLOCKS)
    assert ds.rewrite(out, blocks, "CI-0123abc") == out
    with pytest.raises(ds.DatasheetError, match="no end marker"):
        ds.rewrite(doc.replace(ds.END + "\nbetween rows", "between rows"), blocks, "CI-0123abc")
    with pytest.raises(ds.DatasheetError, match="unknown block 'nothing'"):
        ds.rewrite(doc.replace('block "energy"', 'block "nothing"'), blocks, "CI-0123abc")
    lines = doc.splitlines(keepends=True)
    start = next(i for i, ln in enumerate(lines) if 'block "energy"' in ln)
    with pytest.raises(ds.DatasheetError, match="no place for block.*energy"):
        ds.rewrite("".join(lines[:start] + lines[start + 3:]), blocks, "CI-0123abc")


def test_the_command_fails_and_writes_nothing_without_a_report(run):
    doc = run / "datasheet.md"
    doc.write_text("unchanged\n")
    (run / "run" / "report.json").unlink()
    assert ds.main(["--run", "CI-0123abc", "--from", str(run / "run"), "--doc", str(doc),
                    "--config", str(run / "lane.toml"), "--pending", str(run / "pending")]) == 1
    assert doc.read_text() == "unchanged\n"


def test_every_row_of_the_project_has_a_tag():
    cfg = ds.load_config(ROOT / "signoff" / "lane.toml")
    for r in cfg["rows"]:
        tag = ds.FIGURE_TAG.get(r["figure"], ds.BENCH_TAG.get(r["figure"].split(".")[0]))
        ds.row_tag(r, "configured" if tag in ds.CONFIGURED else "schematic")
    benches = {r["figure"].split(".")[0] for r in cfg["rows"]} | {b for b, _, _ in ds.SECTIONS}
    assert benches <= set(cfg["benches"])
