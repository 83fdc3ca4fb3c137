import json
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

import kudlna
from kudlna import datasheet, datasheet_inputs as inputs, datasheet_tables as tables
from kudlna.datasheet_inputs import DatasheetError, Point

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def config():
    config = inputs.read_config(CASES / "datasheet.toml")
    inputs.read_values(CASES / "datasheet_values.csv", config)
    return config


def rows(config):
    return {row.name: row for row in config.rows}


# the typical value sits between the extremes, which come in both orders in the file
@pytest.mark.parametrize("name, expected", [
    ("gain_band", (13.5, 14.0, 15.0)),
    ("s11_band", (-16.0, -13.0, -12.0)),
    ("loop_margin", (57.5, 61.0, 66.0)),
])
def test_min_typ_max(config, name, expected):
    assert tables.summary(rows(config)[name]) == expected


def test_sampled_row_has_no_typical(config):
    assert tables.summary(rows(config)["dac_monotonic"]) == (160.0, None, 185.0)


def test_row_without_values_is_empty(config):
    assert tables.summary(rows(config)["model_gain"]) == (None, None, None)


def test_worst_follows_the_limit(config):
    assert tables.worst(rows(config)["gain_band"]).value == 13.5
    assert tables.worst(rows(config)["s11_band"]).value == -12.0


def test_worst_points_name_the_run_folders(config):
    points = inputs.worst_points(config)
    folders = {point.folder(): reasons for point, reasons in points.items()}
    assert folders == {
        "ss_hot_iref_scale_1.2": ["least gain"],
        "ss_hot_iref_scale_0.8": ["greatest S11", "greatest NF"],
    }


@pytest.mark.parametrize("where, folder", [
    ("tt", "tt"),
    ("ss_hot iref_scale=0.8", "ss_hot_iref_scale_0.8"),
    ("tt iref_scale=1.2 sample 19", "tt_iref_scale_1.2_sample_19"),
])
def test_point_folder(where, folder):
    assert Point.parse(where).folder() == folder


def test_report_figure_must_be_the_worst(config):
    row = rows(config)["gain_band"]
    tables.check_worst(row, {"figures": {"spec.gain_band": 13.5}})
    with pytest.raises(DatasheetError, match="gain_band"):
        tables.check_worst(row, {"figures": {"spec.gain_band": 15.0}})


def test_source_label(config):
    assert tables.source_label(rows(config)["gain_band"], config) == "extracted core [1]"
    assert tables.source_label(rows(config)["model_gain"], config) == "model"
    assert "lna_fb" in tables.extraction_note(config)

    config.drawn = {cell: "c" for cell in config.cells}
    assert tables.source_label(rows(config)["gain_band"], config) == "extracted layout"
    config.drawn = {}
    assert tables.source_label(rows(config)["gain_band"], config) == "schematic"


def test_row_status():
    row = inputs.Row("nf_band", "trimmed.nf_max_db", "")
    report = {"checks": {"spec": {"items": [{"name": "nf_band", "status": "fail", "text": ""}], "notes": []}}}
    assert tables.row_status(row, report, {}, "kudlna") == "unmet"
    assert tables.row_status(row, report, {"kudlna:spec:nf_*": "open"}, "kudlna") == "pending"
    report["checks"]["spec"]["items"][0]["status"] = "pass"
    assert tables.row_status(row, report, {}, "kudlna") == "met"


def test_stretch_rows_are_judged_on_their_values():
    row = inputs.Row("nf_typical_stretch", "trimmed.nf_max_db", "", maximum=3.0, stretch=True)
    report = {"checks": {"spec": {"items": [], "notes": []}}}
    row.values = [inputs.Value(Point("tt"), 2.9, "dB"), inputs.Value(Point("ss_hot"), 2.5, "dB")]
    assert tables.row_status(row, report, {}, "kudlna") == "met (stretch)"
    row.values.append(inputs.Value(Point("ff_cold"), 3.1, "dB"))
    assert tables.row_status(row, report, {}, "kudlna") == "unmet (stretch)"


def test_garbled_values_fail(config):
    with pytest.raises(DatasheetError, match="line 12"):
        inputs.read_values(CASES / "datasheet_values_garbled.csv", config)


def test_values_with_a_wrong_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain_band,13.5\n")
    with pytest.raises(DatasheetError, match="header"):
        inputs.read_values(path)


