"""The kit's ngspice models at tt as a header, for tests that run ngspice on the kit."""

import os
from pathlib import Path


def kit_header(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerDIO.lib dio_tt", ".temp 25", ".param vdd=1.2"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
