import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_table  # noqa: E402
import results_table  # noqa: E402


def test_worst_follows_the_bound():
    assert results_table.worst([3.0, 1.0, 2.0], None, 5.0) == 3.0
    assert results_table.worst([3.0, 1.0, 2.0], 0.5, None) == 1.0
    assert results_table.worst([1.6, 2.9, 1.4], 1.5, 3.0) == 1.4
    assert results_table.worst([1.6, 3.2, 1.4], 1.5, 3.0) == 3.2


def test_samples_fold_into_their_corner():
    assert results_table.corner_of("ss sample 3") == "ss"
    assert results_table.corner_of("ss temp=-40.0") == "ss temp=-40.0"
    assert results_table.corner_of("ff, 3sigma of 10 samples") == "ff"


def test_table_takes_the_worst_sample(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt sample 1,61,dB,schematic\ngain,tt sample 2,55,dB,schematic\n")
    text = results_table.table(config, values)
    assert "| gain | at least 50 dB | 55 |" in text


def test_table_refuses_a_garbled_value(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,fast,dB,schematic\n")
    with pytest.raises(SystemExit):
        results_table.table(config, values)


def test_model_log_by_ratio(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("band_n12 = 4\ncode_n12 = 24\nvlock_n12_v = 0.77\nbw_n12_mhz = 1.96\npm_n12_deg = 57.8\nbw_min_mhz = 1.7\n")
    found = model_table.read_corner(log)
    assert found == {12: {"band": 4.0, "code": 24.0, "vlock": 0.77, "bw": 1.96, "pm": 57.8}}


def test_model_table_refuses_missing_corners(tmp_path):
    with pytest.raises(SystemExit):
        model_table.table(tmp_path)
