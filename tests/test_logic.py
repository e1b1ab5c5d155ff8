import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "benches" / "cosim_probe.spice"
PROBE_VVP = "build/cosim/thalpix_cosim.vvp"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def build_cosim(folder, root=ROOT):
    folder = Path(folder).resolve()
    tool("make")
    tool("iverilog")
    done = subprocess.run(["make", "-C", str(root), "cosim", f"BUILD={folder}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    vvp = folder / "cosim" / "thalpix_cosim.vvp"
    assert vvp.is_file()
    return vvp


def patched_copy(folder, patch):
    """A copy of the logic sources and the Makefile with a planted bug from tests/faults applied."""
    copy = Path(folder) / "copy"
    (copy / "rtl").mkdir(parents=True)
    for source in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, copy / "rtl")
    shutil.copy(ROOT / "Makefile", copy)
    tool("patch")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M) if _number(value)}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_probe(folder, rst_line=None, vvp=None):
    vvp = Path(vvp or build_cosim(folder))
    # ngspice's Icarus bridge deadlocks at random when vvp cannot load its file, so a
    # missing file is refused here, as signoff refuses it in the benches.
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp}: no co-simulation file")
    deck = PROBE.read_text()
    assert PROBE_VVP in deck
    deck = deck.replace(PROBE_VVP, str(vvp))
    if rst_line:
        deck, found = re.subn(r"^Vrst .*$", rst_line, deck, flags=re.M)
        assert found == 1
    (folder / "probe.spice").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    tool("ngspice")
    done = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=folder, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert not re.search(r"^\s*(error|fatal)", text, re.I | re.M), text
    return figures(text), text


def test_probe_counts_twenty_hits(tmp_path):
    result, text = run_probe(tmp_path)
    assert "mismatched XSPICE/co-simulator" not in text
    assert result.get("cosim_alive") == 1
    assert result.get("count") == 20
    assert result.get("unknown_bits") == 0


def test_probe_sees_unknown_bits_without_reset(tmp_path):
    result, _ = run_probe(tmp_path, rst_line="Vrst rst_n 0 {vdd}")
    assert result.get("cosim_alive") == 1
    assert result.get("unknown_bits") == 12


def test_probe_refuses_missing_vvp(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_probe(tmp_path, vvp=tmp_path / "missing.vvp")
    assert not (tmp_path / "probe.spice").exists()


def test_probe_sees_dead_cosim(tmp_path):
    # Outputs at a known 0 from time 0, as a co-simulation that never ran leaves them.
    copy = patched_copy(tmp_path, "cosim_outputs_stuck.patch")
    result, _ = run_probe(tmp_path, vvp=build_cosim(tmp_path / "build", root=copy))
    assert result.get("count") == 0
    assert result.get("cosim_alive") == 0
