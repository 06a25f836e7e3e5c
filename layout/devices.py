# =============================================================================
# devices.py  kit PCells of output_core, written to one GDS
# =============================================================================
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/devices.py build/layout/devices.gds

import os
import sys

PYCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# -----------------------------------------------------------------------------
# Device variants
# -----------------------------------------------------------------------------
# Long rhigh resistors are drawn as even numbers of straight segments in
# series, so both ends sit at the top of the device row.
DEVICES = {
    "npn4":          ("npn13G2", {"Nx": 4}),
    "npn1":          ("npn13G2", {"Nx": 1}),
    "rppd_ballast":  ("rppd",    {"w": "10u",   "l": "0.5u",   "b": 0}),
    "rsil_odd":      ("rsil",    {"w": "0.5u",  "l": "0.5u",   "b": 0}),
    "rppd_damper":   ("rppd",    {"w": "20u",   "l": "0.5u",   "b": 0}),
    "rfcmim_bypass": ("rfcmim",  {"w": "16u",   "l": "16u",    "wfeed": "16u"}),
    "rfcmim_damper": ("rfcmim",  {"w": "10u",   "l": "10u",    "wfeed": "10u"}),
    "rppd_replica":  ("rppd",    {"w": "25u",   "l": "0.5u",   "b": 0}),
    "rsil_replica":  ("rsil",    {"w": "1u",    "l": "1.1u",   "b": 0}),
    "rppd_collector": ("rppd",   {"w": "1u",    "l": "4.2u",     "b": 0}),
    "rppd_bleed":    ("rppd",    {"w": "1u",    "l": "1.5u",   "b": 0}),
    "rppd_zero":     ("rppd",    {"w": "2u",    "l": "1.5u",   "b": 0}),
    "rppd_feed":     ("rppd",    {"w": "6u",    "l": "0.5u",   "b": 0}),
    "rhigh_trickle": ("rhigh",   {"w": "0.5u",  "l": "42.25u", "b": 0}),
    "rhigh_inverter": ("rhigh",  {"w": "0.5u",  "l": "33.5u",  "b": 0}),
    "rhigh_feed":    ("rhigh",   {"w": "0.5u",  "l": "2.5u",     "b": 0}),
    "rppd_share":    ("rppd",    {"w": "1u",    "l": "2.5u",   "b": 0}),
    "rppd_helper":   ("rppd",    {"w": "0.5u",  "l": "4u",     "b": 0}),
    "rhigh_pulldown": ("rhigh",  {"w": "1u",    "l": "3.2u",   "b": 0}),
    "cmim_comp":     ("cmim",    {"w": "40u",   "l": "40u"}),
    "nmoshv_inverter": ("nmosHV", {"w": "2u",   "l": "0.45u",  "ng": 1}),
    "nmoshv_off":    ("nmosHV",  {"w": "4u",    "l": "0.45u",  "ng": 2}),
    "ptap":          ("ptap1",   {"w": "1u",    "l": "1u"}),
}


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in DEVICES.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        layout.delete_cell(variant.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
