import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from tb import runner
from tb.zq_calibration import compared_node

PERIOD_NS = 8
STATUS, ZQ, COMMAND = 0x02, 0x03, 0x01
ZQ_BUSY, ZQ_DONE, ZQ_FAIL = 0, 1, 2


@cocotb.test()
async def top_zq(dut):
    await runner.play(dut, run, "calibration did not end within the cycle limit")


async def run(dut, case, result):
    settle = int(dut.u_zq_cal.SETTLE.value)
    lag = settle - 5
    noise = np.random.default_rng(case.get("seed", 1))

    # RESET
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for name in ("reg_addr", "reg_wdata", "reg_write", "tx_clk", "wr_data", "rx_clk", "rx_q",
                 "zq_cmp", "marker_ack"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)

    # START THROUGH THE COMMAND REGISTER
    dut.reg_addr.value = COMMAND
    dut.reg_wdata.value = 1 << 0
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0
    dut.reg_addr.value = STATUS

    last, changed, edge = None, 0, 0
    limit = int(case["cycles"])
    status = 0
    while edge < limit:
        edge += 1
        await FallingEdge(dut.clk)
        state = tuple(int(getattr(dut, name).value)
                      for name in ("zq_cmp_sel", "pu_trim", "pd_trim", "zq_pu_en", "zq_pd_en"))
        if state != last:
            last, changed = state, edge
        status = dut.reg_rdata.value.to_unsigned()
        if edge > 2 and (status >> ZQ_DONE) & 1:
            break
        node = compared_node(case, *state)
        settled = edge - changed >= lag - 1
        dut.zq_cmp.value = int(node > 0.5 + case["cmp_offset"]) if settled else int(noise.integers(0, 2))

    # READ BACK
    dut.reg_addr.value = ZQ
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    codes = dut.reg_rdata.value.to_unsigned()
    result.update({
        "done": (status >> ZQ_DONE) & 1, "fail": (status >> ZQ_FAIL) & 1, "busy": (status >> ZQ_BUSY) & 1,
        "pu_code": codes & 0x3F, "pd_code": (codes >> 8) & 0x3F,
        "pu_trim": int(dut.pu_trim.value), "pd_trim": int(dut.pd_trim.value),
        "cycles": edge, "settle": settle,
    })
    result["finished"] = edge < limit and bool(result["done"])
