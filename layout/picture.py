# Layer picture of drawn leaves, placed side by side, for the documents
# Run with klayout -zz -rd out=PNG -rd cells="a.gds b.gds" -rd width=PIXELS -r layout/picture.py

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP = 10.0  # um between leaves


def main():
    files = cells.split()  # noqa: F821 (set by -rd)
    if not files:
        raise RuntimeError("picture: no layouts given")
    sheet = pya.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("sheet")
    x = 0
    for path in files:
        if not os.path.exists(path):
            raise RuntimeError("picture: %s is missing" % path)
        leaf = pya.Layout()
        leaf.read(path)
        source = leaf.top_cell()
        target = sheet.create_cell(source.name)
        target.copy_tree(source)
        box = target.bbox()
        top.insert(pya.CellInstArray(target.cell_index(), pya.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP * 1000)

    # labels and text layers say nothing at this scale
    for index in sheet.layer_indexes():
        info = sheet.get_info(index)
        if info.datatype == 25 or info.layer == 63:
            for cell in sheet.each_cell():
                cell.shapes(index).clear()

    folder = os.path.dirname(out) or "."  # noqa: F821
    os.makedirs(folder, exist_ok=True)
    scratch = os.path.join(folder, ".picture.gds")
    sheet.write(scratch)
    view = pya.LayoutView()
    view.load_layout(scratch)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    bbox = top.bbox()
    pixels = int(width)  # noqa: F821
    view.save_image(out, pixels, max(100, int(pixels * bbox.height() / max(1, bbox.width()))))  # noqa: F821
    os.remove(scratch)
    print("picture: %s" % out)  # noqa: F821


main()
