import re
from pathlib import Path

import pytest

from measure.netlist import NetlistError, latch_probe, logical_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_continuations_join_and_comments_drop():
    text = "* title\nXM1 d g s b sg13_lv_nmos w=1u ; trailing\n+ l=0.5u\n\n  * indented comment\n.ends\n"
    assert logical_lines(text) == ["XM1 d g s b sg13_lv_nmos w=1u l=0.5u", ".ends"]


def test_case_is_kept():
    assert logical_lines("XMin x in vss vss sg13_lv_nmos\n") == ["XMin x in vss vss sg13_lv_nmos"]


def test_a_leading_continuation_stands_alone():
    assert logical_lines("+ w=1u\n") == ["+ w=1u"]


# latch probe

def schematic_core():
    return "\n".join((ROOT / "circuit" / name).read_text() for name in ("dischargectl.spice", "core.spice"))


def test_extracted_core_gives_the_flat_name():
    assert latch_probe((CASES / "trim_core_extracted.spice").read_text()) == "xcore.xcontrol_q"


def test_schematic_core_gives_the_nested_name():
    assert latch_probe(schematic_core()) == "xcore.xcontrol.q"


def test_neither_form_fails():
    text = re.sub(r"\bxcontrol_q\b", "xcontrol_z", (CASES / "trim_core_extracted.spice").read_text())
    assert "xcontrol_qn" in text
    with pytest.raises(NetlistError, match="neither"):
        latch_probe(text)


def test_latch_net_outside_the_core_is_not_taken():
    text = (CASES / "trim_core_extracted.spice").read_text()
    core, rest = text.split(".ends core")
    moved = re.sub(r"\bxcontrol_q\b", "xcontrol_z", core) + ".ends core" + rest.replace("XM1 out in", "XM1 xcontrol_q in")
    with pytest.raises(NetlistError, match="neither"):
        latch_probe(moved)


def test_control_without_a_latch_node_fails():
    text = re.sub(r"\bq\b", "latch", schematic_core())
    with pytest.raises(NetlistError, match="neither"):
        latch_probe(text)


def test_both_forms_at_once_fail():
    text = (CASES / "trim_core_extracted.spice").read_text().replace(
        ".ends core", "Xcontrol fire fired rst dis_ctl vb_dly vb_pulse vdd vss dischargectl\n.ends core")
    text += (ROOT / "circuit" / "dischargectl.spice").read_text()
    with pytest.raises(NetlistError, match="both"):
        latch_probe(text)


def test_netlist_without_core_fails():
    with pytest.raises(NetlistError, match="no subcircuit core"):
        latch_probe((ROOT / "circuit" / "disc.spice").read_text())
