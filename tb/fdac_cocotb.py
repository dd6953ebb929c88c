"""Frequency-word modulator cocotb bench.

Cases around fdac (top fdac_top) on a 6 MHz divided clock. The long means
are summed by the top's monitors; the short cases read the outputs one
CLKD edge at a time. Every wait is bounded by CLKD edges or by simulated time.
"""

import cocotb
from cocotb.triggers import RisingEdge, Timer

FRACTION_BITS = 14
HALF_PERIOD_NS = 83.333
PERIOD_NS = 2 * HALF_PERIOD_NS
# over 2^18 edges the mean is within 2^-16 of the word by construction:
# the accumulators bound the sum to 2 codes and the dither adds 2^-19
MEAN_CYCLES = 1 << 18
MASH = 2
FIRST_ORDER = 1


def word_of(value):
    """Word of a value, rounded to 2^-14."""
    return round(value * (1 << FRACTION_BITS))


def code(dut):
    return int(dut.code.value)


async def edges(dut, number):
    """Wait for CLKD edges; return just after the last, outputs settled."""
    for _ in range(number):
        await RisingEdge(dut.CLKD)
    await Timer(2, unit="ns")


async def enable(dut, value, mode, tunesel=0):
    """Clock stopped, EN low, pins set, then EN and the clock."""
    dut.clock_running.value = 0
    dut.measuring.value = 0
    dut.EN.value = 0
    dut.FCW.value = word_of(value)
    dut.SD_MODE.value = mode
    dut.TUNESEL.value = tunesel
    await Timer(200, unit="ns")
    assert code(dut) == max(1, min(1023, int(value))), f"EN low, word {value}: code {code(dut)}"
    dut.EN.value = 1
    await Timer(500, unit="ns")
    dut.clock_running.value = 1


async def measure(dut, cycles):
    """Monitors over a number of edges."""
    dut.measuring.value = 1
    await Timer(1, unit="ns")
    # the monitors count the edges; Python waits for their time only
    await Timer(cycles * PERIOD_NS - HALF_PERIOD_NS, unit="ns", round_mode="round")
    await edges(dut, 1)
    dut.measuring.value = 0
    return {
        "sum": int(dut.code_sum.value),
        "cycles": int(dut.code_cycles.value),
        "min": int(dut.code_min.value),
        "max": int(dut.code_max.value),
        "bad": int(dut.bad_codes.value),
        "order": int(dut.order_errors.value),
    }


def assert_mean(dut, result, value, what):
    word = word_of(value)
    error = abs(result["sum"] * (1 << FRACTION_BITS) - result["cycles"] * word)
    # error per cycle in units of 2^-14, against 2^-16
    ratio = 4 * error / result["cycles"]
    dut._log.info("%s: mean error %.3f of 2^-16 over %d cycles", what, ratio, result["cycles"])
    assert ratio <= 1.0, f"{what}: mean error {ratio:.3f} of 2^-16"


def assert_legal(result, what):
    assert result["bad"] == 0, f"{what}: {result['bad']} codes outside 1 to 1023 or bad thermometer codes"
    assert result["order"] == 0, f"{what}: VT_OFF high with DAC_ON low on {result['order']} edges"


async def word_case(dut, value, low, high):
    """A MASH word from enable: codes within low to high, never 0, never above 1023."""
    await enable(dut, value, MASH)
    await edges(dut, 1)
    first = code(dut)
    assert first == max(1, min(1023, int(value))), f"word {value}: first code {first}"
    result = await measure(dut, 20000)
    dut._log.info("word %s MASH: codes %d to %d", value, result["min"], result["max"])
    assert_legal(result, f"word {value}")
    assert low <= result["min"] and result["max"] <= high, (
        f"word {value}: codes {result['min']} to {result['max']}, expected within {low} to {high}"
    )


@cocotb.test()
async def mash_word_zero(dut):
    """M1: word 0 in MASH mode is clamped, never code 0."""
    await word_case(dut, 0.0, 1, 2)


@cocotb.test()
async def mash_word_one(dut):
    """M1: word 1 in MASH mode (outputs 0 to 3 before the clamp) stays within 1 to 3."""
    await word_case(dut, 1.0, 1, 3)


