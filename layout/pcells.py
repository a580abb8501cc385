import os
import sys

import pya

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# cell name, pcell, parameters
DEVICES = [
    ("npn_8", "npn13G2", {"Nx": 8}),
    ("npn_4", "npn13G2", {"Nx": 4}),
    ("npn_2", "npn13G2", {"Nx": 2}),
    ("rppd_re", "rppd", {"w": "69u", "l": "0.5u", "b": 0}),
    ("rppd_rer", "rppd", {"w": "17.25u", "l": "0.5u", "b": 0}),
    ("rppd_rb", "rppd", {"w": "1u", "l": "0.5u", "b": 0}),
    ("rppd_rc3", "rppd", {"w": "2u", "l": "2.2u", "b": 0}),
    ("rppd_rsh", "rppd", {"w": "2u", "l": "1.74u", "b": 0}),
    ("rppd_rc", "rppd", {"w": "1u", "l": "7.4u", "b": 0}),
    ("rppd_rhc", "rppd", {"w": "4u", "l": "2.94u", "b": 0}),
    ("rppd_rpd", "rppd", {"w": "2u", "l": "3.71u", "b": 0}),
    ("cmim_cb", "cmim", {"w": "26u", "l": "26u"}),
    ("cmim_pad", "cmim", {"w": "5.7u", "l": "5.7u"}),
    ("cmim_chc", "cmim", {"w": "30u", "l": "30u"}),
    ("cmim_cbr", "cmim", {"w": "60u", "l": "60u"}),
    ("cmim_cv", "cmim", {"w": "66.5u", "l": "66.5u"}),
    # Md and Mdc in three wide fingers, because Magic extracts every finger as its own
    # device and each one slows every transient of the whole circuit
    ("nmoshv_md", "nmosHV", {"w": "60u", "l": "2u", "ng": 3}),
    ("nmoshv_mdc", "nmosHV", {"w": "60u", "l": "0.5u", "ng": 3}),
    ("ptap", "ptap1", {"w": "1u", "l": "1u"}),
    ("ptap_md", "ptap1", {"w": "1u", "l": "20u"}),
]


def make(name, pcell, parameters, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"pcells: {pcell} is not in SG13_dev")
    top = layout.create_cell(name)
    top.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    layout.write(os.path.join(folder, name + ".gds"))
    box = top.dbbox()
    print(f"{name}: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
wanted = sys.argv[2:]
for name, pcell, parameters in DEVICES:
    if not wanted or name in wanted:
        make(name, pcell, parameters, folder)
