"""Magic Tcl for our cells, and Magic run in batch with the kit's start-up file."""

import re
import shutil
import subprocess
from pathlib import Path

from . import tech
from .tech import um

# Base layers first and contacts last, so that a contact is never painted over.
PAINT_ORDER = [
    "dnwell", "nwell", "pwell", "pnp",
    "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "poly", "nfetlvt", "pfetlvt", "uhrpoly",
    "locali", "metal1", "metal2", "metal3", "metal4",
    "mimcap",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "xpc",
    "viali", "via1", "via2", "via3", "mimcc",
]

KIT_CELL = re.compile(r"sky130_fd_\w+__\w+")


class MagicError(RuntimeError):
    pass


def orientation(inst):
    if inst.mirror_x and inst.mirror_y:
        return "180"
    if inst.mirror_x:
        return "h"
    if inst.mirror_y:
        return "v"
    return ""


def script(cell, gds_dir="../gds"):
    """Tcl that draws one cell from its rectangles and the saved .mag of its children."""
    unknown = sorted({rect.layer for rect in cell.rects} - set(PAINT_ORDER))
    if unknown:
        raise MagicError(f"cell {cell.name} paints unknown layers: {', '.join(unknown)}")

    lines = [f"# {cell.name}, written by amprect.magic", "drc off", f"load {cell.name}", ""]

    if cell.instances:
        lines.append("# children")
        for inst in cell.instances:
            turn = orientation(inst)
            lines.append(f"getcell {inst.cell.name} {turn + ' ' if turn else ''}child 0 0 parent {um(inst.x)} {um(inst.y)}")
        lines.append("")

    for layer in PAINT_ORDER:
        rects = [rect for rect in cell.rects if rect.layer == layer]
        if not rects:
            continue
        lines.append(f"# {layer}")
        for rect in rects:
            lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}; paint {layer}")
        lines.append("")

    if cell.labels:
        lines.append("# labels")
        for label in cell.labels:
            rect = label.rect
            lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}; label {label.text} c {rect.layer}")
            if label.port:
                lines.append(f"port make {label.port}")
        lines.append("")

    lines += [
        "# views",
        "select top cell",
        f"save {cell.name}",
        f"gds write {gds_dir}/{cell.name}.gds",
        f'puts "amprect wrote {cell.name}"',
        "quit -noprompt",
        "",
    ]
    text = "\n".join(lines)
    if KIT_CELL.search(text):
        raise MagicError(f"cell {cell.name} would name a kit cell")
    return text


def write_scripts(top, build):
    """Write build/tcl/CELL.tcl for the top cell and everything below it; return them in build order."""
    folder = Path(build) / "tcl"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in top.subcells() + [top]:
        path = folder / f"{cell.name}.tcl"
        path.write_text(script(cell))
        paths.append(path)
    return paths


def ready():
    """The Magic start-up file, once Magic and the kit are known to be there."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    return tech.magicrc()


def run(scripts, build, timeout=600):
    """Run each script in build/mag, children first, and check that each cell was written."""
    build = Path(build)
    rcfile = ready()
    mag = build / "mag"
    gds = build / "gds"
    for folder in (mag, gds, build / "tcl"):
        folder.mkdir(parents=True, exist_ok=True)

    for path in scripts:
        name = Path(path).stem
        for stale in (mag / f"{name}.mag", gds / f"{name}.gds"):
            stale.unlink(missing_ok=True)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(path).resolve())],
            cwd=mag, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        log = result.stdout + result.stderr
        (build / "tcl" / f"{name}.log").write_text(log)
        if f"amprect wrote {name}" not in log or not (mag / f"{name}.mag").is_file() or not (gds / f"{name}.gds").is_file():
            tail = "\n".join(log.splitlines()[-15:])
            raise MagicError(f"Magic did not write {name}:\n{tail}")
        bad = [line for line in log.splitlines() if line.startswith(("Error", "Unknown", "Cannot", "Bad"))]
        if bad:
            raise MagicError(f"Magic reported problems on {name}: {bad[:3]}")
