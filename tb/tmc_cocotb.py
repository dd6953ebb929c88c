"""Test-mode controller cocotb bench.

Cases around the hingeramp real-number model and tmc (top tmc_top). The
frame is read as a tester would: SDO sampled once a reference cycle, here at
the falling edge, and the 17 samples before DONE is first seen high are the
count, MSB first, and the pass flag. Every wait is bounded by reference
cycles or by simulated time.
"""

import cocotb
from cocotb.triggers import FallingEdge, Timer

# design law of the model at its defaults
LAW_HZ_PER_V = 22.6e-6 / 1.6e-12
NREF = 1024
COUNT_FULL = 65535
FRAME_BITS = 17
# longest measurement: arm, window, timeout, frame and synchronisers
RESULT_BOUND_CYCLES = 3300
# tap pole of up to 15 us: wait 150 us after a VTUNE step
SETTLE_US = 150


class Result:
    """One decoded frame."""

    def __init__(self, count, passed, cycles_to_done):
        self.count = count
        self.passed = passed
        self.cycles_to_done = cycles_to_done

    def __repr__(self):
        return f"count {self.count} pass {self.passed} after {self.cycles_to_done} cycles"


def reference_hz(dut):
    return 1e9 / (2.0 * float(dut.ref_half_ns.value))


def expected_count(dut, volts):
    return min(float(COUNT_FULL), LAW_HZ_PER_V * volts * NREF / reference_hz(dut))


def level(signal):
    return str(signal.value).lower()


async def cycles(dut, number):
    for _ in range(number):
        await FallingEdge(dut.REF_CLK)


async def set_vtune(dut, volts, settle=True):
    dut.vtune.value = volts
    if settle:
        await Timer(SETTLE_US, unit="us")


async def set_reference(dut, hertz):
    dut.ref_half_ns.value = 0.5e9 / hertz
    await cycles(dut, 4)


def set_limits(dut, low, high):
    dut.LIMIT_LO.value = max(0, min(COUNT_FULL, int(low)))
    dut.LIMIT_HI.value = max(0, min(COUNT_FULL, int(high)))


async def power_up(dut, volts=0.5, reference=50e6):
    """Oscillator running, tap settled, controller reset."""
    dut.EN.value = 1
    dut.TEST.value = 0
    dut.ref_half_ns.value = 0.5e9 / reference
    await set_vtune(dut, volts)
    dut.RST_N.value = 0
    await cycles(dut, 4)
    dut.RST_N.value = 1
    await cycles(dut, 4)


async def start_measurement(dut):
    dut.TEST.value = 0
    await cycles(dut, 4)
    dut.TEST.value = 1


async def read_result(dut):
    """Wait for DONE to clear and rise again, then decode the frame."""
    sdo = []
    cleared = False
    for index in range(RESULT_BOUND_CYCLES):
        await FallingEdge(dut.REF_CLK)
        sdo.append(level(dut.SDO))
        done = level(dut.DONE)
        if done == "0":
            cleared = True
        elif done == "1" and cleared:
            assert len(sdo) >= FRAME_BITS + 2, f"DONE after only {len(sdo)} cycles"
            frame = sdo[-FRAME_BITS - 1:-1]
            assert all(bit in "01" for bit in frame), f"unknown frame bits {frame}"
            assert sdo[-FRAME_BITS - 2] == "0", "SDO low before the frame"
            count = int("".join(frame[:16]), 2)
            passed = frame[16] == "1"
            assert sdo[-1] == frame[16], "SDO holds the pass flag while DONE is high"
            return Result(count, passed, index + 1)
        elif done != "1":
            raise AssertionError(f"DONE is {done}")
        if not cleared and index >= 8:
            raise AssertionError("DONE still high 8 cycles after TEST")
    raise AssertionError(f"no DONE within {RESULT_BOUND_CYCLES} reference cycles")


async def measure(dut):
    await start_measurement(dut)
    result = await read_result(dut)
    dut.TEST.value = 0
    await cycles(dut, 4)
    dut._log.info("measured %s", result)
    return result


def assert_near(result, expected, tolerance, what):
    assert abs(result.count - expected) <= tolerance, (
        f"{what}: count {result.count}, law {expected:.2f}"
    )


