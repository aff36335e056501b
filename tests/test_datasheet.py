# ---------------------------------------------------------------------------
# test_datasheet.py   reading the sign-off runs for the datasheet
# ---------------------------------------------------------------------------
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
RUN = os.path.join(CASES, "run")
DUAL = os.path.join(CASES, "dual")


def tables(run=RUN):
    corners, rows = datasheet.read_config()
    values = datasheet.read_values(os.path.join(run, "spec", "values.csv"))
    return datasheet.figures_rst(run, "test run", corners, rows, values, datasheet.read_reasons(run))


def table_row(text, name):
    """Lines of one row of a generated list-table, from its name to the next row."""
    start = text.index(f"   * - ``{name}``")
    stop = text.find("   * - ", start + 1)
    return text[start:stop if stop > 0 else None]


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------
def test_values_are_read_with_their_settings():
    values = datasheet.read_values(os.path.join(RUN, "spec", "values.csv"))
    assert len(values) == 7
    swing = [value for value in values if value["row"] == "swing"]
    assert [value["value"] for value in swing] == [1415.48, 1685.69]
    assert [value["params"] for value in swing] == [(("range_high", 0.0),), (("range_high", 1.0),)]
    sigma = next(value for value in values if value["row"] == "pull_sigma")
    assert (sigma["statistic"], sigma["count"], sigma["sample"]) == ("sigma", 30, None)
    assert [value["sample"] for value in values if value["row"] == "duty_mismatch"] == [1, 2]


def test_both_spellings_of_a_parameter_agree():
    assert datasheet.parse_where("typical range_high=1.0") == datasheet.parse_where("typical range_high=1")
    assert datasheet.parse_where("typical range_high=0") != datasheet.parse_where("typical range_high=1")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(os.path.join(tmp_path, "values.csv"))
    assert datasheet.main([str(tmp_path), "--run", "test run"]) == 1
    assert datasheet.main([os.path.join(tmp_path, "absent"), "--run", "test run"]) == 1


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="fields"):
        datasheet.read_values(os.path.join(CASES, "garbled", "spec", "values.csv"))
    assert datasheet.main([os.path.join(CASES, "garbled"), "--run", "test run"]) == 1
    for value in ("1.4.2", "nan", "", "1415 mV"):
        path = tmp_path / "values.csv"
        path.write_text(f"row,where,value,unit,netlist\nswing,typical range_high=0,{value},mVpp,schematic\n")
        with pytest.raises(datasheet.DatasheetError, match=":2: value"):
            datasheet.read_values(str(path))


def test_row_that_the_configuration_lacks_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nswang,typical,1.0,mVpp,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="swang"):
        tables(str(run))


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def test_figures_are_placed_and_nothing_is_invented():
    text = tables()
    swing = table_row(text, "swing")
    assert "| 1,415\n       | 1,686" in swing
    assert swing.count("not measured") == 8
    negres = table_row(text, "negres_low")
    assert "- 5.07\n" in negres and negres.count("not measured") == 4
    assert "5.90 (sigma of 30)" in table_row(text, "pull_sigma")
    assert "47.6 to 48.9 (2 of 30 samples)" in table_row(text, "duty_mismatch")


def test_bench_conditions_follow_the_locked_rows():
    text = tables()
    assert "buffer stages, the stage loops taken with both resonator pins held at AC ground, on an ideal supply" in table_row(text, "loop_stability")
    assert "1.08 to 1.32 V, on an ideal supply" in table_row(text, "pushing")
    table = text.index(".. list-table:: Specification rows")
    assert table < text.index("as in use, the first buffer stage's margin") < text.index("4.2 Project rows")


def test_unmeasured_rows_give_the_run_reason():
    text = tables()
    assert "``model_pull``: there is no [[bench]] named model yet (pending: the model is not built yet)" in text
    assert "``phase_noise``: there is no [[bench]] named model yet" in text
    assert "``swing``: the run gives no reason" in text


def test_source_follows_the_netlists_of_the_run(tmp_path):
    assert "schematic netlists" in tables()
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "netlists").mkdir()
    for name in ("daubar_core.spice", "daubar_bias.schematic.spice", "daubar_header.schematic.spice"):
        (run / "netlists" / name).write_text("")
    text = tables(str(run))
    assert "|source| replace:: extracted core, with daubar_bias and daubar_header as schematics" in text
    assert "- extracted core\n" in table_row(text, "swing")


