#!/usr/bin/env python3
"""Write the bias generator and OTA schematics, xschem/laiqor_bias.sch and xschem/laiqor_ota.sch."""

import os
import sys

from xschem_sheet import Sheet

SCRIPT = "scripts/gen_analog_core.py"

NFET, PFET = "nfet_01v8", "pfet_01v8"
NFET_LVT, PFET_LVT = "nfet_01v8_lvt", "pfet_01v8_lvt"

# bias unit devices and resistors
BIAS_NW, BIAS_NL = 4, 2
BIAS_PW, BIAS_PL = 16, 1
CORE_UNITS = 4
DEGEN_W, DEGEN_L = 1, 25.5
VCMI_L = 138

# OTA
UNIT_W, UNIT_L = 16, 1
TAIL_W, TAIL_NF = 80, 8
INPUT_W, INPUT_L, INPUT_NF = 40, 1, 4
LOAD_W, LOAD_L = 12, 2
CMFB_DIODE_W = 9.6
CMFB_CONTROL_W, CMFB_CONTROL_NF = 32, 2
OUTPUT_NW, OUTPUT_NL, OUTPUT_NNF = 52, 2, 4
OUTPUT_PW, OUTPUT_PNF = 128, 16
ZERO_L = 14
MILLER_SIDE = 18
CONTROL_SIDE = 20


def bias():
    s = Sheet(SCRIPT)
    for direction, net in [("inout", "avdd"), ("inout", "avss"), ("inout", "ibn0"), ("inout", "ibn1"),
                           ("inout", "ibp0"), ("inout", "ibp1"), ("out", "vcmi")]:
        s.pin(direction, net)
    nw, nl, pw, pl = BIAS_NW, BIAS_NL, BIAS_PW, BIAS_PL

    # constant-gm core
    s.mos(PFET, pw, pl, "vbn", "vbp", "avdd", "avdd",
          f"W/L {pw}/{pl}: 10 uA unit, same as the OTA's diode so mirrors match", name="Mcorea")
    s.mos(PFET, pw, pl, "vbp", "vbp", "avdd", "avdd",
          f"W/L {pw}/{pl}: diode of the PMOS mirror, matched to Mcorea", name="Mcoreb")
    s.mos(NFET, nw, nl, "vbn", "vbn", "avss", "avss",
          f"W/L {nw}/{nl}: 10 uA unit, long for a clean square law", name="Mcorediode")
    for index in range(CORE_UNITS):
        s.mos(NFET, nw, nl, "vbp", "vbn", "degen", "avss",
              f"W/L {nw}/{nl}: one of {CORE_UNITS} units, K = {CORE_UNITS} sets gm = 1/R times a constant",
              name=f"Mcorewide{index}")
    s.res(DEGEN_W, DEGEN_L, "degen", "avss", "avss",
          f"W/L {DEGEN_W}/{DEGEN_L}: sets 10 uA, gm of the unit tracks 1/R", name="Rdegen")

    # start-up
    s.mos(PFET, 0.42, 20, "startup", "avss", "avdd", "avdd",
          "W/L 0.42/20: weak pull-up, about 0.5 uA, lifts the start-up node while the core is off",
          name="Mstartpull")
    s.mos(NFET, 2, 1, "startup", "vbn", "avss", "avss",
          "W/L 2/1: pulls the start-up node down once vbn conducts", name="Mstartsense")
    s.mos(NFET, 1, 1, "vbp", "startup", "avss", "avss",
          "W/L 1/1: draws current from the PMOS diode until the core runs", name="Mstartkick")

    # outputs
    s.mos(NFET, nw, nl, "ibn0", "vbn", "avss", "avss",
          f"W/L {nw}/{nl}: 10 uA sink, matched to Mcorediode", name="Msinkzero")
    s.mos(NFET, nw, nl, "ibn1", "vbn", "avss", "avss",
          f"W/L {nw}/{nl}: 10 uA sink, matched to Mcorediode", name="Msinkone")
    s.mos(PFET, pw, pl, "ibp0", "vbp", "avdd", "avdd", f"W/L {pw}/{pl}: 10 uA source", name="Msourcezero")
    s.mos(PFET, pw, pl, "ibp1", "vbp", "avdd", "avdd", f"W/L {pw}/{pl}: 10 uA source", name="Msourceone")

    # summing-node common mode
    s.mos(PFET, pw, pl, "vcmi", "vbp", "avdd", "avdd",
          f"W/L {pw}/{pl}: 10 uA into the replica resistor", name="Mvcmi")
    s.res(DEGEN_W, VCMI_L, "vcmi", "avss", "avss",
          f"W/L {DEGEN_W}/{VCMI_L}: 10 uA gives about 0.45 V, same material as Rdegen", name="Rvcmi")
    for index in range(4):
        s.mim(30, 30, "vcmi", "avss", "30 x 30 um: 1.8 pF, holds vcmi against top-plate charge",
              name=f"Cvcmi{index}")
    s.mim(10, 10, "vbn", "avss", "10 x 10 um: filters vbn against supply and substrate steps", name="Cvbn")

    s.wire_load("vbp", "5f", "wire-load estimate, mirror gate line", name="Cwirevbp")
    return s


