* Latch storage node: forward inverter, clocked feedback inverter, output inverter and input gate
.subckt sg13_latch_node d n q g gb en enb vdd vss
* input transmission gate
Xtn d g n vss sg13_lv_nmos w=0.15u l=0.13u
Xtp d gb n vdd sg13_lv_pmos w=0.15u l=0.13u
* forward inverter from n to m
Xfp m n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xfn m n vss vss sg13_lv_nmos w=0.15u l=0.13u
* clocked feedback inverter from m to n
Xbp1 x m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xbp2 n enb x vdd sg13_lv_pmos w=0.15u l=0.13u
Xbn2 n en y vss sg13_lv_nmos w=0.15u l=0.13u
Xbn1 y m vss vss sg13_lv_nmos w=0.15u l=0.13u
* output inverter from n, loaded with 2 fF
Xop q n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xon q n vss vss sg13_lv_nmos w=0.3u l=0.13u
Cq q vss 2f
.ends sg13_latch_node
