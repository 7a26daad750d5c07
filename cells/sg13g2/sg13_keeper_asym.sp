* Keeper whose q side is driven by an inverter at W = 0.3 um
.subckt sg13_keeper_asym q qb vdd vss
* inverter that drives q
Xpq q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
* inverter that drives qb
Xpb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xnb qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sg13_keeper_asym
