#!/usr/bin/env python3
"""Binary CDAC schematic writer."""

import math
import os
import re
import shutil
import sys
from pathlib import Path

XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
DEVICES = Path(shutil.which("xschem") or "/usr/local/bin/xschem").resolve().parent.parent / "share/xschem/xschem_library/devices"
BITS = range(8, -1, -1)

# units per capacitor, the dummy last
UNITS = {8: 256, 7: 128, 6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1, "d": 1}

# driver widths in um, index = capacitor
REF_WIDTH = {8: 20, 7: 10, 6: 5, 5: 2.5, 4: 1.25, 3: 0.625, 2: 0.625, 1: 0.625, 0: 0.625}
GND_WIDTH = {8: 4, 7: 2, 6: 1, 5: 0.5, 4: 0.42, 3: 0.42, 2: 0.42, 1: 0.42, 0: 0.42}
VCM_WIDTH = {8: 8, 7: 4, 6: 2, 5: 2, 4: 2, 3: 1, 2: 1, 1: 1, 0: 1}
DUMMY_WIDTH = 1
WHY_REF = "a quarter over its settling size, so a plate at VREF moves like one at ground under the comparator kick"
WHY_GND = "full vdd of gate drive, a fifth of the pfet width"
WHY_VCM = "nfet alone conducts at ss_cold, sized there, and no narrower than 1 um, because a minimum device with its source at VCM sits near threshold and in some mismatch samples took tens of ns to return a kicked plate"

FET = ("L={l} W={w} nf={nf} mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" "
       "sa=0 sb=0 sd=0 model={model} spiceprefix=X")
CELL = "VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__"


def pins(symbol):
    """Pin name to offset, read from the symbol's pin boxes."""
    path = XSCHEM / symbol if (XSCHEM / symbol).exists() else DEVICES / Path(symbol).name
    found = {}
    for box in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
        x1, y1, x2, y2 = map(float, box.groups()[:4])
        found[box[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


class Sheet:
    def __init__(self, title, writer="make_sar_cdac.py"):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.text(-400, -2200, title)
        self.text(-400, -2160, f"Written by xschem/{writer}, do not edit by hand")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def place(self, symbol, x, y, attributes, nets):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        offsets = pins(symbol)
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            self.labels += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + dx:g} {y + dy:g} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def wire_loads(self, wires, note):
        """One capacitor to vss for each net, in a row under the sheet."""
        for column, (net, value) in enumerate(wires.items()):
            self.place("devices/capa.sym", 200 * column, 1200, f"name=CW{column} m=1 value={value}", {"p": net, "m": "vss"})
        self.text(0, 1120, note)


def fet(model, width, length=0.15):
    """Fingers of 2 um at most, because some wider bins misbehave at ff and 125 C."""
    return FET.format(l=length, w=width, nf=max(1, math.ceil(width / 2)), model=model)


def gate_nets():
    """Driver gate nets between the control cell and the array, in port order."""
    return [f"{kind}{k}" for kind in ("ref_gate", "gnd_gate", "vcm_on", "vcm_off") for k in BITS]


def write_array():
    sheet = Sheet("Binary CDAC array")

    # place ports
    ports = ["top", *[f"bot{k}" for k in BITS], "botd", *gate_nets(), "hold", "hold_b", "sample_top", "sample_top_b",
             "vref", "vcm", "vdd", "vss"]
    for row, net in enumerate(ports):
        kind = "ipin" if re.match(r"(ref_gate|gnd_gate|vcm_on|vcm_off)\d|hold|sample_top", net) else "iopin"
        sheet.port(kind, -400, -2000 + 40 * row, net)

    # place capacitor groups
    for column, k in enumerate(UNITS):
        units = UNITS[k]
        name = f"XC{k}[{units - 1}:0]" if units > 1 else f"XC{k}"
        sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", 200 * column, -1000,
                    f"name={name} model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X", {"c0": "top", "c1": f"bot{k}"})
    sheet.text(0, -1100, "2 um units, matching sets the size")

    # place bottom-plate drivers
    for column, k in enumerate(BITS):
        x = 300 * column
        sheet.place("sky130_fd_pr/pfet_01v8.sym", x, -700, f"name=MR{k} " + fet("pfet_01v8", REF_WIDTH[k]),
                    {"S": "vref", "G": f"ref_gate{k}", "D": f"bot{k}", "B": "vref"})
        sheet.place("sky130_fd_pr/nfet_01v8.sym", x, -550, f"name=MG{k} " + fet("nfet_01v8", GND_WIDTH[k]),
                    {"D": f"bot{k}", "G": f"gnd_gate{k}", "S": "vss", "B": "vss"})
        sheet.place("sky130_fd_pr/nfet_01v8.sym", x, -400, f"name=MVN{k} " + fet("nfet_01v8", VCM_WIDTH[k]),
                    {"D": f"bot{k}", "G": f"vcm_on{k}", "S": "vcm", "B": "vss"})
        sheet.place("sky130_fd_pr/pfet_01v8.sym", x, -250, f"name=MVP{k} " + fet("pfet_01v8", VCM_WIDTH[k]),
                    {"S": "vcm", "G": f"vcm_off{k}", "D": f"bot{k}", "B": "vdd"})
    sheet.text(0, -800, f"VREF pfet: {WHY_REF}. Ground nfet: {WHY_GND}. VCM gate: {WHY_VCM}")

    # place dummy and top-plate switches
    sheet.place("sky130_fd_pr/nfet_01v8.sym", 200, 100, "name=MDN " + fet("nfet_01v8", DUMMY_WIDTH),
                {"D": "botd", "G": "hold", "S": "vcm", "B": "vss"})
    sheet.place("sky130_fd_pr/pfet_01v8.sym", 400, 100, "name=MDP " + fet("pfet_01v8", DUMMY_WIDTH),
                {"S": "vcm", "G": "hold_b", "D": "botd", "B": "vdd"})
    sheet.place("sky130_fd_pr/nfet_01v8.sym", 800, 100, "name=MTN " + fet("nfet_01v8", 16),
                {"D": "top", "G": "sample_top", "S": "vcm", "B": "vss"})
    sheet.place("sky130_fd_pr/pfet_01v8.sym", 1000, 100, "name=MTP " + fet("pfet_01v8", 16),
                {"S": "vcm", "G": "sample_top_b", "D": "top", "B": "vdd"})
    sheet.text(800, 20, "Top switch: wide for 2 ns at ss_cold, where the pfet is off; its charge injection is common mode")

    return "\n".join(sheet.lines) + "\n"


