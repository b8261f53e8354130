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


@cocotb.test()
async def reset_outputs(dut):
    harness = Harness(dut, None, fb_mode="clock", fb_period_ps=FB_PERIOD_PS)
    await harness.start()
    record = []
    unknown = 0

    # From power-up
    harness.reset(3)
    await harness.run(3)
    unknown += await unknown_bits(harness, "in reset from power-up", record)
    await harness.run(4)
    unknown += await unknown_bits(harness, "after release", record)

    # From the middle of the search
    await harness.run(60)
    harness.reset(3)
    await harness.run(3)
    unknown += await unknown_bits(harness, "in reset mid-search", record)
    await harness.run(4)
    unknown += await unknown_bits(harness, "after second release", record)

    with open(os.path.join(os.environ["BAUSEL_LOGIC_RESULTS"], "reset.json"), "w") as stream:
        json.dump({"unknown_outputs": unknown, "checks": 4, "record": record}, stream, indent=1)
