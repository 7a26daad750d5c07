* Six-transistor SRAM cell: pull-down 0.84 um, pull-up and pass gate 0.42 um
.subckt sram6t q qb bl blb wl vdd vss
* pull-ups
Xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* pull-downs
Xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* pass gates
Xaq bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xab blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sram6t
