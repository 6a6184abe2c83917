import importlib.util
import json
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "wire2.py"
spec = importlib.util.spec_from_file_location("wire2_bench", BENCH)
wire2 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire2)


# margins

@pytest.mark.parametrize("value, low, high, expected", [
    (3.5, 3.0, 10.0, 0.5),
    (9.0, 3.0, 10.0, 1.0),
    (2.0, 3.0, 10.0, -1.0),
    (1.7, None, 2.0, 0.3),
    (4.6, 4.0, None, 0.6),
    (3.9, 4.0, None, -0.1),
    (-12.0, -10.0, 10.0, -2.0),
])
def test_margin_to_the_nearer_limit(value, low, high, expected):
    assert wire2.margin(value, low, high) == pytest.approx(expected)


def test_margin_without_limit_is_none():
    assert wire2.margin(4.2, None, None) is None


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "3.5", None, True])
def test_margin_of_garbled_value_fails(value):
    with pytest.raises(wire2.Wire2Error):
        wire2.margin(value, 0.0, 1.0)


@pytest.mark.parametrize("margins", [[0.4, -0.2], [-0.2, 0.4], [None, -0.2, 0.4], [0.4, None, -0.2]])
def test_worst_margin_in_either_order(margins):
    assert wire2.worst(margins) == pytest.approx(-0.2)


def test_worst_of_no_margin_is_none():
    assert wire2.worst([None, None]) is None


def test_worst_of_garbled_margin_fails():
    with pytest.raises(wire2.Wire2Error):
        wire2.worst([0.1, float("nan")])


# decks at the part's wire

HEADER = "* tt\n.option seed=1\n.param vdd=0.7\n.param rfac=1.0\n.param wire={wire}\n.param mismatch=0\n"


def write_deck(folder, name, *wires):
    path = folder / name / "run.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "title\n" + "".join(HEADER.format(wire=wire) if k == 0 else f".param wire={wire}\n"
                               for k, wire in enumerate(wires))
    path.write_text(text + "r1 a 0 1k\n.end\n")
    return path


def test_last_wire_line_wins():
    assert wire2.deck_wire(".param wire=1\nx\n.param wire=2\n") == 2
    assert wire2.deck_wire(".param  wire = 2\n") == 2
    assert wire2.deck_wire(".param wires=2\n* .param wire=2\n") is None


def test_every_deck_at_the_part_wire(tmp_path):
    write_deck(tmp_path, "blocks/pfd", 2)
    write_deck(tmp_path, "ring/bands_low", 2, 2)
    assert wire2.check_decks(tmp_path, 2) == 2


def test_deck_left_at_wire_1_is_caught(tmp_path):
    write_deck(tmp_path, "blocks/pfd", 2)
    write_deck(tmp_path, "ring/curve_4g", 1)
    with pytest.raises(wire2.Wire2Error, match="curve_4g"):
        wire2.check_decks(tmp_path, 2)


def test_appended_wire_overrides_header(tmp_path):
    write_deck(tmp_path, "ring/curve_4g", 2, 1)
    with pytest.raises(wire2.Wire2Error):
        wire2.check_decks(tmp_path, 2)


def test_beta_wire2_folder_runs_at_2_in_a_wire_1_model(tmp_path):
    write_deck(tmp_path, "ring/realign_n16/4g_free", 1)
    write_deck(tmp_path, "ring/realign_wire2/4g_free", 1, 2)
    assert wire2.check_decks(tmp_path, 1) == 2
    write_deck(tmp_path, "ring/realign_wire2/4g_plus5_on", 1)
    with pytest.raises(wire2.Wire2Error):
        wire2.check_decks(tmp_path, 1)


def test_deck_without_wire_line_is_caught(tmp_path):
    path = tmp_path / "blocks" / "cp" / "run.sp"
    path.parent.mkdir(parents=True)
    path.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(wire2.Wire2Error):
        wire2.check_decks(tmp_path, 2)


def test_folder_without_deck_fails(tmp_path):
    with pytest.raises(wire2.Wire2Error):
        wire2.check_decks(tmp_path, 2)


# figures of the parts

