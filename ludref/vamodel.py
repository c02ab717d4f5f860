"""The Verilog-A model: compiling it and writing its parameter card."""

import os
import subprocess

from ludref.modelfit import Q1_UNITS, Q2_UNITS, R5_PARALLEL, WAKE_NAMES

SOURCE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "ludref.va")
PARAMETERS = ["VG", "VBE0", "ETA", "NF", "TNF", "CLOG", "ISUB", "EG_SUB", "XTI_SUB", "RU", "RU_TC1", "RU_TC2",
              "R1_UNITS", "R2_UNITS", "RC_UNITS", "TAP_BASE", "R3", "R3_TC1", "R3_TC2", "K1", "KC", "KC_TC1",
              "KC_TC2", "K2", "KX", "VOFF", "VOFF_TC1", "VOFF_TC2", "LINE", "VDD0", *WAKE_NAMES]


class ModelError(RuntimeError):
    """OpenVAF could not compile the model, or a parameter is missing."""


def compile_model(folder):
    """Compile model/ludref.va into folder with OpenVAF and return the OSDI file's path."""
    compiled = os.path.join(folder, "ludref.osdi")
    try:
        done = subprocess.run(["openvaf", SOURCE, "-o", compiled], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed, so the model cannot be compiled") from None
    if done.returncode != 0 or not os.path.isfile(compiled):
        raise ModelError(f"openvaf failed on the model: {done.stdout}{done.stderr}")
    return compiled


def model_card(law, name="ludref_model"):
    """Return a .model card that sets every fitted parameter and the fit's unit counts."""
    missing = [parameter for parameter in PARAMETERS if parameter not in law]
    if missing:
        raise ModelError(f"the parameters {missing} have no value")
    lines = [f".model {name} ludref", f"+ Q1_UNITS={Q1_UNITS}", f"+ Q2_UNITS={Q2_UNITS}",
             f"+ R5_PARALLEL={R5_PARALLEL}"]
    return "\n".join(lines + [f"+ {parameter}={law[parameter]:.10g}" for parameter in PARAMETERS])
