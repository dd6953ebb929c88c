"""Tuning DAC netlist writer

Writes spice/tdac.spice: python3 spice/tdac_netlist.py
"""

from pathlib import Path

THERMOMETER_UNITS = 63
BINARY_BITS = 4
DUMP_UNITS = 16
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def geometry(width):
    """Junction areas and perimeters of an unfingered device."""
    area = round(width * 0.29, 4)
    perimeter = round(2 * width + 0.58, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def device(name, drain, gate, source, bulk, model, width, length, reason):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} {geometry(width)} $ {reason}"


def switches(unit, first):
    """Steering pair and its driver pair: the data line turns the dump switch off, then the steering switch on."""
    return [
        device(f"XM{unit}_STEER", "IDAC", f"{unit}_Q", f"{unit}_C", "VSS", NFET, 1, 0.15,
               "about 1.5 mV at 0.9 uA" if first else "steering switch"),
        device(f"XM{unit}_DUMP", "DUMP", f"{unit}_QB", f"{unit}_C", "VSS", NFET, 1, 0.15, "matches the steering switch"),
        device(f"XM{unit}_INP", f"{unit}_QB", unit, "VDD", "VDD", PFET, 0.84, 0.5,
               "driver pair, one fdac flop's load; l=0.5 keeps 134 drivers' leakage at ff well under the disabled budget"
               if first else "driver"),
        device(f"XM{unit}_INN", f"{unit}_QB", unit, "VSS", "VSS", NFET, 0.42, 0.5, "driver"),
        device(f"XM{unit}_OUTP", f"{unit}_Q", f"{unit}_QB", "VDD", "VDD", PFET, 0.84, 0.5, "driver"),
        device(f"XM{unit}_OUTN", f"{unit}_Q", f"{unit}_QB", "VSS", "VSS", NFET, 0.42, 0.5, "driver"),
        f"Cw_{unit.lower()}_c {unit}_C VSS 1f",
        f"Cw_{unit.lower()}_q {unit}_Q VSS 1f",
        f"Cw_{unit.lower()}_qb {unit}_QB VSS 1f",
    ]


def thermometer_unit(index):
    unit = f"THERM{index}"
    first = index == 0
    lines = [f"* thermometer unit {index}"]
    lines.append(device(f"XM{unit}_SINK", f"{unit}_S", "VGN", "VSS", "VSS", NFET, 4, 20,
                        "16 LSB; W/L 0.2 leaves VDS 0.2 V enough, 80 um2 for 2 % in weak inversion" if first
                        else "MSB unit sink"))
    lines.append(device(f"XM{unit}_CASCODE", f"{unit}_C", "VCN", f"{unit}_S", "VSS", NFET, 2, 1,
                        "0.9 uA in weak inversion" if first else "MSB cascode"))
    lines.append(f"Cw_{unit.lower()}_s {unit}_S VSS 1f")
    lines += switches(unit, first)
    return lines


def binary_segment():
    """Four binary units split from one MSB unit by sixteen equal cascodes.

    The four bits then sum to 15/16 of a unit that matches the thermometer units, so the
    carry into an MSB is as good as one split cascode's match.
    """
    lines = ["* binary segment: one MSB unit split 8:4:2:1:1 by sixteen cascodes",
             "* Series stacks ran low by their upper devices' body effect (7 % at four in series) and",
             "* narrower sinks by their width effect (12 % at w=1), so the bits split one unit instead.",
             device("XMBINARY_SINK", "BINARY_S", "VGN", "VSS", "VSS", NFET, 4, 20, "same as an MSB sink")]
    first = "w=2 l=16 at a sixteenth has the MSB cascode's VGS; 32 um2 for 2 % in weak inversion"
    for bit in reversed(range(BINARY_BITS)):
        unit = f"BIN{bit}"
        for index in range(1 << bit):
            reason = first if (bit, index) == (3, 0) else "split cascode"
            lines.append(device(f"XM{unit}_SPLIT{index}", f"{unit}_C", "VCN", "BINARY_S", "VSS", NFET, 2, 16, reason))
        lines += switches(unit, False)
    lines.append(device("XMBINARY_REST", "DUMP", "VCN", "BINARY_S", "VSS", NFET, 2, 16, "sixteenth LSB, always dumped"))
    lines.append("Cw_binary_s BINARY_S VSS 3f")
    return lines


def dump_load():
    lines = ["* dump load",
             "* Sixteen vtoi mirror units as diodes, the mirror input's load: DUMP at full scale sits",
             "* where MIRIN sits at full scale, so a dumped unit sees the drain of a steered one."]
    for index in range(DUMP_UNITS):
        reason = "vtoi mirror unit, w=46 l=2" if index == 0 else "dump unit"
        lines.append(device(f"XMDUMP{index + 1}", "DUMP", "DUMP", "VDD", "VDD", PFET, 46, 2, reason))
    return lines


def netlist():
    data = [f"THERM{i}" for i in range(THERMOMETER_UNITS)] + [f"BIN{b}" for b in range(BINARY_BITS)]
    lines = ["* hingeramp tuning DAC", "* Written by spice/tdac_netlist.py; edit that script, not this file.", ""]
    lines.append(".subckt tdac VDD VSS " + " ".join(data) + " VGN VCN IDAC")
    lines.append("* Sink units take VGN and VCN from tdacref. THERMk and BINk come from fdac's output flops,")
    lines.append("* which retime the code; high steers the unit's current into IDAC (vtoi's mirror input),")
    lines.append("* low into DUMP, so the DAC draws full scale at every code.")
    lines.append("* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.")
    lines.append("")
    lines += dump_load()
    lines.append("")
    for index in range(THERMOMETER_UNITS):
        lines += thermometer_unit(index)
    lines += binary_segment()
    lines += ["", "* wire loads", "Cw_vgn VGN VSS 60f", "Cw_vcn VCN VSS 40f", "Cw_idac IDAC VSS 40f",
              "Cw_dump DUMP VSS 40f", ".ends tdac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("tdac.spice").write_text(netlist())
