import shutil
from pathlib import Path

import pytest

from calib import scurve_record
from calib.scurve import FALLING, ScurveError, fit_scurve, read_scan

CASES = Path(__file__).resolve().parent / "cases" / "scurves"


def run_folder(tmp_path, midpoint=None):
    """A scan bench's run folder holding a synthetic scan (144 mV, 4.2 mV wide) and its printed figures."""
    shutil.copy(CASES / "threshold_clean.txt", tmp_path / "scan.txt")
    fitted = fit_scurve(*read_scan(tmp_path / "scan.txt"), FALLING)
    figures = {"enc_noise_e": 70.0, "gain_noise_uv_per_e": 60.0, "enc_fit_e": 70.5, "enc_fit_err_e": 2.0,
               "enc_err_signed_pct": 0.71, "thr_fit_mv": fitted.midpoint if midpoint is None else midpoint,
               "thr_fit_err_mv": 0.1, "thr_set_mv": 144.0, "thr_err_signed_pct": 0.01, "sigma_fit_mv": fitted.sigma,
               "noise_set_mv": 4.2, "gain_scan_uv_per_e": 60.0, "points": 21, "trials": 100, "cpu_s": 100.0}
    (tmp_path / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return tmp_path, fitted


def test_table_lists_every_point_with_the_fit(tmp_path):
    folder, fitted = run_folder(tmp_path)
    text, refitted, figures, (values, counts, trials) = scurve_record.record(folder, "make scurve", "tt")
    assert refitted.midpoint == pytest.approx(144, abs=1)
    assert "Made by `make scurve` at tt" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert len(rows) == len(values)
    first = rows[0].strip("|").split("|")
    assert float(first[0]) == pytest.approx(values[0])
    assert int(first[1]) == counts[0]
    assert float(first[3]) == pytest.approx(fitted.probability([values[0]])[0], abs=1e-3)


def test_plot_is_written(tmp_path):
    folder, _ = run_folder(tmp_path)
    png = tmp_path / "plots" / "scurve.png"
    assert scurve_record.main([str(folder), "--command", "make scurve", "--corner", "tt",
                               "--output", str(tmp_path / "scurve.md"), "--plot", str(png)]) is None
    assert png.stat().st_size > 1000
    assert (tmp_path / "scurve.md").read_text().startswith("# Threshold scan of the model")


def test_fit_that_differs_from_the_bench_is_refused(tmp_path):
    folder, _ = run_folder(tmp_path, midpoint=140.0)
    with pytest.raises(ScurveError, match="the bench printed 140.0000 mV"):
        scurve_record.record(folder, "make scurve", "tt")


def test_missing_log_is_refused(tmp_path):
    folder, _ = run_folder(tmp_path)
    (folder / "command.log").unlink()
    with pytest.raises(ScurveError, match="no such file"):
        scurve_record.record(folder, "make scurve", "tt")
