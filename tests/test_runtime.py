import pytest

from measure import runtime

LOG = """Note: Simulation executed from .control section
Total elapsed time (seconds) = 1.250
elapsed time since last call (seconds) = 0.000
Total analysis time (seconds) = 0.9
Total elapsed time (seconds) = 42.125
"""


def test_last_figure_is_taken(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert runtime.cpu_seconds(path) == pytest.approx(42.125)


def test_printed_as_a_figure(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert runtime.main([str(path), "--name", "train_cpu_s"]) == 0
    assert capsys.readouterr().out.strip() == "train_cpu_s = 42.125"


def test_analysis_time_alone_is_not_taken(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Total analysis time (seconds) = 0.9\n")
    with pytest.raises(runtime.RuntimeLogError, match="rusage totalcputime"):
        runtime.cpu_seconds(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runtime.RuntimeLogError, match="no such file"):
        runtime.cpu_seconds(tmp_path / "absent.log")
    assert runtime.main([str(tmp_path / "absent.log")]) == 1