def test_value_at_a_setting_the_row_lacks_is_left_out(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nidd_low,typical range_high=1.0,1.58,mA,schematic\n")
    corners, rows = datasheet.read_config()
    values = datasheet.read_values(str(run / "spec" / "values.csv"))
    assert datasheet.unplaced(values, rows, corners) == values
    assert "1.58" not in table_row(tables(str(run)), "idd_low")


def test_number_format():
    assert datasheet.number(22439.6) == "22,440"
    assert datasheet.number(5.17008) == "5.17"
    assert datasheet.number(0.540025) == "0.540"
    assert datasheet.number(-120.0) == "-120"
    assert datasheet.number(0.0) == "0"


# ---------------------------------------------------------------------------
# run folders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["typical_range_high_1", "typical_range_high_1.0"])
def test_run_folder_in_either_spelling(tmp_path, name):
    (tmp_path / "spec" / "steady" / name).mkdir(parents=True)
    found = datasheet.run_folder(str(tmp_path), "steady", "typical", (("range_high", 1.0),))
    assert os.path.basename(found) == name
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.run_folder(str(tmp_path), "steady", "typical", (("range_high", 0.0),))

    (tmp_path / "spec" / "steady" / f"{name}_sample_3").mkdir()
    found = datasheet.run_folder(str(tmp_path), "steady", "typical", (("range_high", 1.0),), 3)
    assert os.path.basename(found) == f"{name}_sample_3"


def test_run_folder_spelled_twice_fails(tmp_path):
    for name in ("typical_range_high_1", "typical_range_high_1.0"):
        (tmp_path / "spec" / "steady" / name).mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="more than one"):
        datasheet.run_folder(str(tmp_path), "steady", "typical", (("range_high", 1.0),))



# ---------------------------------------------------------------------------
# model records
# ---------------------------------------------------------------------------
def test_model_record_is_read(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    bad = run / "spec" / "model" / "typical_range_high_1" / "model.json"
    shutil.copy(run / "spec" / "model" / "typical_range_high_0" / "model.json", bad)
    text = datasheet.model_rst("test run", datasheet.model_records(str(run)))
    assert "     - 22,643\n     - 22,643" in text
    assert "     - 7.10 / 7.10" in text


def test_garbled_model_record_fails():
    with pytest.raises(datasheet.DatasheetError, match="x0.9"):
        datasheet.model_records(RUN)


def test_missing_model_record_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    os.remove(run / "spec" / "model" / "typical_range_high_0" / "model.json")
    with pytest.raises(datasheet.DatasheetError, match="model.json"):
        datasheet.model_records(str(run))


# ---------------------------------------------------------------------------
# two-channel table
# ---------------------------------------------------------------------------
def dual_table(run=DUAL):
    corners, rows = datasheet.read_config(datasheet.DUAL_CONFIG)
    values = datasheet.read_values(os.path.join(run, "spec", "values.csv"))
    return datasheet.dual_rst(run, "test run", corners, rows, values, datasheet.read_reasons(run),
                              datasheet.schematic_cells())


def test_dual_figures_are_placed_by_corner_and_range():
    text = dual_table()
    lock = table_row(text, "lock_range")
    assert "- | low\n       | high\n" in lock
    assert "- | 0.554\n       | not measured\n" in lock
    assert lock.count("| \\-") == 8
    worst = table_row(text, "lock_range_worst")
    assert "- | 0.817\n       | not measured\n" in worst
    ripple = table_row(text, "ripple_2f0")
    assert "- | 0.141\n       | not measured\n" in ripple
    assert "- | not measured\n       | 0.0912\n" in ripple
    assert ripple.count("not measured") == 8
    assert "- | 1.31\n       | not measured\n" in table_row(text, "offset_same")
    assert "     - 86.3\n" in table_row(text, "offset_step_low")
    assert "     - at least 20 dB\n" in table_row(text, "lock_range_floor")


def test_dual_value_at_a_range_its_row_lacks_is_left_out():
    step = table_row(dual_table(), "offset_step_high")
    assert "     - high\n     - 90.2\n" in step
    assert "86.3" not in step


def test_schematic_cells_are_the_subcircuits_of_the_included_files(tmp_path):
    config = tmp_path / "included.toml"
    config.write_text('[spice]\ninclude = ["cells/bias.spice", "cells/header.spice"]\n')
    assert datasheet.schematic_cells(str(config)) == ["daubar_bias", "daubar_header"]
    config.write_text('[spice]\noptions = "reltol=1e-4"\n')
    assert datasheet.schematic_cells(str(config)) == []


def test_dual_source_names_the_blocks_left_schematic():
    corners, rows = datasheet.read_config(datasheet.DUAL_CONFIG)
    values = datasheet.read_values(os.path.join(DUAL, "spec", "values.csv"))
    text = datasheet.dual_rst(DUAL, "test run", corners, rows, values, datasheet.read_reasons(DUAL),
                              ["daubar_bias", "daubar_header"])
    assert "|dual_source| replace:: extracted dual core, with daubar_bias and daubar_header as schematics" in text
    assert "from the two-channel configuration of the test run,\nsimulated on the extracted dual core" in text
    assert "     - extracted dual core\n" in table_row(text, "offset_same")
    assert "|run|" not in text and "|source|" not in text
    assert text.startswith(".. This file was generated by doc/datasheet.py")


def test_dual_source_with_every_block_extracted():
    assert "|dual_source| replace:: extracted dual core\n" in dual_table()


def test_dual_unmeasured_rows_are_listed():
    assert "- ``lock_range``: the run gives no reason" in dual_table()


def test_dual_row_that_the_configuration_lacks_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nlock_rang,typical range_high=0,0.5,ppm,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="lock_rang, which signoff/dual.toml"):
        dual_table(str(tmp_path))


