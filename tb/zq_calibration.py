import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from tb import runner
from tb.cases import leg_ohm

PERIOD_NS = 8


def compared_node(case, phase_pd, pu_code, pd_code, pu_en, pd_en):
    """Voltage at the node that zq_cmp sees, as a fraction of VDDQ."""
    pull_up = leg_ohm(pu_code, case["pu_leg"]) if pu_en else np.inf
    if not phase_pd:
        lower = case["zq_ohm"] if case["zq_ohm"] else np.inf
    else:
        lower = leg_ohm(pd_code, case["pd_leg"]) if pd_en else np.inf
    if np.isinf(pull_up) and np.isinf(lower):
        return 0.5
    if np.isinf(lower):
        return 1.0
    if np.isinf(pull_up):
        return 0.0
    return lower / (lower + pull_up)


@cocotb.test()
async def zq_calibration(dut):
    await runner.play(dut, run, "calibration did not end within the cycle limit")


async def run(dut, case, result):
    offset = case["cmp_offset"]   # fraction of VDDQ, referred to the compared node
    await close_loop(dut, case, result, lambda state: compared_node(case, *state) > 0.5 + offset)


async def close_loop(dut, case, result, above):
    """Reset zq_cal, start it and answer its comparator until it is done or the cycle limit passes.

    above(state) gives the decision for the loop's state (cmp_sel, pu_code, pd_code, pu_en, pd_en)
    once the code has settled; before that the comparator is random, from the case's seed.
    """
    settle = int(dut.SETTLE.value)
    lag = settle - 5              # the comparator is right from E0 + SETTLE - 5 on, the latest allowed
    noise = np.random.default_rng(case.get("seed", 1))

    # RESET
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cmp.value = 0
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)

    # LOOP
    last = None
    changed = 0
    edge = 0
    limit = int(case["cycles"])
    dut.start.value = 1
    while edge < limit:
        edge += 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        state = tuple(int(getattr(dut, name).value)
                      for name in ("cmp_sel", "pu_code", "pd_code", "pu_en", "pd_en"))
        if state != last:
            last, changed = state, edge
        if int(dut.done.value):
            break
        settled = edge - changed >= lag - 1
        dut.cmp.value = int(above(state)) if settled else int(noise.integers(0, 2))

    result.update({name: int(getattr(dut, name).value)
                   for name in ("done", "fail", "pu_code", "pd_code", "busy")})
    result["cycles"] = edge
    result["settle"] = settle
    result["finished"] = edge < limit and bool(result["done"])