def test_values_with_an_unknown_row_fail(tmp_path, config):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnokit_row,tt,1.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="nokit_row"):
        inputs.read_values(path, config)


def arguments(run, tmp_path):
    return ["--run", str(run), "--out", str(tmp_path / "out"), "--config", str(CASES / "datasheet.toml"),
            "--pending", str(tmp_path / "pending"), "--linearity", str(tmp_path / "linearity.csv"),
            "--sizes", str(tmp_path / "sizes.json"), "--block-runs", str(tmp_path / "blocks"),
            "--macro-lef", str(tmp_path / "macro.lef"), "--macro-config", str(CASES / "macro.toml")]


def test_missing_inputs_are_named(tmp_path, capsys):
    assert datasheet.main(arguments(tmp_path / "run", tmp_path)) == 1
    error = capsys.readouterr().err
    for name in ("report.json", "values.csv", "table.md", "pending", "linearity.csv", "sizes.json", "macro.lef",
                 "blocks/kudlna_macro/report.json", "blocks/kudlna_macro/spec/values.csv", "layout_kudlna_macro.png"):
        assert name in error
    assert not (tmp_path / "out").exists()


def test_missing_curves_are_named(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    assert datasheet.main(arguments(run, tmp_path)) == 1
    error = capsys.readouterr().err
    assert "trimmed/ss_hot_iref_scale_0.8/noise/nf.csv" in error
    assert "trimmed/tt_iref_scale_1.0/sp/wide.s2p" in error


def test_garbled_values_stop_the_generator(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values_garbled.csv", run / "spec" / "values.csv")
    for name in ("report.json", "spec/table.md"):
        (run / name).write_text("{}")
    assert datasheet.main(arguments(run, tmp_path)) == 1
    assert "line 12" in capsys.readouterr().err


def test_missing_model_is_named(monkeypatch):
    monkeypatch.delattr(kudlna, "model", raising=False)
    monkeypatch.setitem(sys.modules, "kudlna.model", None)
    with pytest.raises(DatasheetError, match="evaluate"):
        inputs.load_model()


def test_nf_columns(tmp_path):
    path = tmp_path / "nf.csv"
    path.write_text(" frequency  nf_db\n 2.36e9  2.2\n 2.5e9  2.4\n")
    frequency, nf = inputs.read_nf(path)
    assert list(frequency) == [2.36e9, 2.5e9] and list(nf) == [2.2, 2.4]
    path.write_text(" frequency  nf_db\n 2.36e9  2.2\n 2.5e9  nan\n")
    with pytest.raises(DatasheetError):
        inputs.read_nf(path)
    path.write_text(" frequency  nf_db\n 2.5e9  2.2\n 2.36e9  2.4\n")
    with pytest.raises(DatasheetError):
        inputs.read_nf(path)


LINEARITY = """\
# generated by make linearity (kudlna/linearity.py), do not edit
# date 2026-12-24, commit 310e390
# command: make linearity
corner,load,figure,value,unit,status,note
tt,port_and_mixer,p1db_in_dbm,-21.3,dBm,measured,
tt,mixer_alone,iip3_in_dbm,,dBm,failed,no compression within the sweep
"""


def test_linearity_reads_failures(tmp_path):
    path = tmp_path / "linearity.csv"
    path.write_text(LINEARITY)
    meta, entries = inputs.read_linearity(path)
    assert meta == {"command": "make linearity", "date": "2026-12-24", "commit": "310e390"}
    assert entries[0]["value"] == -21.3
    assert entries[1]["value"] is None and entries[1]["note"] == "no compression within the sweep"


@pytest.mark.parametrize("old, new", [
    (",,dBm,failed,no compression within the sweep", ",-30,dBm,failed,no compression within the sweep"),
    ("-21.3,dBm,measured", ",dBm,measured"),
    ("# command: make linearity\n", ""),
    ("p1db_in_dbm", "p1db_out_dbm"),
])
def test_linearity_refuses_garbled_rows(tmp_path, old, new):
    path = tmp_path / "linearity.csv"
    path.write_text(LINEARITY.replace(old, new))
    with pytest.raises(DatasheetError):
        inputs.read_linearity(path)


def test_sizes_held_to_the_block_area(tmp_path):
    blocks = tmp_path / "blocks" / "lna_cascode"
    blocks.mkdir(parents=True)
    report = {"version": "x", "verdict": "PASS", "inputs": {}, "figures": {"lna_cascode.area_um2": 200.0},
              "checks": {"spec": {"status": "pass"}, "drc": {"status": "pass"}}}
    (blocks / "report.json").write_text(json.dumps(report))
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"lna_cascode": {"width_um": 10.0, "height_um": 20.0}}))
    assert inputs.read_sizes(sizes, ["lna_cascode"], tmp_path / "blocks")["lna_cascode"]["area_um2"] == 200.0
    sizes.write_text(json.dumps({"lna_cascode": {"width_um": 20.0, "height_um": 20.0}}))
    with pytest.raises(DatasheetError, match="lna_cascode"):
        inputs.read_sizes(sizes, ["lna_cascode"], tmp_path / "blocks")


