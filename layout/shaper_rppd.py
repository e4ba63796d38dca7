# Shaper resistor unit

import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev PCells

# unit of Rs, Rf and Rz, as in the schematic
UNIT = {"w": "0.5u", "l": "109u", "b": 1}

output = sys.argv[1]

# Draw the unit with the kit's KLayout PCell, because Magic's own rppd generator leaves
# out the EXTBlock layer that DRC and LVS need. The PCell is then copied into a plain
# cell, which Magic reads as it is.
print(f"rppd_unit: drawing rppd {UNIT}")
library = pya.Layout()
proxy = library.create_cell("rppd", "SG13_dev", UNIT)
layout = pya.Layout()
layout.dbu = library.dbu
unit = layout.create_cell("rppd_unit")
unit.copy_tree(proxy)

# write the cell
box = unit.bbox()
print(f"rppd_unit: {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"rppd_unit: wrote {output}")
