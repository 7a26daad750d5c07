* Keeper whose q side is driven by an inverter at W = 0.84 um
.subckt keeper_asym q qb vdd vss
* inverter that drives q
Xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* inverter that drives qb
Xpb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends keeper_asym
