# =============================================================================
# pcell.py  One SG13_dev PCell variant, flattened into its own GDS
# =============================================================================
# klayout -zz -rd cell=nmos -rd params="w=2u l=0.13u ng=1" -rd name=NAME -rd out=FILE -r pcell.py

import pya

values = dict(pair.split("=", 1) for pair in params.split())
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
device = layout.create_cell(cell, "SG13_dev", values)
if device is None:
    raise RuntimeError(f"SG13_dev has no PCell {cell}")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
top.write(out)