def curve(band, centre_hz, gain_hz_per_v, vctrl=(0.30, 0.3375, 0.375)):
    return {"band": band, "vctrl": list(vctrl),
            "freq": [centre_hz + gain_hz_per_v * (v - vctrl[1]) for v in vctrl]}


def test_kvco_of_the_4ghz_curve():
    curves = [curve(18, 4.0e9, 1.05e9), curve(5, 2.0e9, 0.6e9)]
    band, gain = wire2.curve_kvco(curves, 4e9)
    assert band == 18
    assert gain == pytest.approx(1.05e9)
    band, gain = wire2.curve_kvco(list(reversed(curves)), 2e9)
    assert band == 5
    assert gain == pytest.approx(0.6e9)


def test_kvco_without_a_curve_near_the_target_fails():
    with pytest.raises(wire2.Wire2Error):
        wire2.curve_kvco([curve(5, 2.0e9, 0.6e9)], 4e9)


def test_kvco_of_a_garbled_curve_fails():
    bad = curve(18, 4.0e9, 1.0e9)
    bad["freq"] = bad["freq"][:2]
    with pytest.raises(wire2.Wire2Error):
        wire2.curve_kvco([bad], 4e9)


def model_folder(tmp_path, **changes):
    figures = {"bw_n8_mhz": 5.1, "bw_n16_mhz": 4.2, "pm_n8_deg": 71.0, "pm_n16_deg": 68.0, "jitter_ps": 2.2,
               "jitter_off_ps": 3.1, "coldstart_us": 3.2, "relock_us": 0.6, "beta": 0.66, "beta_wire2": 0.67}
    figures.update(changes)
    low = [1.6e9 + 0.13e9 * band for band in range(32)]
    high = [f + 0.3e9 for f in low]
    blocks = {"wire": 2, "ring": {"f_low": low, "f_high": high,
                                  "curves": [curve(18, 4.0e9, 1.0e9), curve(3, 2.0e9, 0.5e9)]},
              "realign": {"n16": {"beta": 0.64}, "n8": {"beta": 0.61}}}
    (tmp_path / "model.json").write_text(json.dumps(
        {"figures": figures, "coldstart": {"band": 18, "trim": 31, "icp": 11}}))
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    return tmp_path


def test_model_figures_from_the_run(tmp_path):
    figures = wire2.model_figures(model_folder(tmp_path))
    assert figures["fmin_ghz"] == pytest.approx(1.6)
    assert figures["fmax_ghz"] == pytest.approx(1.6 + 0.13 * 31 + 0.3)
    assert figures["overlap"] == pytest.approx((0.3 - 0.13) / 0.3)
    assert figures["kvco_ghz_per_v"] == pytest.approx(1.0)
    assert figures["beta_4ghz"] == pytest.approx(0.64)
    assert figures["beta_2ghz"] == pytest.approx(0.61)
    assert figures["bw_n16_mhz"] == pytest.approx(4.2)
    assert figures["coldstart_band"] == 18


def test_model_figure_missing_fails(tmp_path):
    folder = model_folder(tmp_path)
    record = json.loads((folder / "model.json").read_text())
    del record["figures"]["pm_n8_deg"]
    (folder / "model.json").write_text(json.dumps(record))
    with pytest.raises(wire2.Wire2Error, match="pm_n8_deg"):
        wire2.model_figures(folder)


def test_model_figure_not_a_number_fails(tmp_path):
    with pytest.raises(wire2.Wire2Error):
        wire2.model_figures(model_folder(tmp_path, jitter_ps=float("nan")))


def test_garbled_model_record_fails(tmp_path):
    folder = model_folder(tmp_path)
    (folder / "blocks.json").write_text("{\"ring\": ")
    with pytest.raises(wire2.Wire2Error):
        wire2.model_figures(folder)


def test_coldstart_codes_must_be_whole(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"coldstart": {"band": 18, "trim": 31, "icp": 11}}))
    assert wire2.coldstart_codes(path) == {"band": 18, "trim": 31, "icp": 11}
    path.write_text(json.dumps({"coldstart": {"band": 18, "trim": 31}}))
    with pytest.raises(wire2.Wire2Error):
        wire2.coldstart_codes(path)


