from pathlib import Path

import pytest

from measure import noise_contributors as noise

CASES = Path(__file__).resolve().parent / "cases" / "noise"


def test_devices_ranked_in_electrons():
    ranked = noise.contributors(noise.read(CASES / "dump_three.txt"), count=2)
    # 4 mV and 3 mV at the shaper output over 50 uV/e
    assert ranked == [("xcore.xcsa.xmload", pytest.approx(80.0)), ("xcore.xcsa.xmin", pytest.approx(60.0))]


def test_ranking_does_not_follow_the_file_order(tmp_path):
    lines = (CASES / "dump_three.txt").read_text().splitlines()
    (tmp_path / "reversed.txt").write_text("\n".join(reversed(lines)) + "\n")
    ranked = noise.contributors(noise.read(tmp_path / "reversed.txt"), count=2)
    assert [name for name, _ in ranked] == ["xcore.xcsa.xmload", "xcore.xcsa.xmin"]


def test_printed_as_figures(capsys):
    assert noise.main([str(CASES / "dump_three.txt"), "--count", "1"]) == 0
    assert capsys.readouterr().out.strip() == "noise_xcore_xcsa_xmload_e = 80.00"


def test_missing_dump_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    text = (CASES / "dump_three.txt").read_text().replace("noise_mv = 5.0000000000e+00", "noise_mv 5.0")
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(noise.NoiseDumpError, match="not 'name = value'"):
        noise.read(tmp_path / "garbled.txt")


def test_missing_gain_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "dump_three.txt").read_text().splitlines()
                     if not line.startswith("gain_uv_per_e"))
    (tmp_path / "nogain.txt").write_text(text)
    with pytest.raises(noise.NoiseDumpError, match="gain_uv_per_e"):
        noise.read(tmp_path / "nogain.txt")


def test_devices_that_do_not_add_up_fail(tmp_path):
    text = (CASES / "dump_three.txt").read_text().replace("onoise_total = 5.0000000000e-03", "onoise_total = 1.0000000000e-02")
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(noise.NoiseDumpError, match="add up"):
        noise.contributors(noise.read(tmp_path / "short.txt"))


def test_extracted_devices_get_schematic_names():
    names = noise.extracted_names(CASES / "core_extracted.spice", CASES / "core_schematic.spice")
    assert names == {
        "xcore.x0": "xcore.xblock.XMin",
        "xcore.x1": "xcore.xblock.XMcas",
        "xcore.x2": "xcore.xblock.XMcas",
        "xcore.x3": "xcore.xblock.XMload",
        "xcore.x4": "xcore.xblock.XMload",
        "xcore.x5": "xcore.xblock.XMsink",
        "xcore.x6": "xcore.xblock.XMsink",
        "xcore.x7": "xcore.dummy",
        "xcore.x8": "xcore.XCf",
    }


def test_fingers_add_in_power():
    vectors = {"onoise_total": 5e-3, "gain_uv_per_e": 50.0,
               "onoise_total_n.xcore.x1.nsg13_lv_nmos": 3e-3, "onoise_total_n.xcore.x2.nsg13_lv_nmos": 4e-3}
    names = noise.extracted_names(CASES / "core_extracted.spice", CASES / "core_schematic.spice")
    assert noise.contributors(vectors, names=names) == [("xcore.xblock.XMcas", pytest.approx(100.0))]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(noise.NoiseDumpError, match="no such file"):
        noise.extracted_names(CASES / "core_extracted.spice", tmp_path / "absent.spice")
