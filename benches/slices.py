# ============================================================================
# slices.py              vco_cell band-slice loading at band 0
# ============================================================================

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bausel import spice          # noqa: E402
from osc import cell_dc, losses   # noqa: E402

CELLS = ["vco_cell", "biasgen"]


def main():
    corner = spice.bench_corner(cells=CELLS)
    figures, removed = cell_dc(corner)
    print(f"vco_cell at band 0 against a copy without its {removed} band slice elements")
    for label in ("cell", "base"):
        gain, swing = figures[label]
        print(f"vco_dc_gain_b0_{label} = {gain:.3f}")
        print(f"vco_dc_swing_b0_{label}_v = {swing:.4f}")

    gain_loss, swing_loss = losses(figures["cell"], figures["base"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"slices_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"gain_loss_pct = {gain_loss:.2f}")
    print(f"swing_loss_pct = {swing_loss:.2f}")


if __name__ == "__main__":
    main()
