import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import results_table  # noqa: E402


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return str(path)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_in_both_orders(tmp_path, order):
    figures = {"tt": 71.3, "ss_cold": 66.6}
    csv = write(tmp_path / "v.csv", [f"amp_gain,{c},{figures[c]},dB,schematic" for c in order])
    text = results_table.table(results_table.read_values(csv), "run X")
    line = next(x for x in text.splitlines() if x.startswith("| amp_gain |"))
    assert "| 66.6 | ss_cold | 6.6 |" in line and line.endswith("| run X |")


def test_upper_bound_margin_and_a_miss(tmp_path):
    csv = write(tmp_path / "v.csv", ["mod_power,tt,3.9,mW,schematic", "pd_current,tt,0.25,uA,schematic"])
    text = results_table.table(results_table.read_values(csv), "r")
    assert "| mod_power | <= 3.4 mW | 3.9 | tt | -0.5 |" in text
    assert "| pd_current | <= 1 uA | 0.25 | tt | 0.75 |" in text


def test_mean_row_takes_the_mean(tmp_path):
    csv = write(tmp_path / "v.csv", [f"model_yield,ss_hot_sample_{k},{1 if k % 4 else 0},,schematic"
                                     for k in range(1, 41)])
    text = results_table.table(results_table.read_values(csv), "r")
    assert "| model_yield | >= 0.95 (stretch) | 0.75 | mean of 40 samples | -0.2 |" in text


def test_missing_file_and_garbled_value_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "none.csv"))
    csv = write(tmp_path / "v.csv", ["amp_gain,tt,seventy,dB,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(csv)
    (tmp_path / "w.csv").write_text("a,b\n1,2\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "w.csv"))


def test_corner_table_places_each_corner_and_sample_range(tmp_path):
    lines = ["amp_gain,tt,71.3,dB,schematic", "amp_gain,ff_hot,66.7,dB,schematic"]
    lines += [f"amp_pm_mismatch,ss_cold_sample_{k},{55 + k / 10},deg,schematic" for k in range(1, 41)]
    text = results_table.corner_table(results_table.read_values(write(tmp_path / "v.csv", lines)), own=False)
    assert "| amp_gain | >= 60 dB | 71.3 | - | - | - | 66.7 | 6.7 |" in text
    assert "| 55.1 to 59 (40) |" in text


def test_named_rows_in_their_order_and_an_unknown_name_fails(tmp_path):
    csv = write(tmp_path / "v.csv", ["wake_up,tt,6.8,us,schematic", "pd_quiet,tt,1,,schematic"])
    values = results_table.read_values(csv)
    text = results_table.corner_table(values, own=True, names=["wake_up", "pd_quiet"])
    lines = text.splitlines()
    assert lines[2].startswith("| wake_up | <= 10 us | 6.8 |") and lines[3].startswith("| pd_quiet |")
    with pytest.raises(results_table.TableError):
        results_table.corner_table(values, own=True, names=["no_such_row"])


def test_signoff_sample_and_mean_places(tmp_path):
    lines = [f"amp_pm_mismatch,ss_cold sample {k},{60 + k},deg,schematic" for k in range(1, 41)]
    lines.append('model_yield,"ss_hot, mean of 40 samples",0.725,,schematic')
    values = results_table.read_values(write(tmp_path / "v.csv", lines))
    text = results_table.corner_table(values, own=False)
    assert "| 61 to 100 (40) |" in text and "| 0.725 (mean of 40 samples) |" in text
    assert "| model_yield | >= 0.95 (stretch) | 0.725 | ss_hot, mean of 40 samples | -0.225 |" in results_table.table(values, "r")
