import resource
from pathlib import Path

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from dqslice import zq
from dqslice.benchsetup import Setup
from tb import runner

PERIOD_NS = 8


@cocotb.test()
async def zq_loop(dut):
    await runner.play(dut, run, "calibration did not end within the cycle limit")


def own_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


async def run(dut, case, result):
    settle = int(dut.SETTLE.value)
    lag = settle - 5              # the comparator is right from E0 + SETTLE - 5 on, the latest allowed
    noise = np.random.default_rng(case["seed"])
    thresholds = (case["threshold_v"], case["replica_threshold_v"])   # by cmp_sel
    pin = np.asarray(case["pin_table"], dtype=float)
    folder = Path(case["folder"])
    setup = Setup(case["corner"], folder, Path(case["header"]), Path(case["netlist"]))
    result["replica_cpu_s"] = 0.0
    replicas = {}

    def compared_node(cmp_sel, pu_code, pd_code, pu_en, pd_en):
        if not cmp_sel:
            return pin[pu_code] if pu_en else 0.0
        if not pd_en:
            return case["vddq"] if pu_en else 0.0
        # The replica node depends on the pull-up code, so it is simulated once the loop holds one.
        if pu_code not in replicas:
            try:
                table, cpu = zq.replica_table(setup, folder, pu_code)
            except Exception as error:
                result["error"] = f"replica run at pull-up code {pu_code}: {error}"
                raise
            replicas[pu_code] = table
            result["replica_cpu_s"] += cpu
            result["replica_pu_code"] = pu_code
            result["replica_table"] = [float(value) for value in table]
        return replicas[pu_code][pd_code]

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
        if settled:
            dut.cmp.value = int(compared_node(*state) > thresholds[state[0]])
        else:
            dut.cmp.value = int(noise.integers(0, 2))

    result.update({name: int(getattr(dut, name).value)
                   for name in ("done", "fail", "pu_code", "pd_code", "busy")})
    result["cycles"] = edge
    result["finished"] = edge < limit and bool(result["done"])
    result["logic_cpu_s"] = own_cpu_seconds()
