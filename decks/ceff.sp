* Gate-to-channel capacitance and charge of two lengths
.param vdd=1.8 vgstep=0.01 width=2 short=2 long=4
.csparam vdd={vdd}
.csparam vgstep={vgstep}

* gates, the pfet mirrored below ground
Vg g 0 0
Ep gp 0 g 0 -1

* channels with drain and source at 0
Xn1 0 g 0 0 nfet_01v8 w={width} l={short}
Xn2 0 g 0 0 nfet_01v8 w={width} l={long}
Xp1 0 gp 0 0 pfet_01v8 w={width} l={short}
Xp2 0 gp 0 0 pfet_01v8 w={width} l={long}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
showmod m.xn1.x0.msky130_fd_pr__nfet_01v8 : toxe epsrox
showmod m.xp1.x0.msky130_fd_pr__pfet_01v8 : toxe epsrox

* save the operating-point values before the sweep
save @m.xn1.x0.msky130_fd_pr__nfet_01v8[csg] @m.xn1.x0.msky130_fd_pr__nfet_01v8[cdg]
save @m.xn2.x0.msky130_fd_pr__nfet_01v8[csg] @m.xn2.x0.msky130_fd_pr__nfet_01v8[cdg]
save @m.xp1.x0.msky130_fd_pr__pfet_01v8[csg] @m.xp1.x0.msky130_fd_pr__pfet_01v8[cdg]
save @m.xp2.x0.msky130_fd_pr__pfet_01v8[csg] @m.xp2.x0.msky130_fd_pr__pfet_01v8[cdg]
save @m.xn1.x0.msky130_fd_pr__nfet_01v8[qs] @m.xn1.x0.msky130_fd_pr__nfet_01v8[qd]
save @m.xn2.x0.msky130_fd_pr__nfet_01v8[qs] @m.xn2.x0.msky130_fd_pr__nfet_01v8[qd]
save @m.xp1.x0.msky130_fd_pr__pfet_01v8[qs] @m.xp1.x0.msky130_fd_pr__pfet_01v8[qd]
save @m.xp2.x0.msky130_fd_pr__pfet_01v8[qs] @m.xp2.x0.msky130_fd_pr__pfet_01v8[qd]
dc Vg 0 $&vdd $&vgstep

* BSIM4 gives -(csg + cdg) and -(qs + qd) positive for both types
let cn_short = -(@m.xn1.x0.msky130_fd_pr__nfet_01v8[csg] + @m.xn1.x0.msky130_fd_pr__nfet_01v8[cdg])
let cn_long = -(@m.xn2.x0.msky130_fd_pr__nfet_01v8[csg] + @m.xn2.x0.msky130_fd_pr__nfet_01v8[cdg])
let cp_short = -(@m.xp1.x0.msky130_fd_pr__pfet_01v8[csg] + @m.xp1.x0.msky130_fd_pr__pfet_01v8[cdg])
let cp_long = -(@m.xp2.x0.msky130_fd_pr__pfet_01v8[csg] + @m.xp2.x0.msky130_fd_pr__pfet_01v8[cdg])
let qn_short = -(@m.xn1.x0.msky130_fd_pr__nfet_01v8[qs] + @m.xn1.x0.msky130_fd_pr__nfet_01v8[qd])
let qn_long = -(@m.xn2.x0.msky130_fd_pr__nfet_01v8[qs] + @m.xn2.x0.msky130_fd_pr__nfet_01v8[qd])
let qp_short = -(@m.xp1.x0.msky130_fd_pr__pfet_01v8[qs] + @m.xp1.x0.msky130_fd_pr__pfet_01v8[qd])
let qp_long = -(@m.xp2.x0.msky130_fd_pr__pfet_01v8[qs] + @m.xp2.x0.msky130_fd_pr__pfet_01v8[qd])
wrdata ceff.txt cn_short cn_long cp_short cp_long qn_short qn_long qp_short qp_long
.endc
.end
