import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import bench, blocks  # noqa: E402
from model.blocks import MeasurementError  # noqa: E402


# parsing

def test_values_known_answer():
    text = (CASES / "model_blocks_values.log").read_text()
    values = blocks.read_values(text, ["ota_level_0", "gain_db", "caps_p_0"])
    assert values["ota_level_0"] == -0.8
    assert values["gain_db"] == 72.5
    assert values["caps_p_0"][1] == pytest.approx(-7.48334e-9)
    assert len(values["caps_p_0"]) == 6


@pytest.mark.parametrize("case, names, message", [
    ("model_blocks_garbled.log", ["gain_db"], "garbled"),
    ("model_blocks_twice.log", ["ota_level_0"], "twice"),
    ("model_blocks_values.log", ["gain_db", "ota_gain_0"], "missing values: ota_gain_0"),
])
def test_values_garbled_or_missing(case, names, message):
    with pytest.raises(MeasurementError, match=message):
        blocks.read_values((CASES / case).read_text(), names)


def test_columns_known_answer():
    columns = blocks.read_columns(CASES / "model_blocks_columns.txt", ["time", "v(outp)", "i(vcm_source)"])
    assert list(columns["v(outp)"]) == [0.9, 1.0, 1.2]
    assert blocks.value_at(columns["time"], columns["v(outp)"], 2e-9) == pytest.approx(1.1)
    # 1 uA rising to 3 uA over the first nanosecond, then 3 uA: 2.5 uA over 2 ns
    assert blocks.mean_over(columns["time"], columns["i(vcm_source)"], 0, 2e-9) == pytest.approx(2.5e-6)


def test_columns_garbled_missing_or_out_of_range(tmp_path):
    with pytest.raises(MeasurementError, match="garbled"):
        blocks.read_columns(CASES / "model_blocks_columns_garbled.txt", ["time"])
    with pytest.raises(MeasurementError, match="no column v\\(outn\\)"):
        blocks.read_columns(CASES / "model_blocks_columns.txt", ["time", "v(outn)"])
    with pytest.raises(MeasurementError, match="missing"):
        blocks.read_columns(tmp_path / "absent.txt", ["time"])
    columns = blocks.read_columns(CASES / "model_blocks_columns.txt", ["time", "v(outp)"])
    with pytest.raises(MeasurementError, match="outside"):
        blocks.value_at(columns["time"], columns["v(outp)"], 4e-9)


def test_header_temperature():
    assert blocks.header_temperature("* ss_cold\n.option seed=3\n.temp -40\n.param vdd=1.62\n") == -40
    with pytest.raises(MeasurementError):
        blocks.header_temperature(".param vdd=1.62\n")


def test_prepare_deck_places_includes_after_the_title():
    text = blocks.prepare_deck("title\n.include $ROOT/spice/x.spice\n.end\n", Path("/h.spice"), Path("/n.spice"), Path("/r"))
    assert text.splitlines()[:4] == ["title", ".include /h.spice", ".include /n.spice", ".include /r/spice/x.spice"]
    with pytest.raises(MeasurementError):
        blocks.prepare_deck("title only", Path("/h"), Path("/n"), Path("/r"))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on this machine")
