"""Frequency-word modulator cocotb bench.

Cases around fdac (top fdac_top) on a 12 MHz CLKR, the DAC clock a quarter
of it. The long means are summed by the top's monitors; the short cases read
the outputs one DAC edge at a time. Every wait is bounded by DAC edges or by
simulated time.
"""

import cocotb
from cocotb.triggers import RisingEdge, Timer

FRACTION_BITS = 14
CLKR_HALF_PERIOD_NS = 41.667
DIVIDE = 4
DAC_PERIOD_NS = 2 * CLKR_HALF_PERIOD_NS * DIVIDE
SETTLE_NS = 20
# over 2^18 edges the mean is within 2^-16 of the word by construction:
# the accumulators bound the sum to 2 codes and the dither adds 2^-19
MEAN_EDGES = 1 << 18
MASH = 2
FIRST_ORDER = 1


def word_of(value):
    """Word of a value, rounded to 2^-14."""
    return round(value * (1 << FRACTION_BITS))


def start_code(value):
    return max(1, min(1023, int(value)))


def code(dut):
    return int(dut.code.value)


async def edges(dut, number):
    """Wait for DAC edges; return once the last one's outputs are sampled."""
    for _ in range(number):
        await RisingEdge(dut.dac_sample)


async def raw_periods(dut, number):
    await Timer(number * 2 * CLKR_HALF_PERIOD_NS, unit="ns", round_mode="round")


async def enable(dut, value, mode, tunesel=1, measuring=False):
    """Clock stopped, EN low, pins set, then EN and the clock.

    The latched code must be the clamped integer part from EN low to the
    first DAC edge.
    """
    dut.clock_running.value = 0
    dut.measuring.value = 0
    await Timer(2 * CLKR_HALF_PERIOD_NS, unit="ns", round_mode="round")
    dut.EN.value = 0
    dut.FCW.value = word_of(value)
    dut.SD_MODE.value = mode
    dut.TUNESEL.value = tunesel
    await Timer(200, unit="ns")
    assert code(dut) == start_code(value), f"EN low, word {value}: code {code(dut)}"
    assert int(dut.DAC_MODE.value) == tunesel, f"EN low: DAC_MODE {dut.DAC_MODE.value}, TUNESEL {tunesel}"
    dut.EN.value = 1
    await Timer(500, unit="ns")
    assert code(dut) == start_code(value), f"EN high before the first edge, word {value}: code {code(dut)}"
    if measuring:
        dut.measuring.value = 1
        await Timer(1, unit="ns")
    dut.clock_running.value = 1


def monitors(dut):
    return {
        "sum": int(dut.code_sum.value),
        "edges": int(dut.dac_edges.value),
        "min": int(dut.code_min.value),
        "max": int(dut.code_max.value),
        "bad": int(dut.bad_codes.value),
        "stray": int(dut.stray_changes.value),
    }


async def measure(dut, number):
    """Monitors over a number of DAC edges."""
    dut.measuring.value = 1
    await Timer(1, unit="ns")
    # the monitors count the edges; Python waits for their time only
    await Timer((number - 1) * DAC_PERIOD_NS, unit="ns", round_mode="round")
    await edges(dut, 1)
    dut.measuring.value = 0
    result = monitors(dut)
    assert abs(result["edges"] - number) <= 1, f"{result['edges']} DAC edges counted against {number}"
    return result


def assert_mean(dut, result, value, what):
    word = word_of(value)
    error = abs(result["sum"] * (1 << FRACTION_BITS) - result["edges"] * word)
    # error per edge in units of 2^-14, against 2^-16
    ratio = 4 * error / result["edges"]
    dut._log.info("%s: mean error %.3f of 2^-16 over %d edges", what, ratio, result["edges"])
    assert ratio <= 1.0, f"{what}: mean error {ratio:.3f} of 2^-16"


def assert_legal(result, what):
    assert result["bad"] == 0, f"{what}: {result['bad']} codes outside 1 to 1023 or bad thermometer codes"
    assert result["stray"] == 0, f"{what}: {result['stray']} output changes away from a DAC edge"


