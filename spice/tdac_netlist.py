"""Tuning DAC netlist writer

Writes spice/tdac.spice: python3 spice/tdac_netlist.py
"""

from pathlib import Path

THERMOMETER_UNITS = 63
DITHER_UNITS = 3
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def geometry(width):
    """Junction areas and perimeters of an unfingered device."""
    area = round(width * 0.29, 4)
    perimeter = round(2 * width + 0.58, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def device(name, drain, gate, source, bulk, model, width, length, reason):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} {geometry(width)} $ {reason}"


def sink_stack(unit, count, width, first_reason):
    """Series sinks from the cascode source down to VSS, top first."""
    lines = []
    for index in range(count):
        top = f"{unit}_S" if index == 0 else f"{unit}_N{index}"
        bottom = "VSS" if index == count - 1 else f"{unit}_N{index + 1}"
        reason = first_reason if index == 0 else "series sink"
        lines.append(device(f"XM{unit}_SINK{index}", top, "VGN", bottom, "VSS", NFET, width, 20, reason))
    return lines


def steering(unit, data, cascode_reason):
    return [
        device(f"XM{unit}_CASCODE", f"{unit}_C", "VCN", f"{unit}_S", "VSS", NFET, 2, 1, cascode_reason),
        device(f"XM{unit}_STEER", "IDAC", f"{unit}_Q", f"{unit}_C", "VSS", NFET, 1, 0.15, "about 1.5 mV at 0.9 uA"),
        device(f"XM{unit}_DUMP", "DUMP", f"{unit}_QB", f"{unit}_C", "VSS", NFET, 1, 0.15, "matches the steering switch"),
        f"X{unit}_LATCH VDD VSS {data} G GB {unit}_Q {unit}_QB tdac_latch",
        f"Cw_{unit.lower()}_s {unit}_S VSS 1f",
        f"Cw_{unit.lower()}_c {unit}_C VSS 1f",
    ]


def thermometer_unit(index):
    unit = f"THERM{index}"
    first = "16 LSB with its twin; W/L 0.2 leaves VDS 0.2 V enough, 80 um2 for 0.5 % sigma" if index == 0 else "MSB unit sink"
    lines = [f"* thermometer unit {index}"]
    lines.append(device(f"XM{unit}_SINKA", f"{unit}_S", "VGN", "VSS", "VSS", NFET, 2, 20, first))
    lines.append(device(f"XM{unit}_SINKB", f"{unit}_S", "VGN", "VSS", "VSS", NFET, 2, 20, "twin of SINKA"))
    lines += steering(unit, unit, "0.9 uA in weak inversion" if index == 0 else "MSB cascode")
    return lines


def binary_segment():
    """Four binary units split from one MSB unit by sixteen equal cascodes.

    The four bits then sum to 15/16 of a unit that matches the thermometer units, so the
    carry into an MSB is as good as one split cascode's match.
    """
    lines = ["* binary segment: one MSB unit split 8:4:2:1:1 by sixteen cascodes",
             "* Series stacks ran low by their upper devices' body effect (7 % at four in series) and",
             "* narrower sinks by their width effect (12 % at w=1), so the bits split one unit instead.",
             device("XMBINARY_SINKA", "BINARY_S", "VGN", "VSS", "VSS", NFET, 2, 20, "same as an MSB sink"),
             device("XMBINARY_SINKB", "BINARY_S", "VGN", "VSS", "VSS", NFET, 2, 20, "twin of SINKA")]
    first = "w=2 l=16 at a sixteenth has the MSB cascode's VGS; 32 um2 for 2 % in weak inversion"
    for bit in (3, 2, 1, 0):
        unit = f"BIN{bit}"
        for index in range(1 << bit):
            reason = first if (bit, index) == (3, 0) else "split cascode"
            lines.append(device(f"XM{unit}_SPLIT{index}", f"{unit}_C", "VCN", "BINARY_S", "VSS", NFET, 2, 16, reason))
        lines += [
            device(f"XM{unit}_STEER", "IDAC", f"{unit}_Q", f"{unit}_C", "VSS", NFET, 1, 0.15, "as the MSB switch"),
            device(f"XM{unit}_DUMP", "DUMP", f"{unit}_QB", f"{unit}_C", "VSS", NFET, 1, 0.15, "matches the steering switch"),
            f"X{unit}_LATCH VDD VSS {unit} G GB {unit}_Q {unit}_QB tdac_latch",
            f"Cw_{unit.lower()}_c {unit}_C VSS 1f",
        ]
    lines.append(device("XMBINARY_REST", "DUMP", "VCN", "BINARY_S", "VSS", NFET, 2, 16, "sixteenth LSB, always dumped"))
    lines.append("Cw_binary_s BINARY_S VSS 3f")
    return lines


