* Id-VG sweeps and threshold extraction of a device set
* The Id-VG template of commit 24fd2f6, kept unchanged below this line for comparison with decks/idvg.sp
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
set names = ""
let k = 1
while k <= ndev
  set kk = "$&k"
  set names = "$names i(vm$kk)"
  let k = k + 1
end

* coarse sweeps, linear then saturated, up to vgstop (VDD unless extended)
dc Vs $&vgstart $&vgstop $&vgstep
let k = 1
while k <= ndev
  set kk = "$&k"
  let il$kk = i(vm$kk)
  let k = k + 1
end
wrdata lin_coarse.txt $names

* mismatch draws of every instance, read back where the kit draws more than delvto
* draws
* end draws
alter Vdn dc = $&vdd
alter Vdp dc = -$&vdd
dc Vs $&vgstart $&vgstop $&vgstep
let k = 1
while k <= ndev
  set kk = "$&k"
  let is$kk = i(vm$kk)
  let k = k + 1
end
wrdata sat_coarse.txt $names
let vg = v(s)
let npt = length(vg)

* coarse extraction: max-gm tangent, weak-inversion crossings
let vth0 = nvec*0
let icrit = nvec*0
let iref = nvec*0
let vlin = nvec*0
let vsat = nvec*0
let order = vector(npt)
let k = 1
while k <= ndev
  set kk = "$&k"
  let il = dc1.il$kk
  let is = is$kk

  * first maximum of gm by central differences at interior points
  let gm = (il[2,npt-1] - il[0,npt-3]) / (vg[2,npt-1] - vg[0,npt-3])
  let j = vecmin(order[0,npt-3] + npt*(gm lt vecmax(gm))) + 1
  let vth0[k-1] = vg[j] - il[j] / vecmax(gm)

  * I_crit at Vth0 in log current, and I_ref below it without the drain factor
  let x = vth0[k-1]
  let j = vecmax(order[0,npt-2] * (vg[0,npt-2] le x))
  let icrit[k-1] = exp(ln(il[j]) + (x - vg[j]) * (ln(il[j+1]) - ln(il[j])) / (vg[j+1] - vg[j]))
  let iref[k-1] = icrit[k-1] / f / 10^decades

  * highest upward crossings of the weak-inversion current, an error line where there is none
  let y = ln(iref[k-1] * f)
  let up = (ln(il[0,npt-2]) lt y) * (ln(il[1,npt-1]) ge y)
  let j = vecmax(order[0,npt-2] * up)
  if vecmax(up) eq 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the 10 mV curve coarse sweep"
  end
  let vlin[k-1] = vg[j] + (y - ln(il[j])) * (vg[j+1] - vg[j]) / (ln(il[j+1]) - ln(il[j]))
  let y = ln(iref[k-1])
  let up = (ln(is[0,npt-2]) lt y) * (ln(is[1,npt-1]) ge y)
  let j = vecmax(order[0,npt-2] * up)
  if vecmax(up) eq 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the VDD curve coarse sweep"
  end
  let vsat[k-1] = vg[j] + (y - ln(is[j])) * (vg[j+1] - vg[j]) / (ln(is[j+1]) - ln(is[j]))
  let k = k + 1
end

* 1 mV sub-sweeps around each coarse value
* centres on the fine grid, so fine points fall on coarse ones
let cth = floor(vth0/substep + 0.5) * substep
let clin = floor(vlin/substep + 0.5) * substep
let csat = floor(vsat/substep + 0.5) * substep
alter Vdn dc = $&vdlin
alter Vdp dc = -$&vdlin
let k = 1
while k <= ndev
  set kk = "$&k"
  let c = dc2.cth[k-1]
  alter Vc$kk dc = $&c
  let k = k + 1
end
dc Vs -$&window $&window $&substep
wrdata lin_vth0.txt $names
let k = 1
while k <= ndev
  set kk = "$&k"
  let c = dc2.clin[k-1]
  alter Vc$kk dc = $&c
  let k = k + 1
end
dc Vs -$&window $&window $&substep
wrdata lin_weak.txt $names
alter Vdn dc = $&vdd
alter Vdp dc = -$&vdd
let k = 1
while k <= ndev
  set kk = "$&k"
  let c = dc2.csat[k-1]
  alter Vc$kk dc = $&c
  let k = k + 1
end
dc Vs -$&window $&window $&substep
wrdata sat_weak.txt $names

* refined extraction on the sub-sweeps
let ns = length(dc3.v(s))
let order = vector(ns)
let vth0 = dc2.vth0
let icrit = dc2.icrit
let iref = dc2.iref
let vlin = dc2.vlin
let vsat = dc2.vsat
let k = 1
while k <= ndev
  set kk = "$&k"
  let x = vth0[k-1]
  let il = dc3.vm{$kk}#branch
  let vgs = dc3.v(s) + dc2.cth[k-1]
  let j = vecmax(order[0,ns-2] * (vgs[0,ns-2] le x))
  let icrit[k-1] = exp(ln(il[j]) + (x - vgs[j]) * (ln(il[j+1]) - ln(il[j])) / (vgs[j+1] - vgs[j]))
  let iref[k-1] = icrit[k-1] / f / 10^decades
  let y = ln(iref[k-1] * f)
  let il = dc4.vm{$kk}#branch
  let vgs = dc4.v(s) + dc2.clin[k-1]
  let up = (ln(il[0,ns-2]) lt y) * (ln(il[1,ns-1]) ge y)
  let j = vecmax(order[0,ns-2] * up)
  if vecmax(up) eq 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the 10 mV curve sub-sweep"
  end
  let vlin[k-1] = vgs[j] + (y - ln(il[j])) * (vgs[j+1] - vgs[j]) / (ln(il[j+1]) - ln(il[j]))
  let y = ln(iref[k-1])
  let is = dc5.vm{$kk}#branch
  let vgs = dc5.v(s) + dc2.csat[k-1]
  let up = (ln(is[0,ns-2]) lt y) * (ln(is[1,ns-1]) ge y)
  let j = vecmax(order[0,ns-2] * up)
  if vecmax(up) eq 0
    echo "Error: x$kk never reaches the weak-inversion current I_ref on the VDD curve sub-sweep"
  end
  let vsat[k-1] = vgs[j] + (y - ln(is[j])) * (vgs[j+1] - vgs[j]) / (ln(is[j+1]) - ln(is[j]))
  let k = k + 1
end
let dibl = (vlin - vsat) / (vdd - vdlin)

* figures of the ngspice extraction
let k = 1
while k <= ndev
  set kk = "$&k"
  let vth0_$kk = vth0[k-1]
  let dibl_$kk = dibl[k-1]
  let icrit_$kk = icrit[k-1]
  let cth_$kk = dc2.cth[k-1]
  let clin_$kk = dc2.clin[k-1]
  let csat_$kk = dc2.csat[k-1]
  print vth0_$kk dibl_$kk icrit_$kk cth_$kk clin_$kk csat_$kk
  let k = k + 1
end
.endc
.end
