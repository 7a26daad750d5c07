* Idsat of every size at three gate steps for signoff's Monte Carlo
* Written by axmis mismatch from the study and the checked steps of its own Monte Carlo.
* Edit the study, not this file.
.param vdd=1.8
Vdn dn 0 {vdd}
Vdp dp 0 {-vdd}
Vg1 g1 0 0.950
Vm1 dn d1 0
X1 d1 g1 0 0 nfet_01v8 w=0.42 l=0.15
Vg2 g2 0 0.690
Vm2 dn d2 0
X2 d2 g2 0 0 nfet_01v8 w=0.42 l=1.5
Vg3 g3 0 0.660
Vm3 dn d3 0
X3 d3 g3 0 0 nfet_01v8 w=0.42 l=15
Vg4 g4 0 0.750
Vm4 dn d4 0
X4 d4 g4 0 0 nfet_01v8 w=10 l=0.15
Vg5 g5 0 0.690
Vm5 dn d5 0
X5 d5 g5 0 0 nfet_01v8 w=10 l=1.5
Vg6 g6 0 0.650
Vm6 dn d6 0
X6 d6 g6 0 0 nfet_01v8 w=10 l=15
Vg7 g7 0 0.830
Vm7 dn d7 0
X7 d7 g7 0 0 nfet_01v8 w=0.84 l=0.15
Vg8 g8 0 0.750
Vm8 dn d8 0
X8 d8 g8 0 0 nfet_01v8 w=2 l=0.5
Vg9 h9 0 0.780
E9 g9 0 h9 0 -1
Vm9 d9 dp 0
X9 d9 g9 0 0 pfet_01v8 w=0.42 l=0.15
Vg10 h10 0 1.050
E10 g10 0 h10 0 -1
Vm10 d10 dp 0
X10 d10 g10 0 0 pfet_01v8 w=0.42 l=1.5
Vg11 h11 0 1.050
E11 g11 0 h11 0 -1
Vm11 d11 dp 0
X11 d11 g11 0 0 pfet_01v8 w=0.42 l=15
Vg12 h12 0 0.700
E12 g12 0 h12 0 -1
Vm12 d12 dp 0
X12 d12 g12 0 0 pfet_01v8 w=10 l=0.15
Vg13 h13 0 1.150
E13 g13 0 h13 0 -1
Vm13 d13 dp 0
X13 d13 g13 0 0 pfet_01v8 w=10 l=1.5
Vg14 h14 0 1.160
E14 g14 0 h14 0 -1
Vm14 d14 dp 0
X14 d14 g14 0 0 pfet_01v8 w=10 l=15
Vg15 h15 0 0.670
E15 g15 0 h15 0 -1
Vm15 d15 dp 0
X15 d15 g15 0 0 pfet_01v8 w=0.84 l=0.15
Vg16 h16 0 1.070
E16 g16 0 h16 0 -1
Vm16 d16 dp 0
X16 d16 g16 0 0 pfet_01v8 w=2 l=0.5
.control
set noaskquit
* step 1
alter Vg1 dc = 0.950
alter Vg2 dc = 0.690
alter Vg3 dc = 0.660
alter Vg4 dc = 0.750
alter Vg5 dc = 0.690
alter Vg6 dc = 0.650
alter Vg7 dc = 0.830
alter Vg8 dc = 0.750
alter Vg9 dc = 0.780
alter Vg10 dc = 1.050
alter Vg11 dc = 1.050
alter Vg12 dc = 0.700
alter Vg13 dc = 1.150
alter Vg14 dc = 1.160
alter Vg15 dc = 0.670
alter Vg16 dc = 1.070
op
let idsat_nfet_w0p42_l0p15_s1 = i(vm1)
print idsat_nfet_w0p42_l0p15_s1
let idsat_nfet_w0p42_l1p5_s1 = i(vm2)
print idsat_nfet_w0p42_l1p5_s1
let idsat_nfet_w0p42_l15_s1 = i(vm3)
print idsat_nfet_w0p42_l15_s1
let idsat_nfet_w10_l0p15_s1 = i(vm4)
print idsat_nfet_w10_l0p15_s1
let idsat_nfet_w10_l1p5_s1 = i(vm5)
print idsat_nfet_w10_l1p5_s1
let idsat_nfet_w10_l15_s1 = i(vm6)
print idsat_nfet_w10_l15_s1
let idsat_nfet_w0p84_l0p15_s1 = i(vm7)
print idsat_nfet_w0p84_l0p15_s1
let idsat_nfet_w2_l0p5_s1 = i(vm8)
print idsat_nfet_w2_l0p5_s1
let idsat_pfet_w0p42_l0p15_s1 = i(vm9)
print idsat_pfet_w0p42_l0p15_s1
let idsat_pfet_w0p42_l1p5_s1 = i(vm10)
print idsat_pfet_w0p42_l1p5_s1
let idsat_pfet_w0p42_l15_s1 = i(vm11)
print idsat_pfet_w0p42_l15_s1
let idsat_pfet_w10_l0p15_s1 = i(vm12)
print idsat_pfet_w10_l0p15_s1
let idsat_pfet_w10_l1p5_s1 = i(vm13)
print idsat_pfet_w10_l1p5_s1
let idsat_pfet_w10_l15_s1 = i(vm14)
print idsat_pfet_w10_l15_s1
let idsat_pfet_w0p84_l0p15_s1 = i(vm15)
print idsat_pfet_w0p84_l0p15_s1
let idsat_pfet_w2_l0p5_s1 = i(vm16)
print idsat_pfet_w2_l0p5_s1
* step 2
alter Vg1 dc = 1.500
alter Vg2 dc = 1.500
alter Vg3 dc = 1.500
alter Vg4 dc = 1.500
alter Vg5 dc = 1.500
alter Vg6 dc = 1.500
alter Vg7 dc = 1.500
alter Vg8 dc = 1.500
alter Vg9 dc = 1.500
alter Vg10 dc = 1.500
alter Vg11 dc = 1.500
alter Vg12 dc = 1.500
alter Vg13 dc = 1.500
alter Vg14 dc = 1.500
alter Vg15 dc = 1.500
alter Vg16 dc = 1.500
op
let idsat_nfet_w0p42_l0p15_s2 = i(vm1)
print idsat_nfet_w0p42_l0p15_s2
let idsat_nfet_w0p42_l1p5_s2 = i(vm2)
print idsat_nfet_w0p42_l1p5_s2
let idsat_nfet_w0p42_l15_s2 = i(vm3)
print idsat_nfet_w0p42_l15_s2
let idsat_nfet_w10_l0p15_s2 = i(vm4)
print idsat_nfet_w10_l0p15_s2
let idsat_nfet_w10_l1p5_s2 = i(vm5)
print idsat_nfet_w10_l1p5_s2
let idsat_nfet_w10_l15_s2 = i(vm6)
print idsat_nfet_w10_l15_s2
let idsat_nfet_w0p84_l0p15_s2 = i(vm7)
print idsat_nfet_w0p84_l0p15_s2
let idsat_nfet_w2_l0p5_s2 = i(vm8)
print idsat_nfet_w2_l0p5_s2
let idsat_pfet_w0p42_l0p15_s2 = i(vm9)
print idsat_pfet_w0p42_l0p15_s2
let idsat_pfet_w0p42_l1p5_s2 = i(vm10)
print idsat_pfet_w0p42_l1p5_s2
let idsat_pfet_w0p42_l15_s2 = i(vm11)
print idsat_pfet_w0p42_l15_s2
let idsat_pfet_w10_l0p15_s2 = i(vm12)
print idsat_pfet_w10_l0p15_s2
let idsat_pfet_w10_l1p5_s2 = i(vm13)
print idsat_pfet_w10_l1p5_s2
let idsat_pfet_w10_l15_s2 = i(vm14)
print idsat_pfet_w10_l15_s2
let idsat_pfet_w0p84_l0p15_s2 = i(vm15)
print idsat_pfet_w0p84_l0p15_s2
let idsat_pfet_w2_l0p5_s2 = i(vm16)
print idsat_pfet_w2_l0p5_s2
* step 3
alter Vg1 dc = 1.800
alter Vg2 dc = 1.800
alter Vg3 dc = 1.800
alter Vg4 dc = 1.800
alter Vg5 dc = 1.800
alter Vg6 dc = 1.800
alter Vg7 dc = 1.800
alter Vg8 dc = 1.800
alter Vg9 dc = 1.800
alter Vg10 dc = 1.800
alter Vg11 dc = 1.800
alter Vg12 dc = 1.800
alter Vg13 dc = 1.800
alter Vg14 dc = 1.800
alter Vg15 dc = 1.800
alter Vg16 dc = 1.800
op
let idsat_nfet_w0p42_l0p15_s3 = i(vm1)
print idsat_nfet_w0p42_l0p15_s3
let idsat_nfet_w0p42_l1p5_s3 = i(vm2)
print idsat_nfet_w0p42_l1p5_s3
let idsat_nfet_w0p42_l15_s3 = i(vm3)
print idsat_nfet_w0p42_l15_s3
let idsat_nfet_w10_l0p15_s3 = i(vm4)
print idsat_nfet_w10_l0p15_s3
let idsat_nfet_w10_l1p5_s3 = i(vm5)
print idsat_nfet_w10_l1p5_s3
let idsat_nfet_w10_l15_s3 = i(vm6)
print idsat_nfet_w10_l15_s3
let idsat_nfet_w0p84_l0p15_s3 = i(vm7)
print idsat_nfet_w0p84_l0p15_s3
let idsat_nfet_w2_l0p5_s3 = i(vm8)
print idsat_nfet_w2_l0p5_s3
let idsat_pfet_w0p42_l0p15_s3 = i(vm9)
print idsat_pfet_w0p42_l0p15_s3
let idsat_pfet_w0p42_l1p5_s3 = i(vm10)
print idsat_pfet_w0p42_l1p5_s3
let idsat_pfet_w0p42_l15_s3 = i(vm11)
print idsat_pfet_w0p42_l15_s3
let idsat_pfet_w10_l0p15_s3 = i(vm12)
print idsat_pfet_w10_l0p15_s3
let idsat_pfet_w10_l1p5_s3 = i(vm13)
print idsat_pfet_w10_l1p5_s3
let idsat_pfet_w10_l15_s3 = i(vm14)
print idsat_pfet_w10_l15_s3
let idsat_pfet_w0p84_l0p15_s3 = i(vm15)
print idsat_pfet_w0p84_l0p15_s3
let idsat_pfet_w2_l0p5_s3 = i(vm16)
print idsat_pfet_w2_l0p5_s3
.endc
.end
