"""ngspice runs on the SG13G2 models, outside signoff (sizing sweeps, local block runs)."""

import os
import subprocess
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", vdd=1.2, temp=27),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", vdd=1.08, temp=0),
    "ff_hot": dict(process="ff", res="bcs", cap="bcs", vdd=1.32, temp=70),
}


def header(corner="tt"):
    c = CORNERS[corner]
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder=None, timeout=600):
    """Run a deck (title line first) in its own folder; returns stdout. A non-zero exit or an ngspice error raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="thalpix-"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return text
