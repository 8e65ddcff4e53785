#-------------------------------------------------------------------------------
# parameters.py  Corner parameters of the read budget
#-------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

#-------------------------------------------------------------------------------
# Schema
#-------------------------------------------------------------------------------

# One flat JSON object per corner, SI units. "corner" is an optional label.
SCHEMA = {
    # key           unit  least   meaning
    "C_sense":     ("F",  "> 0",  "capacitance the cell discharges: bitline, mux, DL, sa input"),
    "I_cell":      ("A",  "> 0",  "read current of the selected cell"),
    "I_leak":      ("A",  ">= 0", "leakage of one unselected cell on the same bitline"),
    "t_WL":        ("s",  "> 0",  "CLK edge to wordline high"),
    "t_window":    ("s",  "> 0",  "wordline high to SAE start, the sense timer's development window"),
    "tau":         ("s",  "> 0",  "latch regeneration time constant"),
    "t_latch0":    ("s",  ">= 0", "latch delay at a full-swing input"),
    "t_out":       ("s",  "> 0",  "latch decision to DOUT at 50 %"),
    "sigma_uncal": ("V",  "> 0",  "offset sigma before calibration"),
    "M":           ("V",  ">= 0", "coarse trim step (VC tap)"),
    "N":           ("V",  ">= 0", "fine trim step (VF tap)"),
    "sigma_noise": ("V",  ">= 0", "latch input noise, .noise estimate"),
    "V_swing":     ("V",  "> 0",  "latch swing counted as decided"),
}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:        str
    C_sense:     float
    I_cell:      float
    I_leak:      float
    t_WL:        float
    t_window:    float
    tau:         float
    t_latch0:    float
    t_out:       float
    sigma_uncal: float
    M:           float
    N:           float
    sigma_noise: float
    V_swing:     float


#-------------------------------------------------------------------------------
# Loading
#-------------------------------------------------------------------------------

def corner_from_dict(values, name):
    if not isinstance(values, dict):
        raise ParameterError(f"{name}: parameters must be one JSON object")
    unknown = set(values) - set(SCHEMA) - {"corner"}
    if unknown:
        raise ParameterError(f"{name}: unknown keys {', '.join(sorted(unknown))}")
    missing = [key for key in SCHEMA if key not in values]
    if missing:
        raise ParameterError(f"{name}: missing {', '.join(missing)}")

    checked = {}
    for key, (unit, least, _) in SCHEMA.items():
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}: {key} = {value!r} is not a number of {unit}")
        if not math.isfinite(value):
            raise ParameterError(f"{name}: {key} is not finite")
        if value < 0 or (least == "> 0" and value == 0):
            raise ParameterError(f"{name}: {key} must be {least}")
        checked[key] = float(value)
    if checked["N"] > checked["M"]:
        raise ParameterError(f"{name}: fine step N exceeds coarse step M")

    label = values.get("corner", name)
    if not isinstance(label, str):
        raise ParameterError(f"{name}: corner must be a name")
    return Corner(name=label, **checked)


def load_corner(path):
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return corner_from_dict(values, path.stem)
