#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# recalsense_gaintrim.py   Types out the gain-trim netlist
# ----------------------------------------------------------------------------

from pathlib import Path

PIECE   = "sky130_fd_pr__res_high_po_5p73"
FINE    = 2.87          # um of body per code, 162 Ohm
COARSE  = 8 * FINE      # um of body per eight codes
BASE    = 16.0          # um, the shortest piece of each group
SERIES  = 23.5          # um, each of the four pieces of the fixed series resistor

NATIVE  = "sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58"
PMOS    = "sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58"

HEAD = """\
* ----------------------------------------------------------------------------
* recalsense_gaintrim.spice   6-bit gain-ratio trim of the network
* ----------------------------------------------------------------------------

* Typed out by recalsense_gaintrim.py beside this file, which is the one to
* edit. Its reasons are in doc/gain_trim.rst.
*
* Each far end of R2 reaches its pin through one coarse and one fine piece of
* 5.73 um res_high_po, each chosen by a transmission gate: R2b's end (REFC)
* to VREF and R2a's end (FBC) to VOUT. Code 8*i + j selects coarse piece i
* and fine piece j, so every code has two pieces, two heads and two gates
* in each path, and one code adds 2.87 um of body (162 Ohm, 0.040 % of R2).
* Every piece has 15 um more than the code needs, so that the kit's length
* term, which is not linear in length, moves the pieces of a carry alike.
* Each gate's PMOS sits in a well tied to its own pin, VREF or VOUT: it keeps
* no body effect, its junctions load the pin rather than the path, and an
* unpowered VDD is not fed from VREF. RX, a twentieth of the paths at
* mid-scale, puts code 32 at a gain of 20.

.subckt recalsense_gaintrim VDD VSS ENT ENB GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ VSP VSN VSPC VSNC VREF REFC VOUT FBC
"""

INPUTS = """
* ---------------------------------------------------------------- pin inverters
* As on the TRIM pins: a long-channel input inverter on a header and footer
* that EN opens, and its output pulled low while disabled, so that a pin at
* VIL or VIH draws nothing in power-down. Disabled, the word reads 63.
XGHP   VDDG  ENB   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGHN   VSSG  ENT   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""

INPUT_BIT = """\
XG{b}IN  GI{b}   GTRIM{b} VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG{b}IP  GI{b}   GTRIM{b} VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG{b}ID  GI{b}   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG{b}TN  GT{b}   GI{b}    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG{b}TP  GT{b}   GI{b}    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG{b}BN  GB{b}   GT{b}    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG{b}BP  GB{b}   GT{b}    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"""

NAND = """\
X{g}N1 {out}B {a} {g}n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}N2 {g}n1 {b} {g}n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}N3 {g}n2 {c} VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}P1 {out}B {a} VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}P2 {out}B {b} VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}P3 {out}B {c} VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}IN {out} {out}B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X{g}IP {out} {out}B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def decoder(label, bits):
    lines = ["", f"* ---------------------------------------------------------------- {label} decoder"]
    for select in range(8):
        literals = [f"GT{bit}" if select >> (2 - place) & 1 else f"GB{bit}" for place, bit in enumerate(bits)]
        gate = f"XD{label[0].upper()}{select}"
        out = f"S{label[0].upper()}{select}"
        lines.append(NAND.format(g=gate[1:], out=out, a=literals[0], b=literals[1], c=literals[2]))
    return lines


def gate(name, a, b, select, well):
    return [f"{name}N {a:<6} {select:<4} {b:<6} VSS  {NATIVE}",
            f"{name}P {a:<6} {select}B {b:<6} {well:<4} {PMOS}"]


def path(side, end, pin):
    lines = ["", f"* ---------------------------------------------------------------- {side} path, {end} to {pin}"]
    middle = f"MID{side}"
    for index in range(8):
        length = BASE + COARSE * index
        lines.append(f"XRC{side}{index} {end:<6} C{side}{index:<4} VSS {PIECE} l={length:.2f}")
        lines += gate(f"XWC{side}{index}", f"C{side}{index}", middle, f"SC{index}", pin)
    for index in range(8):
        length = BASE + FINE * index
        lines.append(f"XRF{side}{index} {middle:<6} F{side}{index:<4} VSS {PIECE} l={length:.2f}")
        lines += gate(f"XWF{side}{index}", f"F{side}{index}", pin, f"SF{index}", pin)
    return lines


def series(side, outer, inner):
    lines = ["", f"* ---------------------------------------------------------------- {outer} series resistor"]
    for index in range(4):
        lines.append(f"XRX{side}{index} {outer:<6} {inner:<6} VSS {PIECE} l={SERIES:.2f}")
    return lines


def netlist():
    lines = [INPUTS.rstrip()]
    lines += [INPUT_BIT.format(b=bit) for bit in reversed(range(6))]
    lines += decoder("coarse", (5, 4, 3)) + decoder("fine", (2, 1, 0))
    lines += path("P", "REFC", "VREF") + path("N", "FBC", "VOUT")
    lines += series("P", "VSP", "VSPC") + series("N", "VSN", "VSNC")
    return HEAD + "\n".join(lines) + "\n\n.ends recalsense_gaintrim\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
