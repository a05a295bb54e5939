"""Picture of the drawn core, build/gds/core.gds to doc/core_layout.png, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import pya

LIMIT_BYTES = 300_000

# a dense layout can overrun the size limit with stipples, so outlines and then a narrower picture follow
STYLES = ((800, False), (800, True), (600, True))


def kit_layer_properties():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for kit in (root / "ihp-sg13g2", root):
        lyp = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
        if lyp.is_file():
            return lyp
    raise RuntimeError(f"no sg13g2.lyp under {root}")


def render(gds, png, top):
    if not gds.is_file() or gds.stat().st_size == 0:
        raise RuntimeError(f"{gds}: missing or empty")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "1")
    view.load_layout(str(gds), False)
    layout = view.active_cellview().layout()
    cell = layout.cell(top)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"{gds}: no drawn cell {top}")
    view.active_cellview().cell = cell
    view.load_layer_props(str(kit_layer_properties()))
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    draft = png.with_name(png.stem + ".draft.png")
    png.parent.mkdir(parents=True, exist_ok=True)
    for width, outlines in STYLES:
        view.set_config("no-stipple", "true" if outlines else "false")
        view.save_image(str(draft), width, max(1, round(width * box.height() / box.width())))
        if draft.stat().st_size < LIMIT_BYTES:
            draft.replace(png)
            return
    draft.unlink()
    raise RuntimeError(f"{png}: over {LIMIT_BYTES} bytes in every style")


# klayout -rd sets these as globals
try:
    render(Path(globals().get("gds", "build/gds/core.gds")),
           Path(globals().get("png", "doc/core_layout.png")),
           globals().get("top", "core"))
except RuntimeError as error:
    print(f"render: {error}", file=sys.stderr)
    sys.exit(1)
