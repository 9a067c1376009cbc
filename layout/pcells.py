import json

import pya

# DEVICES
# Run by klayout -zz with specfile and gdsfile given by -rd. Each entry becomes one static cell.
library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, parameters) in json.load(open(specfile)).items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
layout.cleanup()
layout.write(gdsfile)
