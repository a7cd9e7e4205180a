"""Two-stage differential-drive rectifier: stage 1 on the substrate, stage 2 in a deep n-well, Ci and CL below."""

from .. import tech
from ..geometry import Cell, box
from ..primitives.mim_array import mim_array
from ..route import PAD, strap, via_stack
from ..sizing.rectifier import size as rectifier_size
from .rect_stage import rect_stage

STAGE_GAP = 5000       # stage 1 n-well (VMID) to the stage 2 deep n-well ring (VOUT), past nwell.7
STORE_GAP = 3000       # stage 1 to the tops of Ci and CL
RISER = 900            # VMID and VOUT risers either side of the centre line
TIE = 1000             # metal 1 ties between rails and rings
RF_STRAP = 2000


def rectifier(size=None, name="rectifier", stage2_body="dnwell"):
    """stage2_body "substrate" draws stage 2 with its nfets on the substrate, for the study against the deep n-well."""
    size = size or rectifier_size()
    first = rect_stage("substrate", size.stage)
    second = rect_stage(stage2_body, size.stage)
    reach = tech.CAPM_11 + PAD + 300
    store = mim_array("cstore", size.store_unit, size.store_unit, size.store_units, size.store_pattern, reach=reach)
    cell = Cell(name)

    # stages stacked on one centre line
    pair1, pair2 = first.info["pair"], second.info["pair"]
    center = pair1.info["center"]
    if pair2.info["center"] != center:
        raise ValueError("the two stages must share their centre line")
    top1 = first.bbox()[3]
    y2 = top1 + STAGE_GAP - second.bbox()[1]
    cell.instance(first, 0, 0)
    cell.instance(second, 0, y2)

    # Ci on the left and CL on the right, top plates reaching in to the risers
    top_x, top_y = store.pins["TOP"][0]
    store_top = store.info["plate"].y1
    y_store = first.bbox()[1] - STORE_GAP - store_top
    x_ci = center - RISER + PAD // 2 - top_x
    ci = cell.instance(store, x_ci, y_store)
    cl = cell.instance(store, 2 * center - x_ci, y_store, mirror_x=True)
    y_top_plates = y_store + top_y

    # VSS: stage 1 ring and rail, and the bottom plates of Ci and CL
    body1 = pair1.pins["BODY"][0][1]
    lo1 = pair1.pins["LO"][0][1]
    strap(cell, "metal1", center - TIE, body1, center + TIE, lo1)
    y_vss = y_store + store_top + STORE_GAP // 2
    vss_left = ci.place(store.info["plate"]).x0 + PAD
    vss_right = cl.place(store.info["plate"]).x1 - PAD
    strap(cell, "metal1", vss_left - PAD // 2, y_vss - PAD // 2, vss_right + PAD // 2, y_vss + PAD // 2)
    strap(cell, "metal1", center - TIE, y_vss, center + TIE, body1)
    for x in (vss_left, vss_right):
        strap(cell, "metal3", x - PAD // 2, y_store + store_top - PAD, x + PAD // 2, y_vss + PAD // 2)
        via_stack(cell, x, y_vss, "metal1", "metal3")
    vss_label = box("metal1", vss_left, y_vss, 400, 400)

    # VMID: stage 1 HI up to stage 2 ring and rail, and down to Ci
    hi_ring1 = pair1.pins["HI_RING"][0][1]
    body2 = y2 + pair2.pins["BODY"][0][1]
    lo2 = y2 + pair2.pins["LO"][0][1]
    y_vmid = (top1 + y2 + second.bbox()[1]) // 2
    if stage2_body == "dnwell":
        strap(cell, "metal1", center - TIE, hi_ring1, center + TIE, body2)
        strap(cell, "metal1", center - TIE, body2, center + TIE, lo2)
        via_stack(cell, center - RISER, y_vmid, "metal1", "metal3")
        vmid_label = box("metal1", center + TIE, y_vmid, 400, 400)
    else:
        # on metal 2 over the stage 2 ring, which is VSS through the substrate here
        plate1 = pair1.info["hi_plate"]
        y_hi1 = (plate1.y0 + plate1.y1) // 2
        strap(cell, "metal2", center - RISER - PAD // 2, y_hi1, center - RISER + PAD // 2, lo2 + PAD // 2)
        via_stack(cell, center - RISER, y_hi1, "metal1", "metal2")
        # the LO rail is 0.29 um tall, so a bare via1 lands on it where a stack pad would not fit
        strap(cell, "metal1", center - RISER - PAD // 2, lo2 - 145, center - RISER + PAD // 2, lo2 + 145)
        cell.add(box("via1", center - RISER, lo2, 260, 260))
        via_stack(cell, center - RISER, y_vmid, "metal2", "metal3")
        vmid_label = box("metal2", center - RISER, y_vmid - PAD, 400, 400)
    strap(cell, "metal3", center - RISER - PAD // 2, y_vmid, center - RISER + PAD // 2, y_top_plates)
    via_stack(cell, center - RISER, y_top_plates, "metal3", "metal4")

    # VOUT: stage 2 HI down to CL
    plate2 = pair2.info["hi_plate"]
    y_vout = y2 + (plate2.y0 + plate2.y1) // 2
    via_stack(cell, center + RISER, y_vout, "metal1", "metal3")
    strap(cell, "metal3", center + RISER - PAD // 2, y_vout, center + RISER + PAD // 2, y_top_plates)
    via_stack(cell, center + RISER, y_top_plates, "metal3", "metal4")
    vout_label = box("metal3", center + RISER, y_vmid, 400, 400)

    # RFP and RFN: the two stages' bottom plates joined on metal 3, mirror images
    rf_labels = []
    for text in ("RFP", "RFN"):
        lower = first.info["plates"][text]
        upper = second.info["plates"][text].moved(0, y2)
        x0, x1 = max(lower.x0, upper.x0), min(lower.x1, upper.x1)
        if x1 - x0 < RF_STRAP:
            raise ValueError(f"the {text} plates of the two stages do not overlap enough to join")
        middle = (x0 + x1) // 2
        strap(cell, "metal3", middle - RF_STRAP // 2, lower.y1 - PAD, middle + RF_STRAP // 2, upper.y0 + PAD)
        rf_labels.append((text, box("metal3", middle, (lower.y1 + upper.y0) // 2, 400, 400)))

    # ports, and VMID for probing
    for text, spot in rf_labels + [("VOUT", vout_label), ("VSS", vss_label)]:
        cell.add(spot)
        cell.label(text, spot, port=True)
    cell.add(vmid_label)
    cell.label("VMID", vmid_label)

    cell.info = {"kind": "rectifier", "size": size, "stages": (first, second), "store": store,
                 "stage2_body": stage2_body}
    return cell
