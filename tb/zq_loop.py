import resource
from pathlib import Path

import numpy as np
import cocotb

from dqslice import zq
from dqslice.benchsetup import Setup
from tb import runner
from tb.zq_calibration import close_loop


@cocotb.test()
async def zq_loop(dut):
    await runner.play(dut, run, "calibration did not end within the cycle limit")


def own_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


async def run(dut, case, result):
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

    await close_loop(dut, case, result, lambda state: compared_node(*state) > thresholds[state[0]])
    result["logic_cpu_s"] = own_cpu_seconds()