def write_control():
    sheet = Sheet("CDAC break-before-make control")

    # place ports
    ports = [*[f"ref{k}" for k in BITS], *[f"gnd{k}" for k in BITS], "hold", "sample_top", *gate_nets(),
             "hold_b", "sample_top_b", "vdd", "vss"]
    for row, net in enumerate(ports):
        kind = "ipin" if re.match(r"(ref|gnd)\d|hold$|sample_top$|vdd|vss", net) else "opin"
        sheet.port("iopin" if net in ("vdd", "vss") else kind, -400, -2000 + 40 * row, net)

    # place break-before-make gates
    for column, k in enumerate(BITS):
        x = 300 * column
        sheet.place("sky130_stdcells/nor4_1.sym", x, 0, f"name=XNOR{k} {CELL}",
                    {"A": f"ref{k}", "B": f"gnd{k}", "C": f"ref_active{k}", "D": f"gnd_gate{k}", "Y": f"idle{k}"})
        sheet.place("sky130_stdcells/and2_1.sym", x, 200, f"name=XVCM{k} {CELL}",
                    {"A": "hold", "B": f"idle{k}", "X": f"vcm_on{k}"})
        sheet.place("sky130_stdcells/inv_1.sym", x, 300, f"name=XVCMB{k} {CELL}",
                    {"A": f"vcm_on{k}", "Y": f"vcm_off{k}"})
        sheet.place("sky130_stdcells/nand2_1.sym", x, 400, f"name=XREF{k} {CELL}",
                    {"A": f"ref{k}", "B": f"vcm_off{k}", "Y": f"ref_gate{k}"})
        sheet.place("sky130_stdcells/inv_1.sym", x, 500, f"name=XREFA{k} {CELL}",
                    {"A": f"ref_gate{k}", "Y": f"ref_active{k}"})
        sheet.place("sky130_stdcells/and2_1.sym", x, 600, f"name=XGND{k} {CELL}",
                    {"A": f"gnd{k}", "B": f"vcm_off{k}", "X": f"gnd_gate{k}"})
    sheet.text(0, -80, "A driver turns on only after its VCM switch is off, and the VCM switch only after both drivers are off")

    # place hold and top-plate inverters
    sheet.place("sky130_stdcells/inv_1.sym", 0, 900, f"name=XHOLDB {CELL}", {"A": "hold", "Y": "hold_b"})
    sheet.place("sky130_stdcells/inv_1.sym", 600, 900, f"name=XTOPB {CELL}", {"A": "sample_top", "Y": "sample_top_b"})

    # add estimated wire loads
    wires = {net: "3f" for net in gate_nets()}
    wires.update({"hold": "10f", "hold_b": "5f", "sample_top": "5f", "sample_top_b": "5f"})
    sheet.wire_loads(wires, "Wire estimates to the drawn array")

    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "xschem")
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (("sar_cdac.sch", write_array()), ("sar_cdac_control.sch", write_control())):
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")
