import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
EXTBLOCK = (111, 0)


def load_pcells():
    sys.path.append(os.path.join(KLAYOUT, "python"))
    sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya.Library.library_by_name("SG13_dev")


# NPN CELLS
# The kit's fixed cell has one emitter, so wider devices come from the kit's PCell.
def write_npn(path, counts):
    library = load_pcells()
    layout = pya.Layout()
    layout.dbu = 0.001
    declaration = library.layout().pcell_declaration("npn13G2")
    for count in counts:
        variant = layout.add_pcell_variant(library, declaration.id(), {"Nx": count})
        cell = layout.create_cell("npn13G2_nx%d" % count)
        cell.copy_tree(layout.cell(variant))
        layout.delete_cell(variant)
    layout.write(path)


# RESISTOR MARKER
# Magic writes rppd without EXTBlock, and without it the extraction does not see the resistor.
def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    marker = layout.layer(*EXTBLOCK)
    salicide_block = layout.layer(28, 0)
    implant = layout.layer(14, 0)
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd") or not cell.shapes(marker).is_empty():
            continue
        region = pya.Region(cell.shapes(salicide_block)) + pya.Region(cell.shapes(implant))
        cell.shapes(marker).insert(region.bbox())
    layout.write(path)


# PICTURE
def write_png(path, image, width=3200):
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(image, width, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    command = sys.argv[1]
    if command == "npn":
        write_npn(sys.argv[2], [int(count) for count in sys.argv[3:]])
    elif command == "extblock":
        add_extblock(sys.argv[2])
    elif command == "png":
        write_png(sys.argv[2], sys.argv[3])
    else:
        sys.exit("unknown command %s" % command)
