# ============================================================================
# flow.py                sequencer through the stock OpenROAD flow
# ============================================================================

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from bausel.flowreport import CORNERS, FlowReportError, flow_figures  # noqa: E402

STAGE = Path("asap7") / "sequencer" / "base"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    start = time.monotonic()
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)])
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    if result.returncode != 0:
        print(f"flow bench: run.sh stopped with exit status {result.returncode}", file=sys.stderr)
        return 1

    try:
        figures = flow_figures(work / "reports" / STAGE, work / "logs" / STAGE)
    except FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
