# sg13g2_pr.gds holds the npn13G2 with one emitter only, and Magic's own npn generator
# draws GDS that the kit's DRC deck refuses, so the Nx=2 finger comes from the kit's PCell.
import os
import sys

import pya


def kit_library():
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    return pya.Library.library_by_name("SG13_dev")


def main(path):
    library = kit_library()
    if library is None:
        sys.exit("kit_cells: the SG13_dev PCell library did not load")

    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
    if variant is None or variant.bbox().empty():
        sys.exit("kit_cells: npn13G2 with Nx=2 came out empty")

    finger = layout.create_cell("npn13G2_nx2")
    finger.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    layout.write(path, pya.SaveLayoutOptions())


if __name__ == "__main__":
    main(sys.argv[1])