async def word_case(dut, value, low, high):
    """A MASH word from EN: codes within low to high, never 0, never above 1023."""
    await enable(dut, value, MASH, measuring=True)
    await edges(dut, 1)
    first = code(dut)
    assert first == start_code(value), f"word {value}: first code {first}"
    await Timer((20000 - 2) * DAC_PERIOD_NS, unit="ns", round_mode="round")
    await edges(dut, 1)
    dut.measuring.value = 0
    result = monitors(dut)
    dut._log.info("word %s MASH: codes %d to %d over %d edges", value, result["min"], result["max"], result["edges"])
    assert result["edges"] >= 19999, f"word {value}: {result['edges']} DAC edges"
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
async def tunesel_changed_while_running(dut):
    """M6: TUNESEL changed while running takes effect only at the next enable."""
    await enable(dut, 512.3, MASH, tunesel=1)
    await edges(dut, 4)
    dut.measuring.value = 1
    # toggled at eight phases of a DAC period, in DAC mode
    for phase in range(8):
        await edges(dut, 1)
        await Timer(DAC_PERIOD_NS * (phase + 0.5) / 8, unit="ns", round_mode="round")
        dut.TUNESEL.value = 1 - int(dut.TUNESEL.value)
        await edges(dut, 3)
        assert int(dut.DAC_MODE.value) == 1, f"phase {phase}/8: DAC_MODE left DAC mode while running"
    result = monitors(dut)
    assert result["edges"] >= 8 * 4, f"{result['edges']} DAC edges while TUNESEL toggled"
    assert_legal(result, "TUNESEL toggled in DAC mode")
    assert 511 <= result["min"] and result["max"] <= 514, f"codes {result['min']} to {result['max']}"
    dut.measuring.value = 0

    # TUNESEL low at the next enable: VTUNE mode, DAC clock stopped
    dut.TUNESEL.value = 0
    dut.EN.value = 0
    await Timer(10, unit="ns")
    assert int(dut.DAC_MODE.value) == 0, "EN low: DAC_MODE does not follow TUNESEL low"
    dut.EN.value = 1
    await Timer(10, unit="ns")
    held = (code(dut), int(dut.FCW_ACK.value))
    dut.measuring.value = 1
    await Timer(1, unit="ns")
    for phase in range(8):
        await raw_periods(dut, 10)
        await Timer(DAC_PERIOD_NS * (phase + 0.5) / 8, unit="ns", round_mode="round")
        dut.TUNESEL.value = 1 - int(dut.TUNESEL.value)
        dut.FCW.value = word_of(100 + phase)
        dut.FCW_LOAD.value = 1 - int(dut.FCW_LOAD.value)
        await raw_periods(dut, 4 * DIVIDE)
        assert int(dut.DAC_MODE.value) == 0, f"phase {phase}/8: DAC_MODE left VTUNE mode while running"
    dut.measuring.value = 0
    result = monitors(dut)
    assert result["edges"] == 0, f"VTUNE mode: {result['edges']} DAC edges"
    assert result["stray"] == 0, f"VTUNE mode: {result['stray']} output changes"
    assert (code(dut), int(dut.FCW_ACK.value)) == held, "VTUNE mode: outputs moved"

    # TUNESEL high at the one after: DAC mode at the word
    dut.TUNESEL.value = 1
    dut.FCW.value = word_of(300.5)
    dut.EN.value = 0
    await Timer(10, unit="ns")
    assert int(dut.DAC_MODE.value) == 1, "EN low: DAC_MODE does not follow TUNESEL high"
    assert code(dut) == 300, f"EN low: code {code(dut)}, word 300.5"
    dut.EN.value = 1
    await edges(dut, 1)
    assert code(dut) == 300, f"first DAC edge: code {code(dut)}"
    result = await measure(dut, 100)
    assert_legal(result, "DAC mode after VTUNE mode")
    assert 299 <= result["min"] and result["max"] <= 302, f"codes {result['min']} to {result['max']}"


@cocotb.test()
async def word_loaded_mid_period(dut):
    """A word loaded within a DAC period: echo within 3 edges, its mean within 2^-16."""
    await enable(dut, 300.6, MASH)
    await edges(dut, 100)
    for phase, value in ((0.5, 722.8235), (0.25, 844.1896), (0.75, 2.0)):
        await edges(dut, 1)
        await Timer(DAC_PERIOD_NS * phase - SETTLE_NS, unit="ns", round_mode="round")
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
        result = await measure(dut, MEAN_EDGES)
        assert_legal(result, f"word {value}")
        assert_mean(dut, result, word_of(value) / (1 << FRACTION_BITS), f"word {value:.5f} loaded")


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
        result = await measure(dut, MEAN_EDGES)
        assert_legal(result, f"word {value:.5f} {label}")
        assert_mean(dut, result, word_of(value) / (1 << FRACTION_BITS), f"word {value:.5f} {label}")
