import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from tb import runner

PERIOD_NS = 8


def unknown(handle):
    value = handle.value
    return not value.is_resolvable


@cocotb.test()
async def reset_outputs(dut):
    await runner.play(dut, run, "the reset test did not finish")


async def run(dut, case, result):
    ports = case["ports"]
    outputs = [name for name, direction in ports.items() if direction == "output"]
    inputs = [name for name, direction in ports.items() if direction == "input"]
    clocks = case["clocks"]
    if not outputs:
        raise RuntimeError("the module lists no outputs")

    # Every data input at 0, every clock running, reset asserted from time zero.
    for name in inputs:
        if name not in clocks:
            getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for name in clocks:
        if name != "clk":
            cocotb.start_soon(toggle(getattr(dut, name), case["clock_widths"][name]))
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    during = sorted(name for name in outputs if unknown(getattr(dut, name)))

    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    after = sorted(name for name in outputs if unknown(getattr(dut, name)))

    result.update({"outputs": len(outputs), "unknown_in_reset": during, "unknown_after_reset": after,
                   "unknown": sorted(set(during) | set(after)), "finished": True})


async def toggle(signal, width_ns):
    """A clock on every bit of signal at once, half period width_ns."""
    ones = (1 << len(signal)) - 1
    level = 0
    while True:
        signal.value = level
        await Timer(width_ns, unit="ns")
        level ^= ones
