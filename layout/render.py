"""Render drawn cells side by side into a PNG.

    $PYTHON_EXE layout/render.py OUT.png RUN GDS...

Each GDS's top cell is placed left to right, bottom-aligned, 10 um apart, and
named under itself; RUN goes in the caption. A top cell already read with an
earlier file (a leaf inside the core) is taken from there. Colours are the
kit's layer properties. The image is WIDTH_PX wide, or narrower where that
would make it more than HEIGHT_PX tall (the RF path's top cell stands on
end). The file is for the datasheet, not for any check.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
# Width of one caption letter: the font is drawn in pixels, about 2 um here
NAME_UM = 2.0
WIDTH_PX = 1200
HEIGHT_PX = 900
# Room under the cells for the caption, and a line of it, in pixels
CAPTION_PX = 40
LINE_PX = 14
CAPTION = (63, 0)


def main(out, run, paths):
    layout = db.Layout()
    layout.dbu = 0.001
    tops = []
    for path in paths:
        # Name the file's top cell before merging it
        alone = db.Layout()
        alone.read(path)
        if len(alone.top_cells()) != 1:
            raise SystemExit(f"render: {path} has no single top cell")
        name = alone.top_cell().name
        if not layout.has_cell(name):
            layout.read(path)
        tops.append(layout.cell(name))
    # Keep the top cells' port names, drop every other text
    ports = {}
    for cell in tops:
        ports[cell.name] = [s.dtext for li in layout.layer_indexes()
                            for s in cell.shapes(li).each() if s.is_text()]
    for cell in layout.each_cell():
        for li in layout.layer_indexes():
            texts = [s for s in cell.shapes(li).each() if s.is_text()]
            for shape in texts:
                cell.shapes(li).erase(shape)
    sheet = layout.create_cell("core_leaves")
    caption = layout.layer(*CAPTION)
    # Set the names' lines a font's height apart at the image's scale
    # The font is drawn in pixels, so a tall cell, drawn at fewer pixels to
    # the um, needs the lines further apart in um.
    wide = sum(max(c.dbbox().width(), NAME_UM * len(c.name)) + GAP_UM for c in tops) - GAP_UM
    tall = max(c.dbbox().height() for c in tops)
    um_px = max(wide / WIDTH_PX, tall / (HEIGHT_PX - CAPTION_PX))
    name_y = -max(3.0, LINE_PX * um_px)
    run_y = name_y - max(4.0, LINE_PX * um_px)
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        at = db.DTrans(x - box.left, -box.bottom)
        sheet.insert(db.DCellInstArray(cell.cell_index(), at))
        # Join the names of pins that share a place
        places = {}
        for text in ports[cell.name]:
            key = (round(text.x, 2), round(text.y, 2))
            places.setdefault(key, (text, []))[1].append(text.string)
        for text, names in places.values():
            label = " / ".join(sorted(set(names)))
            sheet.shapes(caption).insert(db.DText(label, at * text.trans, 0.6, 0))
        # Name each leaf under it
        sheet.shapes(caption).insert(db.DText(cell.name, db.DTrans(x, name_y), 2.0, 0))
        # Leave room for a name wider than its cell
        x += max(box.width(), NAME_UM * len(cell.name)) + GAP_UM
    sheet.shapes(caption).insert(
        db.DText(f"drawn by make layout, {run}", db.DTrans(0.0, run_y), 2.0, 0))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "2.0")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("core_leaves").cell_index(), index)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.add_missing_layers()
    view.max_hier()
    # Fit the cells and the last name, which the box of texts omits
    full = sheet.dbbox()
    full = db.DBox(full.left, full.bottom, max(full.right, x - GAP_UM), full.top).enlarged(2.0)
    view.zoom_box(full)
    width = WIDTH_PX
    height = int(width * full.height() / full.width()) + CAPTION_PX
    if height > HEIGHT_PX:
        width = int((HEIGHT_PX - CAPTION_PX) * full.width() / full.height())
        height = HEIGHT_PX
    view.save_image(out, width, height)
    print(f"render: {out}, {width} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: render.py OUT.png RUN GDS...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