def test_model_offset_words():
    # the caption gives model minus transistors, so a negative difference reads below
    assert datasheet._offset(0.0512) == "0.05 dB above"
    assert datasheet._offset(-0.138) == "0.14 dB below"


def test_package_conditions_of_the_committed_fixture():
    from kudlna import model
    rows = dict(inputs.package_conditions(model, Path(__file__).parent.parent))
    assert rows["VSS return"].startswith("the exposed pad's downbonds in parallel, 0.1 nH and 0.03 ohm")
    assert rows["VSSRF return"].startswith("one downbond of its own beside LS, 0.4 nH and 0.12 ohm")
    assert rows["RFIN pad"].startswith("0.12 pF of metal")


@pytest.mark.parametrize("old, new", [
    ("cpad RFIN VSS 0.12p", "* no pad metal"),
    ("xdnw RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=20", "xdnw RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=30"),
    ("{4*l_return}", "0.4n"),
])
def test_package_conditions_of_a_garbled_fixture_fail(tmp_path, old, new):
    from kudlna import model
    root = Path(__file__).parent.parent
    for name in ("cells/kudlna.sp", "module/match.sp", "benches/fixture.sp"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    fixture = tmp_path / "benches/fixture.sp"
    text = fixture.read_text()
    assert old in text
    fixture.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError):
        inputs.package_conditions(model, tmp_path)


def write_trimmed_log(run, corner, text):
    folder = run / "spec" / "trimmed" / f"{corner}_iref_scale_1.0"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_gate_resistances_read_each_corner(tmp_path, config):
    names = [corner["name"] for corner in config.corners]
    for index, name in enumerate(names):
        write_trimmed_log(tmp_path, name, f"m1_gate_ohm = {3 + index}\nm2_gate_ohm = {17 + index}\n"
                                          f"stage2_gate_ohm = {9 + index}\ncode = 7\n")
    rows = inputs.gate_resistances(tmp_path, config)
    assert [row[0] for row in rows] == names
    assert rows[0][2:] == (3.0, 17.0, 9.0)
    assert rows[1][2:] == (4.0, 18.0, 10.0)


def test_gate_resistances_missing_a_figure_fail(tmp_path, config):
    for corner in config.corners:
        write_trimmed_log(tmp_path, corner["name"], "m1_gate_ohm = 3.5\nm2_gate_ohm = 17.2\ncode = 7\n")
    with pytest.raises(DatasheetError, match="stage2_gate_ohm"):
        inputs.gate_resistances(tmp_path, config)


MACRO_CODES = {"tt iref_scale=1.0": 5, "ss_cold iref_scale=1.2": 3, "ss_cold iref_scale=0.8": 13}
MACRO_GAINS = {"tt iref_scale=1.0": 13.39, "ss_cold iref_scale=1.2": 13.98, "ss_cold iref_scale=0.8": 13.97}


def macro_run(tmp_path, codes=MACRO_CODES, gains=MACRO_GAINS):
    run = tmp_path / "kudlna_macro"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(
        {"version": "1.6c", "verdict": "PASS", "figures": {}, "checks": {"spec": {}}, "inputs": {}}))
    lines = ["row,where,value,unit,netlist"] + [f"macro_gain_db,{corner},{gain},dB,layout" for corner, gain in gains.items()]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, code in codes.items():
        folder = run / "spec" / "macro" / inputs.Point.parse(corner).folder()
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"m1_gate_ohm = 3.49815\ncode = {code}\ngain_2g44_db = {gains[corner]}\n")
    return run


