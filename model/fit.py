"""Parameters of the real-number model, from the logs of the block decks that the model bench runs."""
import re

import numpy as np

LEVELS = (-0.75, -0.375, 0.0, 0.375, 0.75)
A0_NAMES = ("A0_N750", "A0_N375", "A0_0", "A0_P375", "A0_P750")
VREF_RANGE = (1.1, 1.3)
GM_SPREAD = 0.25
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def _value(text, name, source):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise FitError(f"{source}: {len(found)} values of {name}, one expected")
    return float(found[0])


def _levels(text, keys, source):
    """Rows 'level V key value ...', one for each of the five levels, in order."""
    pattern = r"\s+".join([rf"level ({NUMBER})"] + [rf"{key} ({NUMBER})" for key in keys])
    rows = []
    for line in (line.strip() for line in text.splitlines() if line.startswith("level ")):
        match = re.fullmatch(pattern, line)
        if not match:
            raise FitError(f"{source}: row '{line}' does not parse")
        rows.append([float(field) for field in match.groups()])
    if len(rows) != len(LEVELS) or not np.allclose([row[0] for row in rows], LEVELS):
        raise FitError(f"{source}: {len(rows)} level rows, the levels {LEVELS} expected")
    return np.array(rows)


def core(text_narrow, text_wide):
    """g_m, A0 over the swing, C_A, C_B and C_L from model_core in the 4 pF and 12 pF ranges."""
    narrow = _levels(text_narrow, ("gm", "a0", "cint", "cload"), "model_core 4 pF")
    wide = _levels(text_wide, ("gm", "a0", "cint", "cload"), "model_core 12 pF")
    if np.any(narrow[:, 1:] <= 0) or np.any(wide[:, 1:] <= 0):
        raise FitError("model_core: a g_m, gain or capacitance is not positive")
    centre = LEVELS.index(0.0)

    # A failed operating point (the bias not started, the OTA off balance) shows as a collapsed g_m
    vref = _value(text_narrow, "vref", "model_core")
    for rows, tag in ((narrow, "4 pF"), (wide, "12 pF")):
        if not VREF_RANGE[0] <= vref <= VREF_RANGE[1] or np.any(np.abs(rows[:, 1] / rows[centre, 1] - 1) > GM_SPREAD):
            raise FitError(f"model_core {tag}: VREF {vref:g} V and g_m {rows[:, 1]} S show no valid operating point")
    c_a = narrow[centre, 3]
    c_b = wide[centre, 3] - c_a
    if not 0 < c_a < c_a + c_b:
        raise FitError(f"model_core: C_A {c_a:g} F and C_A + C_B {wide[centre, 3]:g} F are not ordered")
    parameters = {"GM": narrow[centre, 1], "C_A": c_a, "C_B": c_b, "C_L": narrow[centre, 4]}
    parameters.update({name: gain for name, gain in zip(A0_NAMES, narrow[:, 2])})
    figures = {"mimk": _value(text_narrow, "mimk", "model_core"), "vref": _value(text_narrow, "vref", "model_core"),
               "c_l_12p": wide[centre, 4]}
    return parameters, figures


def sample_hold(text):
    """A_sh and V_os: a line fitted to the held output against the OTA output's step from reset."""
    rows = _levels(text, ("held",), "model_sh")
    slope, intercept = np.polyfit(rows[:, 0], rows[:, 1], 1)
    return {"A_SH": slope, "V_OS": intercept}


def skim(text):
    current = _value(text, "i_out_ua", "skim_dc") * 1e-6
    if not 1e-6 <= current <= 100e-6:
        raise FitError(f"skim_dc: {current:g} A is no skim current")
    return {"I_SKIM": current}


def error_pct_fs(model, transistors, full_scale=1.5):
    """Largest difference of two lists of held values, in % of full scale."""
    if len(model) != len(transistors) or not model:
        raise FitError(f"{len(model)} model values against {len(transistors)} transistor values")
    return max(100 * abs(a - b) / full_scale for a, b in zip(model, transistors))
