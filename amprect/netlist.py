"""SPICE subcircuits of our cells, rendered from the Jinja2 templates."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def microns(nm):
    return f"{nm / 1000:g}"


def mos_devices(info, bulk):
    """One line per finger, dummies included, each terminal named by its column's net."""
    devices = []
    for unit in info["units"]:
        for gate in range(unit.first_gate, unit.first_gate + unit.gates):
            left, right = (info["column_nets"][column] for column in info["gate_columns"][gate])
            if unit.letter:
                drain, source = (left, right) if left != "S" else (right, left)
                terminals = {"d": drain, "g": "G" + unit.letter, "s": source}
            else:
                terminals = {"d": left, "g": "S", "s": right}
            devices.append({**terminals, "b": bulk, "w": microns(unit.width)})
    return devices


def render(cell):
    """The subcircuit text of one cell, with the subcircuits it instantiates above it."""
    env = environment()
    info = cell.info
    kind = info["kind"]
    if kind == "mos_row":
        letters = sorted({unit.letter for unit in info["units"] if unit.letter})
        ports = [f"{terminal}{letter}" for letter in letters for terminal in "DG"] + ["S", "B"]
        return env.get_template("mos_row.spice.j2").render(
            name=cell.name, device=info["device"], pattern=info["pattern"], fingers=info["fingers"],
            dummies=info["dummies"], ports=ports, devices=mos_devices(info, "B"), model=info["model"],
            l=microns(info["l"]))
    if kind == "mos_fingers":
        row = info["row"]
        letters = sorted({unit.letter for unit in row.info["units"] if unit.letter})
        ports = [f"{terminal}{letter}" for letter in letters for terminal in "DG"] + ["S", "BODY"]
        if info["body"] == "dnwell":
            ports.append("WELL")
        return render(row) + env.get_template("mos_fingers.spice.j2").render(
            name=cell.name, row=row.name, ports=ports, body=info["body"])
    if kind == "matched_pair":
        return render(info["row"]) + env.get_template("matched_pair.spice.j2").render(
            name=cell.name, row=info["row"].name, pattern=info["pattern"], body=info["body"])
    if kind == "current_mirror":
        return render(info["row"]) + env.get_template("current_mirror.spice.j2").render(
            name=cell.name, row=info["row"].name, pattern=info["pattern"], outputs=info["outputs"],
            ratios=info["ratios"], body=info["body"])
    if kind == "cross_coupled":
        text = render(info["n"]) + render(info["p"])
        return text + env.get_template("cross_coupled.spice.j2").render(
            name=cell.name, nrow=info["n"].name, prow=info["p"].name)
    if kind == "mim_array":
        return env.get_template("mim_array.spice.j2").render(
            name=cell.name, units=info["units"], w=microns(info["w"]), l=microns(info["l"]), model=info["model"])
    if kind == "res_array":
        return env.get_template("res_array.spice.j2").render(
            name=cell.name, ports=info["ports"], letters=info["letters"], fingers=info["fingers"],
            dummies=info["dummy_count"], w=microns(info["w"]), l=microns(info["l"]), model=info["model"])
    if kind == "pnp_cluster":
        return env.get_template("pnp_cluster.spice.j2").render(
            name=cell.name, side=microns(info["emitter"]), dummies=info["dummy_count"], model=info["model"])
    if kind == "guard_ring":
        return env.get_template("guard_ring.spice.j2").render(name=cell.name, kind=info["tap"])
    if kind == "rect_stage":
        children = render(info["cap"]) + render(info["pair"])
        return env.get_template("rect_stage.spice.j2").render(
            name=cell.name, body=info["body"], children=children.rstrip("\n"), cap=info["cap"].name,
            pair=info["pair"].name)
    if kind == "rectifier":
        first, second = info["stages"]
        children = render(first) + render(second) + render(info["store"])
        return env.get_template("rectifier.spice.j2").render(
            name=cell.name, children=_unique_subcircuits(children).rstrip("\n"), stage1=first.name,
            stage2=second.name, store=info["store"].name,
            stage2_body="VMID" if info["stage2_body"] == "dnwell" else "VSS")
    if kind == "assembly":
        return info.get("netlist") or _assembly(cell)
    raise ValueError(f"no template for cell {cell.name} of kind {kind!r}")


def write(cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(render(cell))
    return path


def _unique_subcircuits(text):
    """Drop repeated definitions of a subcircuit, which two children that share a cell both carry."""
    kept, seen, skipping = [], set(), False
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            skipping = words[1] in seen
            seen.add(words[1])
            if skipping and kept and kept[-1].startswith("*"):
                kept.pop()
        if not skipping:
            kept.append(line)
        if words[:1] == [".ends"]:
            skipping = False
    return "\n".join(kept) + "\n"


def _assembly(cell):
    """A block of parts: each part's subcircuit, then one instance of each on the block's nets."""
    children, lines, seen = "", [], {}
    for part, nets in cell.info["parts"]:
        text = render(part)
        children += text
        ports = next(line.split()[2:] for line in text.splitlines() if line.split()[:2] == [".subckt", part.name])
        instance = part.name.removeprefix(cell.name + "_")
        seen[instance] = seen.get(instance, 0) + 1
        if seen[instance] > 1:
            instance += f"_{seen[instance] - 1}"
        lines.append(f"X{instance} {' '.join(nets[port] for port in ports)} {part.name}")
    head = f"* {cell.name}: parts in a column, routed by amprect.blocks.assemble (amprect.netlist)"
    return "\n".join([head, _unique_subcircuits(children).rstrip("\n"),
                      f".subckt {cell.name} {' '.join(cell.info['ports'])}", *lines, f".ends {cell.name}", ""])
