# ============================================================================
# plot.py   PNG views of the drawn core and pixel
# ============================================================================

import os

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

#          layout                     image                    long side, px
PLOTS = [("build/layout/core.gds",   "doc/core_layout.png",   1300),
         ("build/layout/pixel.gds",  "doc/pixel_layout.png",  1000)]

MARGIN = 0.02                   # of the long side, around the cell


def plot(layout, image, pixels):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("cell-box-visible", "false")
    view.load_layout(layout, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    box = view.cellview(0).cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin)

    # caption along the bottom edge: which script and which GDS
    caption = pya.Annotation()
    caption.p1 = pya.DPoint(box.left + margin, box.bottom + margin / 2)
    caption.p2 = pya.DPoint(box.right - margin, box.bottom + margin / 2)
    caption.fmt = f"layout/plot.py, {layout} from make layout"
    caption.style = pya.Annotation.StyleLine
    view.insert_annotation(caption)

    scale = pixels / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.save_image_with_options(image, width, height, 0, 1, 0, box, False)
    print(f"{image}: {width} x {height} px")


if __name__ == "__main__":
    os.makedirs("doc", exist_ok=True)
    for layout, image, pixels in PLOTS:
        plot(layout, image, pixels)