def test_settle_figures(tmp_path):
    (tmp_path / "settle.json").write_text(json.dumps({"settle": {
        "locked": True, "cycles": 30, "worst_error_ps": -4.1, "period_error": 2e-5, "drift_mv": -0.01}}))
    figures = wire2.settle_figures(tmp_path)
    assert figures == {"locked": 1.0, "cycles": 30.0, "worst_error_ps": -4.1, "period_error": 2e-5,
                       "drift_mv": -0.01}


def realign_printed():
    printed = {"beta_4ghz": 0.66, "beta_2ghz": 0.62, "ring_4ghz": 3.98, "ring_2ghz": 1.99}
    for suffix, scale in (("", 1.0), ("_2ghz", 0.9)):
        printed[f"shift_ps_for_plus20{suffix}"] = 9.0 * scale
        printed[f"shift_ps_for_minus20{suffix}"] = -14.0 * scale
    return printed


def test_realign_figures_keep_targets_apart():
    figures = wire2.realign_figures(realign_printed(), "realign")
    assert figures["shift_plus20_4ghz"] == pytest.approx(9.0)
    assert figures["shift_plus20_2ghz"] == pytest.approx(8.1)
    assert figures["shift_minus20_2ghz"] == pytest.approx(-12.6)
    assert figures["beta_2ghz"] == pytest.approx(0.62)


def test_realign_shift_missing_fails():
    printed = realign_printed()
    del printed["shift_ps_for_minus20_2ghz"]
    with pytest.raises(wire2.Wire2Error, match="minus20_2ghz"):
        wire2.realign_figures(printed, "realign")


# the table

def all_figures():
    figures = {}
    for wire, scale in ((1, 1.0), (2, 1.1)):
        figures[f"model_wire{wire}"] = {"fmin_ghz": 1.6 * scale, "fmax_ghz": 5.5 / scale, "overlap": 0.64,
                                        "kvco_ghz_per_v": 1.0 / scale, "beta_4ghz": 0.64, "beta_2ghz": 0.6,
                                        "bw_n8_mhz": 5.0, "bw_n16_mhz": 4.0 / scale, "pm_n8_deg": 70.0,
                                        "pm_n16_deg": 65.0, "jitter_ps": 2.2 * scale, "jitter_off_ps": 3.0,
                                        "coldstart_us": 3.2, "relock_us": 0.6, "coldstart_band": 18}
        figures[f"settle_wire{wire}"] = {"locked": 1.0, "cycles": 30.0, "worst_error_ps": -4.0 * scale,
                                         "period_error": 1e-5, "drift_mv": 0.01}
        figures[f"realign_wire{wire}"] = wire2.realign_figures(realign_printed(), "realign")
        figures[f"pulsegen_wire{wire}"] = {"pulse_width_ps": 61.5 * scale, "pulse_lead_ps": 31.0,
                                           "pulse_lag_ps": 30.0, "ref_ra_delay_ps": 40.0, "ref_ra_rise_ps": 4.0,
                                           "ref_ra_held_mv": 610.0}
    return figures


def test_table_rows_and_margins():
    figures = all_figures()
    runs = {name: {"command": name} for name in figures}
    rows = {row["figure"]: row for row in wire2.table(figures, runs)}
    assert rows["bw_n16"]["wire2"] == pytest.approx(4.0 / 1.1)
    assert rows["bw_n16"]["margin2"] == pytest.approx(4.0 / 1.1 - 3.0)
    assert rows["window"]["margin1"] == pytest.approx(-1.5)
    assert rows["window"]["worst_margin"] == pytest.approx(60 - 61.5 * 1.1)
    assert rows["ring_fmin"]["margin2"] == pytest.approx(2.0 - 1.76)
    assert rows["jitter_off"]["margin1"] is None
    assert rows["locked"]["runs"][2] == {"command": "settle_wire2"}
    text = wire2.markdown(list(rows.values()), "tt", {"model_wire1": 12.0})
    assert "| loop bandwidth, N = 16 (MHz) | 3 to 10 |" in text


def test_table_without_a_part_fails():
    figures = all_figures()
    del figures["pulsegen_wire2"]
    with pytest.raises(wire2.Wire2Error, match="pulsegen_wire2"):
        wire2.table(figures, {name: {} for name in figures})


