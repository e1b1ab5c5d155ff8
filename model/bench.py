#!/usr/bin/env python3
"""Model bench: parameters from block runs, then the model's shaper peak against the transistor chain's."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.netlist import NetlistError, latch_probe  # noqa: E402
from measure.runtime import RuntimeLogError  # noqa: E402
from model import fit, spice  # noqa: E402
from model.parameters import CHARGE, HALF_THRESHOLD, ParameterError, corner_parameters, pulse  # noqa: E402

OSDI = ROOT / "build" / "model" / "thalpix.osdi"
SOURCE = ROOT / "model" / "thalpix.va"

# One 2400 e hit at 0.3 us, as the pulse bench's first, against the fixture's threshold 72 mV
# above rest, so that the discharge follows the peak as in operation.
HIT = 0.3e-6
PEAK_WINDOW = (0.3e-6, 0.42e-6)
END = 0.45e-6

MEASURES = f"""meas tran rest find v(sh) at={HIT - 10e-9:.6g}
meas tran peak max v(sh) from={PEAK_WINDOW[0]:.6g} to={PEAK_WINDOW[1]:.6g}
meas tran peak_time max_at v(sh) from={PEAK_WINDOW[0]:.6g} to={PEAK_WINDOW[1]:.6g}
let peak_mv = 1000 * (peak - rest)
let peak_ns = 1e9 * (peak_time - {HIT:.6g})
print peak_mv peak_ns"""


def osdi():
    """The compiled model, refused when it is missing or older than its source."""
    if not OSDI.is_file():
        raise spice.SpiceError(f"{OSDI} is missing: run 'make model'")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise spice.SpiceError(f"{OSDI} is older than {SOURCE}: run 'make model'")
    return OSDI


def model_deck(parameters, temperature):
    values = "\n".join(f"+ {name}={value:.8g}" for name, value in parameters.items())
    return f"""thalpix model: chain
.temp {temperature}
.model thalpix_chain thalpix
{values}
Nchain in amp out sh vth hit dis_ctl thalpix_chain
Csensor in 0 {100e-15:.6g}
Ihit 0 in {pulse([(HIT, CHARGE)])}
Vth vth 0 {parameters["sh_rest"] + HALF_THRESHOLD:.8g}

* From a zero start the Krummenacher's exponentials leave its input row with no usable pivot,
* so Newton starts at the rest levels.
.nodeset v(in)={parameters["in_rest"]:.8g} v(amp)={parameters["amp_rest"]:.8g}
+ v(out)={parameters["out_rest"]:.8g} v(sh)={parameters["sh_rest"]:.8g}

.control
pre_osdi {osdi()}
save v(sh) v(amp) v(hit) v(dis_ctl)
tran 0.2n {END:.6g} 0 1n
{MEASURES}
rusage totalcputime
.endc
.end
"""


def chain_deck(header, netlist, probe):
    channel = (ROOT / "benches" / "channel_top.spice").read_text()
    return f"""thalpix model: transistor chain
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
{channel}
Ihit 0 in {pulse([(HIT, CHARGE)])}
Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v({probe})=0

.control
save v(sh) v(amp) v(hit) v(dis_ctl)
tran 0.2n {END:.6g} 0 1n
{MEASURES}
rusage totalcputime
.endc
.end
"""


# figures printed from the parameters, with their scale
PRINTED = (
    ("Cf_fF", "Cf", 1e15), ("Cin_fF", "Cin", 1e15), ("gm_us", "gm", 1e6), ("A0", "A0", 1), ("Ca_fF", "Ca", 1e15), ("Cfire_aF", "Cfire", 1e18),
    ("ikrum_na", "Ikrum", 1e9), ("vk_mv", "Vk", 1e3), ("Ckc_fF", "Ckc", 1e15), ("Cgs_kfb_fF", "Cgs_kfb", 1e15),
    ("afol", "Afol", 1), ("Rfol_kohm", "Rfol", 1e-3),
    ("idis_na", "Idis", 1e9), ("dis_offset_mv", "dis_offset", 1e3), ("delay_ns", "delay_time", 1e9),
    ("pulse_ns", "pulse_time", 1e9),
    ("R1_kohm", "R1", 1e-3), ("C1_fF", "C1", 1e15), ("Cmid_fF", "Cmid", 1e15), ("Cf2_fF", "Cf2", 1e15),
    ("Rf2_mohm", "Rf2", 1e-6), ("Csum_fF", "Csum", 1e15), ("gm_sh_us", "gm_sh", 1e6), ("Csh_fF", "Csh", 1e15),
    ("tau_mirror_ns", "tau_mirror", 1e9),
    ("disc_delay_ns", "disc_delay", 1e9),
)


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    probe = latch_probe(Path(netlist).read_text())

    parameters, checks, block_seconds = corner_parameters(folder, header, netlist, os.environ["SIGNOFF_VDD"])
    log, model_seconds = spice.run(folder, "model", model_deck(parameters, float(os.environ["SIGNOFF_TEMP"])))
    model = spice.figures(log, ["peak_mv", "peak_ns"])
    log, chain_seconds = spice.run(folder, "chain", chain_deck(header, netlist, probe))
    chain = spice.figures(log, ["peak_mv", "peak_ns"])
    if chain["peak_mv"] <= 0:
        raise fit.FitError(f"the transistor chain's peak is {chain['peak_mv']:.4g} mV above rest")

    error = 100 * (model["peak_mv"] / chain["peak_mv"] - 1)
    print(f"peak_err_pct = {abs(error):.4f}")
    print(f"peak_err_signed_pct = {error:.4f}")
    print(f"model_peak_mv = {model['peak_mv']:.4f}")
    print(f"chain_peak_mv = {chain['peak_mv']:.4f}")
    print(f"model_peak_ns = {model['peak_ns']:.3f}")
    print(f"chain_peak_ns = {chain['peak_ns']:.3f}")
    for name, key, scale in PRINTED:
        print(f"{name} = {parameters[key] * scale:.5g}")
    print(f"shaper_gain = {parameters['C1'] / parameters['Cf2']:.4f}")
    print(f"tau1_ns = {1e9 * (parameters['R1'] + parameters['Rfol']) * parameters['C1']:.3f}")
    print(f"tau2_ns = {1e9 * parameters['Rf2'] * parameters['Cf2']:.3f}")
    print(f"tau_dis_ns = {1e9 * checks['tau_dis']:.3f}")
    print(f"shaper_fit_peak_err_pct = {checks['shaper_peak_error_pct']:.4f}")
    print(f"krum_fit_rms_mv = {1e3 * checks['krum_rms']:.4f}")
    print(f"gk_ac_over_tran = {checks['gk_check']:.4f}")
    print(f"spice_cpu_s = {block_seconds + model_seconds + chain_seconds:.3f}")
    print(f"cpu_s = {block_seconds + model_seconds + chain_seconds + time.process_time() - started:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, fit.FitError, spice.SpiceError, NetlistError, RuntimeLogError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