def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text(
        "broken\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    with pytest.raises(MeasurementError, match="broken failed"):
        blocks.run_deck("broken", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# OTA

def ota_values(offset, gain, levels=(-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8)):
    """Operating points of a loop that holds the output at each level, for a known offset and gain."""
    values = {"ota_levels": len(levels)}
    for index, level in enumerate(levels):
        values.update({f"ota_level_{index}": level, f"ota_out_diff_{index}": level, f"ota_out_cm_{index}": 0.9,
                       f"ota_in_diff_{index}": offset - level / gain, f"ota_vcm_{index}": 0.9,
                       f"ota_in_cm_{index}": 0.46, f"ota_vcmi_{index}": 0.46,
                       f"ota_gain_{index}": gain * (1 - 0.1 * level ** 2)})
    return values


@pytest.mark.parametrize("offset", [2.5e-3, -1.2e-3])
def test_ota_offset_known_answer(offset):
    ota = blocks.ota_from_values(ota_values(offset, 4000))
    assert ota["offset_v"] == pytest.approx(offset, abs=1e-9)
    assert ota["gain"][0] == pytest.approx(4000 * 0.936)
    assert ota["levels_v"][-1] == 0.8


def test_ota_offset_in_either_order():
    values = ota_values(1e-3, 3000)
    shuffled = dict(values)
    for index in range(9):
        for quantity in blocks.OTA_QUANTITIES:
            shuffled[f"ota_{quantity}_{index}"] = values[f"ota_{quantity}_{8 - index}"]
    assert blocks.ota_from_values(shuffled)["offset_v"] == pytest.approx(1e-3, abs=1e-9)


def test_ota_not_in_working_state_fails():
    values = ota_values(0, 4000)
    values["ota_out_cm_3"] = 1.62
    with pytest.raises(MeasurementError, match="working state"):
        blocks.ota_from_values(values)
    values = ota_values(0, 4000)
    values["ota_out_diff_2"] = 0.0
    with pytest.raises(MeasurementError, match="working state"):
        blocks.ota_from_values(values)
    values = ota_values(0, 4000)
    values["ota_in_cm_8"] = 0.71
    with pytest.raises(MeasurementError, match="working state"):
        blocks.ota_from_values(values)


# switch and sub-ADC

def test_switch_known_answer():
    values = {}
    for index, level in enumerate(blocks.SWITCH_LEVELS):
        values.update({f"switch_level_{index}": level, f"switch_gate_{index}": 1000 + index, f"switch_top_{index}": 200})
    switch = blocks.switch_from_values(values)
    assert switch["resistance_ohm"][0] == pytest.approx(700)
    assert switch["resistance_ohm"][4] == pytest.approx(702)
    values["switch_level_2"] = 1.0
    with pytest.raises(MeasurementError):
        blocks.switch_from_values(values)


def test_thresholds_known_answer_and_range_ends():
    values = {"sub_adc_high_select_0": 0.2012, "sub_adc_low_select_0": -0.1987,
              "sub_adc_high_select_1": 0.1991, "sub_adc_low_select_1": -0.2033,
              "sub_adc_latch_select_1": 1.8, "sub_adc_latch_select_0": 0.0}
    thresholds = blocks.thresholds_from_values(values, 1.8)
    assert thresholds == {"high_v": 0.2012, "low_v": -0.1987, "high_first_v": 0.1991, "low_first_v": -0.2033}
    # a trip point past redundancy's +-0.4 V is still read, the ends of the 0 to 0.6 V range are not
    assert blocks.thresholds_from_values({**values, "sub_adc_high_select_0": 0.4995}, 1.8)["high_v"] == 0.4995
    for name, value in (("sub_adc_high_select_0", 0.5996), ("sub_adc_low_select_1", -0.0004),
                        ("sub_adc_high_select_1", -0.2), ("sub_adc_latch_select_0", 1.8)):
        with pytest.raises(MeasurementError):
            blocks.thresholds_from_values({**values, name: value}, 1.8)


def test_header_supply():
    assert blocks.header_supply(".temp 125\n.param vdd=1.98\n.param dvdd=1.98\n") == 1.98
    with pytest.raises(MeasurementError):
        blocks.header_supply(".param dvdd=1.98\n")


# capacitors

def test_capacitances_known_answer():
    omega = 2 * math.pi * blocks.CAPS_FREQUENCY
    cs, cf, cp = 510e-15, 495e-15, 140e-15
    amplify = [-1e-12, -omega * (cs + cf + cp), 1e-14, omega * cs, 0.0, 0.0]
    track = [-1e-12, -omega * (cs + cf + cp), 0.0, 0.0, 1e-14, omega * (cs + cf)]
    caps = blocks.capacitances(amplify, track)
    assert caps["Cs"] == pytest.approx(cs)
    assert caps["Cf"] == pytest.approx(cf)
    assert caps["Cp"] == pytest.approx(cp)
    # a swapped probe sign reads a negative total
    with pytest.raises(MeasurementError):
        blocks.capacitances([0, -amplify[1], 0, amplify[3], 0, 0], track)


def test_caps_from_values_needs_every_run():
    omega = 2 * math.pi * blocks.CAPS_FREQUENCY
    values = {}
    for side in ("p", "n"):
        for index, (name, configuration, _) in enumerate(blocks.CAPS_CONFIGS):
            sampling = 500e-15 if name == "A" else 520e-15
            if configuration == "amplify":
                values[f"caps_{side}_{index}"] = [0, -omega * 1.15e-12, 0, omega * sampling, 0, 0]
            else:
                values[f"caps_{side}_{index}"] = [0, -omega * 1.15e-12, 0, 0, 0, omega * 1.0e-12]
    caps = blocks.caps_from_values(values)
    assert caps["B"]["n"]["Cs"] == pytest.approx(520e-15)
    assert caps["B"]["n"]["Cf"] == pytest.approx(480e-15)
    assert caps["A"]["p"]["Cp"] == pytest.approx(150e-15)
    values["caps_n_3"] = [0, 1]
    with pytest.raises(MeasurementError, match="six numbers"):
        blocks.caps_from_values(values)


# core cycle table and readings

def test_pwl_points_known_answer():
    assert blocks.pwl_points([(10.0, 20.0)]) == [(0.0, "0"), (10.0, "0"), (10.5, "{vdd}"), (20.0, "{vdd}"), (20.5, "0")]
    assert blocks.pwl_points([(0.0, 5.0)], inverted=True) == [(0.0, "0"), (5.0, "0"), (5.5, "{vdd}")]
    with pytest.raises(MeasurementError, match="overlap"):
        blocks.pwl_points([(10.0, 20.0), (20.2, 30.0)])


def windows(period):
    ph1 = (period.start + blocks.PH1_ON, period.ph1_off())
    return ph1, period.ph2_window()


def test_conversion_follows_the_converter():
    periods, stop = blocks.agreement_schedule()
    assert len(periods) == 4 * len(blocks.AGREEMENT_LEVELS)
    assert stop == pytest.approx(periods[-1].start + periods[-1].length)
    intervals = blocks.gate_intervals(periods)
    p10, p11, p0, p1 = periods[4:8]
    assert [period.tag[-1] for period in (p10, p11, p0, p1)] == ["P10", "P11", "P0", "amplify"]
    level, decision = blocks.AGREEMENT_LEVELS[1]
    assert (p1.level, p1.decision) == (level, decision)
    # P10: both sets and the OTA reset in the idle half, nothing in the amplify half
    assert windows(p10)[1] in intervals["a_rst"] and windows(p10)[1] in intervals["b_rst"]
    assert windows(p10)[1] in intervals["otarst"]
    assert not any(windows(p10)[0][0] <= start < windows(p10)[0][1]
                   for name in ("a_topcm", "a_topsum", "b_topcm", "b_topsum") for start, _ in intervals[name])
    # P11: set A tracks through both halves with the OTA out of reset
    assert windows(p11)[0] in intervals["a_vin"] and windows(p11)[1] in intervals["a_vin"]
    assert windows(p11)[1] not in intervals["otarst"]
    # P0: set A samples at the end of the amplify half, its top plate first; set B and the OTA reset
    ph1, ph2 = windows(p0)
    assert (ph1[0], ph1[1] - blocks.EARLY) in intervals["a_topcm"]
    assert ph2 in intervals["b_rst"] and ph2 in intervals["otarst"] and ph2 not in intervals["a_rst"]
    # P1: set A amplifies with d1 while set B samples, then set A resets
    ph1, ph2 = windows(p1)
    assert ph1 in intervals["a_topsum"] and ph1 in intervals["a_" + blocks.DAC_GATES[decision]]
    assert ph1 in intervals["b_csout"] and ph2 in intervals["a_rst"]
    assert ph1 not in intervals["a_dacz"]


def test_parameter_schedule():
    periods, _ = blocks.parameter_schedule()
    intervals = blocks.gate_intervals(periods)
    amplify = [period for period in periods if period.tag[-1] == "amplify"]
    assert len(amplify) == 6 + len(blocks.MEMORY_CYCLES)
    zero = {period.tag[0][1:]: index for index, period in enumerate(periods) if period.tag[0][0] == "zero"
            and period.tag[-1] == "amplify"}
    # each d = 0 conversion follows a reset period or a zero-residue conversion with d = 0
    assert periods[zero["b", 0] - 3].tag == (("zero", "b", 0), "P10")
    assert periods[zero["b", 0] - 4].tag == (("zero", "a", 0), "amplify")
    assert periods[zero["a", 0]].start == pytest.approx(blocks.PERIOD + 3 * blocks.PERIOD)
    # set B's zero conversion has set B in set A's place
    ph1, _ = windows(periods[zero["b", 1]])
    assert ph1 in intervals["b_topsum"] and ph1 in intervals["b_dacp"] and ph1 in intervals["a_csout"]
    held = periods[zero["a", -1]]
    assert held.decision == -1 and held.hold == blocks.SETTLE_HOLD
    # memory: set A amplifies while set B tracks the zero input, then set B amplifies with d = 0
    track, previous, memory = [period for period in periods if period.tag[0] == ("memory", 1)]
    assert track.level == blocks.MEMORY_CYCLES[1][1] and previous.level == 0.0
    assert previous.decision == blocks.MEMORY_CYCLES[1][2]
    ph1, ph2 = windows(previous)
    assert ph1 in intervals["a_topsum"] and ph1 in intervals["b_vin"] and ph2 in intervals["a_rst"]
    ph1, _ = windows(memory)
    assert memory.decision == 0 and ph1 in intervals["b_topsum"] and ph1 in intervals["b_dacz"]
    assert memory.start == previous.start + blocks.PERIOD


def test_drive_has_the_same_instances_for_both_tables():
    def instances(text):
        return [line.split()[0] for line in text.splitlines() if line[:1] in ("v", "r", "x")]

    parameters = blocks.core_drive(*blocks.parameter_schedule())
    agreement = blocks.core_drive(*blocks.agreement_schedule())
    assert instances(parameters) == instances(agreement)
    assert parameters != agreement
    assert len([name for name in instances(parameters) if name.startswith("xdrive_")]) == 37
    # the offset run (static configuration 4) releases the converter reset and holds the top plates on vcmi
    levels = {line.split()[0]: line for line in parameters.replace("\n+ ", " ").splitlines()}
    assert "(caps_set == 4)*0" in levels["vdrive_rst"] and "(caps_set == 0)*1" in levels["vdrive_rst"]
    assert "(caps_set == 4)*1" in levels["vdrive_a_topcm"] and "(caps_set == 4)*0" in levels["vdrive_a_rst_b"]
    assert "(caps_set == 4)*0" in levels["vdrive_a_topsum"] and "(caps_set == 4)*1" in levels["vdrive_ota_ph1"]


def synthetic_core(periods, stop, memory=0.0014, reference=0.0003):
    """Outputs that settle exponentially to known levels in each amplify half, constant elsewhere."""
    time = np.arange(0, stop + 0.5, 0.25)
    outp = np.full_like(time, 0.91)
    outn = np.full_like(time, 0.9)
    tau = 30.0
    previous = 0.0
    for period in periods:
        begin = period.start + blocks.PH1_ON
        end = period.ph1_off()
        inside = (time >= begin) & (time <= end)
        kind = period.tag[0]
        if period.tag[-1] not in ("amplify", "previous"):
            continue
        if kind[0] == "zero":
            final = -0.4 * kind[2] + (0.002 if kind[1] == "a" else -0.001)
        elif kind[0] == "memory" and period.tag[-1] == "previous":
            _, level, decision = blocks.MEMORY_CYCLES[kind[1]]
            final = previous = 2 * level - 0.8 * decision
        elif kind[0] == "memory":
            final = reference + memory * previous
        else:
            final = 2 * period.level - 0.8 * period.decision
        settling = 1 - np.exp(-(time[inside] - begin) / tau)
        outp[inside] = 0.9 + 0.01 + (final / 2 - 0.01) * settling
        outn[inside] = 0.9 - final / 2 * settling
    levels = {"v(vrefp)": 1.3, "v(vrefn)": 0.5, "v(vcm)": 0.9}
    return {"time": time * 1e-9, "v(outp)": outp, "v(outn)": outn,
            **{name: np.full_like(time, value) for name, value in levels.items()},
            "v(vinp)": np.full_like(time, 0.9), "v(vinn)": np.full_like(time, 0.9),
            "i(vrefp_source)": np.full_like(time, -2e-6), "i(vrefn_source)": np.full_like(time, 1e-6),
            "i(vcm_source)": np.where(time < blocks.PERIOD - 1, 150e-6, 0.5e-6)}


EPS = math.exp(-blocks.AMPLIFY_READ / 30.0)


def read(final):
    """A final differential level as read at 150 ns, settling from the 10 mV that the reset leaves."""
    return final * (1 - EPS) + 0.01 * EPS


def test_parameter_readings_known_answer():
    periods, stop = blocks.parameter_schedule()
    readings = blocks.parameter_readings(periods, synthetic_core(periods, stop))
    assert readings["dac"]["A"]["p"] == pytest.approx([-0.4, 0, 0.4])
    assert readings["dac"]["B"]["n"] == pytest.approx([0.4, 0, -0.4])
    # d = +1 drives the p output down: -0.4 V differential split over the sides, with 2 mV of set A's own
    zero_a = readings["zero_outputs"]["A"]
    assert zero_a["p"][2] - zero_a["n"][2] == pytest.approx(read(-0.4 + 0.002), abs=1e-7)
    zero_b = readings["zero_outputs"]["B"]
    assert zero_b["p"][1] - zero_b["n"][1] == pytest.approx(read(-0.001), abs=1e-7)
    assert readings["start"]["p"] == pytest.approx(0.01, abs=5e-4)
    assert readings["start"]["n"] == pytest.approx(0.0, abs=5e-4)
    assert readings["eps"]["A"] == pytest.approx(EPS, rel=5e-3)
    assert readings["eps"]["B"] == pytest.approx(EPS, rel=5e-3)
    assert "agreement" not in readings and "references" not in readings


@pytest.mark.parametrize("coefficient", [0.0014, -0.0007])
def test_memory_known_answer(coefficient):
    periods, stop = blocks.parameter_schedule()
    memory = blocks.parameter_readings(periods, synthetic_core(periods, stop, memory=coefficient))["memory"]
    assert memory["reference_v"] == pytest.approx([read(0.0003)] * 2, abs=1e-9)
    after = memory["after"]
    assert set(after) == {name for name, _, _ in blocks.MEMORY_CYCLES} - {"reference"}
    for name, residue in (("residue_plus_800mv", 0.8), ("residue_minus_800mv", -0.8), ("decision_minus", 0.0),
                          ("decision_plus", 0.0), ("residue_plus_800mv_decision_minus", 0.8)):
        assert after[name]["residue_v"] == pytest.approx(read(residue), abs=1e-7)
        assert after[name]["change_v"] == pytest.approx(coefficient * residue * (1 - EPS), abs=1e-8)
    assert after["decision_plus"]["d"] == 1 and after["residue_minus_800mv"]["input_v"] == -0.4


def test_memory_needs_every_cycle_and_both_references():
    outputs = {index: 0.001 * index for index in range(len(blocks.MEMORY_CYCLES))}
    previous = dict(outputs)
    assert blocks.memory_from(previous, outputs)["reference_v"] == [0.0, 0.006]
    del outputs[3]
    with pytest.raises(MeasurementError, match="misses a memory cycle"):
        blocks.memory_from(previous, outputs)


def test_agreement_readings_known_answer():
    periods, stop = blocks.agreement_schedule()
    readings = blocks.agreement_readings(periods, synthetic_core(periods, stop))
    points = readings["agreement"]["points"]
    assert [(point["level_v"], point["d1"]) for point in points] == blocks.AGREEMENT_LEVELS
    for point in points:
        assert point["residue_v"] == pytest.approx(read(2 * point["level_v"] - 0.8 * point["d1"]), abs=1e-6)
    references = readings["references"]
    assert references["vrefp_ua"] == pytest.approx(2.0)
    assert references["vrefn_ua"] == pytest.approx(-1.0)
    assert references["vcm_reset_ua"] == pytest.approx(150.0)
    assert references["vcm_ua"] == pytest.approx(-0.5)
    assert references["vrefp_v"] == pytest.approx(1.3)
    assert set(readings) == {"references", "agreement"}


@pytest.mark.parametrize("reading", ["parameter", "agreement"])
def test_core_readings_short_run_fails(reading):
    schedule = blocks.parameter_schedule if reading == "parameter" else blocks.agreement_schedule
    function = blocks.parameter_readings if reading == "parameter" else blocks.agreement_readings
    periods, stop = schedule()
    columns = synthetic_core(periods, stop)
    cut = columns["time"] < 0.5 * stop * 1e-9
    with pytest.raises(MeasurementError, match="outside"):
        function(periods, {name: values[cut] for name, values in columns.items()})


def test_parameter_readings_need_every_zero_conversion():
    periods, stop = blocks.parameter_schedule()
    columns = synthetic_core(periods, stop)
    kept = [period for period in periods if period.tag[0] != ("zero", "b", 1)]
    with pytest.raises(MeasurementError, match="zero-input conversion"):
        blocks.parameter_readings(kept, columns)


# core OTA offset and the repeated draw

OTA = {"levels_v": [-0.8, 0.0, 0.8], "gain": [3000.0, 4000.0, 3000.0]}


def test_core_offset_known_answer():
    values = blocks.read_values((CASES / "model_blocks_offset.log").read_text(), blocks.core_offset_names())
    # the loop holds in_diff = out_diff = 2 mV, where the gain is 4000 - 1000 (2 / 800)
    assert blocks.core_offset(values, OTA) == pytest.approx(2e-3 * (1 + 1 / 3997.5), rel=1e-9)
    negative = {**values, "core_offset_in_diff": -1.5e-3, "core_offset_out_diff": -1.5e-3}
    assert blocks.core_offset(negative, OTA) == pytest.approx(-1.5e-3 * (1 + 1 / 3998.125), rel=1e-9)


@pytest.mark.parametrize("name, value, message", [
    ("core_offset_out_cm", 1.62, "working state"),
    ("core_offset_in_cm", 0.7, "working state"),
    ("core_offset_out_diff", 0.4, "working state"),
    ("core_offset_in_diff", 0.001, "clamp"),
])
def test_core_offset_outside_its_loop_fails(name, value, message):
    values = blocks.read_values((CASES / "model_blocks_offset.log").read_text(), blocks.core_offset_names())
    with pytest.raises(MeasurementError, match=message):
        blocks.core_offset({**values, name: value}, OTA)


def test_core_offset_garbled_or_missing():
    with pytest.raises(MeasurementError, match="garbled"):
        blocks.read_values((CASES / "model_blocks_offset_garbled.log").read_text(), blocks.core_offset_names())
    with pytest.raises(MeasurementError, match="missing values: core_offset_vcmi"):
        blocks.read_values((CASES / "model_blocks_values.log").read_text() +
                           "\n".join((CASES / "model_blocks_offset.log").read_text().splitlines()[:-1]),
                           blocks.core_offset_names())


def test_same_draw():
    names = blocks.caps_names() + blocks.core_offset_names()
    first = blocks.read_values((CASES / "model_blocks_core_parameters.log").read_text(), names)
    second = blocks.read_values((CASES / "model_blocks_core_agreement.log").read_text(), names)
    blocks.same_draw(first, first)
    with pytest.raises(MeasurementError, match="caps_n_2"):
        blocks.same_draw(first, second)
    with pytest.raises(MeasurementError, match="caps_n_2"):
        blocks.same_draw(second, first)


# noise

def test_noise_known_answer():
    cs = cf = 500e-15
    caps = {name: {side: {"Cs": cs, "Cf": cf, "Cp": 0.0} for side in ("p", "n")} for name in ("A", "B")}
    frequency = np.logspace(3, 11, 4001)
    gain0, pole = 4000.0, 20e3
    response = -gain0 / (1 + 1j * frequency / pole)
    density = 20e-9
    spectra = {"frequency": frequency, "response": response, "noise_frequency": frequency,
               "input_noise": np.full_like(frequency, density)}
    noise = blocks.noise_estimate(spectra, caps, 27.0)
    kelvin = 300.15
    ktc = 2 * blocks.BOLTZMANN * kelvin / (cs + cf) * (1 + sum(1 / 4 ** k for k in range(1, 10)))
    assert noise["ktc_v_rms"] == pytest.approx(math.sqrt(ktc), rel=1e-6)
    # one pole: output noise density / beta over a bandwidth of beta * gain * pole, times pi / 2
    beta = 0.5
    output = density / beta * math.sqrt(math.pi / 2 * beta * gain0 * pole)
    assert noise["ota_output_v_rms"] == pytest.approx(output, rel=0.02)
    assert noise["ota_v_rms"] == pytest.approx(output / math.sqrt(3), rel=0.02)
    assert noise["total_v_rms"] == pytest.approx(math.hypot(noise["ktc_v_rms"], noise["ota_v_rms"]))
    spectra["noise_frequency"] = frequency * 1.01
    with pytest.raises(MeasurementError):
        blocks.noise_estimate(spectra, caps, 27.0)


# printed figures

def test_figures_names_and_units():
    measured = {
        "ota": {"levels_v": [-0.8, 0.0, 0.8], "gain": [3900.0, 4400.0, 3800.0], "offset_v": 1.5e-3,
                "alone_offset_v": -0.5e-3},
        "caps": {"A": {"p": {"Cs": 5.2e-13, "Cf": 5.1e-13, "Cp": 1.4e-13}}},
        "dac": {"A": {"p": [-0.4, 0.0, 0.4]}},
        "zero_outputs": {"B": {"n": [0.4, 0.001, -0.4]}},
        "start": {"p": 0.01, "n": -0.002},
        "eps": {"A": 1e-5, "B": -2e-5},
        "memory": {"after": {"residue_plus_800mv": {"change_v": 1.1e-3}}},
        "thresholds": {"high_v": 0.201, "low_v": -0.199, "high_first_v": 0.2, "low_first_v": -0.2},
        "switch": {"levels_v": [0.5, 1.3], "resistance_ohm": [400.0, 380.0]},
        "noise": {"ktc_v_rms": 100e-6, "ota_v_rms": 50e-6, "total_v_rms": 111.8e-6},
        "references": {"vcm_reset_ua": 150.0},
        "agreement": {"points": [{"level_v": -0.2, "d1": -1, "residue_v": 0.4}]},
    }
    rows = dict(bench.figures(measured))
    assert rows["ota_offset_mv"] == pytest.approx(1.5)
    assert rows["ota_alone_offset_mv"] == pytest.approx(-0.5)
    assert rows["memory_change_mv_after_residue_plus_800mv"] == pytest.approx(1.1)
    assert rows["ota_gain_min"] == 3800.0
    assert rows["ota_gain_at_m800mv"] == 3900.0
    assert rows["cs_a_p_ff"] == pytest.approx(520)
    assert rows["cp_a_p_ff"] == pytest.approx(140)
    assert rows["dac_a_p_dp1_mv"] == pytest.approx(400)
    assert rows["zero_output_b_n_dm1_mv"] == pytest.approx(400)
    assert rows["threshold_low_first_mv"] == pytest.approx(-200)
    assert rows["switch_ohm_at_1300mv"] == 380.0
    assert rows["noise_uv_rms_estimate"] == pytest.approx(111.8)
    assert rows["transistor_residue_mv_at_m200mv_dm1"] == pytest.approx(400)
    assert rows["eps_b"] == -2e-5
    assert all("error" not in name for name in rows)
