#!/usr/bin/env python3
"""Write xschem/laiqor_mdac_array.sch, the two ping-pong capacitor sets and their switches."""

import sys

from xschem_sheet import Sheet

SCRIPT = "scripts/gen_mdac_array.py"

# unit capacitor: 2 fF/um2 on the drawn size plus 0.15 um, so 7.76 um square gives 125 fF
UNIT_W = 7.76

# top-plate switch, NMOS at vcmi (about 0.45 V) with 1.17 V of gate drive at 1.62 V
TOP_W, TOP_L = 4.0, 0.15
# bottom-plate transmission gates. At 0.9 V, ss, -40 C and 1.62 V the lvt NMOS is nearly off
# (body effect), so the PMOS carries the budget alone: 20/0.35 gives about 1 kohm there.
TG_NW, TG_NL = 4.0, 0.15
TG_PW, TG_PL = 20.0, 0.35
DAC_MID_PW = 24.0
RESET_NW, RESET_PW = 2.0, 8.0

PORTS = [
    ("inout", "avdd"), ("inout", "avss"),
    ("in", "vinp"), ("in", "vinn"),
    ("inout", "outp"), ("inout", "outn"),
    ("inout", "sump"), ("inout", "sumn"),
    ("in", "vrefp"), ("in", "vrefn"), ("in", "vcm"), ("in", "vcmi"),
]
GATES = ["topcm", "topsum", "vin", "vin_b", "csout", "csout_b", "cfout", "cfout_b",
         "dacp", "dacp_b", "dacz", "dacz_b", "dacm", "dacm_b", "rst", "rst_b"]


TOP_REASON = "4/0.15: 500 ohm at vcmi, ss, -40 C"
SIGNAL_REASON = ("4/0.15 lvt with 20/0.35 lvt: about 1 kohm at 0.9 V, ss, -40 C, 1.62 V, "
                 "where the PMOS carries it alone")
DAC_MID_REASON = "4/0.15 lvt with 24/0.35 lvt: vcm is the worst level for a gate, 1 kohm DAC budget"
RESET_REASON = "2/0.15 lvt with 8/0.35 lvt: a whole idle half to settle"
OTA_RESET_REASON = "4/0.15 lvt with 20/0.35 lvt: shorts the outputs within the idle half"
UNIT_REASON = "7.76 um square, 125 fF unit, a separate instance for mismatch"


def top_switch(sheet, name, x, y, drain, gate, source, reason=TOP_REASON):
    sheet.mos("nfet_01v8", TOP_W, TOP_L, drain, gate, source, "avss", reason=reason, name=name, at=(x, y))


def transmission_gate(sheet, name, x, y, a, b, gate, gate_b, reason, nmos_w=TG_NW, pmos_w=TG_PW):
    sheet.mos("nfet_01v8_lvt", nmos_w, TG_NL, a, gate, b, "avss", reason=reason, name=f"MN{name}", at=(x, y))
    sheet.mos("pfet_01v8_lvt", pmos_w, TG_PL, a, gate_b, b, "avdd", reason=reason, name=f"MP{name}",
              at=(x + 120, y))


def set_side(sheet, group, side, x0, y0):
    """One side (p or n) of one capacitor set (a or b)."""
    top = f"{group}_top_{side}"
    cs_bottom = f"{group}_bs_{side}"
    cf_bottom = f"{group}_bf_{side}"
    vin = f"vin{side}"
    out = f"out{side}"
    summing = f"sum{side}"
    high, low = ("vrefp", "vrefn") if side == "p" else ("vrefn", "vrefp")
    gate = lambda g: f"{group}_{g}"
    tag = f"{group.upper()}{side.upper()}"

    for unit in range(4):
        sheet.mim(UNIT_W, UNIT_W, top, cs_bottom, reason=UNIT_REASON, name=f"CS{tag}{unit}",
                  at=(x0 + 80 * unit, y0))
        sheet.mim(UNIT_W, UNIT_W, top, cf_bottom, reason=UNIT_REASON, name=f"CF{tag}{unit}",
                  at=(x0 + 80 * unit, y0 + 120))

    row = y0 + 260
    top_switch(sheet, f"MTC{tag}", x0, row, top, gate("topcm"), "vcmi")
    top_switch(sheet, f"MTS{tag}", x0 + 120, row, top, gate("topsum"), summing)

    switches = [
        ("VS", cs_bottom, vin, "vin", TG_NW, TG_PW, SIGNAL_REASON),
        ("VF", cf_bottom, vin, "vin", TG_NW, TG_PW, SIGNAL_REASON),
        ("OS", cs_bottom, out, "csout", TG_NW, TG_PW, SIGNAL_REASON),
        ("OF", cf_bottom, out, "cfout", TG_NW, TG_PW, SIGNAL_REASON),
        ("DH", cs_bottom, high, "dacp", TG_NW, TG_PW, SIGNAL_REASON),
        ("DZ", cs_bottom, "vcm", "dacz", TG_NW, DAC_MID_PW, DAC_MID_REASON),
        ("DL", cs_bottom, low, "dacm", TG_NW, TG_PW, SIGNAL_REASON),
        ("RS", cs_bottom, "vcm", "rst", RESET_NW, RESET_PW, RESET_REASON),
        ("RF", cf_bottom, "vcm", "rst", RESET_NW, RESET_PW, RESET_REASON),
    ]
    for index, (kind, a, b, g, nmos_w, pmos_w, reason) in enumerate(switches):
        x = x0 + 300 * (index % 3)
        y = row + 140 + 120 * (index // 3)
        transmission_gate(sheet, f"{kind}{tag}", x, y, a, b, gate(g), gate(g + "_b"), reason, nmos_w, pmos_w)

    sheet.wire_load(top, "10f", name=f"CW{tag}T", at=(x0 + 360, y0))
    sheet.wire_load(cs_bottom, "8f", name=f"CW{tag}S", at=(x0 + 420, y0))
    sheet.wire_load(cf_bottom, "8f", name=f"CW{tag}F", at=(x0 + 480, y0))
    sheet.note(x0 + 340, y0 - 70, "wire-load estimates")


def build():
    sheet = Sheet(SCRIPT)
    for direction, net in PORTS:
        sheet.pin(direction, net)
    for group in ("a", "b"):
        for g in GATES:
            sheet.pin("in", f"{group}_{g}")
    for g in ("otarst", "otarst_b"):
        sheet.pin("in", g)

    for column, group in enumerate(("a", "b")):
        for row, side in enumerate(("p", "n")):
            set_side(sheet, group, side, 1000 * column, 1000 * row)

    x0, y0 = 2100, 0
    reset_reason = "4/0.15: summing node to vcmi within the idle half"
    top_switch(sheet, "MRSP", x0, y0, "sump", "otarst", "vcmi", reset_reason)
    top_switch(sheet, "MRSN", x0 + 120, y0, "sumn", "otarst", "vcmi", reset_reason)
    transmission_gate(sheet, "RO", x0, y0 + 140, "outp", "outn", "otarst", "otarst_b", OTA_RESET_REASON)
    sheet.note(x0 - 20, y0 - 60, "OTA reset: summing nodes to vcmi, outputs shorted")
    sheet.wire_load("sump", "15f", name="CWSP", at=(x0 + 300, y0))
    sheet.wire_load("sumn", "15f", name="CWSN", at=(x0 + 360, y0))
    sheet.note(x0 + 280, y0 - 60, "summing-node wire-load estimates")
    return sheet


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "xschem/laiqor_mdac_array.sch")
