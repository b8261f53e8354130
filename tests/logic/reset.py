# ============================================================================
# reset.py               unknown outputs after reset in Icarus
# ============================================================================

import json
import os

import cocotb
from bausel.harness import OUTPUTS, Harness, bits

FB_PERIOD_PS = 3100


async def unknown_bits(harness, label, record):
    """Unknown output bits, with rdata read at every address."""
    count = 0
    for addr in range(4):
        await harness.read_bits(addr)
        for name in OUTPUTS:
            if name == "rdata" or addr == 0:
                text = bits(getattr(harness.dut, name))
                unknown = sum(bit not in "01" for bit in text)
                if unknown:
                    record.append(f"{label}: {name} = {text} (addr {addr})")
                count += unknown
    return count


async def from_unknown(dut, record):
    """rst_n unknown for two clk edges, then low, with fb_clk running throughout."""
    harness = Harness(dut, None, fb_mode="clock", fb_period_ps=FB_PERIOD_PS)
    await harness.start(drive_reset=False)
    await harness.run(2)
    unknown = 0

    harness.reset(3)
    await harness.run(3)
    unknown += await unknown_bits(harness, "in reset from an unknown rst_n", record)
    await harness.run(4)
    unknown += await unknown_bits(harness, "after release", record)

    await harness.run(60)
    harness.reset(3)
    await harness.run(3)
    unknown += await unknown_bits(harness, "in reset mid-search", record)
    await harness.run(4)
    unknown += await unknown_bits(harness, "after second release", record)
    return unknown, 4


async def from_zero(dut, record):
    """rst_n low from time zero with no edge, and fb_clk stopped as the divider leaves it."""
    harness = Harness(dut, None, fb_mode="none")
    await harness.start()
    unknown = 0

    harness.reset(3)
    await harness.run(1)
    unknown += await unknown_bits(harness, "at the first clk edge with rst_n low from time zero", record)
    await harness.run(2)
    unknown += await unknown_bits(harness, "in reset from time zero", record)
    await harness.run(4)
    unknown += await unknown_bits(harness, "after release", record)
    await harness.run(60)
    unknown += await unknown_bits(harness, "in the search after release", record)
    return unknown, 4


@cocotb.test()
async def reset_outputs(dut):
    config = json.loads(open(os.environ["BAUSEL_LOGIC_CONFIG"]).read())
    record = []
    if config.get("start") == "zero":
        unknown, checks = await from_zero(dut, record)
    else:
        unknown, checks = await from_unknown(dut, record)
    with open(os.path.join(os.environ["BAUSEL_LOGIC_RESULTS"], "reset.json"), "w") as stream:
        json.dump({"unknown_outputs": unknown, "checks": checks, "record": record}, stream, indent=1)