@cocotb.test()
async def normal_pass_and_fail_limits(dut):
    """Counts at 7 MHz and 50 MHz against pass and fail limits."""
    await power_up(dut, 0.5, 50e6)
    expected = expected_count(dut, 0.5)
    for low, high, should_pass in (
        (expected - 8, expected + 8, True),
        (expected + 20, expected + 200, False),
        (0, expected - 20, False),
    ):
        set_limits(dut, low, high)
        result = await measure(dut)
        assert_near(result, expected, 2, "7 MHz at 50 MHz")
        assert result.passed == should_pass, f"limits [{int(low)}, {int(high)}]: {result}"


@cocotb.test()
async def limits_are_inclusive(dut):
    """LIMIT_LO = LIMIT_HI = count passes; one either side fails."""
    await power_up(dut, 0.5, 50e6)
    first = await measure(dut)
    for offset in (0, 1, -1):
        set_limits(dut, first.count + offset, first.count + offset)
        result = await measure(dut)
        assert result.passed == (result.count == first.count + offset), (
            f"single-value window {first.count + offset}: {result}"
        )


@cocotb.test()
async def counter_saturation(dut):
    """14 MHz at a 100 kHz reference counts past 65535 and holds."""
    await power_up(dut, 1.0, 100e3)
    set_limits(dut, COUNT_FULL, COUNT_FULL)
    result = await measure(dut)
    assert result.count == COUNT_FULL, f"saturation: {result}"
    assert result.passed, f"a full count passes a 65535 limit: {result}"


@cocotb.test()
async def dead_oscillator_times_out(dut):
    """EN low: count 0, pass 0 although 0 is within the limits, DONE bounded."""
    await power_up(dut, 0.5, 50e6)
    dut.EN.value = 0
    set_limits(dut, 0, COUNT_FULL)
    result = await measure(dut)
    assert result.count == 0 and not result.passed, f"dead oscillator: {result}"
    # synchronisers, window, timeout and frame
    assert result.cycles_to_done <= 8 + NREF + 1024 + FRAME_BITS + 8, f"late DONE: {result}"


@cocotb.test()
async def stopped_oscillator_retried_through_token_cycle(dut):
    """Review case 2: a stopped oscillator never passes while the token wraps."""
    await power_up(dut, 0.5, 50e6)
    expected = expected_count(dut, 0.5)
    set_limits(dut, expected - 8, expected + 8)
    result = await measure(dut)
    assert result.passed, f"good part before the stop: {result}"

    # stopped between measurements: the echo stays low with an old token
    dut.EN.value = 0
    for retry in range(1, 9):
        result = await measure(dut)
        assert result.count == 0 and not result.passed, f"idle stop, retry {retry}: {result}"

    # stopped inside a window: the echo stays high with an old token
    dut.EN.value = 1
    await Timer(2, unit="us")
    await start_measurement(dut)
    await cycles(dut, 500)
    dut.EN.value = 0
    result = await read_result(dut)
    dut.TEST.value = 0
    assert result.count == 0 and not result.passed, f"stopped in the window: {result}"
    for retry in range(1, 9):
        result = await measure(dut)
        assert result.count == 0 and not result.passed, f"window stop, retry {retry}: {result}"

    dut.EN.value = 1
    await Timer(2, unit="us")
    result = await measure(dut)
    assert result.passed, f"passes again once restarted: {result}"


@cocotb.test()
async def gain_two_levels_settled(dut):
    """VTUNE 0.3 V and 0.7 V, 150 us after each step: gain within 3 % of the law."""
    await power_up(dut, 0.3, 50e6)
    low = await measure(dut)
    await set_vtune(dut, 0.7)
    high = await measure(dut)
    gain = (high.count - low.count) * reference_hz(dut) / (NREF * 0.4)
    dut._log.info("settled gain %.3f MHz/V, law %.3f MHz/V", gain * 1e-6, LAW_HZ_PER_V * 1e-6)
    assert abs(gain / LAW_HZ_PER_V - 1.0) <= 0.03, f"gain {gain * 1e-6:.3f} MHz/V"


@cocotb.test()
async def gain_without_wait_reads_low(dut):
    """Review case 4: TEST right after the VTUNE step reads the gain low."""
    await power_up(dut, 0.3, 50e6)
    low = await measure(dut)
    await set_vtune(dut, 0.7, settle=False)
    high = await measure(dut)
    gain = (high.count - low.count) * reference_hz(dut) / (NREF * 0.4)
    shortfall = 1.0 - gain / LAW_HZ_PER_V
    dut._log.info("unsettled gain %.3f MHz/V, %.1f %% low", gain * 1e-6, 100 * shortfall)
    assert shortfall > 0.10, f"no-wait gain only {100 * shortfall:.1f} % low"


