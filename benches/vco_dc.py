# ============================================================================
# vco_dc.py              vco_cell band 0 gain against a slice-free copy
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
from bausel import spice  # noqa: E402


def main():
    local = os.environ.get("BAUSEL_CORNER", "tt")
    corner = spice.bench_corner(workdir=spice.run_dir(f"vco_dc/{local}"),
                                cells=["vco_cell", "biasgen"])
    figures, removed = osc.cell_dc(corner)
    print(f"slice_elements = {removed}")
    for label in ("cell", "base"):
        gain, swing = figures[label]
        print(f"gain_{label} = {gain:.3f}")
        print(f"swing_{label}_v = {swing:.4f}")
    gain_loss, swing_loss = osc.losses(figures["cell"], figures["base"])
    print(f"gain_loss_pct = {gain_loss:.2f}")
    print(f"swing_loss_pct = {swing_loss:.2f}")


if __name__ == "__main__":
    main()