# runs

def test_parts_run_after_what_they_need_within_the_slots():
    started, widths = [], []

    def launch(part, width):
        started.append(part.name)
        widths.append(width)
        return {"cpu_min": 1.0}

    done, failed = wire2.schedule(wire2.parts(), 3, launch)
    assert not failed
    assert set(done) == {part.name for part in wire2.parts()}
    assert started.index("settle_wire2") > started.index("model_wire2")
    assert max(widths) <= 3 and min(widths) >= 1


def test_failed_model_stops_its_settling_run():
    def launch(part, width):
        if part.name == "model_wire2":
            raise wire2.Wire2Error("model failed")
        return {"cpu_min": 1.0}

    done, failed = wire2.schedule(wire2.parts(), 3, launch)
    assert set(failed) == {"model_wire2", "settle_wire2"}
    assert "settle_wire1" in done


def test_workers_option_is_left_out_when_commands_are_compared():
    line = ["python3", "benches/model.py", "--corner", "tt", "--wire", "2", "--workers", "3", "--out", "x"]
    assert wire2.without_workers(line) == ["python3", "benches/model.py", "--corner", "tt", "--wire", "2",
                                           "--out", "x"]


def test_table_names_a_failed_part():
    figures = all_figures()
    del figures["model_wire2"]
    runs = {name: {"command": name} for name in figures}
    rows = {row["figure"]: row for row in wire2.table(figures, runs, {"model_wire2": "detect_edges failed"})}
    assert rows["bw_n16"]["wire2"] is None
    assert rows["bw_n16"]["missing"] == {2: "detect_edges failed"}
    assert rows["bw_n16"]["worst_margin"] == pytest.approx(1.0)
    assert rows["window"]["wire2"] == pytest.approx(61.5 * 1.1)
    text = wire2.markdown(list(rows.values()), "ss", {}, None, {"model_wire2": "detect_edges failed"})
    assert "| loop bandwidth, N = 16 (MHz) | 3 to 10 | 4 | 1 | not computed |" in text
    assert "model_wire2 not computed: detect_edges failed" in text


def test_collect_keeps_the_reason_of_a_part_without_figures(tmp_path):
    records = {}
    for part in wire2.parts():
        folder = tmp_path / part.name
        folder.mkdir()
        if part.kind != "pulsegen":
            continue
        (folder / "pulsegen.sp").write_text(f"title\n.param wire={part.wire}\n.end\n")
        printed = {"pulse_width_ps": 61.0, "pulse_lead_ps": 31.0, "pulse_lag_ps": 30.0, "ref_ra_delay_ps": 85.0,
                   "ref_ra_rise_ps": 3.8}
        records[part.name] = {"command": ["python3"], "finished": "now", "cpu_min": 1.0, "figures": printed}
    failures = {part.name: wire2.Wire2Error("stopped") for part in wire2.parts() if part.kind != "pulsegen"}
    figures, runs, missing = wire2.collect(tmp_path, records, failures)
    assert not figures
    assert "ref_ra_held_mv" in missing["pulsegen_wire1"]
    assert missing["model_wire1"] == "stopped"


def test_reuse_takes_a_failed_run_as_failed(tmp_path):
    part = wire2.Part("pulsegen_wire2", 2, 1)
    line = wire2.command(part, "ss", tmp_path, 1)
    (tmp_path / part.name).mkdir()
    (tmp_path / part.name / "part.json").write_text(json.dumps(
        {"command": line, "returncode": 1, "finished": "earlier", "error": "no convergence"}))
    with pytest.raises(wire2.Wire2Error, match="no convergence"):
        wire2.run_part(part, "ss", tmp_path, 1, reuse=True)


def test_reuse_takes_a_finished_run(tmp_path):
    part = wire2.Part("pulsegen_wire1", 1, 1)
    line = wire2.command(part, "ss", tmp_path, 1)
    (tmp_path / part.name).mkdir()
    (tmp_path / part.name / "part.json").write_text(json.dumps(
        {"command": line, "returncode": 0, "finished": "earlier", "cpu_min": 1.1, "figures": {}}))
    assert wire2.run_part(part, "ss", tmp_path, 1, reuse=True)["cpu_min"] == 1.1
