* Gate-to-channel capacitance of two lengths, PSP devices
.param vdd=1.2 vgstep=0.01 width=2 short=2 long=4
.csparam vdd={vdd}
.csparam vgstep={vgstep}

* gates, the pmos mirrored below ground
Vg g 0 0
Ep gp 0 g 0 -1

* channels with drain and source at 0
Xn1 0 g 0 0 sg13_nmos w={width} l={short}
Xn2 0 g 0 0 sg13_nmos w={width} l={long}
Xp1 0 gp 0 0 sg13_pmos w={width} l={short}
Xp2 0 gp 0 0 sg13_pmos w={width} l={long}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
showmod n.xn1.x0.nsg13_lv_nmos : toxo epsroxo
showmod n.xp1.x0.nsg13_lv_pmos : toxo epsroxo

* save the operating-point values before the sweep
save @n.xn1.x0.nsg13_lv_nmos[csg] @n.xn1.x0.nsg13_lv_nmos[cdg]
save @n.xn2.x0.nsg13_lv_nmos[csg] @n.xn2.x0.nsg13_lv_nmos[cdg]
save @n.xp1.x0.nsg13_lv_pmos[csg] @n.xp1.x0.nsg13_lv_pmos[cdg]
save @n.xp2.x0.nsg13_lv_pmos[csg] @n.xp2.x0.nsg13_lv_pmos[cdg]
dc Vg 0 $&vdd $&vgstep

* PSP defines its cross capacitances as -dQx/dVy, so +(csg + cdg) is positive for both types, and it
* gives no terminal charges
let cn_short = @n.xn1.x0.nsg13_lv_nmos[csg] + @n.xn1.x0.nsg13_lv_nmos[cdg]
let cn_long = @n.xn2.x0.nsg13_lv_nmos[csg] + @n.xn2.x0.nsg13_lv_nmos[cdg]
let cp_short = @n.xp1.x0.nsg13_lv_pmos[csg] + @n.xp1.x0.nsg13_lv_pmos[cdg]
let cp_long = @n.xp2.x0.nsg13_lv_pmos[csg] + @n.xp2.x0.nsg13_lv_pmos[cdg]
wrdata ceff.txt cn_short cn_long cp_short cp_long
.endc
.end
