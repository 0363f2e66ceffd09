"""PCell instances of a drawn cell

Run inside KLayout: klayout -zz -r tests/pcells.py -rd gds=CELL.gds
"""

import json

import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821
top = layout.top_cell()

# list each instance with its PCell's size parameters
found = []
for instance in top.each_inst():
    cell = instance.cell
    if cell.is_pcell_variant():
        parameters = cell.pcell_parameters_by_name()
        found.append({"pcell": cell.pcell_declaration().name(),
                      "parameters": {name: str(parameters[name]) for name in ("w", "l", "ng", "b", "ps") if name in parameters}})
    else:
        found.append({"cell": cell.name})
print(json.dumps(found))
