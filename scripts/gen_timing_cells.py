#!/usr/bin/env python3
"""Write the comparator, sub-ADC mux, clock generator and phase driver schematics."""

import os
import sys

from xschem_sheet import Sheet

SCRIPT = "scripts/gen_timing_cells.py"


def new_sheet(ports):
    sheet = Sheet(SCRIPT, columns=6, pitch=(520, 260), origin=(200, 200))
    for direction, net in ports:
        sheet.pin(direction, net)
    return sheet


# devices with their size in the reason text

def nmos(s, w, l, drain, gate, source, reason, model="nfet_01v8"):
    s.mos(model, w, l, drain, gate, source, "avss", f"W/L {w}/{l}: {reason}")


def pmos(s, w, l, drain, gate, source, reason, model="pfet_01v8"):
    s.mos(model, w, l, drain, gate, source, "avdd", f"W/L {w}/{l}: {reason}")


def mim(s, top, w, l, reason):
    s.mim(w, l, top, "avss", f"W/L {w}/{l}: {reason}")


def res(s, plus, minus, w, l, reason):
    s.res(w, l, plus, minus, "avss", f"W/L {w}/{l}: {reason}")


def wire_load(s, net, value):
    s.wire_load(net, value, f"{value}: wire-load estimate")


# static gates on avdd and avss

def inv(s, a, y, wn, wp, reason):
    nmos(s, wn, 0.15, y, a, "avss", reason)
    pmos(s, wp, 0.15, y, a, "avdd", reason)


def nand(s, inputs, y, wn, wp, reason):
    node = "avss"
    for index, a in enumerate(reversed(inputs)):
        top = y if index == len(inputs) - 1 else f"{y}_n{index}"
        nmos(s, wn, 0.15, top, a, node, reason)
        node = top
    for a in inputs:
        pmos(s, wp, 0.15, y, a, "avdd", reason)


def nor(s, inputs, y, wn, wp, reason):
    for a in inputs:
        nmos(s, wn, 0.15, y, a, "avss", reason)
    node = "avdd"
    for index, a in enumerate(inputs):
        bottom = y if index == len(inputs) - 1 else f"{y}_p{index}"
        pmos(s, wp, 0.15, bottom, a, node, reason)
        node = bottom


def aoi22(s, a1, a2, b1, b2, y, wn, wp, reason):
    nmos(s, wn, 0.15, y, a1, y + "_na", reason)
    nmos(s, wn, 0.15, y + "_na", a2, "avss", reason)
    nmos(s, wn, 0.15, y, b1, y + "_nb", reason)
    nmos(s, wn, 0.15, y + "_nb", b2, "avss", reason)
    pmos(s, wp, 0.15, y + "_p", a1, "avdd", reason)
    pmos(s, wp, 0.15, y + "_p", a2, "avdd", reason)
    pmos(s, wp, 0.15, y, b1, y + "_p", reason)
    pmos(s, wp, 0.15, y, b2, y + "_p", reason)


def tgate(s, a, b, enable, enable_b, wn, wp, reason, lvt=False):
    if lvt:
        nmos(s, wn, 0.15, b, enable, a, reason, model="nfet_01v8_lvt")
        pmos(s, wp, 0.35, b, enable_b, a, reason, model="pfet_01v8_lvt")
    else:
        nmos(s, wn, 0.15, b, enable, a, reason)
        pmos(s, wp, 0.15, b, enable_b, a, reason)


def latch(s, d, q, q_b, enable, enable_b, reason):
    """Transparent while enable is high."""
    # No keeper: these latches hold for half a period at most, and with a clocked keeper a coarse
    # time step across the closing edge could settle the loop in its other state.
    node = q + "_m"
    tgate(s, d, node, enable, enable_b, 0.42, 0.42, reason)
    inv(s, node, q_b, 0.42, 0.84, reason)
    inv(s, q_b, q, 0.42, 0.84, reason)


