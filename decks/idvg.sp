* Id-VG sweeps and threshold extraction of a device set
.param vdd=1.8 vgstart=-0.3 vgstop={vdd} vdlin=0.01 vgstep=0.01 substep=0.001 window=0.05 decades=2 vt=0.02568
.csparam vdd={vdd}
.csparam vgstart={vgstart}
.csparam vgstop={vgstop}
.csparam vdlin={vdlin}
.csparam vgstep={vgstep}
.csparam substep={substep}
.csparam window={window}
.csparam decades={decades}
.csparam vt={vt}

* supplies shared by every device
Vs s 0 0
Vdn dn 0 {vdlin}
Vdp dp 0 {-vdlin}

* devices
.csparam ndev=2
Vc1 g1 s 0
Vm1 dn d1 0
X1 d1 g1 0 0 nfet_01v8 w=0.42 l=0.15
Vc2 h2 s 0
E2 g2 0 h2 0 -1
Vm2 d2 dp 0
X2 d2 g2 0 0 pfet_01v8 w=0.42 l=0.15
* end devices

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
let f = 1 - exp(-vdlin/vt)

* one spare element, because vector(1) is a scalar that cannot be indexed
let nvec = vector(ndev + 1)

* device indices, current names and saved vectors
set indices = ( )
set names = ""
set saves = ( )
let k = 1
while k <= ndev
  set indices = ( $indices $&k )
  set names = "$names i(vm$&k)"
  set saves = ( $saves vm{$&k}#branch )
  let k = k + 1
end

* Save the sweep and the drain currents alone, because ngspice looks up every vector name of an
* expression through the whole plot, which took more time than the sweeps did with every node saved.
* Each device's steps run in foreach loops with few commands, because ngspice reads its memory use
* before every command (about 40 us each).
save v(s) $saves

* coarse sweeps, linear then saturated, up to vgstop (VDD unless extended)
dc Vs $&vgstart $&vgstop $&vgstep
wrdata lin_coarse.txt $names

* mismatch draws of every instance, read back where the kit draws more than delvto
* draws
* end draws
alter Vdn dc = $&vdd
alter Vdp dc = -$&vdd
dc Vs $&vgstart $&vgstop $&vgstep
wrdata sat_coarse.txt $names
let vg = v(s)
let npt = length(vg)

* coarse extraction: max-gm tangent and I_crit of the 10 mV curve, and the VDD curve's crossing of I_crit
let vth0 = nvec*0
* the spare element holds 1, so its log currents stay finite
let icrit = nvec*0 + 1
let vcrit = nvec*0
let vlin = nvec*0
let vsat = nvec*0
let order = vector(npt)
foreach kk $indices
  let lil = ln(dc1.vm{$kk}#branch)

  * first maximum of gm by central differences at interior points
  let gm = (dc1.vm{$kk}#branch[2,npt-1] - dc1.vm{$kk}#branch[0,npt-3]) / (vg[2,npt-1] - vg[0,npt-3])
  let j = vecmin(order[0,npt-3] + npt*(gm lt vecmax(gm))) + 1
  let vth0[{$kk}-1] = vg[j] - dc1.vm{$kk}#branch[j] / vecmax(gm)

  * I_crit at Vth0 in log current
  let j = vecmax(order[0,npt-2] * (vg[0,npt-2] le vth0[{$kk}-1]))
  let icrit[{$kk}-1] = exp(lil[j] + (vth0[{$kk}-1] - vg[j]) * (lil[j+1] - lil[j]) / (vg[j+1] - vg[j]))

  * highest upward crossing of I_crit on the VDD curve
  let lis = ln(vm{$kk}#branch)
  let yc = ln(icrit[{$kk}-1])
  let j = vecmax((order[0,npt-2] + 1) * (lis[0,npt-2] lt yc) * (lis[1,npt-1] ge yc)) - 1
  if j lt 0
    echo "Error: x$kk never reaches I_crit on the VDD curve coarse sweep"
    let j = 0
  end
  let vcrit[{$kk}-1] = vg[j] + (yc - lis[j]) * (vg[j+1] - vg[j]) / (lis[j+1] - lis[j])
end

* I_ref below I_crit without the drain factor, and its log currents on both curves
let iref = icrit / f / 10^decades
let ylin = ln(iref * f)
let ysat = ln(iref)

* highest upward crossings of the weak-inversion current, an error line where there is none
foreach kk $indices
  let lil = ln(dc1.vm{$kk}#branch)
  let j = vecmax((order[0,npt-2] + 1) * (lil[0,npt-2] lt ylin[{$kk}-1]) * (lil[1,npt-1] ge ylin[{$kk}-1])) - 1
  if j lt 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the 10 mV curve coarse sweep"
    let j = 0
  end
  let vlin[{$kk}-1] = vg[j] + (ylin[{$kk}-1] - lil[j]) * (vg[j+1] - vg[j]) / (lil[j+1] - lil[j])
  let lis = ln(vm{$kk}#branch)
  let j = vecmax((order[0,npt-2] + 1) * (lis[0,npt-2] lt ysat[{$kk}-1]) * (lis[1,npt-1] ge ysat[{$kk}-1])) - 1
  if j lt 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the VDD curve coarse sweep"
    let j = 0
  end
  let vsat[{$kk}-1] = vg[j] + (ysat[{$kk}-1] - lis[j]) * (vg[j+1] - vg[j]) / (lis[j+1] - lis[j])
end

* 1 mV sub-sweeps around each coarse value
* centres on the fine grid, so fine points fall on coarse ones
let cth = floor(vth0/substep + 0.5) * substep
let clin = floor(vlin/substep + 0.5) * substep
let csat = floor(vsat/substep + 0.5) * substep
let ccrit = floor(vcrit/substep + 0.5) * substep
alter Vdn dc = $&vdlin
alter Vdp dc = -$&vdlin
foreach kk $indices
  let c = dc2.cth[{$kk}-1]
  alter Vc$kk dc = $&c
end
dc Vs -$&window $&window $&substep
wrdata lin_vth0.txt $names
foreach kk $indices
  let c = dc2.clin[{$kk}-1]
  alter Vc$kk dc = $&c
end
dc Vs -$&window $&window $&substep
wrdata lin_weak.txt $names
alter Vdn dc = $&vdd
alter Vdp dc = -$&vdd
foreach kk $indices
  let c = dc2.csat[{$kk}-1]
  alter Vc$kk dc = $&c
end
dc Vs -$&window $&window $&substep
wrdata sat_weak.txt $names
foreach kk $indices
  let c = dc2.ccrit[{$kk}-1]
  alter Vc$kk dc = $&c
end
dc Vs -$&window $&window $&substep
wrdata sat_crit.txt $names

* refined extraction on the sub-sweeps
let ns = length(dc3.v(s))
let order = vector(ns)
let vth0 = dc2.vth0
let icrit = dc2.icrit
let vlin = dc2.vlin
let vsat = dc2.vsat
let vcrit = dc2.vcrit
foreach kk $indices
  let lil = ln(dc3.vm{$kk}#branch)
  let vgs = dc3.v(s) + dc2.cth[{$kk}-1]
  let j = vecmax(order[0,ns-2] * (vgs[0,ns-2] le vth0[{$kk}-1]))
  let icrit[{$kk}-1] = exp(lil[j] + (vth0[{$kk}-1] - vgs[j]) * (lil[j+1] - lil[j]) / (vgs[j+1] - vgs[j]))
end

* constant-current DIBL at I_crit, the VDD curve's crossing refined on its sub-sweep
let ycrit = ln(icrit)
foreach kk $indices
  let lis = ln(dc6.vm{$kk}#branch)
  let vgs = dc6.v(s) + dc2.ccrit[{$kk}-1]
  let j = vecmax((order[0,ns-2] + 1) * (lis[0,ns-2] lt ycrit[{$kk}-1]) * (lis[1,ns-1] ge ycrit[{$kk}-1])) - 1
  if j lt 0
    echo "Error: x$kk never reaches I_crit on the VDD curve sub-sweep"
    let j = 0
  end
  let vcrit[{$kk}-1] = vgs[j] + (ycrit[{$kk}-1] - lis[j]) * (vgs[j+1] - vgs[j]) / (lis[j+1] - lis[j])
end
let dibl = (vth0 - vcrit) / (vdd - vdlin)

* weak-inversion comparison at I_ref with the drain factor removed
let iref = icrit / f / 10^decades
let ylin = ln(iref * f)
let ysat = ln(iref)
foreach kk $indices
  let lil = ln(dc4.vm{$kk}#branch)
  let vgs = dc4.v(s) + dc2.clin[{$kk}-1]
  let j = vecmax((order[0,ns-2] + 1) * (lil[0,ns-2] lt ylin[{$kk}-1]) * (lil[1,ns-1] ge ylin[{$kk}-1])) - 1
  if j lt 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the 10 mV curve sub-sweep"
    let j = 0
  end
  let vlin[{$kk}-1] = vgs[j] + (ylin[{$kk}-1] - lil[j]) * (vgs[j+1] - vgs[j]) / (lil[j+1] - lil[j])
  let lis = ln(dc5.vm{$kk}#branch)
  let vgs = dc5.v(s) + dc2.csat[{$kk}-1]
  let j = vecmax((order[0,ns-2] + 1) * (lis[0,ns-2] lt ysat[{$kk}-1]) * (lis[1,ns-1] ge ysat[{$kk}-1])) - 1
  if j lt 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the VDD curve sub-sweep"
    let j = 0
  end
  let vsat[{$kk}-1] = vgs[j] + (ysat[{$kk}-1] - lis[j]) * (vgs[j+1] - vgs[j]) / (lis[j+1] - lis[j])
end
let dibl_weak = (vlin - vsat) / (vdd - vdlin)

* figures of the ngspice extraction
foreach kk $indices
  let vth0_$kk = vth0[{$kk}-1]
  let dibl_$kk = dibl[{$kk}-1]
  let dibl_weak_$kk = dibl_weak[{$kk}-1]
  let icrit_$kk = icrit[{$kk}-1]
  let cth_$kk = dc2.cth[{$kk}-1]
  let clin_$kk = dc2.clin[{$kk}-1]
  let csat_$kk = dc2.csat[{$kk}-1]
  let ccrit_$kk = dc2.ccrit[{$kk}-1]
  print vth0_$kk dibl_$kk dibl_weak_$kk icrit_$kk cth_$kk clin_$kk csat_$kk ccrit_$kk
end
.endc
.end