def test_macro_section_gives_size_pins_and_each_corner(tmp_path):
    macro = datasheet.read_macro(macro_run(tmp_path), CASES / "macro.lef", CASES / "macro.toml")
    assert macro["codes"] == {Point.parse(where): code for where, code in MACRO_CODES.items()}
    lines = datasheet._macro({"macro": macro, "macro_lef": "macro.lef", "pictures": {"kudlna_macro": "m.png"}}, None)
    text = "\n".join(lines)
    assert "20.00 x 10.00 um" in text
    assert "| IN | input | analog | met3 | 0.00, 4.00 - 1.00, 6.00 | left |" in text
    assert "| tt, IREF x1.0 | 5 | 13.39 | >= 10 dB | met |" in text
    assert "| ss_cold, IREF x1.2 | 3 | 13.98 | >= 10 dB | met |" in text
    assert "| ss_cold, IREF x0.8 | 13 | 13.97 | >= 10 dB | met |" in text


def test_macro_without_a_code_fails(tmp_path):
    run = macro_run(tmp_path)
    (run / "spec" / "macro" / "ss_cold_iref_scale_0.8" / "command.log").write_text("gain_2g44_db = 13.97\n")
    with pytest.raises(DatasheetError, match="printed no code"):
        datasheet.read_macro(run, CASES / "macro.lef", CASES / "macro.toml")


def test_macro_without_its_row_fails(tmp_path):
    config = tmp_path / "macro.toml"
    config.write_text('kind = "analog"\n')
    with pytest.raises(DatasheetError, match="no row macro_gain_db"):
        datasheet.read_macro(macro_run(tmp_path), CASES / "macro.lef", config)


TRIMMED_LOG = (CASES / "datasheet_trimmed.log").read_text()
TYPICAL = Point.parse("tt iref_scale=1.0")
GREATEST_NF = Point.parse("ss_hot iref_scale=0.8")


def write_command_log(run, point, text):
    folder = run / "spec" / "trimmed" / point.folder()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_noise_shares_at_tt_and_at_the_greatest_nf(tmp_path, config):
    write_command_log(tmp_path, TYPICAL, TRIMMED_LOG)
    # 5.2148 points moved from the source to stage 2 at the worst point
    worst = TRIMMED_LOG.replace("noise_share_source_pct = 55.2148", "noise_share_source_pct = 50.0000")
    worst = worst.replace("noise_share_stage2_pct = 9.5139", "noise_share_stage2_pct = 14.7287")
    write_command_log(tmp_path, GREATEST_NF, worst)

    columns = inputs.noise_share_columns(tmp_path, config)
    assert [(point, greatest) for point, greatest, _ in columns] == [(TYPICAL, False), (GREATEST_NF, True)]
    facts = SimpleNamespace(transistors="extracted layout", caption_run="Signoff run of 2026-12-25 on commit 86df83e.")
    lines = datasheet._noise_shares({"noise_shares": columns}, facts)
    assert "| block | tt, IREF x1.0 (%) | ss_hot, IREF x0.8 (greatest NF) (%) |" in lines
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| block")]
    assert len(rows) == 16
    assert rows[0] == "| 50 ohm source | 55.21 | 50.00 |"
    assert "| stage 2, MOSFETs | 9.51 | 14.73 |" in rows
    assert "| stage 2's gate poly | 2.60 | 2.60 |" in rows
    assert "| M1's gate poly | 1.94 | 1.94 |" in rows


def test_noise_shares_at_one_point_when_tt_is_the_greatest_nf(tmp_path, config):
    for row in config.rows:
        if row.name == "nf_band":
            row.values = [value for value in row.values if value.point == TYPICAL]
    write_command_log(tmp_path, TYPICAL, TRIMMED_LOG)
    columns = inputs.noise_share_columns(tmp_path, config)
    assert [(point, greatest) for point, greatest, _ in columns] == [(TYPICAL, True)]


@pytest.mark.parametrize("old, new, message", [
    ("noise_share_stage2_gate_pct = 2.5951\n", "", "no noise_share_stage2_gate_pct"),
    ("noise_share_stage1_pct = 13.3500", "noise_share_stage1_pct = 15.3500", "sum to 102.00%"),
])
def test_noise_shares_missing_or_off_fail(tmp_path, config, old, new, message):
    assert old in TRIMMED_LOG
    write_command_log(tmp_path, TYPICAL, TRIMMED_LOG)
    write_command_log(tmp_path, GREATEST_NF, TRIMMED_LOG.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        inputs.noise_share_columns(tmp_path, config)