@cocotb.test()
async def mash_word_1022_75(dut):
    """M1: word 1022.75 in MASH mode (outputs up to 1024 before the clamp) stays at 1023 or below."""
    await word_case(dut, 1022.75, 1021, 1023)


@cocotb.test()
async def tunesel_toggled_while_running(dut):
    """M1: TUNESEL toggled at eight phases of a period and for 1 to 4 periods keeps make-before-break."""
    await enable(dut, 512.3, MASH)
    dut.measuring.value = 1
    await edges(dut, 4)
    previous = (int(dut.DAC_ON.value), int(dut.VT_OFF.value))
    for phase in range(8):
        for hold_periods in (1, 2, 4):
            await RisingEdge(dut.CLKD)
            await Timer(PERIOD_NS * (phase + 0.5) / 8, unit="ns", round_mode="round")
            dut.TUNESEL.value = 1 - int(dut.TUNESEL.value)
            target = int(dut.TUNESEL.value)
            for index in range(hold_periods + 6):
                await edges(dut, 1)
                now = (int(dut.DAC_ON.value), int(dut.VT_OFF.value))
                dac_before, vt_before = previous
                dac_now, vt_now = now
                where = f"phase {phase}/8, {hold_periods} periods, edge {index + 1}"
                assert not (vt_now and not dac_now), f"{where}: VT_OFF high with DAC_ON low"
                if vt_now and not vt_before:
                    assert dac_before, f"{where}: VT_OFF rose on the edge DAC_ON rose"
                if dac_before and not dac_now:
                    assert not vt_before, f"{where}: DAC_ON fell on the edge VT_OFF fell"
                previous = now
                if index == hold_periods - 1 and hold_periods < 4:
                    dut.TUNESEL.value = 1 - target
            settled = int(dut.TUNESEL.value)
            assert previous == (settled, settled), f"phase {phase}/8: tune path {previous}, TUNESEL {settled}"
    dut.measuring.value = 0
    await Timer(1, unit="ns")
    assert int(dut.bad_codes.value) == 0, "codes outside 1 to 1023 while TUNESEL toggled"
    assert int(dut.order_errors.value) == 0, "VT_OFF high with DAC_ON low"


@cocotb.test()
async def word_loaded_mid_period(dut):
    """A word loaded half a period after an edge: echo within 3 edges, its mean within 2^-16."""
    await enable(dut, 300.6, MASH)
    await edges(dut, 100)
    for phase, value in ((0.5, 722.8235), (0.25, 844.1896), (0.75, 2.0)):
        await RisingEdge(dut.CLKD)
        await Timer(PERIOD_NS * phase, unit="ns", round_mode="round")
        dut.FCW.value = word_of(value)
        dut.FCW_LOAD.value = 1 - int(dut.FCW_LOAD.value)
        for waited in range(1, 6):
            await edges(dut, 1)
            if int(dut.FCW_ACK.value) == int(dut.FCW_LOAD.value):
                break
        assert int(dut.FCW_ACK.value) == int(dut.FCW_LOAD.value), f"word {value}: no echo within 5 edges"
        assert 2 <= waited <= 3, f"word {value}: echo after {waited} edges"
        await edges(dut, 1)
        integer = int(value)
        assert integer - 1 <= code(dut) <= integer + 2, f"word {value}: code {code(dut)} after the load"
        result = await measure(dut, MEAN_CYCLES)
        assert_legal(result, f"word {value}")
        assert_mean(dut, result, round(value * (1 << FRACTION_BITS)) / (1 << FRACTION_BITS), f"word {value:.5f} loaded")


@cocotb.test()
async def mean_within_word(dut):
    """Mean code within 2^-16 of the word, first order and MASH."""
    for value, mode, label in (
        (722.8235, FIRST_ORDER, "first order"),
        (663.5217, MASH, "MASH"),
        (2.5, MASH, "MASH near the bottom"),
        (1021.99, MASH, "MASH near the top"),
    ):
        await enable(dut, value, mode)
        await edges(dut, 4)
        result = await measure(dut, MEAN_CYCLES)
        assert_legal(result, f"word {value:.5f} {label}")
        exact = word_of(value) / (1 << FRACTION_BITS)
        assert_mean(dut, result, exact, f"word {value:.5f} {label}")
