"""Layer table and kit PCell call shared by the layout scripts."""

import os
import subprocess

import gdstk

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]
PIN_DATATYPE = 2

PCELL_SCRIPT = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
parameters = dict(item.split("=", 1) for item in params.split(","))
for key in ("NumberOfSegments",):
    if key in parameters:
        parameters[key] = int(parameters[key])
proxy = layout.create_cell(device, "SG13_dev", parameters)
static = layout.convert_cell_to_static(proxy.cell_index())
layout.delete_cell(proxy.cell_index())
layout.cell(static).name = name
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
"""


def kit_pcell(library, device, parameters, name, folder):
    """One kit PCell written by KLayout and read back as a gdstk cell."""
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, name + "_pcell.py")
    with open(script, "w") as handle:
        handle.write(PCELL_SCRIPT)
    out = os.path.join(folder, name + ".gds")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    text = ",".join(f"{key}={value}" for key, value in parameters.items())
    subprocess.run(["klayout", "-zz", "-rd", f"device={device}", "-rd", f"params={text}", "-rd", f"out={out}",
                    "-rd", f"name={name}", "-r", script], check=True, env=environment, stdout=subprocess.DEVNULL)
    cell = gdstk.read_gds(out).top_level()[0]
    library.add(cell)
    return cell
