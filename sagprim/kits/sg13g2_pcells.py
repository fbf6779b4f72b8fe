# Runs inside klayout -zz with KLAYOUT_PATH at the kit; spec is a JSON file path.
import json
import sys

import pya

PCELL = {"nmos": "nmos", "pmos": "pmos", "mim": "cmim"}

options = pya.SaveLayoutOptions()
options.write_context_info = False

with open(spec) as handle:  # noqa: F821 (set by -rd)
    request = json.load(handle)

if pya.Library.library_by_name("SG13_dev") is None:
    print("error: library SG13_dev not found; is KLAYOUT_PATH set to the kit's klayout folder?")
    sys.exit(2)

for device in request["devices"]:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    nf = int(device["nf"])
    if device["kind"] == "mim":
        params = {"w": f"{device['w']:.4f}u", "l": f"{device['l']:.4f}u"}
    else:
        params = {
            "w": f"{device['w'] * nf:.4f}u",
            "l": f"{device['l']:.4f}u",
            "ng": str(nf),
        }
    pcell = layout.create_cell(PCELL[device["kind"]], "SG13_dev", params)
    if pcell is None:
        print(f"error: SG13_dev has no PCell {PCELL[device['kind']]}")
        sys.exit(2)
    top = layout.create_cell(device["name"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.cleanup()
    path = f"{request['outdir']}/{device['name']}.gds"
    layout.write(path, options)
    print(f"wrote {path} {top.bbox()}")