def comparator():
    s = new_sheet([("inout", "avdd"), ("inout", "avss"), ("in", "inp"), ("in", "inn"), ("in", "refp"),
                   ("in", "refn"), ("in", "strobe"), ("out", "outhi"), ("out", "outlo")])

    nmos(s, 1, 0.5, "tail", "strobe", "avss", "tail switch, slow enough to limit kickback")
    s.next_row()
    nmos(s, 4, 0.5, "dip", "inp", "tail", "input pair, 2 um2 for offset, about 20 fF input")
    nmos(s, 4, 0.5, "dip", "refn", "tail", "reference pair, matches the input pair")
    nmos(s, 4, 0.5, "din", "inn", "tail", "input pair, 2 um2 for offset, about 20 fF input")
    nmos(s, 4, 0.5, "din", "refp", "tail", "reference pair, matches the input pair")
    s.next_row()
    nmos(s, 1, 0.15, "xp", "xn", "dip", "cross-coupled pair, regeneration")
    nmos(s, 1, 0.15, "xn", "xp", "din", "cross-coupled pair, regeneration")
    pmos(s, 1.5, 0.15, "xp", "xn", "avdd", "cross-coupled load, regeneration")
    pmos(s, 1.5, 0.15, "xn", "xp", "avdd", "cross-coupled load, regeneration")
    s.next_row()
    pmos(s, 0.5, 0.15, "xp", "strobe", "avdd", "reset, small to limit kickback")
    pmos(s, 0.5, 0.15, "xn", "strobe", "avdd", "reset, small to limit kickback")
    pmos(s, 0.5, 0.15, "dip", "strobe", "avdd", "reset of the pair drains")
    pmos(s, 0.5, 0.15, "din", "strobe", "avdd", "reset of the pair drains")
    s.next_row()
    wire_load(s, "xp", "1f")
    wire_load(s, "xn", "1f")
    s.next_row()
    inv(s, "xp", "xp_b", 0.84, 0.42, "low trip point, ignores the common-mode dip")
    inv(s, "xn", "xn_b", 0.84, 0.42, "low trip point, ignores the common-mode dip")
    s.next_row()
    inv(s, "xp_b", "setp_b", 0.42, 0.84, "smallest balanced size, isolates the latch state from xp and xn")
    inv(s, "xn_b", "setn_b", 0.42, 0.84, "smallest balanced size, isolates the latch state from xp and xn")
    s.next_row()
    nand(s, ["setp_b", "outlo"], "outhi", 0.84, 0.84, "SR latch, drives two latch inputs")
    nand(s, ["setn_b", "outhi"], "outlo", 0.84, 0.84, "SR latch, drives two latch inputs")
    return s


def sub_adc_mux():
    s = new_sheet([("inout", "avdd"), ("inout", "avss"), ("in", "vinp"), ("in", "vinn"), ("in", "outp"),
                   ("in", "outn"), ("in", "ph1"), ("in", "ph2"), ("in", "cmp_sel"), ("in", "tap_hi"),
                   ("in", "tap_lo"), ("out", "cmpp"), ("out", "cmpn"), ("out", "refhi"), ("out", "reflo")])

    inv(s, "ph2", "ph2_b", 0.42, 0.84, "local clock complement, smallest balanced size")
    inv(s, "ph1", "ph1_b", 0.42, 0.84, "local clock complement, smallest balanced size")
    s.next_row()
    latch(s, "cmp_sel", "sel_q", "sel_qb", "ph2", "ph2_b", "select latch, smallest balanced size")
    s.next_row()
    inv(s, "sel_qb", "sel", 0.42, 0.84, "smallest balanced size")
    inv(s, "sel", "sel_b", 0.42, 0.84, "smallest balanced size")
    s.next_row()

    # The inputs track only in ph1 and hold in ph2. A StrongARM held in evaluation through ph2 flips
    # when the OTA reset reverses its input, and the flip reached the decision latches.
    nand(s, ["sel", "ph1"], "track_in_b", 0.42, 0.42, "track gate, smallest size")
    inv(s, "track_in_b", "track_in", 0.42, 0.84, "drives two switch gates, smallest balanced size")
    nand(s, ["sel_b", "ph1"], "track_out_b", 0.42, 0.42, "track gate, smallest size")
    inv(s, "track_out_b", "track_out", 0.42, 0.84, "drives two switch gates, smallest balanced size")
    s.next_row()

    reason = "low Vt for mid-rail, small input load"
    tgate(s, "vinp", "cmpp", "track_in", "track_in_b", 1, 2, reason, lvt=True)
    tgate(s, "vinn", "cmpn", "track_in", "track_in_b", 1, 2, reason, lvt=True)
    s.next_row()
    tgate(s, "outp", "cmpp", "track_out", "track_out_b", 1, 2, reason, lvt=True)
    tgate(s, "outn", "cmpn", "track_out", "track_out_b", 1, 2, reason, lvt=True)
    s.next_row()

    dummy = "copy of the input switch, equal kickback path"
    tgate(s, "tap_hi", "refhi", "ph1", "ph1_b", 1, 2, dummy, lvt=True)
    tgate(s, "tap_lo", "reflo", "ph1", "ph1_b", 1, 2, dummy, lvt=True)
    s.next_row()
    tgate(s, "tap_hi", "refhi", "avss", "avdd", 1, 2, dummy + ", off", lvt=True)
    tgate(s, "tap_lo", "reflo", "avss", "avdd", 1, 2, dummy + ", off", lvt=True)
    s.next_row()

    for net in ["cmpp", "cmpn", "refhi", "reflo"]:
        mim(s, net, 3.5, 3.5, "26 fF holds the kick of two comparators")
    s.next_row()
    for net in ["cmpp", "cmpn", "refhi", "reflo"]:
        wire_load(s, net, "3f")
    return s


