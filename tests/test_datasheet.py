import pytest

from records import datasheet

CONFIG = """
[[spec]]
name = "gain"
figure = "pulse.gain_uv_per_e"
min = 40
unit = "uV/e"

[[spec]]
name = "count"
figure = "train.count"
min = 20
max = 20
unit = "counts"

[[spec]]
name = "spread"
figure = "trim.thr_before_e"
stretch = true
unit = "e rms"

[[spec]]
name = "fit"
figure = "scan.enc_err_pct"
max = 10
unit = "%"
"""

VALUES = """row,where,value,unit,netlist
gain,tt,59.3,uV/e,extracted
gain,ss_cold,57.7,uV/e,extracted
gain,ff_hot,57.5,uV/e,extracted
count,tt,20,counts,extracted
count,ss_cold,20,counts,extracted
count,ff_hot,19,counts,extracted
spread,"tt, sigma of 30 samples",68.4,e rms,schematic
fit,tt,2.6,%,schematic
"""


def test_table_puts_each_corner_in_its_column(tmp_path):
    (tmp_path / "rows.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    datasheet.main(["table", str(tmp_path / "values.csv"), "--config", str(tmp_path / "rows.toml"),
                    "--output", str(tmp_path / "table.md")])
    lines = (tmp_path / "table.md").read_text().splitlines()
    assert lines[2] == "| gain | at least 40 | uV/e | 59.3 | 57.7 | 57.5 | extracted |"
    assert lines[3] == "| count | 20 | counts | 20 | 20 | 19 | extracted |"
    assert lines[4] == "| spread (stretch) | reported | e rms | 68.4 |  |  | extracted |"
    assert lines[5] == "| fit | at most 10 | % | 2.6 |  |  | model |"


def test_table_refuses_a_row_without_a_value(tmp_path):
    (tmp_path / "rows.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("\n".join(line for line in VALUES.splitlines() if not line.startswith("count")))
    with pytest.raises(SystemExit, match="no value for row count"):
        datasheet.main(["table", str(tmp_path / "values.csv"), "--config", str(tmp_path / "rows.toml"),
                        "--output", str(tmp_path / "table.md")])


def test_limits_are_written_as_bounds():
    assert datasheet.limit_text({"min": 0.3, "max": 0.9}) == "0.3 to 0.9"
    assert datasheet.limit_text({"max": 5}) == "at most 5"
    assert datasheet.limit_text({"min": 55}) == "at least 55"
    assert datasheet.limit_text({}) == "reported"


def test_printed_figures_and_missing_log(tmp_path):
    (tmp_path / "post.log").write_text("noise_xcore_xcsa_XMin_e = 46.36\ngarbage line\ncpu_s = 20.3\n")
    assert datasheet.printed(tmp_path / "post.log") == {"noise_xcore_xcsa_XMin_e": 46.36, "cpu_s": 20.3}
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.printed(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("nothing here\n")
    with pytest.raises(datasheet.DatasheetError, match="no figures"):
        datasheet.printed(tmp_path / "empty.log")
