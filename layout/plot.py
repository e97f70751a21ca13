"""Write a PNG of each drawn cell found in build/layout into doc/."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["hueptat_core", "hueptat_mirror", "hueptat_startup", "hueptat_refbranch", "hueptat_ptatbranch", "hueptat_filter_timer", "hueptat_buf_ref", "hueptat_buf_ptat"]
WIDTH = 900
HEIGHT = 700

# The capacitor plates and their metals are left out, and the capacitor layer is drawn as
# an outline, so that the devices under the capacitors stay readable.
HIDDEN = {(70, 20), (70, 44), (71, 20), (235, 4)}
OUTLINE = {(89, 44)}


def plot(gds: Path, png: Path, layer_props: Path) -> None:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if layer_props.exists():
        view.load_layer_props(str(layer_props))
    view.max_hier()
    for node in view.each_layer():
        layer = (node.source_layer, node.source_datatype)
        if layer in HIDDEN:
            node.visible = False
        if layer in OUTLINE:
            node.fill_color = 0xFFFFFF
            node.dither_pattern = 0
            node.width = 2
            node.transparent = True
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main() -> int:
    layer_props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    (ROOT / "doc").mkdir(exist_ok=True)
    drawn = [cell for cell in CELLS if (ROOT / "build/layout" / f"{cell}.gds").exists()]
    if not drawn:
        print("no drawn cell in build/layout", file=sys.stderr)
        return 1
    for cell in drawn:
        png = ROOT / "doc" / f"{cell}.png"
        plot(ROOT / "build/layout" / f"{cell}.gds", png, layer_props)
        print(f"{png.relative_to(ROOT)}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