def test_missing_dual_folder_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    monkeypatch.setattr(datasheet, "DOC", str(doc))
    absent = str(tmp_path / "dual")
    assert datasheet.main([RUN, "--dual", absent, "--run", "test run"]) == 1
    assert f"{absent}: no such run folder" in capsys.readouterr().err
    assert os.listdir(doc) == []


def test_missing_dual_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        dual_table(str(tmp_path))


# ---------------------------------------------------------------------------
# coupling plot
# ---------------------------------------------------------------------------
FREQ_S = 1.92e9
FREQ_R = 1.9296e9
LOCK_S = 0.5
LOCK_R = 0.2


def write_coupling(folder, wire, lock_s, lock_r):
    """Both channels as ngspice wrdata writes them, each phase swinging at the beat by its lock range in ppm."""
    step = 5e-12
    time = np.arange(100e-9, 320e-9 + step / 2, step)
    beat = FREQ_R - FREQ_S
    columns = [time]
    for freq, lock, start in ((FREQ_S, lock_s, 0.4), (FREQ_R, lock_r, 2.1)):
        beta = lock * 1e-6 * freq / beat
        columns.append(0.8 * np.sin(2 * math.pi * freq * time + beta * np.sin(2 * math.pi * beat * time + start)))
    with open(folder / f"coupling_wire{wire}.dat", "w") as handle:
        handle.write(" time              vs                vr               \n")
        handle.writelines("".join(f" {value: .10e}" for value in row) + " \n" for row in zip(*columns))


@pytest.fixture(scope="module")
def coupling_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("dual")
    folder = run / "spec" / "coupling" / "typical_range_high_0.0"
    folder.mkdir(parents=True)
    write_coupling(folder, 1, LOCK_S, LOCK_R)
    write_coupling(folder, 0, 0.0, 0.0)
    return run


def test_coupling_data_holds_each_channel(coupling_run):
    data = datasheet.coupling_data(str(coupling_run))
    assert data["s"]["lock_ppm"] == pytest.approx(LOCK_S, rel=0.01)
    assert data["r"]["lock_ppm"] == pytest.approx(LOCK_R, rel=0.01)
    for channel, lock in (("s", LOCK_S), ("r", LOCK_R)):
        trace = data[channel]
        assert len(trace["time_ns"]) == len(trace["residual_fs"]) == len(trace["beat_fs"])
        assert 100.0 < trace["time_ns"][0] and trace["time_ns"][-1] < 320.0
        timing_fs = 1e15 * lock * 1e-6 / (2 * math.pi * (FREQ_R - FREQ_S))
        assert np.max(np.abs(trace["beat_fs"])) == pytest.approx(timing_fs, rel=0.05)
        assert np.max(np.abs(trace["residual_fs"] - trace["beat_fs"])) < 0.1 * timing_fs


def test_coupling_plot_is_written(coupling_run, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    path = datasheet.plot_coupling(datasheet.pyplot(), datasheet.coupling_data(str(coupling_run)))
    assert path == str(tmp_path / "coupling_residuals.png")
    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert 0 < os.path.getsize(path) < datasheet.PNG_KB * 1e3 / 2


def test_missing_coupling_run_fails(tmp_path):
    (tmp_path / "spec" / "coupling" / "typical_range_high_1").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="no run folder for typical range_high=0"):
        datasheet.coupling_data(str(tmp_path))


def test_coupling_run_without_the_shared_package_fails(tmp_path):
    folder = tmp_path / "spec" / "coupling" / "typical_range_high_0"
    folder.mkdir(parents=True)
    write_coupling(folder, 0, 0.0, 0.0)
    with pytest.raises(datasheet.DatasheetError, match="coupling_wire1.dat: no such file"):
        datasheet.coupling_data(str(tmp_path))


# ---------------------------------------------------------------------------
# push supplies
# ---------------------------------------------------------------------------
def test_push_supplies_of_the_push_deck():
    deck = os.path.join(datasheet.ROOT, "benches", "push.sp")
    assert datasheet.push_supplies(deck) == {"low": 1.08, "high": 1.32}


def test_push_supplies_unpaired_fails(tmp_path):
    deck = os.path.join(datasheet.ROOT, "benches", "push.sp")
    with open(deck) as handle:
        text = handle.read().replace("foreach level 1.08 1.32", "foreach level 1.08")
    bad = tmp_path / "push.sp"
    bad.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="do not pair"):
        datasheet.push_supplies(str(bad))


def test_push_supplies_without_the_loop_fails(tmp_path):
    bad = tmp_path / "push.sp"
    bad.write_text("* push\nalterparam supply = 1.08\nwrdata push_low.dat vd vddi\n")
    with pytest.raises(datasheet.DatasheetError, match="no foreach"):
        datasheet.push_supplies(str(bad))
