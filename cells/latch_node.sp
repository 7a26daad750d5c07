* Latch storage node: forward inverter, clocked feedback inverter, output inverter and input gate
.subckt latch_node d n q g gb en enb vdd vss
* input transmission gate
Xtn d g n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtp d gb n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* forward inverter from n to m
Xfp m n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xfn m n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* clocked feedback inverter from m to n
Xbp1 x m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xbp2 n enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xbn2 n en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbn1 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter from n, loaded with 2 fF
Xop q n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xon q n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cq q vss 2f
.ends latch_node