def delay_line(s, source, delayed, length, reason, side):
    inv(s, source, delayed + "_a", 0.42, 0.84, "smallest balanced size, small against the delay resistor")
    res(s, delayed + "_a", delayed + "_b", 0.35, length, reason)
    mim(s, delayed + "_b", side, side, "delay capacitor, RC tracks across corners")
    inv(s, delayed + "_b", delayed, 0.42, 0.84, "delay receiver, smallest size so that the RC sets the delay")


def clock_generator(early_length=32, gap_length=30, strobe_length=10, side=7):
    s = new_sheet([("inout", "avdd"), ("inout", "avss"), ("in", "clk"), ("out", "ph1"), ("out", "ph1e"),
                   ("out", "ph2"), ("out", "ph2e"), ("out", "strobe")])

    inv(s, "clk", "clk_b", 0.5, 1, "input buffer, small load on the bench source")
    inv(s, "clk_b", "clk_t", 0.5, 1, "input buffer")
    s.next_row()

    for phase, clock, other in [("1", "clk_b", "2"), ("2", "clk_t", "1")]:
        lead = f"lead{phase}"
        nor(s, [clock, f"gap{other}"], lead, 0.5, 2, "phase gate, series pull-up at four times the pull-down")
        s.next_row()
        inv(s, lead, f"ph{phase}e_b", 0.5, 1.1, "early-phase predriver, taper of 4")
        inv(s, f"ph{phase}e_b", f"ph{phase}e", 2, 4.5, "about 50 fF of early-phase inputs")
        s.next_row()
        delay_line(s, lead, f"late{phase}", early_length, "with about 100 fF sets the early-edge lead", side)
        s.next_row()
        nor(s, [lead, f"late{phase}"], f"ph{phase}_b", 1, 4, "late-phase gate, drives the 2.5/5.5 output stage")
        inv(s, f"ph{phase}_b", f"ph{phase}", 2.5, 5.5, "about 150 fF of phase inputs and CMFB switches")
        s.next_row()
        delay_line(s, f"ph{phase}", f"gap{phase}", gap_length, "with about 100 fF sets the non-overlap", side)
        s.next_row()
        for net in [f"ph{phase}", f"ph{phase}e"]:
            wire_load(s, net, "10f")
        s.next_row()

    nor(s, ["clk_b", "ph2"], "strobe_stop", 0.42, 0.84, "ends the strobe when ph2 falls, smallest balanced size")
    nor(s, ["ph1e", "strobe_stop"], "strobe_go", 0.42, 1.26,
        "starts the strobe after ph1e falls, smallest balanced size")
    s.next_row()
    delay_line(s, "strobe_go", "strobe_wait", strobe_length,
               "with about 100 fF holds the strobe past the top-plate switch", side)
    s.next_row()
    nand(s, ["strobe_go", "strobe_wait"], "strobe_b", 0.84, 1.26,
         "delays the rising strobe edge only, drives the output stage")
    inv(s, "strobe_b", "strobe", 1.5, 3.5, "tail and reset gates of two comparators")
    wire_load(s, "strobe", "5f")
    return s


