* {{ name }}: two-stage differential-drive rectifier, stage 2 body at {{ stage2_body }} (amprect.netlist)
{{ children }}
.subckt {{ name }} RFP RFN VOUT VSS
Xs1 RFP RFN VSS VMID VSS {{ stage1 }}
Xs2 RFP RFN VMID VOUT {{ stage2_body }} {{ stage2 }}
Xci VMID VSS {{ store }}
Xcl VOUT VSS {{ store }}
.ends {{ name }}
