import re
from pathlib import Path

from measure.netlist import logical_lines

ROOT = Path(__file__).resolve().parents[1]


def instances(text):
    """Instance name to its words."""
    return {line.split()[0].lower(): line.split()[1:] for line in logical_lines(text) if line[0] in "xX"}


def channel_subckt():
    text = (ROOT / "circuit" / "channel.spice").read_text()
    body = re.search(r"^\.subckt channel (.*?)^\.ends", text, re.S | re.M)
    assert body
    return instances(body.group(1))


def grounded(blocks):
    return {name: ["0" if word == "vss" else word for word in words] for name, words in blocks.items()}


def test_top_level_channel_matches_the_subcircuit():
    subckt = channel_subckt()
    assert set(subckt) == {"xcore", "xshaper", "xdisc", "xtrim"}
    assert grounded(subckt) == instances((ROOT / "benches" / "channel_top.spice").read_text())


def test_a_swapped_node_is_seen():
    text = (ROOT / "benches" / "channel_top.spice").read_text()
    assert "trim_p trim_n vb_disc" in text
    swapped = text.replace("trim_p trim_n vb_disc", "trim_n trim_p vb_disc")
    assert grounded(channel_subckt()) != instances(swapped)


def test_noise_bench_places_the_channel_with_the_shaper_reset_open():
    top = instances((ROOT / "benches" / "channel_top.spice").read_text())
    top["xshaper"] = ["0" if word == "dis_ctl" else word for word in top["xshaper"]]
    assert instances((ROOT / "benches" / "noise.spice").read_text()) == top
