# Kit PCells as static cells in one GDS, for the Magic scripts of layout/:
# klayout -zz -r layout/kit_cells.py -rd out=GDS -rd cells='[("name", "pcell", {params}), ...]'
import ast
import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
for name, pcell, values in ast.literal_eval(cells):
    variant = layout.create_cell(pcell, "SG13_dev", values)
    layout.cell(layout.convert_cell_to_static(variant.cell_index())).name = name
    layout.delete_cell(variant.cell_index())
layout.write(out)
