* {{ name }}: rectifier stage, RFP half left and RFN half right, body option {{ body }} (amprect.netlist)
{{ children }}
.subckt {{ name }} RFP RFN LO HI BODY
Xcp N1 RFP {{ cap }}
Xcn N2 RFN {{ cap }}
Xpair N1 N2 LO HI BODY {{ pair }}
.ends {{ name }}