async def ratio_case(dut, oscillator_hz, reference):
    volts = oscillator_hz / LAW_HZ_PER_V
    await power_up(dut, volts, reference)
    expected = expected_count(dut, volts)
    set_limits(dut, 1, COUNT_FULL)
    result = await measure(dut)
    assert_near(result, expected, 2, f"reference {reference / oscillator_hz:.0f} times the oscillator")
    assert result.passed, f"answers and passes: {result}"


@cocotb.test()
async def reference_25x_oscillator(dut):
    """400 kHz at a 10 MHz reference: count near 41."""
    await ratio_case(dut, 400e3, 10e6)


@cocotb.test()
async def reference_100x_oscillator(dut):
    """400 kHz at a 40 MHz reference: count near 10."""
    await ratio_case(dut, 400e3, 40e6)


@cocotb.test()
async def slowest_good_part_answers(dut):
    """D9: 150 kHz at a 50 MHz reference answers before the timeout."""
    await ratio_case(dut, 150e3, 50e6)


@cocotb.test()
async def stopped_mid_window_and_restarted(dut):
    """D9: EN low in the window, then high again; the part fails, then recovers."""
    await power_up(dut, 0.5, 50e6)
    expected = expected_count(dut, 0.5)
    set_limits(dut, expected - 8, expected + 8)

    # restarted inside the same window, then after it but before the timeout
    for stopped_cycles, label in [(300, "restarted in window"), (NREF, "restarted late")]:
        await start_measurement(dut)
        await cycles(dut, 300)
        dut.EN.value = 0
        await cycles(dut, stopped_cycles)
        dut.EN.value = 1
        result = await read_result(dut)
        dut.TEST.value = 0
        assert 0 < result.count < expected - 20 and not result.passed, f"{label}: {result}"
        result = await measure(dut)
        assert result.passed, f"next measurement: {result}"

    # restarted after the timeout
    await start_measurement(dut)
    await cycles(dut, 300)
    dut.EN.value = 0
    result = await read_result(dut)
    dut.TEST.value = 0
    assert result.count == 0 and not result.passed, f"stopped through the timeout: {result}"
    dut.EN.value = 1
    await Timer(2, unit="us")
    result = await measure(dut)
    assert result.passed, f"next measurement: {result}"


@cocotb.test()
async def test_raised_again_during_measurement(dut):
    """A second TEST rise in a measurement is ignored; DONE holds while TEST is high."""
    await power_up(dut, 0.5, 50e6)
    expected = expected_count(dut, 0.5)
    set_limits(dut, expected - 8, expected + 8)
    await start_measurement(dut)
    await cycles(dut, 50)
    dut.TEST.value = 0
    await cycles(dut, 400)
    dut.TEST.value = 1
    result = await read_result(dut)
    assert_near(result, expected, 2, "first start")
    assert result.passed, f"first start: {result}"
    for _ in range(RESULT_BOUND_CYCLES):
        await FallingEdge(dut.REF_CLK)
        assert level(dut.DONE) == "1", "DONE fell without a new TEST rise"
    result = await measure(dut)
    assert result.passed, f"a new rise measures again: {result}"


@cocotb.test()
async def frame_timing(dut):
    """SDO low until the frame, 17 bits, DONE on the next edge and held."""
    await power_up(dut, 0.5, 50e6)
    await start_measurement(dut)
    history = []
    for _ in range(RESULT_BOUND_CYCLES):
        await FallingEdge(dut.REF_CLK)
        history.append((level(dut.SDO), level(dut.DONE)))
        if len(history) > 8 and history[-1][1] == "1":
            break
    done_at = next(index for index, sample in enumerate(history) if index > 8 and sample[1] == "1")
    assert all(done == "0" for _, done in history[8:done_at]), "DONE low through the measurement"
    # no SDO activity before the frame
    assert all(sdo == "0" for sdo, _ in history[8:done_at - FRAME_BITS]), "SDO low before the frame"
    await cycles(dut, 100)
    assert level(dut.DONE) == "1", "DONE held"
    assert level(dut.SDO) == history[done_at][0], "SDO holds the pass flag"
    dut.TEST.value = 0
    await cycles(dut, 4)
