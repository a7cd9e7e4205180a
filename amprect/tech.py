"""SKY130 rules used by the generators, in nanometres, named after the kit's rule numbers."""

import math
import os
from pathlib import Path

KIT = "sky130A"
GRID = 5

# diffusion and tap
DIFFTAP_1 = 150      # diffusion width
DIFFTAP_3 = 270      # diffusion spacing, also gate to tap
DIFFTAP_8 = 180      # n-well enclosure of p diffusion
DIFFTAP_9 = 340      # n diffusion to n-well
DIFFTAP_10 = 180     # n-well enclosure of n tap
DIFFTAP_11 = 130     # p tap to n-well
TAP_AREA = 70110     # nsd.10b and psd.10b, nm2 (0.07011 um2)

# poly
POLY_1A = 150        # gate length
POLY_2 = 210         # poly spacing
POLY_4 = 75          # poly to diffusion
POLY_7 = 250         # diffusion extension past the gate
POLY_8 = 130         # poly extension past the diffusion
POLY_9 = 480         # poly resistor to poly or diffusion

# licon
LICON_1 = 170        # contact size
LICON_2 = 170        # contact spacing
LICON_5A = 40        # diffusion enclosure of contact
LICON_5C = 60        # diffusion enclosure of contact, one direction
LICON_7 = 120        # tap enclosure of contact, one direction
LICON_8 = 50         # poly enclosure of contact
LICON_8A = 80        # poly enclosure of contact, one direction
LICON_11 = 55        # diffusion contact to gate
LICON_14 = 190       # poly contact to diffusion
LICON_1C = 2000      # poly resistor contact slot length

# local interconnect
LI_1 = 170
LI_3 = 170
LI_5 = 80            # li enclosure of a contact, one direction
LI_6 = 56100         # minimum area, nm2 (0.0561 um2)

# mcon and metal 1
MCON_1 = 170
MCON_2 = 190
MET1_1 = 140
MET1_2 = 140
MET1_4 = 30
MET1_5 = 60
MET1_6 = 83000       # minimum area (0.083 um2)

# via 1 and metal 2
VIA_1A = 150
VIA_2 = 170
VIA_4A = 55          # met1 enclosure of via
VIA_5A = 85          # met1 enclosure of via, one direction
MET2_1 = 140
MET2_2 = 140
MET2_4 = 55
MET2_5 = 85
MET2_6 = 67600       # minimum area (0.0676 um2)

# via 2 and metal 3
VIA2_1A = 200
VIA2_2 = 200
VIA2_4 = 40          # met2 enclosure
VIA2_4A = 85         # met2 enclosure, one direction
MET3_1 = 300
MET3_2 = 300
MET3_4 = 65          # met3 enclosure of via2
MET3_6 = 240000      # minimum area (0.24 um2)

# via 3 and metal 4
VIA3_1 = 200
VIA3_2 = 200
VIA3_4 = 60          # met3 enclosure
VIA3_5 = 90          # met3 enclosure, one direction
MET4_1 = 300
MET4_2 = 300
MET4_3 = 65          # met4 enclosure of via3

# n-well and deep n-well
NWELL_1 = 840
NWELL_2A = 1270
NWELL_5A_OUT = 400   # n-well past the deep n-well edge, outside
NWELL_5A_IN = 1030   # n-well past the deep n-well edge, inside
NWELL_7 = 4500       # deep n-well to an unrelated n-well
DNWELL_2 = 3000
DNWELL_3 = 6300

# MiM capacitor cap_mim_m3_1
CAPM_1 = 1000        # width
CAPM_2A = 840        # spacing
CAPM_3 = 140         # metal 3 enclosure
CAPM_4 = 200         # capm enclosure of via3 (cut)
CAPM_5 = 200         # capm to an outside via3
CAPM_8 = 100         # capm to via2
CAPM_11 = 1340       # capm to unrelated metal 3

# MiM model coefficients at the typical corner, for sizing
CAPM_AREA_F_PER_UM2 = 2.0e-15
CAPM_PERIMETER_F_PER_UM = 0.19e-15

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": "n", "magic": "nfet", "lmin": 150, "wmin": 420},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "polarity": "p", "magic": "pfet", "lmin": 150, "wmin": 420},
    # lvt gates are painted as nfetlvt or pfetlvt, which Magic writes with the LVTN implant (125/44)
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "magic": "nfetlvt", "lmin": 150,
                      "wmin": 420},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "magic": "pfetlvt", "lmin": 350,
                      "wmin": 420},
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "wmin": CAPM_1, "lmin": CAPM_1},
    # the kit models res_xhigh_po at these widths and pnp_05v5 at these emitter sides only
    "res_xhigh_po": {"model": "sky130_fd_pr__res_xhigh_po", "widths": (350, 690, 1410, 2850, 5730), "lmin": 500},
    "pnp_05v5": {"model": "sky130_fd_pr__pnp_05v5", "emitters": (680, 3400)},
}


class TechError(ValueError):
    pass


def device(name):
    if name not in DEVICES:
        raise TechError(f"unknown device {name!r}; known: {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


def check_kit(kit):
    if kit != KIT:
        raise TechError(f"kit {kit!r} is not supported; amprect draws for {KIT} only")
    return kit


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"PDK_ROOT={root} holds no {KIT} folder")
    return Path(root)


def magicrc():
    path = pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise TechError(f"no Magic start-up file at {path}")
    return path


def snap(value):
    """Round a length in nm up to the manufacturing grid."""
    return int(math.ceil(value / GRID - 1e-9)) * GRID


def um(value):
    return f"{value / 1000:.3f}um"
