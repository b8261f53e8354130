# ============================================================================
# lockcase.py            cocotb run of one lock from reset
# ============================================================================

import json
import os
import time

import cocotb

from bausel.harness import ADDR_CTRL, Harness, make_plant

P_RESET = 10


@cocotb.test()
async def lock_from_reset(dut):
    config = json.loads(open(os.environ["BAUSEL_LOGIC_CONFIG"]).read())
    started = time.process_time()
    plant = make_plant(config["fit"], config["n"], seed=config["seed"])
    harness = Harness(dut, plant)
    await harness.start()
    harness.reset(4)
    trace = []

    async def sample(harness, state):
        band = int(state["band"], 2) if state["known"] else -1
        trace.append([state["time_ps"] * 1e-12, band, int(state["hold"] == "1"),
                      int(state["oe"] == "1"), int(state["locked"] == "1"), plant.vctl,
                      plant.frequency_log[-1][2] if plant.frequency_log else 0.0])

    # P is written as soon as the register block leaves reset
    await harness.run(8, hook=sample)
    if config["n"] // 2 != P_RESET:
        harness.write(ADDR_CTRL, (config["n"] // 2) << 4 | 0x3)
    await harness.run(config["cycles"] - 8, hook=sample)

    # Record
    rises = harness.rise_cycles("locked")
    last = harness.history[-1]
    period_s = 1 / plant.f_ref
    references, errors = plant.phase_errors()
    results = {
        "release_s": harness.release_ps * 1e-12,
        "locked_s": harness.history[rises[0]]["time_ps"] * 1e-12 if rises else None,
        "locked_falls": len(harness.fall_cycles("locked", rises[0])) if rises else 0,
        "cal_fail": last["cal_fail"] == "1",
        "oe_in_search": sum(1 for state in harness.history if state["hold"] == "1" and state["oe"] != "0"),
        "oe_at_end": last["oe"] == "1",
        "freeze_cycles": sum(1 for state in harness.history if state["freeze"] != "0"),
        "band": int(last["band"], 2),
        "edge_s": [float(value) for value in plant.fb_rises],
        "error_s": [float(value) for value in errors],
        "cycles": harness.cycle,
        "period_s": period_s,
        "trace": trace,
        "cpu_s": time.process_time() - started,
    }
    with open(os.path.join(os.environ["BAUSEL_LOGIC_RESULTS"], "lockcase.json"), "w") as stream:
        json.dump(results, stream)
