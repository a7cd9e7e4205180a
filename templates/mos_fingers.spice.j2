* {{ name }}: MOS row in its guard ring, body option {{ body }} (amprect.netlist)
.subckt {{ name }} {{ ports | join(" ") }}
X1 {{ ports[:-2 if body == "dnwell" else -1] | join(" ") }} BODY {{ row }}
.ends {{ name }}
