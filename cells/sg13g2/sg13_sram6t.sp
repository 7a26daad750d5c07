* Six-transistor SRAM cell: pull-down 0.3 um, pull-up and pass gate 0.15 um
.subckt sg13_sram6t q qb bl blb wl vdd vss
* pull-ups
Xpq q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xpb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* pull-downs
Xnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xnb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
* pass gates
Xaq bl wl q vss sg13_lv_nmos w=0.15u l=0.13u
Xab blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u
.ends sg13_sram6t
