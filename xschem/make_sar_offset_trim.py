#!/usr/bin/env python3
"""Offset trim schematic writer."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_sar_cdac import CELL, Sheet, fet  # noqa: E402

BITS = range(5, -1, -1)
GROUPS = [*BITS, "f"]

# units per group, the fixed unit last
UNITS = {5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1, "f": 1}

# Each code step moves the bridge by 1.2 V times one unit over its 64 + SERIES
# units and couples SERIES units of it onto a top plate of PLATE + SERIES. The
# plate's 60 units beyond the array's 512 are the comparator's pair, the top
# switch and the wiring, fitted to the bench at ss_cold. That gives
# 1.2 V * 20 / ((64 + 20 + 0.5) * (572 + 20) - 20^2) = 0.48 mV, 31 steps 15 mV.
SERIES = 20
PLATE = 572
STEP_MV = 1.2e3 * SERIES / ((64 + SERIES + 0.5) * (PLATE + SERIES) - SERIES**2)

# driver widths in um, index = group
REF_WIDTH = {5: 6, 4: 3, 3: 1.5, 2: 0.75, 1: 0.42, 0: 0.42, "f": 0.42}
GND_WIDTH = {5: 1.2, 4: 0.6, 3: 0.42, 2: 0.42, 1: 0.42, 0: 0.42, "f": 0.42}
VCM_WIDTH = {5: 2, 4: 2, 3: 1, 2: 1, 1: 1, 0: 1, "f": 1}
RESET_WIDTH = 2
WHY_REF = "binary with the units down to the minimum, and 6 um for 32 units brings code 0 within 0.01 mV 8 ns after park falls at ss_cold"
WHY_GND = "full vdd of gate drive, a fifth of the pfet width"
WHY_VCM = "as the arrays' own, nfet alone conducts at ss_cold and no narrower than 1 um"
WHY_RESET = "about 3 ns on the 0.9 pF bridge at ss_cold by estimate, and the bridge sits within 0.3 mV of VCM when park falls there. Its twin on the replica cancels its charge"


def write_trim():
    sheet = Sheet("Offset trim on the top plates", "make_sar_offset_trim.py")

    # place ports
    ports = ["topp", "topn", *[f"trim{k}" for k in BITS], "reset", "park", "vref", "vcm", "vdd", "vss"]
    for row, net in enumerate(ports):
        kind = "ipin" if net.startswith("trim") or net in ("reset", "park") else "iopin"
        sheet.port(kind, -400, -2000 + 40 * row, net)

    # place bridge groups and coupling
    for column, k in enumerate(GROUPS):
        units = UNITS[k]
        sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", 200 * column, -1000,
                    f"name=XC{k} model=cap_mim_m3_1 W=2 L=2 MF={units} spiceprefix=X", {"c0": "bridge", "c1": f"bot{k}"})
    sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", 1600, -1000,
                f"name=XCS model=cap_mim_m3_1 W=2 L=2 MF={SERIES} spiceprefix=X", {"c0": "topp", "c1": "bridge"})
    sheet.text(0, -1140, "Sum at the hold is -1.2 V * (code - 32) units, code 32 gives none")
    sheet.text(0, -1100, f"Step 1.2 V * {SERIES} / ((64 + {SERIES} + 0.5) * ({PLATE} + {SERIES}) - {SERIES}^2) = {STEP_MV:.2f} mV")

    # place replica load
    sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", 1800, -1000,
                f"name=XCSR model=cap_mim_m3_1 W=2 L=2 MF={SERIES} spiceprefix=X", {"c0": "topn", "c1": "replica"})
    sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", 2000, -1000,
                "name=XCR model=cap_mim_m3_1 W=2 L=2 MF=64 spiceprefix=X", {"c0": "replica", "c1": "vcm"})
    sheet.text(1800, -1100, "Replica gives topn the same static load")

    # place bottom-plate drivers
    for column, k in enumerate(GROUPS):
        x = 300 * column
        sheet.place("sky130_fd_pr/pfet_01v8.sym", x, -700, f"name=MR{k} " + fet("pfet_01v8", REF_WIDTH[k]),
                    {"S": "vref", "G": "drive_b" if k == "f" else f"ref_gate{k}", "D": f"bot{k}", "B": "vref"})
        sheet.place("sky130_fd_pr/nfet_01v8.sym", x, -550, f"name=MG{k} " + fet("nfet_01v8", GND_WIDTH[k]),
                    {"D": f"bot{k}", "G": "vss" if k == "f" else f"gnd_gate{k}", "S": "vss", "B": "vss"})
        sheet.place("sky130_fd_pr/nfet_01v8.sym", x, -400, f"name=MVN{k} " + fet("nfet_01v8", VCM_WIDTH[k]),
                    {"D": f"bot{k}", "G": "vcm_on", "S": "vcm", "B": "vss"})
        sheet.place("sky130_fd_pr/pfet_01v8.sym", x, -250, f"name=MVP{k} " + fet("pfet_01v8", VCM_WIDTH[k]),
                    {"S": "vcm", "G": "vcm_off", "D": f"bot{k}", "B": "vdd"})
    sheet.text(0, -800, f"VREF pfet: {WHY_REF}. Ground nfet: {WHY_GND}. VCM gate: {WHY_VCM}. "
                        "The fixed unit's ground nfet stays off and is kept for the matching load")

    # place reset switches
    for column, node in enumerate(("bridge", "replica")):
        x = 2400 + 400 * column
        sheet.place("sky130_fd_pr/nfet_01v8.sym", x, -700, f"name=M{node.upper()}N " + fet("nfet_01v8", RESET_WIDTH),
                    {"D": node, "G": "reset", "S": "vcm", "B": "vss"})
        sheet.place("sky130_fd_pr/pfet_01v8.sym", x, -550, f"name=M{node.upper()}P " + fet("pfet_01v8", RESET_WIDTH),
                    {"S": "vcm", "G": "reset_b", "D": node, "B": "vdd"})
    sheet.text(2400, -800, f"Reset gate: {WHY_RESET}")

    # place shared break-before-make phases
    sheet.place("sky130_stdcells/dlygate4sd3_1.sym", 2400, 0, f"name=XPARKD {CELL}", {"A": "park", "X": "park_late"})
    sheet.place("sky130_stdcells/nor2_2.sym", 2400, 100, f"name=XDRIVE {CELL}",
                {"A": "park", "B": "park_late", "Y": "drive"})
    sheet.place("sky130_stdcells/or2_2.sym", 2400, 200, f"name=XDRIVEB {CELL}",
                {"A": "park", "B": "park_late", "X": "drive_b"})
    sheet.place("sky130_stdcells/and2_2.sym", 2400, 300, f"name=XVCMON {CELL}",
                {"A": "park", "B": "park_late", "X": "vcm_on"})
    sheet.place("sky130_stdcells/nand2_2.sym", 2400, 400, f"name=XVCMOFF {CELL}",
                {"A": "park", "B": "park_late", "Y": "vcm_off"})
    sheet.text(2400, -80, "The drivers take over a delay cell after the VCM switches open, and let go a delay "
                          "cell before they close")

    # place level gates
    for column, k in enumerate(BITS):
        x = 300 * column
        sheet.place("sky130_stdcells/or2_1.sym", x, 100, f"name=XREF{k} {CELL}",
                    {"A": f"trim{k}", "B": "drive_b", "X": f"ref_gate{k}"})
        sheet.place("sky130_stdcells/and2_1.sym", x, 200, f"name=XGND{k} {CELL}",
                    {"A": f"trim{k}", "B": "drive", "X": f"gnd_gate{k}"})
    sheet.text(0, -80, "A bit of 1 takes its group to ground and a bit of 0 to VREF. The fixed unit goes to VREF "
                       "on drive_b. The code moves only while park is high, so a group never swaps driver "
                       "while driven, except at a reset of the logic")

    # place reset inverter
    sheet.place("sky130_stdcells/inv_1.sym", 2400, 500, f"name=XRESETB {CELL}", {"A": "reset", "Y": "reset_b"})

    # add estimated wire loads
    wires = {"bridge": "5f", "replica": "5f", "reset": "5f", "reset_b": "5f", "park": "10f",
             "park_late": "3f", "drive": "10f", "drive_b": "10f", "vcm_on": "15f", "vcm_off": "15f"}
    for k in GROUPS:
        wires[f"bot{k}"] = "2f"
        if k != "f":
            wires[f"ref_gate{k}"] = "3f"
            wires[f"gnd_gate{k}"] = "3f"
    sheet.wire_loads(wires, "Wire estimates until the cell is drawn")

    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "xschem")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sar_offset_trim.sch"
    path.write_text(write_trim())
    print(f"wrote {path}")
