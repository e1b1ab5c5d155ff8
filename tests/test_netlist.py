from measure.netlist import logical_lines


def test_continuations_join_and_comments_drop():
    text = "* title\nXM1 d g s b sg13_lv_nmos w=1u ; trailing\n+ l=0.5u\n\n  * indented comment\n.ends\n"
    assert logical_lines(text) == ["XM1 d g s b sg13_lv_nmos w=1u l=0.5u", ".ends"]


def test_case_is_kept():
    assert logical_lines("XMin x in vss vss sg13_lv_nmos\n") == ["XMin x in vss vss sg13_lv_nmos"]


def test_a_leading_continuation_stands_alone():
    assert logical_lines("+ w=1u\n") == ["+ w=1u"]
