# Layout pictures for the datasheet
#
# Generates doc/plots/CELL_layout.png from build/layout/CELL.gds with the PDK's layer colours:
#   $PYTHON_EXE doc/plots/layout.py cp_core [cp_drv clkgen]
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


def save(source, target, width=WIDTH, least_height=200):
    """Write a small PNG of a whole GDS, every level of hierarchy shown."""
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(least_height, round(width * box.height() / box.width()))
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)} ({box.width():.1f} x {box.height():.1f} um)")


def picture(cell):
    save(ROOT / "build/layout" / f"{cell}.gds", ROOT / "doc/plots" / f"{cell}_layout.png")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["cp_core"]:
        picture(name)
