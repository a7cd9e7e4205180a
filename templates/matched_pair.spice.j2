* {{ name }}: matched pair {{ pattern }}, A and B on a common source, body option {{ body }} (amprect.netlist)
.subckt {{ name }} DA DB GA GB S BODY{{ " WELL" if body == "dnwell" else "" }}
X1 DA GA DB GB S BODY {{ row }}
.ends {{ name }}
