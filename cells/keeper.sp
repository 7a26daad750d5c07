* Keeper: two cross-coupled inverters, every device W = 0.42 um
.subckt keeper q qb vdd vss
* inverter that drives q
Xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* inverter that drives qb
Xpb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends keeper
