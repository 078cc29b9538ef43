import json
import os
import sys

import pya

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# One flat cell for each sized device, named by the caller
for name, (device, parameters) in json.loads(devices).items():  # noqa: F821  set by klayout -rd
    declaration = library.layout().pcell_declaration(device)
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values.update(parameters)
    variant = layout.create_cell(device, "SG13_dev", values)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.write(output)  # noqa: F821  set by klayout -rd
