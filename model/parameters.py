"""Model parameters from the block benches' measurements.

The block benches (model/blocks.py) report what the circuit does: capacitors, DAC levels, OTA gain
and offset, thresholds, settling and each side's output after a zero input. The injected charge is
not measured directly. It follows from the output that a set gives after sampling a zero input and
amplifying with d = 0, once the measured DAC level, offset, gain and settling are taken out:

    out_inf = (out - eps start) / (1 - eps)
    q = out_inf (1 + 1 / (A beta)) + dac[0] Cs / Cf - v_os_side / beta

The memory is the change of a zero-input residue after the OTA held +0.8 V against after -0.8 V, over
the difference of those two residues.
"""

import numpy as np

from . import converter

SETS = ("A", "B")
SIDES = ("p", "n")


class MeasurementError(Exception):
    pass


def number(value, name):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(result):
        raise MeasurementError(f"{name} is not finite: {result}")
    return result


def numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise MeasurementError(f"{name} is not a list: {values!r}")
    result = [number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(result) != length:
        raise MeasurementError(f"{name} has {len(result)} values, not {length}")
    return result


def item(measured, *keys):
    value = measured
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise MeasurementError("missing measurement " + "/".join(keys[:depth + 1]))
        value = value[key]
    return value


def side_offset(V_os, side):
    return V_os / 2 if side == "p" else -V_os / 2


def injected_charge(side, out, V_os, side_name, gain):
    """q of one set and side from its output after a zero input and d = 0."""
    beta = side.Cf / (side.Cs + side.Cf + side.Cp)
    out_inf = (out - side.eps * side.start) / (1 - side.eps)
    return (out_inf * (1 + 1 / (gain * beta)) + side.dac[1] * side.Cs / side.Cf
            - side_offset(V_os, side_name) / beta)


def memory_share(measured):
    after = item(measured, "memory", "after")
    plus, minus = (item(after, key) for key in ("residue_plus_800mv", "residue_minus_800mv"))
    span = (number(item(plus, "residue_v"), "memory/residue_plus_800mv/residue_v")
            - number(item(minus, "residue_v"), "memory/residue_minus_800mv/residue_v"))
    if span < 0.5:
        raise MeasurementError(f"memory residues {span:.3f} V apart, not about 1.6 V")
    change = (number(item(plus, "change_v"), "memory/residue_plus_800mv/change_v")
              - number(item(minus, "change_v"), "memory/residue_minus_800mv/change_v"))
    return change / span


def from_measurements(measured):
    """converter.Parameters from the dict that model/blocks.py returns."""
    levels = numbers(item(measured, "ota", "levels_v"), "ota/levels_v")
    gains = numbers(item(measured, "ota", "gain"), "ota/gain", len(levels))
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("ota/levels_v must rise, with at least two levels")
    if min(gains) <= 0:
        raise MeasurementError("ota/gain must be positive")
    V_os = number(item(measured, "ota", "offset_v"), "ota/offset_v")

    switch_levels = numbers(item(measured, "switch", "levels_v"), "switch/levels_v")
    switch_resistance = numbers(item(measured, "switch", "resistance_ohm"), "switch/resistance_ohm",
                                len(switch_levels))
    if len(switch_levels) < 2 or np.any(np.diff(switch_levels) <= 0):
        raise MeasurementError("switch/levels_v must rise, with at least two levels")

    parameters = converter.Parameters(
        gain_levels=tuple(levels),
        gain_values=tuple(gains),
        V_os=V_os,
        threshold_high=number(item(measured, "thresholds", "high_v"), "thresholds/high_v"),
        threshold_low=number(item(measured, "thresholds", "low_v"), "thresholds/low_v"),
        threshold_high_first=number(item(measured, "thresholds", "high_first_v"), "thresholds/high_first_v"),
        threshold_low_first=number(item(measured, "thresholds", "low_first_v"), "thresholds/low_first_v"),
        switch_levels=tuple(switch_levels),
        switch_resistance=tuple(switch_resistance),
        noise_v_rms=number(item(measured, "noise", "total_v_rms"), "noise/total_v_rms"),
        memory=memory_share(measured),
    )

    start = {side: number(item(measured, "start", side), f"start/{side}") for side in SIDES}
    for set_name in SETS:
        eps = number(item(measured, "eps", set_name), f"eps/{set_name}")
        # a settled run reads eps at the transient's tolerance, a few 1e-5 of either sign
        if not -0.01 < eps < 0.5:
            raise MeasurementError(f"eps/{set_name} = {eps} is not a settling fraction")
        pair = []
        for side_name in SIDES:
            capacitors = item(measured, "caps", set_name, side_name)
            side = converter.Side(
                Cs=number(item(capacitors, "Cs"), f"caps/{set_name}/{side_name}/Cs"),
                Cf=number(item(capacitors, "Cf"), f"caps/{set_name}/{side_name}/Cf"),
                Cp=number(item(capacitors, "Cp"), f"caps/{set_name}/{side_name}/Cp"),
                dac=tuple(numbers(item(measured, "dac", set_name, side_name),
                                  f"dac/{set_name}/{side_name}", 3)),
                eps=eps,
                start=start[side_name],
            )
            if min(side.Cs, side.Cf) <= 0 or side.Cp < 0:
                raise MeasurementError(f"caps/{set_name}/{side_name} are not capacitors")
            pair.append(side)

        # the zero-input outputs of both sides give the differential level the gain is read at
        outputs = [numbers(item(measured, "zero_outputs", set_name, side_name),
                           f"zero_outputs/{set_name}/{side_name}", 3) for side_name in SIDES]
        gain = float(parameters.A(outputs[0][1] - outputs[1][1]))
        for side, side_name, output in zip(pair, SIDES, outputs):
            side.q = injected_charge(side, output[1], V_os, side_name, gain)
        setattr(parameters, f"set_{set_name}", tuple(pair))
    return parameters


def summary(parameters):
    """The parameters that the model derives from the measurements, which the block figures do not
    print already: gain in dB, the switch's range, the injected charge and the memory."""
    values = {
        "ota_gain_min_db": 20 * np.log10(min(parameters.gain_values)),
        "ota_gain_mid_db": 20 * np.log10(float(parameters.A(0.0))),
        "switch_max_ohm": max(parameters.switch_resistance),
        "switch_min_ohm": min(parameters.switch_resistance),
        "memory_ppm": parameters.memory * 1e6,
    }
    for set_name in SETS:
        for side_name, side in zip(SIDES, getattr(parameters, f"set_{set_name}")):
            values[f"q_{set_name.lower()}_{side_name}_mv"] = side.q * 1e3
    return values
