#!/usr/bin/env python3
"""Write xschem/laiqor_mdac_array.sch, the two ping-pong capacitor sets and their switches.

The array is regular, so its schematic is generated. Run `make array` after editing this file and
commit both; the schematic says that it is generated.
"""

import sys

NFET = ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8")
NFET_LVT = ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet_01v8_lvt")
PFET_LVT = ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet_01v8_lvt")

MOS_TAIL = (
    "nf=1 mult=1 "
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 spiceprefix=X"
)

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
    ("iopin", "avdd"), ("iopin", "avss"),
    ("ipin", "vinp"), ("ipin", "vinn"),
    ("iopin", "outp"), ("iopin", "outn"),
    ("iopin", "sump"), ("iopin", "sumn"),
    ("ipin", "vrefp"), ("ipin", "vrefn"), ("ipin", "vcm"), ("ipin", "vcmi"),
]
GATES = ["topcm", "topsum", "vin", "vin_b", "csout", "csout_b", "cfout", "cfout_b",
         "dacp", "dacp_b", "dacz", "dacz_b", "dacm", "dacm_b", "rst", "rst_b"]


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.text_lines = []

    def label(self, x, y, net, flip=False):
        self.label_count += 1
        rotation = 2 if flip else 0
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 {{name=l{self.label_count} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, drain, gate, source, body, width, length):
        symbol, model = kind
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={name} L={length} W={width} {MOS_TAIL} model={model}}}")
        pmos = model.startswith("pfet")
        top, bottom = (source, drain) if pmos else (drain, source)
        self.label(x + 20, y - 30, top, flip=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, flip=True)
        self.label(x + 20, y, body, flip=True)

    def tg(self, name, x, y, a, b, gate, gate_b, nmos_w=TG_NW, pmos_w=TG_PW):
        self.mos(NFET_LVT, f"MN{name}", x, y, a, gate, b, "avss", nmos_w, TG_NL)
        self.mos(PFET_LVT, f"MP{name}", x + 120, y, a, gate_b, b, "avdd", pmos_w, TG_PL)

    def unit_cap(self, name, x, y, top, bottom):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} W={UNIT_W} L={UNIT_W} MF=1 spiceprefix=X model=cap_mim_m3_1}}")
        self.label(x, y - 30, top, flip=True)
        self.label(x, y + 30, bottom, flip=True)

    def wire_load(self, name, x, y, net, value):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                          "footprint=1206 device=\"ceramic capacitor\"}")
        self.label(x, y - 30, net, flip=True)
        self.label(x, y + 30, "avss", flip=True)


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
        sheet.unit_cap(f"CS{tag}{unit}", x0 + 80 * unit, y0, top, cs_bottom)
        sheet.unit_cap(f"CF{tag}{unit}", x0 + 80 * unit, y0 + 120, top, cf_bottom)
    sheet.note(x0, y0 - 70, "Cs and Cf: 4 units of 125 fF each, separate for mismatch")

    row = y0 + 260
    sheet.mos(NFET, f"MTC{tag}", x0, row, top, gate("topcm"), "vcmi", "avss", TOP_W, TOP_L)
    sheet.mos(NFET, f"MTS{tag}", x0 + 120, row, top, gate("topsum"), summing, "avss", TOP_W, TOP_L)
    sheet.note(x0 - 20, row + 50, "4/0.15: 500 ohm at vcmi, ss, -40 C")

    switches = [
        ("VS", cs_bottom, vin, "vin", TG_NW, TG_PW),
        ("VF", cf_bottom, vin, "vin", TG_NW, TG_PW),
        ("OS", cs_bottom, out, "csout", TG_NW, TG_PW),
        ("OF", cf_bottom, out, "cfout", TG_NW, TG_PW),
        ("DH", cs_bottom, high, "dacp", TG_NW, TG_PW),
        ("DZ", cs_bottom, "vcm", "dacz", TG_NW, DAC_MID_PW),
        ("DL", cs_bottom, low, "dacm", TG_NW, TG_PW),
        ("RS", cs_bottom, "vcm", "rst", RESET_NW, RESET_PW),
        ("RF", cf_bottom, "vcm", "rst", RESET_NW, RESET_PW),
    ]
    for index, (kind, a, b, g, nmos_w, pmos_w) in enumerate(switches):
        x = x0 + 300 * (index % 3)
        y = row + 140 + 120 * (index // 3)
        sheet.tg(f"{kind}{tag}", x, y, a, b, gate(g), gate(g + "_b"), nmos_w, pmos_w)
    sheet.note(x0 - 20, row + 500, "signal and DAC gates lvt 4/0.15 and 20/0.35: about 1 kohm "
               "at 0.9 V, ss, -40 C, 1.62 V, where the PMOS carries it alone")
    sheet.note(x0 - 20, row + 530, "DAC mid-scale PMOS 24/0.35: vcm is the worst level for a gate")
    sheet.note(x0 - 20, row + 560, "reset gates 2/0.15 and 8/0.35: a whole idle half to settle")

    sheet.wire_load(f"CW{tag}T", x0 + 360, y0, top, "10f")
    sheet.wire_load(f"CW{tag}S", x0 + 420, y0, cs_bottom, "8f")
    sheet.wire_load(f"CW{tag}F", x0 + 480, y0, cf_bottom, "8f")
    sheet.note(x0 + 340, y0 - 70, "wire-load estimates")


def build():
    sheet = Sheet()
    y = -600
    for kind, net in PORTS:
        sheet.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p_{net} lab={net}}}")
        y += 20
    for group in ("a", "b"):
        for g in GATES:
            sheet.lines.append(
                f"C {{devices/ipin.sym}} -400 {y} 0 0 {{name=p_{group}_{g} lab={group}_{g}}}")
            y += 20
    for g in ("otarst", "otarst_b"):
        sheet.lines.append(f"C {{devices/ipin.sym}} -400 {y} 0 0 {{name=p_{g} lab={g}}}")
        y += 20

    for column, group in enumerate(("a", "b")):
        for row, side in enumerate(("p", "n")):
            set_side(sheet, group, side, 1000 * column, 1000 * row)

    x0, y0 = 2100, 0
    sheet.mos(NFET, "MRSP", x0, y0, "sump", "otarst", "vcmi", "avss", TOP_W, TOP_L)
    sheet.mos(NFET, "MRSN", x0 + 120, y0, "sumn", "otarst", "vcmi", "avss", TOP_W, TOP_L)
    sheet.tg("RO", x0, y0 + 140, "outp", "outn", "otarst", "otarst_b")
    sheet.note(x0 - 20, y0 - 60, "OTA reset: summing nodes to vcmi, outputs shorted")
    sheet.wire_load("CWSP", x0 + 300, y0, "sump", "15f")
    sheet.wire_load("CWSN", x0 + 360, y0, "sumn", "15f")
    sheet.note(x0 + 280, y0 - 60, "summing-node wire-load estimates")

    header = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        "T {generated by scripts/gen_mdac_array.py, edit that file} -400 -700 0 0 0.3 0.3 {}",
    ]
    return "\n".join(header + sheet.lines) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "xschem/laiqor_mdac_array.sch"
    with open(target, "w") as handle:
        handle.write(build())
