# Routed controller picture
#
# Generates doc/plots/ctrl_layout.png from the GDS that `make flow` writes:
#   $PYTHON_EXE doc/plots/ctrl_layout.py
from pathlib import Path

import layout

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build/flow/results/ihp-sg13g2/taiga_ctrl/base/6_final.gds"
TARGET = ROOT / "doc/plots/ctrl_layout.png"


def picture():
    if not SOURCE.is_file():
        raise SystemExit(f"no {SOURCE.relative_to(ROOT)}: run make flow first")
    layout.save(SOURCE, TARGET, width=400, least_height=0)


if __name__ == "__main__":
    picture()