def dither_unit(index):
    unit = f"DITHER{index}"
    lines = [f"* dither unit {index}, LSB/4"]
    lines += sink_stack(unit, 8, 0.5, "w=0.5 over 8 in series is 1/64 of an MSB unit")
    lines += steering(unit, unit, "same cascode as the MSB unit")
    return lines


LATCH = """\
* retiming latch, transparent while G is high
.subckt tdac_latch VDD VSS D G GB Q QB
XMIN D G A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, logic only
XMIP D GB A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, logic only
XMFN QB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
XMFP QB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XMKP1 KP QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off while transparent
XMKP2 A G KP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
XMKN2 A GB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
XMKN1 KN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMON Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one steering gate
XMOP Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one steering gate
Cw_a A VSS 1f
Cw_q Q VSS 1f
Cw_qb QB VSS 1f
.ends tdac_latch
"""

CLOCK = """\
* latch clock
* G is high, and every latch transparent, while CLKD is low or EN is low: the fdac logic
* changes its outputs after the rising edge, and every unit switches on the falling edge.
XMGP1 GN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of CLKD and EN
XMGP2 GN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMGN1 GN CLKD GM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMGN2 GM EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMBP GB GN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 70 latch clock gates, about 0.2 pF
XMBN GB GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 70 latch clock gates
XMCP G GB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 70 latch clock gates
XMCN G GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 70 latch clock gates
"""

DUMP = """\
* dump node
* Two mirror-sized PMOS diodes hold DUMP about 0.2 V above MIRIN over the dump current's range,
* so a steered unit's cascode keeps its drain in saturation on either side.
XMDUMP1 DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ vtoi mirror unit; two carry up to full scale
XMDUMP2 DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ dump diode
"""


def netlist():
    data = [f"THERM{i}" for i in range(THERMOMETER_UNITS)] + [f"BIN{b}" for b in range(4)]
    data += [f"DITHER{i}" for i in range(DITHER_UNITS)]
    lines = ["* hingeramp tuning DAC", "* Written by spice/tdac_netlist.py; edit that script, not this file.", "", LATCH]
    lines.append(".subckt tdac VDD VSS EN CLKD " + " ".join(data) + " VGN VCN IDAC")
    lines.append("* Sink units take VGN and VCN from tdacref; each is steered by its latch between IDAC")
    lines.append("* (vtoi's mirror input) and DUMP, so the DAC draws full scale at every code.")
    lines.append("* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.")
    lines.append("* The kit bins nfet_01v8 up to l=20, so longer sinks are series stacks.")
    lines.append("")
    lines.append(CLOCK)
    lines.append(DUMP)
    for index in range(THERMOMETER_UNITS):
        lines += thermometer_unit(index)
    lines += binary_segment()
    for index in range(DITHER_UNITS):
        lines += dither_unit(index)
    lines += ["", "* wire loads", "Cw_vgn VGN VSS 60f", "Cw_vcn VCN VSS 40f", "Cw_idac IDAC VSS 40f",
              "Cw_dump DUMP VSS 40f", "Cw_g G VSS 60f", "Cw_gb GB VSS 60f", "Cw_gn GN VSS 2f", "Cw_gm GM VSS 1f",
              ".ends tdac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("tdac.spice").write_text(netlist())
