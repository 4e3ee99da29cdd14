#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# recalsense_diffnet.py   Types out the difference network netlist
# ----------------------------------------------------------------------------

from pathlib import Path

UNIT    = "sky130_fd_pr__res_high_po_1p41 l=85.63"
STRINGS = 4
LENGTH  = 4
SERIES  = 20

HEAD = """\
* ----------------------------------------------------------------------------
* recalsense_diffnet.spice   Matched res_high_po difference network
* ----------------------------------------------------------------------------

* Typed out by recalsense_diffnet.py beside this file, which is the one to edit.
*
* Every resistor is built of the same 20 kOhm unit (w = 1.41 um,
* l = 85.63 um), so the ratio R2/R1 = 20 rests on matching alone. R2a and R2b
* are 20 units in series. R1a and R1b are four parallel strings of four units
* each, so that R1 averages 16 unit draws against R2's 20 and the ratio error
* is near 0.09 % one sigma. Units are repeated instances because m= on copies
* shares one mismatch draw. Bodies sit on VSS, the substrate.

.subckt recalsense_diffnet VSS VSP VSN VREF OUT INP INN
"""


def device(name, top, bottom):
    return f"{name:<8} {top:<5} {bottom:<5} VSS {UNIT}"


def parallel(label, side, top, bottom, prefix):
    lines = ["", f"* {label}, {top} to {bottom}"]
    for string in range(1, STRINGS + 1):
        nodes = [top] + [f"{prefix}{string}{index}" for index in range(1, LENGTH)] + [bottom]
        for index in range(LENGTH):
            lines.append(device(f"XR1{side}{string}{index + 1}", nodes[index], nodes[index + 1]))
    return lines


def series(label, side, top, bottom, prefix):
    lines = ["", f"* {label}, {top} to {bottom}"]
    nodes = [top] + [f"{prefix}{index:02d}" for index in range(1, SERIES)] + [bottom]
    for index in range(SERIES):
        lines.append(device(f"XR2{side}{index + 1:02d}", nodes[index], nodes[index + 1]))
    return lines


def netlist():
    lines = (parallel("R1a", "A", "VSP", "INP", "pa") + parallel("R1b", "B", "VSN", "INN", "pb")
             + series("R2b", "B", "INP", "VREF", "nb") + series("R2a", "A", "INN", "OUT", "na"))
    return HEAD + "\n".join(lines) + "\n\n.ends recalsense_diffnet\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
