# Routed controller picture
#
# Generates doc/plots/ctrl_layout.png from the GDS that `make flow` writes:
#   $PYTHON_EXE doc/plots/ctrl_layout.py
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build/flow/results/ihp-sg13g2/taiga_ctrl/base/6_final.gds"
TARGET = ROOT / "doc/plots/ctrl_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 400


def picture():
    """Write a small PNG of the routed block, cells flattened into view."""
    if not SOURCE.is_file():
        raise SystemExit(f"no {SOURCE.relative_to(ROOT)}: run make flow first")
    view = lay.LayoutView()
    view.load_layout(str(SOURCE), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(TARGET), WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"wrote {TARGET.relative_to(ROOT)} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    picture()
