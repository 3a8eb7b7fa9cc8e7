from pathlib import Path

import numpy as np

from dqslice import zq
from dqslice.benchsetup import Setup
from tb import runner

LOOP_CYCLES = 5000
LOOP_SEED = 7


def loop_run(setup, folder, pin, thresholds, vdd, vddq):
    """zq_cal in Icarus, with the replica table simulated when the loop reaches its pull-down phase."""
    build = runner.build("zq_cal", folder)
    case = {
        "pin_table": [float(value) for value in pin], "threshold_v": float(thresholds["pin"]),
        "replica_threshold_v": float(thresholds["rep"]),
        "vddq": vddq, "cycles": LOOP_CYCLES, "seed": LOOP_SEED,
        "corner": setup.corner, "folder": str(Path(folder).resolve()),
        "header": str(Path(setup.header).resolve()), "netlist": str(Path(setup.netlist).resolve()),
    }
    try:
        return runner.run("zq_cal", "tb.zq_loop", build, Path(folder) / "loop", case)
    except runner.RunError as error:
        raise zq.CalibrationError(str(error)) from error


def calibrate(setup, folder, resistor_ohm=zq.RESISTOR_OHM, verify=True):
    """Codes that zq_cal finds at the setup's corner against resistor_ohm on the ZQ pin.

    With verify, the codes are also applied to the driver and termination legs and the comparator
    is stepped through the codes around them (Calibration.check). A failed simulation raises; a loop
    that flags a failure or runs out of cycles returns with fail set.
    """
    if not isinstance(setup, Setup):
        raise TypeError("setup must be a dqslice.benchsetup.Setup")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddq = zq.header_supplies(setup.header)

    pin, half, thresholds, kicks, pin_cpu = zq.pin_run(setup, folder, resistor_ohm, vdd, vddq)
    result = loop_run(setup, folder, pin, thresholds, vdd, vddq)
    if result.get("error"):
        raise zq.CalibrationError(result["error"])
    finished = bool(result.get("finished")) and bool(result.get("cocotb_passed"))
    fail = bool(result.get("fail", 1)) or not finished
    parts = {"pin_and_threshold": pin_cpu, "replica": float(result.get("replica_cpu_s", 0.0)),
             "logic": float(result.get("logic_cpu_s", 0.0))}
    replica = np.asarray(result.get("replica_table") or np.full(zq.CODES, np.nan), dtype=float)
    calibration = zq.Calibration(
        corner=setup.corner, resistor_ohm=float(resistor_ohm), vdd=vdd, vddq=vddq,
        threshold_v=float(thresholds["pin"]), replica_threshold_v=float(thresholds["rep"]),
        half_v=float(half), half_kick_v=kicks, pin_table=pin, replica_table=replica,
        pu_code=int(result.get("pu_code", -1)), pd_code=int(result.get("pd_code", -1)),
        fail=fail, finished=finished, cycles=int(result.get("cycles", 0)),
        cpu_s=0.0, cpu_parts=parts)

    if not fail:
        expected = (zq.pick_pull_up(pin, calibration.threshold_v),
                    zq.pick_pull_down(replica, calibration.replica_threshold_v))
        if int(result.get("replica_pu_code", -1)) != calibration.pu_code:
            raise zq.CalibrationError(f"the replica table was run at pull-up code "
                                      f"{result.get('replica_pu_code')}, zq_cal holds {calibration.pu_code}")
        if expected != (calibration.pu_code, calibration.pd_code):
            raise zq.CalibrationError(f"zq_cal stopped at {calibration.pu_code} and {calibration.pd_code}, "
                                      f"the tables cross at {expected[0]} and {expected[1]}")
        if verify:
            calibration.check, parts["check"] = zq.check_run(setup, folder, calibration)
    calibration.cpu_s = float(sum(parts.values()))
    return calibration


def trim_codes(setup, folder, resistor_ohm=zq.RESISTOR_OHM, given=None):
    """Pull-up and pull-down codes from the loop alone, for a bench that needs nothing else of ZQ.

    Codes given (a bench's command line) take the place of the calibration.
    """
    if given:
        return tuple(int(code) for code in given), 0.0
    found = calibrate(setup, folder, resistor_ohm, verify=False)
    if found.fail:
        raise zq.CalibrationError(f"ZQ calibration against {resistor_ohm:g} ohm failed (see {folder})")
    return (found.pu_code, found.pd_code), found.cpu_s
