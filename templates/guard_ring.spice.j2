* {{ name }}: closed {{ kind }}+ tap ring; taps are wires (amprect.netlist)
.subckt {{ name }} TAP
.ends {{ name }}
