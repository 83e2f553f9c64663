"""Inputs of the settling and distortion model, checked on the way in."""

import math
from dataclasses import dataclass, fields

import numpy as np

from measure.wave import MeasureError
from measure.amplifier import HalfCircuit


class ModelError(MeasureError):
    """The model cannot be evaluated from what it was given, or its fit failed."""


@dataclass(frozen=True)
class Inputs:
    vdd: float
    temperature: float
    code: int
    sampling_capacitance: float
    feedback_factor: float
    dc_gain: float
    ota_noise: float
    source_resistance: float
    reset_resistance: float
    period: float
    hold_time: float
    hold_delay: float
    switch_levels: np.ndarray
    switch_resistance: np.ndarray
    loop_frequency: np.ndarray
    loop_gain: np.ndarray
    static_output: np.ndarray
    static_input: np.ndarray
    offset_time: np.ndarray
    offset_output: np.ndarray
    gm_input: float
    gm_second: float
    gm_third: float
    gm_pullup: float
    gm_dfc: float
    g_first: float
    g_second: float
    g_dfc: float
    g_output: float
    c_first: float
    c_second: float
    c_dfc: float
    c_output: float
    miller_first: float
    miller_second: float
    tail_current: float
    first_load: float
    output_load: float


SCALARS = {
    # name: (lowest, highest, lowest allowed, highest allowed)
    "vdd": (0.0, 10.0, False, True),
    "temperature": (-273.15, 400.0, False, True),
    "code": (0, 7, True, True),
    "sampling_capacitance": (0.0, 1e-6, False, True),
    "feedback_factor": (0.0, 1.0, False, False),
    "dc_gain": (1.0, 1e12, False, True),
    "ota_noise": (0.0, 10.0, True, True),
    "source_resistance": (0.0, 1e9, True, True),
    "reset_resistance": (0.0, 1e9, True, True),
    "period": (0.0, 1.0, False, True),
    "hold_time": (0.0, 1.0, False, True),
    "hold_delay": (0.0, 1.0, True, True),
    # the amplifier's half circuit at the held level, with its neighbours' loads
    "gm_input": (0.0, 10.0, False, True),
    "gm_second": (0.0, 10.0, False, True),
    "gm_third": (0.0, 10.0, False, True),
    "gm_pullup": (0.0, 10.0, True, True),
    "gm_dfc": (0.0, 10.0, False, True),
    "g_first": (0.0, 1.0, False, True),
    "g_second": (0.0, 1.0, False, True),
    "g_dfc": (0.0, 1.0, False, True),
    "g_output": (0.0, 1.0, False, True),
    "c_first": (0.0, 1e-9, False, True),
    "c_second": (0.0, 1e-9, False, True),
    "c_dfc": (0.0, 1e-9, False, True),
    "c_output": (0.0, 1e-9, False, True),
    "miller_first": (0.0, 1e-9, False, True),
    "miller_second": (0.0, 1e-9, False, True),
    "tail_current": (0.0, 1.0, False, True),
    "first_load": (0.0, 1e-9, True, True),
    "output_load": (0.0, 1e-9, True, True),
}
AMPLIFIER = tuple(field.name for field in fields(HalfCircuit)) + ("first_load", "output_load")
ARRAYS = ("switch_levels", "switch_resistance", "loop_frequency", "loop_gain", "static_output",
          "static_input", "offset_time", "offset_output")
SWITCH_POINTS = 5
LOOP_POINTS = 12
STATIC_POINTS = 5
STATIC_SPAN = 0.6
OFFSET_SHORTFALL = 0.01


def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value


def _scalar(name, value):
    value = _number(name, value)
    low, high, low_in, high_in = SCALARS[name]
    if value < low or value > high or (value == low and not low_in) or (value == high and not high_in):
        raise ModelError(f"{name} = {value:.6g} lies outside its physical range")
    if name == "code":
        if value != int(value):
            raise ModelError(f"code = {value} is not an integer")
        return int(value)
    return value


