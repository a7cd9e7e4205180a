* hand-drawn wiring case: RFP named node, 1 Ohm to a branch point, two 2 Ohm wires in parallel to a MiM bottom plate
.subckt ladder RFP VSS N1
X0 N1 RFP__c sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 N1__d VSS N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 RFP RFP__b 1
Rw1 RFP__b RFP__c 2
Rw2 RFP__b RFP__c 2
Rw3 N1 N1__d 3
Cw0 RFP__b VSS 1e-16
.ends ladder
