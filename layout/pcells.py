import json

import pya

# variants and output are set by klayout -rd
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev library not found; check KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

with open(variants) as handle:
    wanted = json.load(handle)

for variant in wanted:
    declaration = library.layout().pcell_declaration(variant["pcell"])
    if declaration is None:
        raise SystemExit(f"no PCell {variant['pcell']}")
    values = {p.name: p.default for p in declaration.get_parameters()}
    unknown = set(variant["params"]) - set(values)
    if unknown:
        raise SystemExit(f"{variant['cell']}: unknown parameters {sorted(unknown)}")
    values.update(variant["params"])
    pcell = layout.add_pcell_variant(library, declaration.id(), values)

    # flat copy under our own name
    cell = layout.create_cell(variant["cell"])
    cell.insert(pya.CellInstArray(pcell, pya.Trans()))
    cell.flatten(True)

names = {v["cell"] for v in wanted}
for index in [c.cell_index() for c in layout.each_cell()]:
    if layout.cell(index).name not in names:
        layout.delete_cell(index)

layout.write(output)
