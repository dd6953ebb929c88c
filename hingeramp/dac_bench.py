"""DAC-mode bench writer

Writes the fixture of the whole IP with its frequency-word modulator in Icarus
(benches/dac_fixture.sp) and the word sequences that the DAC-mode benches feed
it (benches/*.words):

    python3 -m hingeramp.dac_bench
"""

from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

THERMOMETER_UNITS = 63
BINARY_BITS = 4
WORD_BITS = 24
FRACTION_BITS = 14

# SD_MODE values
MODULATOR_OFF = 0
FIRST_ORDER = 1
MASH = 2

# output resistance of a small standard cell driving a tdac input
DRIVE_OHMS = "2k"


@dataclass(frozen=True)
class Load:
    """A word presented on FCW at time_ns, with FCW_LOAD toggled if load is set."""
    time_ns: float
    word: float
    mode: int
    load: bool


def word_bits(word):
    """FCW as 24 bits, MSB first, from a word in units of the DAC's LSB."""
    value = round(word * (1 << FRACTION_BITS))
    if not 0 <= value < (1 << WORD_BITS):
        raise ValueError(f"word {word} does not fit {WORD_BITS} bits")
    return [(value >> bit) & 1 for bit in range(WORD_BITS - 1, -1, -1)]


def word_lines(loads):
    """d_source lines: time, FCW_LOAD, SD_MODE[1:0], FCW[23:0]."""
    lines = []
    toggle = 0
    for load in loads:
        if load.load:
            toggle ^= 1
        states = [toggle, (load.mode >> 1) & 1, load.mode & 1] + word_bits(load.word)
        lines.append(f"{load.time_ns:g}ns " + " ".join(f"{state}s" for state in states))
    return lines


def bus(prefix, count):
    """Node names from the MSB down, the order in which d_cosim maps a vector."""
    return [f"{prefix}{index}" for index in range(count - 1, -1, -1)]


def wrapped(names, indent="+ ", width=10):
    return [indent + " ".join(names[start:start + width]) for start in range(0, len(names), width)]


def fixture():
    therm = bus("therm", THERMOMETER_UNITS)
    binary = bus("bin", BINARY_BITS)
    code = therm + binary
    outputs = code + ["fcw_ack", "dacsel"]
    word = ["load", "mode1", "mode0"] + bus("fcw", WORD_BITS)
    pins = [f"therm{index}" for index in range(THERMOMETER_UNITS)] + [f"bin{bit}" for bit in range(BINARY_BITS)]

    lines = [
        "* hingeramp fixture with the tuning DAC and its modulator",
        "* Written by hingeramp/dac_bench.py; edit that script, not this file.",
        ".include spice/hingeramp.spice",
        "",
        "* KLU as in fixture.sp",
        ".option klu",
        "",
        "* supplies, references, EN, DIV2 and the CLK load",
        ".include benches/sources.sp",
        "* TUNESEL from the same 1.8 V logic rail as EN",
        "vtunesel tunesel_pin 0 {tunesel_v}",
        "rtunesel tunesel_pin tunesel 1k",
        "",
        "* whole IP",
        "xdut vdd 0 vtune vref ibias icmp en div2 dacsel",
    ]
    lines += wrapped(pins)
    lines += ["+ clk clkr hingeramp", ""]

    lines += [
        "* frequency-word modulator in Icarus",
        "* d_cosim maps benches/fdac_cosim.sv's ports in order, each MSB first. The bench compiles",
        "* fdac.vvp into its run folder and gives the word sequence as the model words.",
        "* fdac's input pins load CLKR, EN and TUNESEL like a small cell's.",
        "cfdac_clkr clkr 0 2f",
        "cfdac_en en 0 2f",
        "cfdac_tunesel tunesel 0 2f",
        "alogic_in [clkr en tunesel] [d_clkr d_en d_tunesel] logic_in",
        ".model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p",
        "aword [" + " ".join(f"d_{name}" for name in word[:10]) + "",
    ]
    lines += wrapped([f"d_{name}" for name in word[10:]])
    lines += ["+ ] words"]
    lines += ["afdac [d_clkr d_en d_tunesel"]
    lines += wrapped([f"d_{name}" for name in word])
    lines += ["+ ] ["]
    lines += wrapped([f"d_{name}" for name in outputs])
    lines += ["+ ] fdac_logic",
              ".model fdac_logic d_cosim simulation=\"ivlng\" sim_args=[\"./fdac.vvp\"]",
              "",
              "* fdac's outputs",
              "* Each leaves through a cell's output resistance; the bridges switch in 100 ps.",
              "alogic_out ["]
    lines += wrapped([f"d_{name}" for name in outputs])
    lines += ["+ ] ["]
    lines += wrapped([f"q_{name}" for name in outputs])
    lines += ["+ ] logic_out",
              ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1e-15"]
    for name in outputs:
        lines.append(f"rdrive_{name} q_{name} {name} {DRIVE_OHMS}")
    lines.append("cack fcw_ack 0 2f")
    lines.append("")
    return "\n".join(lines)


# word sequences
# The DAC's full scale is 17.25 MHz at tt (tdac_dc), so the LSB is 16.85 kHz.
SIX_MHZ_WORD = 357.0
TWELVE_MHZ_WORD = 712.0
TOP_WORD = 1023.0
STEP_LSB = 64

SEQUENCES = {
    # start on the 6 MHz word, then the top of the code: the load comes just after EN and is
    # taken on the third DAC edge, eight raw periods after the first
    "dac_mode": [Load(0, SIX_MHZ_WORD, MODULATOR_OFF, False),
                 Load(400, TOP_WORD, MODULATOR_OFF, True)],
    # VTUNE mode: the word the modulator holds while the DAC is off
    "dac_off": [Load(0, SIX_MHZ_WORD, MASH, False)],
    # the 12 MHz word in MASH mode, for the supply current; at an integer word the code stands
    # still while the modulator runs, so a short window holds the average
    "dac_power": [Load(0, TWELVE_MHZ_WORD, MASH, False)],
    # k + 1/2 from EN, then k, k + 1 and a 64-LSB step, first order; each load comes about
    # 1.3 to 2 us before the word is taken, while the previous word's window still runs
    "dac_modulator": [Load(0, SIX_MHZ_WORD + 0.5, FIRST_ORDER, False),
                      Load(4500, SIX_MHZ_WORD, FIRST_ORDER, True),
                      Load(9500, SIX_MHZ_WORD + 1, FIRST_ORDER, True),
                      Load(14500, SIX_MHZ_WORD + 1 + STEP_LSB, FIRST_ORDER, True)],
}


def main():
    (BENCHES / "dac_fixture.sp").write_text(fixture())
    for name, loads in SEQUENCES.items():
        header = [f"* {name} word sequence for d_source: time, FCW_LOAD, SD_MODE, FCW MSB first",
                  "* Written by hingeramp/dac_bench.py; edit that script, not this file."]
        (BENCHES / f"{name}.words").write_text("\n".join(header + word_lines(loads)) + "\n")


if __name__ == "__main__":
    main()