def phase_driver():
    outputs = ["topcm", "topsum", "vin", "vin_b", "csout", "csout_b", "cfout", "cfout_b", "dacp", "dacp_b",
               "dacz", "dacz_b", "dacm", "dacm_b", "rst", "rst_b", "otarst", "otarst_b"]
    ports = [("inout", "avdd"), ("inout", "avss"), ("in", "ph1"), ("in", "ph1e"), ("in", "ph2"), ("in", "ph2e")]
    ports += [("in", f"role{k}") for k in range(5)]
    ports += [("in", "dhi"), ("in", "dlo"), ("in", "ota_rst")]
    ports += [("out", net) for net in outputs]
    s = new_sheet(ports)

    inv(s, "ph1", "ph1_b", 0.42, 0.84, "latch clock complement")
    inv(s, "ph2", "ph2_b", 0.42, 0.84, "latch clock complement")
    s.next_row()

    for net in ["role0", "role1", "ota_rst"]:
        latch(s, net, net + "_q", net + "_qb", "ph1", "ph1_b", "idle-group latch, smallest balanced size")
        s.next_row()
    for net in ["role2", "role3", "role4", "dhi", "dlo"]:
        latch(s, net, net + "_q", net + "_qb", "ph2", "ph2_b", "amplify-group latch, smallest balanced size")
        s.next_row()

    static = "select, static in its phase, smallest balanced size"
    nand(s, ["role2_qb", "role4_qb"], "sel_topcm1", 0.42, 0.42, static)
    nand(s, ["role0_qb", "role1_qb"], "sel_topcm2", 0.42, 0.42, static)
    nand(s, ["role3_qb", "role4_qb"], "sel_cfout", 0.42, 0.42, static)
    s.next_row()
    nor(s, ["role3_qb", "dhi_qb"], "sel_dacp", 0.42, 0.84, static)
    nor(s, ["role3_qb", "dlo_qb", "dhi_q"], "sel_dacm", 0.42, 1.26, static)
    nor(s, ["role3_qb", "dhi_q", "dlo_q"], "sel_dacz", 0.42, 1.26, static)
    s.next_row()

    gate = "phase gate, stacked pair at twice minimum"
    aoi22(s, "ph1e", "sel_topcm1", "ph2", "sel_topcm2", "topcm_y", 0.84, 1.68, gate + ", pull-up doubled")
    aoi22(s, "ph1", "role2_q", "ph2", "role1_q", "vin_y", 0.84, 1.68, gate + ", pull-up doubled")
    s.next_row()
    for out, phase, select in [("topsum", "ph1", "role3_q"), ("csout", "ph1", "role4_q"),
                               ("cfout", "ph1", "sel_cfout"), ("dacp", "ph1", "sel_dacp"),
                               ("dacz", "ph1", "sel_dacz"), ("dacm", "ph1", "sel_dacm"),
                               ("rst", "ph2", "role0_q"), ("otarst", "ph2", "ota_rst_q")]:
        nand(s, [phase, select], out + "_y", 0.84, 0.84, gate)
        if out == "dacz":
            s.next_row()
    s.next_row()

    for out in ["topcm", "topsum", "vin", "csout", "cfout", "dacp", "dacz", "dacm", "rst", "otarst"]:
        complement = out not in ["topcm", "topsum"]
        inv(s, out + "_y", out + "_a", 0.42, 0.9, "first driver stage, taper of 2.5")
        inv(s, out + "_a", out + "_c", 1, 2.2, "second driver stage, taper of 2.5")
        inv(s, out + "_c", out, 2.5, 5.5, "150 fF of switch gates in 1 ns at ss")
        if complement:
            inv(s, out + "_a", out + "_b", 2.5, 5.5, "complement, 150 fF of switch gates")
        s.next_row()
        wire_load(s, out, "5f")
        if complement:
            wire_load(s, out + "_b", "5f")
        s.next_row()
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    for name, build in [("comparator", comparator), ("sub_adc_mux", sub_adc_mux),
                        ("clock_generator", clock_generator), ("phase_driver", phase_driver)]:
        build().write(os.path.join(folder, f"laiqor_{name}.sch"))
