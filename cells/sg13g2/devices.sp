* Device handles for characterisation, W and L in um
.subckt sg13_nmos d g s b w=0.15 l=0.13
X0 d g s b sg13_lv_nmos w={w*1e-6} l={l*1e-6}
.ends sg13_nmos

.subckt sg13_pmos d g s b w=0.15 l=0.13
X0 d g s b sg13_lv_pmos w={w*1e-6} l={l*1e-6}
.ends sg13_pmos
