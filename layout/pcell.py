# One kit device from its PCell
# Run by layout/integrator1.py as: klayout -zz -n sg13g2 -rd device=nmos -rd params="w=2u l=0.13u ng=1" -rd name=NAME -rd out=FILE -r layout/pcell.py
import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the kit's device library SG13_dev is not loaded: set KLAYOUT_PATH")
values = dict(pair.split("=", 1) for pair in params.split())

layout = pya.Layout()
layout.dbu = 0.001
device_cell = layout.create_cell(device, "SG13_dev", values)
if device_cell is None:
    raise RuntimeError(f"no PCell {device}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))

# Flatten it, so the GDS holds one plain cell
top.flatten(True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(out, options)
print(f"pcell: {name} {top.dbbox()}")
