import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(argv):
    output, pcell = argv[0], argv[1]
    params = dict(item.split("=", 1) for item in argv[2:])
    layout = pya.Layout()
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        sys.exit(f"error: SG13_dev has no PCell {pcell}")

    # Flatten into one plain cell named after the file, so the placer sees no PCell context.
    top = layout.create_cell(os.path.splitext(os.path.basename(output))[0])
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(output, options)


if __name__ == "__main__":
    main(sys.argv[1:])
