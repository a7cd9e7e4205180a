* {{ name }}: cross-coupled inverter pair, inverter A drives N1 and inverter B drives N2 (amprect.netlist)
.subckt {{ name }} N1 N2 LO HI BODY
Xn N1 N2 N2 N1 LO BODY {{ nrow }}
Xp N1 N2 N2 N1 HI HI {{ prow }}
.ends {{ name }}
