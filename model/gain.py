import math

from model.errors import ModelError
from model.stages import FIXED, STAGES, high_groups

CODES = 32
SIGNAL_HZ = 1e6


# GAIN CELL

def unit_gain(beta, k, x, intrinsic_gain=math.inf):
    """Gain of a stage of identical units: n = k + x of them inputs, k - x loads.

    A = beta (k + x) / (k - x), where the input units' output conductance
    (gm / intrinsic_gain each) adds to the loads' conductance.
    """
    return beta * (k + x) / ((k - x) + beta * (k + x) / intrinsic_gain)


def stage_gain(groups, high):
    """Gain of a stage whose groups in HIGH are inputs and the rest loads.

    Each switched group gives gm_input and gds_input while its units are
    inputs, and gm_load + gmb_load + gds_load while they are loads. The fixed
    group is both, and its figures, given with every bit high and with every
    bit low, are taken in proportion to the switched units on the input side.
    """
    switched = [group for group in groups if group != FIXED]
    inputs = [group for group in switched if group in high]
    loads = [group for group in switched if group not in high]
    share = _input_share(groups, inputs, switched)
    transconductance = _fixed(groups, "gm_input", share) + sum(_get(groups, g, "gm_input") for g in inputs)
    conductance = (_fixed(groups, "gm_load", share) + _fixed(groups, "gmb_load", share)
                   + _fixed(groups, "gds_load", share) + _fixed(groups, "gds_input", share)
                   + sum(_get(groups, g, "gm_load") + _get(groups, g, "gmb_load") + _get(groups, g, "gds_load")
                         for g in loads)
                   + sum(_get(groups, g, "gds_input") for g in inputs))
    if conductance <= 0:
        raise ModelError("a stage has no load conductance")
    return transconductance / conductance


def _input_share(groups, inputs, switched):
    """The share of the switched units that are inputs."""
    total = sum(_get(groups, g, "units") for g in switched)
    return sum(_get(groups, g, "units") for g in inputs) / total if total else 0.0


def _fixed(groups, name, share):
    """A figure of the fixed group, its all-high and all-low values weighted by SHARE."""
    return share * _get(groups, FIXED, f"{name}_high") + (1 - share) * _get(groups, FIXED, f"{name}_low")


def stage_units(groups):
    """beta, k and M of a stage, counted in units of its switched groups.

    beta is a switched unit's input gm over its load gm (gmb and gds included),
    M the switched units per side, and k = k0 + M/2 with k0 the fixed part's
    input gm in switched units.
    """
    switched = [group for group in groups if group != FIXED]
    if not switched:
        raise ModelError("a stage has no switched group")
    units = {group: groups[group]["units"] for group in switched}
    gm_unit = sum(_get(groups, g, "gm_input") for g in switched) / sum(units.values())
    load_unit = sum(_get(groups, g, "gm_load") + _get(groups, g, "gmb_load") + _get(groups, g, "gds_load")
                    for g in switched) / sum(units.values())
    movable = sum(units.values())
    fixed = _fixed(groups, "gm_input", 0.5) / gm_unit
    return {"beta": gm_unit / load_unit, "k": fixed + movable / 2, "m": movable}


def _get(groups, group, name):
    try:
        value = float(groups[group][name])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"group {group} has no number {name}") from None
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"group {group}: {name} = {value}")
    return value


# CHAIN

def stages_gain(parameters, code):
    """The three gain stages in series at CODE."""
    gain = 1.0
    for stage in STAGES:
        gain *= stage_gain(_stage(parameters, stage.short)["groups"], high_groups(stage, code))
    return gain


def chain_gain(parameters, code):
    """Complex gain at 1 MHz from the input pins to the outputs at CODE.

    The offset loop feeds the outputs back to the input buffer's outputs through
    H, measured at 1 MHz (near +j f_u/f for an integrating loop of the right
    sign), so A = A_in A_f / (1 - A_f H) with A_f the stages and the output buffer.
    """
    forward, feedback = _loop(parameters, code)
    return _complex(_section(parameters, "front"), "gain") * forward / (1 - forward * feedback)


def gains_db(parameters):
    return [20 * math.log10(abs(chain_gain(parameters, code))) for code in range(CODES)]


def loop_loss_db(parameters, code):
    """What the offset loop takes off the gain at 1 MHz and CODE, in dB."""
    forward, feedback = _loop(parameters, code)
    return 20 * math.log10(abs(1 - forward * feedback))


def _loop(parameters, code):
    """A_f and H at CODE; G4 also sets the offset loop's OTA."""
    forward = stages_gain(parameters, code) * _complex(_section(parameters, "output"), "gain")
    feedback = _complex(_section(parameters, "front"), "loop_g4_high" if (code >> 4) & 1 else "loop_g4_low")
    return forward, feedback


# NOISE

def input_noise(parameters):
    """Input-referred noise density at code 31.

    The front's noise (source, input buffer, offset loop) is referred to the
    input already; each later block's own input noise is divided by the gain
    ahead of it, and the powers add.
    """
    front = _section(parameters, "front")
    ahead = abs(_complex(front, "gain"))
    total = _positive(front, "noise_v_rthz") ** 2
    for stage in STAGES:
        section = _stage(parameters, stage.short)
        total += (_positive(section, "noise_v_rthz") / ahead) ** 2
        ahead *= stage_gain(section["groups"], high_groups(stage, CODES - 1))
    total += (_positive(_section(parameters, "output"), "noise_v_rthz") / ahead) ** 2
    return math.sqrt(total)


# PARAMETERS

def _section(parameters, name):
    if not isinstance(parameters, dict) or not isinstance(parameters.get(name), dict):
        raise ModelError(f"parameters have no section {name}")
    return parameters[name]


def _stage(parameters, short):
    section = _section(parameters, short)
    if not isinstance(section.get("groups"), dict):
        raise ModelError(f"stage {short} has no groups")
    return section


def _complex(section, name):
    value = section.get(name)
    if not (isinstance(value, list) and len(value) == 2):
        raise ModelError(f"{name} is not a [real, imaginary] pair")
    try:
        result = complex(float(value[0]), float(value[1]))
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number pair") from None
    if not (math.isfinite(result.real) and math.isfinite(result.imag)):
        raise ModelError(f"{name} is not finite")
    return result


def _positive(section, name):
    try:
        value = float(section[name])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"no number {name}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value}")
    return value
