# ============================================================================
# gen_devices.py  kit PCells written one per GDS
# ============================================================================
# $PYTHON_EXE layout/gen_devices.py REQUESTS.json OUTDIR
import json
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# one PCell per layout, flattened into a top cell of the request's name
requests, outdir = json.load(open(sys.argv[1])), sys.argv[2]
os.makedirs(outdir, exist_ok=True)
for req in requests:
    path = os.path.join(outdir, req["name"] + ".gds")
    if os.path.exists(path):
        continue
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell(req["pcell"], "SG13_dev", req["params"])
    if pcell is None:
        sys.exit("gen_devices: no PCell %s in SG13_dev" % req["pcell"])
    top = layout.create_cell(req["name"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(path + ".tmp", options)
    os.replace(path + ".tmp", path)
    print("gen_devices: wrote", path)
