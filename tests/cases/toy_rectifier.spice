* Toy rectifier for the level bench: Thevenin outputs set by the source amplitude, resistive inputs
* The open output steps by the fraction offset once the hold switch opens, so the free run settles off the target.
.param gain=1.375 offset=0
.subckt rectifier rfp rfn vout vss
Rp rfp vss 10k
Rn rfn vss 10k
Xs1 rfp rfn stage
Xs2 rfp rfn stage
Emid open_mid vss vol='0.5*gain*amp'
Rmid open_mid vmid 100k
Ci vmid vss 4p
Eout open_out vss vol='gain*amp*(1 + (time > release ? offset : 0))'
Rout open_out vout 100k
Cl vout vss 4p
.ends rectifier
.subckt stage rfp rfn
R1 rfp n1 1k
C1 n1 0 10f
R2 rfn n2 1k
C2 n2 0 10f
.ends stage
