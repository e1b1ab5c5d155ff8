# One kit PCell to GDS, for `klayout -zz -r layout/pcell.py -rd device=nmos -rd params=w=1u,l=0.5u,ng=2 -rd name=N -rd out=FILE`
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python"))
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

params = dict(item.split("=", 1) for item in params.split(","))  # noqa: F821, set by -rd

source = pya.Layout()
source.technology_name = "sg13g2"
variant = source.create_cell(device, "SG13_dev", params)  # noqa: F821
if variant is None:
    raise SystemExit(f"no PCell {device} in SG13_dev")  # noqa: F821

# static copy, so the GDS holds plain shapes and no library context
target = pya.Layout()
target.dbu = source.dbu
static = target.create_cell(name)  # noqa: F821
static.copy_tree(variant)
options = pya.SaveLayoutOptions()
options.write_context_info = False
target.write(out, options)  # noqa: F821