def ota():
    s = Sheet(SCRIPT)
    for direction, net in [("inout", "avdd"), ("inout", "avss"), ("in", "inp"), ("in", "inn"), ("out", "outp"),
                           ("out", "outn"), ("in", "vcm"), ("inout", "ibias"), ("in", "ph1"), ("in", "ph2"),
                           ("out", "cmfb_sense"), ("in", "cmfb_ctrl")]:
        s.pin(direction, net)

    # two-stage core
    s.mos(PFET, UNIT_W, UNIT_L, "ibias", "ibias", "avdd", "avdd",
          f"W/L {UNIT_W}/{UNIT_L}: 10 uA diode at the ibias pin, Vov about 0.13 V so the output loads "
          "keep 0.3 V headroom", name="Mbias")
    s.mos(PFET, TAIL_W, UNIT_L, "tail", "ibias", "avdd", "avdd",
          f"W/L {TAIL_W}/{UNIT_L}: five units of Mbias, 50 uA tail, Vov 0.13 V", name="Mtail", nf=TAIL_NF)
    s.mos(PFET_LVT, INPUT_W, INPUT_L, "firstn", "inp", "tail", "tail",
          f"W/L {INPUT_W}/{INPUT_L}: lvt pair, gm 0.27 mS at 25 uA, 40 um2 for 3 mV offset sigma",
          name="Minp", nf=INPUT_NF)
    s.mos(PFET_LVT, INPUT_W, INPUT_L, "firstp", "inn", "tail", "tail",
          f"W/L {INPUT_W}/{INPUT_L}: matched to Minp", name="Minn", nf=INPUT_NF)
    s.mos(NFET, LOAD_W, LOAD_L, "firstn", "loadgate", "avss", "avss",
          f"W/L {LOAD_W}/{LOAD_L}: 25 uA first-stage load, long for output resistance", name="Mloadn")
    s.mos(NFET, LOAD_W, LOAD_L, "firstp", "loadgate", "avss", "avss",
          f"W/L {LOAD_W}/{LOAD_L}: matched to Mloadn", name="Mloadp")
    s.mos(PFET, CMFB_CONTROL_W, UNIT_L, "loadgate", "cmfb_ctrl", "avdd", "avdd",
          f"W/L {CMFB_CONTROL_W}/{UNIT_L}: two units of Mbias, 20 uA when cmfb_ctrl equals ibias",
          name="Mcmctrl", nf=CMFB_CONTROL_NF)
    s.mos(NFET, CMFB_DIODE_W, LOAD_L, "loadgate", "loadgate", "avss", "avss",
          f"W/L {CMFB_DIODE_W}/{LOAD_L}: 20 uA diode, mirrors 1.25 times into each first-stage load",
          name="Mcmdiode")
    s.mos(NFET_LVT, OUTPUT_NW, OUTPUT_NL, "outn", "firstn", "avss", "avss",
          f"W/L {OUTPUT_NW}/{OUTPUT_NL}: lvt holds the first stage near 0.6 V, gm 1 mS at 80 uA, long for "
          "gain at ff_hot", name="Moutn", nf=OUTPUT_NNF)
    s.mos(NFET_LVT, OUTPUT_NW, OUTPUT_NL, "outp", "firstp", "avss", "avss",
          f"W/L {OUTPUT_NW}/{OUTPUT_NL}: matched to Moutn", name="Moutp", nf=OUTPUT_NNF)
    s.mos(PFET, OUTPUT_PW, UNIT_L, "outn", "ibias", "avdd", "avdd",
          f"W/L {OUTPUT_PW}/{UNIT_L}: eight units, 80 uA, saturated up to 1.3 V at 1.62 V",
          name="Mloadoutn", nf=OUTPUT_PNF)
    s.mos(PFET, OUTPUT_PW, UNIT_L, "outp", "ibias", "avdd", "avdd",
          f"W/L {OUTPUT_PW}/{UNIT_L}: matched to Mloadoutn", name="Mloadoutp", nf=OUTPUT_PNF)

    # miller compensation
    s.res(1, ZERO_L, "firstn", "zeron", "avss",
          f"W/L 1/{ZERO_L}: about 4.6 kOhm, puts the Miller zero in the left half plane", name="Rzn")
    s.res(1, ZERO_L, "firstp", "zerop", "avss", f"W/L 1/{ZERO_L}: matched to Rzn", name="Rzp")
    s.mim(MILLER_SIDE, MILLER_SIDE, "zeron", "outn",
          f"{MILLER_SIDE} x {MILLER_SIDE} um: 0.65 pF Miller capacitor, loop crossover 20 MHz at ss_cold",
          name="Ccn")
    s.mim(MILLER_SIDE, MILLER_SIDE, "zerop", "outp", f"{MILLER_SIDE} x {MILLER_SIDE} um: matched to Ccn",
          name="Ccp")

    # switched-capacitor common-mode feedback
    s.mim(CONTROL_SIDE, CONTROL_SIDE, "cmfb_ctrl", "avdd",
          f"{CONTROL_SIDE} x {CONTROL_SIDE} um: 0.8 pF, lowers the common-mode feedback factor for 60 degrees",
          name="Cctrl")
    s.mim(7, 7, "outp", "cmfb_sense", "7 x 7 um: 100 fF sense capacitor, small against the 1.3 pF load",
          name="Csensep")
    s.mim(7, 7, "outn", "cmfb_sense", "7 x 7 um: matched to Csensep", name="Csensen")
    s.mim(5, 5, "refreshp_out", "refreshp_ctrl", "5 x 5 um: 50 fF, half the sense capacitor, refreshed each period",
          name="Crefreshp")
    s.mim(5, 5, "refreshn_out", "refreshn_ctrl", "5 x 5 um: matched to Crefreshp", name="Crefreshn")
    switches = [
        ("loopoutp", "refreshp_out", "outp", "ph1"),
        ("loopoutn", "refreshn_out", "outn", "ph1"),
        ("loopctrlp", "refreshp_ctrl", "cmfb_sense", "ph1"),
        ("loopctrln", "refreshn_ctrl", "cmfb_sense", "ph1"),
        ("refreshoutp", "refreshp_out", "vcm", "ph2"),
        ("refreshoutn", "refreshn_out", "vcm", "ph2"),
        ("refreshctrlp", "refreshp_ctrl", "ibias", "ph2"),
        ("refreshctrln", "refreshn_ctrl", "ibias", "ph2"),
    ]
    for name, a, b, phase in switches:
        s.mos(NFET_LVT, 0.42, 0.15, a, phase, b, "avss",
              "W/L 0.42/0.15: lvt, a 50 fF capacitor settles in a few ns, least charge injection",
              name=f"M{name}_nmos")
        s.mos(PFET_LVT, 0.84, 0.35, a, phase + "_b", b, "avdd",
              "W/L 0.84/0.35: lvt, passes the upper half of the output swing", name=f"M{name}_pmos")
    for phase in ("ph1", "ph2"):
        s.mos(NFET, 0.42, 0.15, phase + "_b", phase, "avss", "avss",
              "W/L 0.42/0.15: local complement for the transmission gates", name=f"Minvert{phase}_nmos")
        s.mos(PFET, 0.84, 0.15, phase + "_b", phase, "avdd", "avdd",
              "W/L 0.84/0.15: local complement for the transmission gates", name=f"Minvert{phase}_pmos")

    s.wire_load("firstn", "5f", "wire-load estimate, first-stage output", name="Cwiren")
    s.wire_load("firstp", "5f", "wire-load estimate, first-stage output", name="Cwirep")
    s.wire_load("outn", "10f", "wire-load estimate, output routing", name="Cwireoutn")
    s.wire_load("outp", "10f", "wire-load estimate, output routing", name="Cwireoutp")
    s.wire_load("tail", "5f", "wire-load estimate, common source", name="Cwiretail")
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    bias().write(os.path.join(folder, "laiqor_bias.sch"))
    ota().write(os.path.join(folder, "laiqor_ota.sch"))
