* Write of 0 and 1 into latch_node through its input gate, each held for 1 ns
.param vdd=1.2

* The gate is open and the feedback off from 0 to 1 ns and from 2 to 3 ns. The data input moves
* 200 ps after each close, so each hold also shows that the closed gate isolates the node.
Vdd vdd 0 {vdd}
Vdin din 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0 3.2n 0 3.25n {vdd})
Vg g 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0)
Vgb gb 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd})
Ven en 0 PWL(0 0 1.05n 0 1.1n {vdd} 2n {vdd} 2.05n 0 3.05n 0 3.1n {vdd})
Venb enb 0 PWL(0 {vdd} 1.05n {vdd} 1.1n 0 2n 0 2.05n {vdd} 3.05n {vdd} 3.1n 0)

* data driver: a minimum inverter from din
Xdp d din vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xdn d din 0 0 sg13_lv_nmos w=0.15u l=0.13u

* latch node, starting at 1 so that the first write moves it
Xl d n q g gb en enb vdd 0 sg13_latch_node
.ic v(n)={vdd} v(xl.m)=0

.control
set noaskquit
tran 1p 4n
meas tran written0_v find v(n) at=0.99n
meas tran held0_v find v(n) at=1.99n
meas tran written1_v find v(n) at=2.99n
meas tran held1_v find v(n) at=3.99n
.endc
.end
