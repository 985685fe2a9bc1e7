# gb_core layout picture
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot.py: the klayout module is missing; run with $PYTHON_EXE (/opt/eda/bin/python3)")

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/gb_core.gds"
PNG = ROOT / "doc/gb_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"plot.py: {GDS.relative_to(ROOT)} is missing; run make layout first")

    # draw every level with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1100, 640)
    print(f"plot.py: wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
