* Write of a 1 into latch_node with an unclocked feedback inverter
.param vdd=1.8
Vdd vdd 0 {vdd}
.subckt inv a y vdd w=0.42
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends
* data driver: minimum inverter from din
Vdin din 0 PULSE(1.8 0 200p 50p 50p 5n 10n)
Xdrv din d vdd inv w=0.42
* transmission gate, on from 100 ps
Vg g 0 PULSE(0 1.8 100p 50p 50p 5n 10n)
Vgb gb 0 PULSE(1.8 0 100p 50p 50p 5n 10n)
Xtn d g n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtp d gb n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* storage: forward and always-on feedback inverter, output inverter with 2 fF
Xf n m vdd inv w=0.42
Xb m n vdd inv w=0.42
Xo n q vdd inv w=0.84
Cq q 0 2f
.ic v(n)=0 v(m)=1.8
.control
set noaskquit
tran 1p 3n
meas tran vn_end find v(n) at=2.9n
meas tran vm_end find v(m) at=2.9n
meas tran vn_max max v(n)
.endc
.end