def _array(name, value, kind=float):
    if isinstance(value, (str, bytes)) or np.ndim(value) != 1:
        raise ModelError(f"{name} is not a list of numbers")
    try:
        array = np.array([complex(item) if kind is complex else _number(name, item) for item in value])
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if kind is complex and any(isinstance(item, (str, bytes, bool, np.bool_)) for item in value):
        raise ModelError(f"{name} holds a value that is not a number")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def inputs_from(mapping):
    """Inputs from a mapping of the contract's names; anything missing, unknown, garbled or
    unphysical raises ModelError."""
    names = {field.name for field in fields(Inputs)}
    missing = sorted(names - set(mapping))
    unknown = sorted(set(mapping) - names)
    if missing:
        raise ModelError(f"missing model inputs: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown model inputs: {', '.join(unknown)}")

    values = {name: _scalar(name, mapping[name]) for name in SCALARS}
    values["switch_levels"] = _array("switch_levels", mapping["switch_levels"])
    values["switch_resistance"] = _array("switch_resistance", mapping["switch_resistance"])
    values["loop_frequency"] = _array("loop_frequency", mapping["loop_frequency"])
    values["loop_gain"] = _array("loop_gain", mapping["loop_gain"], complex)
    values["static_output"] = _array("static_output", mapping["static_output"])
    values["static_input"] = _array("static_input", mapping["static_input"])
    values["offset_time"] = _array("offset_time", mapping["offset_time"])
    values["offset_output"] = _array("offset_output", mapping["offset_output"])

    # timing
    if values["hold_time"] >= values["period"]:
        raise ModelError("hold_time is not shorter than the period")
    if values["hold_delay"] >= values["hold_time"]:
        raise ModelError("hold_delay is not shorter than hold_time")

    # switch
    levels, resistance = values["switch_levels"], values["switch_resistance"]
    if len(levels) != len(resistance):
        raise ModelError(f"{len(levels)} switch_levels against {len(resistance)} switch_resistance values")
    if len(levels) < SWITCH_POINTS:
        raise ModelError(f"the switch needs at least {SWITCH_POINTS} levels, got {len(levels)}")
    if np.any(resistance <= 0):
        raise ModelError("switch_resistance holds a value that is not positive")
    if np.any(np.diff(np.sort(levels)) <= 0):
        raise ModelError("switch_levels repeats a level")
    middle = values["vdd"] / 2
    if levels.min() > middle - 0.3 + 1e-6 or levels.max() < middle + 0.3 - 1e-6:
        raise ModelError(f"switch_levels span {levels.min():.3f} to {levels.max():.3f} V, "
                         f"not vdd/2 +- 0.3 V")
    order = np.argsort(levels)
    values["switch_levels"], values["switch_resistance"] = levels[order], resistance[order]

    # loop gain
    frequency, loop = values["loop_frequency"], values["loop_gain"]
    if len(frequency) != len(loop):
        raise ModelError(f"{len(frequency)} loop_frequency against {len(loop)} loop_gain values")
    if len(frequency) < LOOP_POINTS:
        raise ModelError(f"the loop gain needs at least {LOOP_POINTS} points, got {len(frequency)}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("loop_frequency is not positive and rising")

    # DC sweep of the hold state
    output, needed = values["static_output"], values["static_input"]
    if len(output) != len(needed):
        raise ModelError(f"{len(output)} static_output against {len(needed)} static_input values")
    if len(output) < STATIC_POINTS:
        raise ModelError(f"the DC sweep needs at least {STATIC_POINTS} points, got {len(output)}")
    if np.any(np.diff(output) <= 0):
        raise ModelError("static_output does not rise from point to point")
    if output.min() > -STATIC_SPAN + 1e-6 or output.max() < STATIC_SPAN - 1e-6:
        raise ModelError(f"static_output spans {output.min():.3f} to {output.max():.3f} V, "
                         f"not +-{STATIC_SPAN} V")
    if np.any(np.diff(needed) <= 0):
        raise ModelError("static_input does not rise with the output: the amplifier's gain is not "
                         "positive everywhere in the sweep")

    # held output with no input
    times, output = values["offset_time"], values["offset_output"]
    if len(times) != len(output) or len(times) < 2:
        raise ModelError(f"{len(times)} offset_time against {len(output)} offset_output values")
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise ModelError("offset_time does not rise from the hold edge")
    # the offset run's holds may end a few ps apart from the step's; past its end it holds its last value
    if times[-1] < values["hold_time"] * (1 - OFFSET_SHORTFALL):
        raise ModelError(f"the offset response ends at {times[-1]:.4g} s, before the end of the hold")

    return Inputs(**values)
