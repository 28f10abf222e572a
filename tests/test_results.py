import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "results.py")
SPEC = importlib.util.spec_from_file_location("results", PATH)
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ROWS = [
    results.Row("settle_error", "settle.error_mv", maximum=0.49, unit="mV"),
    results.Row("ota_pm", "loop.pm_deg", minimum=60, unit="deg"),
    results.Row("bias_current", "start.current_ua", minimum=5, maximum=15, unit="uA"),
    results.Row("pd_current", "pd.current_ua", maximum=10, unit="uA", at={"temp": [-40, 125]}),
    results.Row("gain_error_mismatch", "trim.gain_error_pct", maximum=0.1, unit="%", samples=5,
                at={"temp": 27, "vdd": 1.2}),
]


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


@pytest.mark.parametrize("text, corner, conditions, sample", [
    ("tt", "tt", (), None),
    ("ss_hot temp=125", "ss_hot", (("temp", "125"),), None),
    ("tt temp=27 vdd=1.2 sample 2", "tt", (("temp", "27"), ("vdd", "1.2")), 2),
    ("tt sample 3", "tt", (), 3),
    ("ss_hot_temp_125", "ss_hot", (("temp", "125"),), None),
    ("ff_cold_temp_-40", "ff_cold", (("temp", "-40"),), None),
    ("tt_sample_3", "tt", (), 3),
    ("tt_temp_27_vdd_1.2_sample_1", "tt", (("temp", "27"), ("vdd", "1.2")), 1),
])
def test_where_is_parsed_in_both_forms(text, corner, conditions, sample):
    where = results.parse_where(text, CORNERS)
    assert (where.corner, where.conditions, where.sample) == (corner, conditions, sample)


def test_where_with_a_statistic_keeps_it():
    where = results.parse_where("tt, 3sigma of 30 samples", CORNERS)
    assert where.corner == "tt" and where.statistic == "3sigma of 30 samples"


@pytest.mark.parametrize("text", ["", "sf_hot", "sf_hot temp=125", "tt sample", "tt sample two", "tt temp",
                                  "ss_hot_temp", "tt, 3 sigma", "tt sample 1 sample 2"])
def test_garbled_where_fails(text):
    with pytest.raises(results.ResultsError):
        results.parse_where(text, CORNERS)


def test_run_folder_name_reads_back_as_its_where():
    for text in ["ss_hot temp=125", "tt temp=27 vdd=1.2 sample 4"]:
        assert results.parse_where(results.folder_name(text), CORNERS) == results.parse_where(text, CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_each_corner_in_either_order(tmp_path, order):
    lines = ["settle_error,tt,0.004,mV,schematic", "settle_error,tt,0.020,mV,schematic",
             "ota_pm,ss_cold,71.6,deg,schematic", "ota_pm,ss_cold,70.4,deg,schematic",
             "bias_current,ff_cold,7.0,uA,schematic", "bias_current,ff_cold,14.0,uA,schematic",
             "pd_current,ss_hot temp=-40,0.017,uA,schematic", "pd_current,ss_hot temp=125,4.76,uA,schematic"]
    values = results.read_values(write_values(tmp_path, lines[::order]), ROWS, CORNERS)
    found = {row.name: results.worst_by_corner(row, [value for value in values if value.row == row.name], CORNERS)
             for row in ROWS}
    assert found["settle_error"]["tt"].value == 0.020
    assert found["ota_pm"]["ss_cold"].value == 70.4
    assert found["bias_current"]["ff_cold"].value == 14.0
    assert found["pd_current"]["ss_hot"].value == 4.76
    assert found["pd_current"]["ss_hot"].where.condition_text() == "125 C"
    assert set(found["settle_error"]) == {"tt"}


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_samples_stay_out_of_the_corner_and_give_their_worst(tmp_path, order):
    lines = ["gain_error_mismatch,tt temp=27 vdd=1.2 sample 1,0.0116,%,schematic",
             "gain_error_mismatch,tt temp=27 vdd=1.2 sample 2,0.0186,%,schematic",
             "gain_error_mismatch,tt temp=27 vdd=1.2 sample 3,0.0088,%,schematic"]
    values = results.read_values(write_values(tmp_path, lines[::order]), ROWS, CORNERS)
    config = dict(corners=CORNERS, rows=ROWS)
    header, table = results.table(config, values, [], str(tmp_path))
    line = dict(zip(header, table[-1]))
    assert line["tt"] == ""
    assert line["Mismatch"] == "0.0186 (sample 2 of 3)"
    assert line["Status"] == "met"


def test_row_without_values_says_not_run(tmp_path):
    values = results.read_values(write_values(tmp_path, ["settle_error,tt,0.004,mV,schematic"]), ROWS, CORNERS)
    config = dict(corners=CORNERS, rows=ROWS)
    header, table = results.table(config, values, [("ota_pm", "not measured yet")], str(tmp_path))
    lines = {line[0]: dict(zip(header, line)) for line in table}
    assert lines["ota_pm"]["Status"] == "not run; pending: not measured yet"
    assert lines["settle_error"]["Status"] == "met at tt; not run at ss_hot, ss_cold, ff_cold"


def test_missed_row_is_missed(tmp_path):
    values = results.read_values(write_values(tmp_path, ["ota_pm,tt,59.9,deg,layout"]), ROWS, CORNERS)
    status = results.status_of(ROWS[1], values, ["tt"], None)
    assert status == "missed"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.read_values(str(tmp_path / "values.csv"), ROWS, CORNERS)


@pytest.mark.parametrize("line, message", [
    ("settle_error,tt,0.004,mV", "4 fields"),
    ("settle_error,tt,0.004,mV,schematic,extra", "6 fields"),
    ("settle_error,tt,fast,mV,schematic", "unreadable value"),
    ("settle_error,tt,nan,mV,schematic", "not finite"),
    ("settle_error,tt,0.004,uV,schematic", "unit"),
    ("settle_error,sf_hot,0.004,mV,schematic", "names no corner"),
    ("settle_error,tt sample x,0.004,mV,schematic", "unreadable sample"),
    ("settling,tt,0.004,mV,schematic", "not in the configuration"),
    ("settle_error,tt,0.004,mV,drawn", "unknown netlist"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = write_values(tmp_path, ["settle_error,ss_hot,0.02,mV,schematic", line])
    with pytest.raises(results.ResultsError, match="line 3: .*" + message):
        results.read_values(path, ROWS, CORNERS)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nsettle_error,0.004\n")
    with pytest.raises(results.ResultsError, match="first line"):
        results.read_values(str(path), ROWS, CORNERS)
