* Device handles for characterisation
.subckt nfet_01v8 d g s b w=0.42 l=0.15
X0 d g s b sky130_fd_pr__nfet_01v8 w={w} l={l}
.ends nfet_01v8

.subckt pfet_01v8 d g s b w=0.42 l=0.15
X0 d g s b sky130_fd_pr__pfet_01v8 w={w} l={l}
.ends pfet_01v8
