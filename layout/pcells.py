import json

import pya

requests = json.load(open(spec_file))
library = pya.Library.library_by_name("SG13_dev")

output = pya.Layout()
output.dbu = 0.001
output.technology_name = "sg13g2"

# each variant is made in a scratch layout of its own and copied out as a static cell
for name, kind, parameters in requests:
    scratch = pya.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(kind)
    variant = scratch.add_pcell_variant(library, declaration.id(), parameters)
    target = output.create_cell(name)
    target.copy_tree(scratch.cell(variant))

output.write(gds_file)
