import json

import pya

variants = json.loads(open(spec).read())  # noqa: F821 (set by -rd)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# EACH VARIANT AS A PLAIN CELL
# The proxy cell is copied into a cell named by the layout script, so that the GDS holds no library context.
for name, (pcell, parameters) in sorted(variants.items()):
    proxy = layout.create_cell(pcell, "SG13_dev", parameters)
    if proxy is None or proxy.bbox().empty():
        raise RuntimeError(f"{pcell} {parameters} drew nothing")
    cell = layout.create_cell(name)
    cell.copy_tree(proxy)
    layout.delete_cell(proxy.cell_index())

for cell in list(layout.top_cells()):
    if cell.name not in variants:
        layout.delete_cell(cell.cell_index())

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
layout.write(out, options)  # noqa: F821 (set by -rd)
