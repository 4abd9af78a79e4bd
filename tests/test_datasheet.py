import pytest

from torrentmeas import datasheet
from torrentmeas.datasheet import DatasheetError

VALUES = "row,where,value,unit,netlist\nidle,tt,0.74,mW,schematic\npout,ss,35.0,mW,schematic\npout,ff,35.4,mW,schematic\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_by_row(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES))
    assert values["pout"] == [("ss", 35.0), ("ff", 35.4)]
    assert values["idle"] == [("tt", 0.74)]


def test_worst_follows_the_limit_in_both_orders():
    low_is_bad = {"name": "pout", "min": 16}
    high_is_bad = {"name": "idle", "max": 2}
    for figures in ([("ss", 35.0), ("ff", 35.4)], [("ff", 35.4), ("ss", 35.0)]):
        assert datasheet.worst(low_is_bad, figures) == ("ss", 35.0)
        assert datasheet.worst(high_is_bad, figures) == ("ff", 35.4)


def test_status_reads_the_limit():
    assert datasheet.status({"name": "idle", "max": 2.0}, [("tt", 0.74)]) == "met"
    assert datasheet.status({"name": "idle", "max": 2.0}, [("tt", 2.1)]) == "missed"
    assert datasheet.status({"name": "gain", "min": 5.5, "max": 6.5}, [("tt", 5.4)]) == "missed"


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path, "row,where,value\nidle,tt,zero\n"))


def test_truncated_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path, "row,where\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))


def test_model_results_sweeps(tmp_path):
    path = write(tmp_path, "# made by a test\nsweep,x,x_unit,y,y_unit\npsrr_frequency,217,Hz,80.5,dB\npsrr_frequency,1000,Hz,78,dB\n", "model.csv")
    sweeps = datasheet.read_model_results(path)
    assert sweeps["psrr_frequency"].tolist() == [[217.0, 80.5], [1000.0, 78.0]]
    with pytest.raises(DatasheetError):
        datasheet.read_model_results(write(tmp_path, "sweep,x,y\npsrr_frequency,217,high\n", "bad.csv"))


def test_efficiency_estimate_meets_its_measured_point():
    values = {"idle": [("tt_vbat_3.6", 0.738)], "efficiency": [("tt_vbat_3.6", 88.4)]}
    curve = datasheet.efficiency_curve(values, 2.36, [1.0, 16.0, 32.0])
    assert curve[1, 1] == pytest.approx(88.4, rel=1e-9)
    assert curve[0, 1] < curve[1, 1]
    with pytest.raises(DatasheetError):
        datasheet.efficiency_curve({"idle": [("tt", 0.738)]}, 2.36, [16.0])


def test_places_as_signoff_writes_them():
    # signoff's values.csv writes the place with spaces, a run folder with underscores
    values = {"idle": [("tt vbat=3.6", 0.738)], "efficiency": [("ff vbat=3.6", 87.1), ("tt vbat=3.6", 88.4)]}
    curve = datasheet.efficiency_curve(values, 2.36, [16.0])
    assert curve[0, 1] == pytest.approx(88.4, rel=1e-9)
    assert datasheet.corner_of("ss temp=-20 vbat=5.0") == "ss"
    assert datasheet.corner_of("tt sample 1") == "tt"
    assert datasheet.corner_of("ff_vbat_2.7") == "ff"
