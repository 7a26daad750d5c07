* Qcrit of every strike case by bisection of the strike charge
.param vdd=1.8 taur=5p tauf=50p tstrike=100p tstop=1.5n twindow=0.5n tmax=25p margin=0.3
.param qlow=0 qhigh=200 halvings=18 montecarlo=0 lowfactor=0.7 highfactor=1.428571428571 mchalvings=8 widelow=0.5 widehigh=2
.csparam vdd={vdd}
.csparam taur={taur}
.csparam tauf={tauf}
.csparam tstop={tstop}
.csparam twindow={twindow}
.csparam tmax={tmax}
.csparam margin={margin}
.csparam qlow={qlow}
.csparam qhigh={qhigh}
.csparam halvings={halvings}
.csparam montecarlo={montecarlo}
.csparam lowfactor={lowfactor}
.csparam highfactor={highfactor}
.csparam mchalvings={mchalvings}
.csparam widelow={widelow}
.csparam widehigh={widehigh}

* supply and the unit strike shape exp(-t/tauf) - exp(-t/taur) from tstrike, scaled by each case's gain
Vdd vdd 0 {vdd}
Vshape shape 0 EXP(0 1 {tstrike} {taur} {tstrike} {tauf})

* Breakpoints of the step through the strike, finest on its rise. ngspice breaks at every corner of
* this source, which drives nothing, and after its last corner the largest step alone holds the run.
* The grid here is that of the .param defaults, and axmis writes the grid of each run's own time
* constants and end.
* grid
Vgrid grid 0 PWL(0p 0 25p 1 50p 0 75p 1 100p 0 102.5p 1 105p 0 107.5p 1
+ 110p 0 112.5p 1 115p 0 117.5p 1 120p 0 122.5p 1 125p 0 130p 1
+ 135p 0 140p 1 145p 0 150p 1 155p 0 160p 1 165p 0 170p 1
+ 175p 0 180p 1 185p 0 190p 1 195p 0 200p 1 205p 0 210p 1
+ 215p 0 220p 1 225p 0 230p 1 235p 0 240p 1 245p 0 250p 1
+ 255p 0 260p 1 265p 0 270p 1 275p 0 280p 1 285p 0 290p 1
+ 295p 0 300p 1 316.6667p 0 333.3333p 1 350p 0 366.6667p 1 383.3333p 0 400p 1
+ 416.6667p 0 433.3333p 1 450p 0 466.6667p 1 483.3333p 0 500p 1 516.6667p 0 533.3333p 1
+ 550p 0 566.6667p 1 583.3333p 0 600p 1)
* end grid

* cases
.csparam ncase=8
* keeper_q1: keeper, q holds 1, n strike
Xc1 s1 o1 vdd 0 keeper
Vs1 s1 t1 0
G1 t1 0 shape 0 0
.ic v(s1)={vdd} v(o1)=0
* keeper_q0: keeper, q holds 0, p strike
Xc2 s2 o2 vdd 0 keeper
Vs2 t2 s2 0
G2 0 t2 shape 0 0
.ic v(s2)=0 v(o2)={vdd}
* asym_q1: keeper_asym, q holds 1, n strike
Xc3 s3 o3 vdd 0 keeper_asym
Vs3 s3 t3 0
G3 t3 0 shape 0 0
.ic v(s3)={vdd} v(o3)=0
* asym_qb1: keeper_asym, qb holds 1, n strike
Xc4 o4 s4 vdd 0 keeper_asym
Vs4 s4 t4 0
G4 t4 0 shape 0 0
.ic v(s4)={vdd} v(o4)=0
* sram6t_q1: sram6t, q holds 1, n strike, bit lines at VDD, word line at 0
Xc5 s5 o5 vdd vdd 0 vdd 0 sram6t
Vs5 s5 t5 0
G5 t5 0 shape 0 0
.ic v(s5)={vdd} v(o5)=0
* sram6t_q0: sram6t, q holds 0, p strike, bit lines at VDD, word line at 0
Xc6 s6 o6 vdd vdd 0 vdd 0 sram6t
Vs6 t6 s6 0
G6 0 t6 shape 0 0
.ic v(s6)=0 v(o6)={vdd}
* latch_n1: latch_node, n holds 1, n strike, input gate off with d at 0, feedback on
Xc7 0 s7 o7 0 vdd vdd 0 vdd 0 latch_node
Vs7 s7 t7 0
G7 t7 0 shape 0 0
.ic v(s7)={vdd} v(xc7.m)=0 v(o7)=0
* latch_n0: latch_node, n holds 0, p strike, input gate off with d at VDD, feedback on
Xc8 vdd s8 o8 0 vdd vdd 0 vdd 0 latch_node
Vs8 t8 s8 0
G8 0 t8 shape 0 0
.ic v(s8)=0 v(xc8.m)={vdd} v(o8)={vdd}
* end cases

.control
set noaskquit
* held level and nominal Qcrit (fC) of each case, with one spare element because a vector of one is
* a scalar that cannot be indexed. The template carries no nominal Qcrit, and the deck of each corner
* under decks/generated carries that corner's own.
* case table
compose hold values 1 0 1 1 1 0 1 0 0
compose qnom values 0.00 0.00 0.00 0.00 0.00 0.00 0.00 0.00 0
set names = ( keeper_q1 keeper_q0 asym_q1 asym_qb1 sram6t_q1 sram6t_q0 latch_n1 latch_n0 )
* end case table

* delvto of every transistor, which is the kit's only mismatch parameter
* delvto
let delvto_keeper_q1_xpq = @m.xc1.xpq.msky130_fd_pr__pfet_01v8[delvto]
print delvto_keeper_q1_xpq
let delvto_keeper_q1_xnq = @m.xc1.xnq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_keeper_q1_xnq
let delvto_keeper_q1_xpb = @m.xc1.xpb.msky130_fd_pr__pfet_01v8[delvto]
print delvto_keeper_q1_xpb
let delvto_keeper_q1_xnb = @m.xc1.xnb.msky130_fd_pr__nfet_01v8[delvto]
print delvto_keeper_q1_xnb
let delvto_keeper_q0_xpq = @m.xc2.xpq.msky130_fd_pr__pfet_01v8[delvto]
print delvto_keeper_q0_xpq
let delvto_keeper_q0_xnq = @m.xc2.xnq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_keeper_q0_xnq
let delvto_keeper_q0_xpb = @m.xc2.xpb.msky130_fd_pr__pfet_01v8[delvto]
print delvto_keeper_q0_xpb
let delvto_keeper_q0_xnb = @m.xc2.xnb.msky130_fd_pr__nfet_01v8[delvto]
print delvto_keeper_q0_xnb
let delvto_asym_q1_xpq = @m.xc3.xpq.msky130_fd_pr__pfet_01v8[delvto]
print delvto_asym_q1_xpq
let delvto_asym_q1_xnq = @m.xc3.xnq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_asym_q1_xnq
let delvto_asym_q1_xpb = @m.xc3.xpb.msky130_fd_pr__pfet_01v8[delvto]
print delvto_asym_q1_xpb
let delvto_asym_q1_xnb = @m.xc3.xnb.msky130_fd_pr__nfet_01v8[delvto]
print delvto_asym_q1_xnb
let delvto_asym_qb1_xpq = @m.xc4.xpq.msky130_fd_pr__pfet_01v8[delvto]
print delvto_asym_qb1_xpq
let delvto_asym_qb1_xnq = @m.xc4.xnq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_asym_qb1_xnq
let delvto_asym_qb1_xpb = @m.xc4.xpb.msky130_fd_pr__pfet_01v8[delvto]
print delvto_asym_qb1_xpb
let delvto_asym_qb1_xnb = @m.xc4.xnb.msky130_fd_pr__nfet_01v8[delvto]
print delvto_asym_qb1_xnb
let delvto_sram6t_q1_xpq = @m.xc5.xpq.msky130_fd_pr__pfet_01v8[delvto]
print delvto_sram6t_q1_xpq
let delvto_sram6t_q1_xpb = @m.xc5.xpb.msky130_fd_pr__pfet_01v8[delvto]
print delvto_sram6t_q1_xpb
let delvto_sram6t_q1_xnq = @m.xc5.xnq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q1_xnq
let delvto_sram6t_q1_xnb = @m.xc5.xnb.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q1_xnb
let delvto_sram6t_q1_xaq = @m.xc5.xaq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q1_xaq
let delvto_sram6t_q1_xab = @m.xc5.xab.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q1_xab
let delvto_sram6t_q0_xpq = @m.xc6.xpq.msky130_fd_pr__pfet_01v8[delvto]
print delvto_sram6t_q0_xpq
let delvto_sram6t_q0_xpb = @m.xc6.xpb.msky130_fd_pr__pfet_01v8[delvto]
print delvto_sram6t_q0_xpb
let delvto_sram6t_q0_xnq = @m.xc6.xnq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q0_xnq
let delvto_sram6t_q0_xnb = @m.xc6.xnb.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q0_xnb
let delvto_sram6t_q0_xaq = @m.xc6.xaq.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q0_xaq
let delvto_sram6t_q0_xab = @m.xc6.xab.msky130_fd_pr__nfet_01v8[delvto]
print delvto_sram6t_q0_xab
let delvto_latch_n1_xtn = @m.xc7.xtn.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n1_xtn
let delvto_latch_n1_xtp = @m.xc7.xtp.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n1_xtp
let delvto_latch_n1_xfp = @m.xc7.xfp.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n1_xfp
let delvto_latch_n1_xfn = @m.xc7.xfn.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n1_xfn
let delvto_latch_n1_xbp1 = @m.xc7.xbp1.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n1_xbp1
let delvto_latch_n1_xbp2 = @m.xc7.xbp2.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n1_xbp2
let delvto_latch_n1_xbn2 = @m.xc7.xbn2.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n1_xbn2
let delvto_latch_n1_xbn1 = @m.xc7.xbn1.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n1_xbn1
let delvto_latch_n1_xop = @m.xc7.xop.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n1_xop
let delvto_latch_n1_xon = @m.xc7.xon.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n1_xon
let delvto_latch_n0_xtn = @m.xc8.xtn.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n0_xtn
let delvto_latch_n0_xtp = @m.xc8.xtp.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n0_xtp
let delvto_latch_n0_xfp = @m.xc8.xfp.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n0_xfp
let delvto_latch_n0_xfn = @m.xc8.xfn.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n0_xfn
let delvto_latch_n0_xbp1 = @m.xc8.xbp1.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n0_xbp1
let delvto_latch_n0_xbp2 = @m.xc8.xbp2.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n0_xbp2
let delvto_latch_n0_xbn2 = @m.xc8.xbn2.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n0_xbn2
let delvto_latch_n0_xbn1 = @m.xc8.xbn1.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n0_xbn1
let delvto_latch_n0_xop = @m.xc8.xop.msky130_fd_pr__pfet_01v8[delvto]
print delvto_latch_n0_xop
let delvto_latch_n0_xon = @m.xc8.xon.msky130_fd_pr__nfet_01v8[delvto]
print delvto_latch_n0_xon
* end delvto

* brackets of the strike amplitude I0, whose nominal charge is I0 (tauf - taur)
let span = tauf - taur
let unit = vector(ncase + 1) * 0 + 1
let lo = unit * qlow * 1e-15 / span
let hi = unit * qhigh * 1e-15 / span
let width = unit * (qhigh - qlow) * 1e-15 / span / 2^halvings
let bad = unit * 0

* Each case steps through phases: 0 a halving, 1 its lower bracket end, 2 its upper bracket end, 3 done,
* after which it reruns its lower end with the outcome ignored until every case is done. The nominal search
* runs both ends first and then halves to the bracket's width. A Monte Carlo sample searches lowfactor to
* highfactor times each case's nominal Qcrit and runs an end only where its halvings leave it in doubt.
let phase = unit
if montecarlo eq 1
  let lo = qnom * lowfactor * 1e-15 / span
  let hi = qnom * highfactor * 1e-15 / span
  let width = (hi - lo) / 2^mchalvings
  let phase = unit * 0
end
let wide = unit * 0
let qflip = unit * 0
let flips = unit * 0
let keeps = unit * 0
let half = vdd / 2
let settle = tstop - twindow

* A case table that holds no positive nominal value has not been filled in, so a Monte Carlo deck fails
* before any transient
let k = 1
while k le ncase
  if montecarlo eq 1
    if qnom[k-1] le 0
      set kk = "$&k"
      let nominal = qnom[k-1]
      echo "Error: xc$kk has a nominal Qcrit of $&nominal fC in the case table, so no Monte Carlo bracket"
      let bad[k-1] = 1
      let phase[k-1] = 3
    end
  end
  let k = k + 1
end
let transients = 0
let again = vecmin(phase[0,ncase-1]) lt 3

while again eq 1
  * set every case's trial and run
  let amp = (lo + hi) / 2
  let k = 1
  while k le ncase
    set kk = "$&k"
    if phase[k-1] eq 1
      let amp[k-1] = lo[k-1]
    end
    if phase[k-1] eq 2
      let amp[k-1] = hi[k-1]
    end
    if phase[k-1] eq 3
      let amp[k-1] = lo[k-1]
    end
    let gain = amp[k-1]
    alter g$kk gain = $&gain
    let k = k + 1
  end
  tran $&tmax $&tstop 0 $&tmax
  let transients = transients + 1
  let window = time ge settle

  * decide each case on its struck node over the settling window
  let k = 1
  while k le ncase
    set kk = "$&k"
    let now = phase[k-1]
    if now lt 3
      let node = v(s$kk)
      let top = vecmax(node * window - 10 * (1 - window))
      let bottom = vecmin(node * window + 10 * (1 - window))
      let current = i(vs$kk)
      let delivered = integ(current)
      let charge = delivered[length(delivered) - 1]
      let expected = amp[k-1] * span
      if abs(charge - expected) gt 0.005 * expected + 1e-21
        echo "Error: xc$kk delivered $&charge C of a nominal $&expected C, more than 0.5% off"
        let bad[k-1] = 1
      end
      if hold[k-1] eq 1
        let flipped = top lt half - margin
        let kept = bottom gt half + margin
      else
        let flipped = bottom gt half + margin
        let kept = top lt half - margin
      end
      if flipped eq 0
        if kept eq 0
          echo "Error: xc$kk undecided, the struck node lies between $&bottom and $&top V in the settling window"
          let bad[k-1] = 1
        end
      end

      * a halving, then the ends that leave the case in doubt
      if now eq 0
        if flipped eq 1
          let hi[k-1] = amp[k-1]
          let qflip[k-1] = charge
          let flips[k-1] = flips[k-1] + 1
        else
          let lo[k-1] = amp[k-1]
          let keeps[k-1] = keeps[k-1] + 1
        end
        if hi[k-1] - lo[k-1] le width[k-1] * (1 + 1e-9)
          let phase[k-1] = 3
          if montecarlo eq 1
            if flips[k-1] eq 0
              let phase[k-1] = 2
            end
            if keeps[k-1] eq 0
              let phase[k-1] = 1
            end
          end
        end
      end

      * The lower end of a Monte Carlo bracket that flips moves out to widelow times the nominal Qcrit, and
      * the case is halved on to the same width. Any other lower end that flips fails the run.
      if now eq 1
        if flipped eq 1
          if montecarlo + (1 - wide[k-1]) eq 2
            let hi[k-1] = lo[k-1]
            let qflip[k-1] = charge
            let lo[k-1] = qnom[k-1] * widelow * 1e-15 / span
            let keeps[k-1] = 0
            let wide[k-1] = 1
            let phase[k-1] = 0
          else
            let low = lo[k-1] * span * 1e15
            echo "Error: xc$kk flips at the lower bracket end, $&low fC"
            let bad[k-1] = 1
          end
        else
          let keeps[k-1] = keeps[k-1] + 1
          let phase[k-1] = 3
          if montecarlo eq 0
            let phase[k-1] = 2
          end
        end
      end

      * the upper end, moved out to widehigh times the nominal Qcrit where a Monte Carlo bracket's does not flip
      if now eq 2
        if flipped eq 1
          let qflip[k-1] = charge
          let flips[k-1] = flips[k-1] + 1
          let phase[k-1] = 3
          if montecarlo eq 0
            if hi[k-1] - lo[k-1] gt width[k-1] * (1 + 1e-9)
              let phase[k-1] = 0
            end
          end
        else
          if montecarlo + (1 - wide[k-1]) eq 2
            let lo[k-1] = hi[k-1]
            let hi[k-1] = qnom[k-1] * widehigh * 1e-15 / span
            let flips[k-1] = 0
            let wide[k-1] = 1
            let phase[k-1] = 0
          else
            let low = vecmin(node)
            let high = vecmax(node)
            let top = hi[k-1] * span * 1e15
            echo "Error: xc$kk does not flip at the upper bracket end, $&top fC (struck node from $&low to $&high V)"
            let bad[k-1] = 1
          end
        end
      end
      if bad[k-1] eq 1
        let phase[k-1] = 3
      end
    end
    let k = k + 1
  end
  let again = vecmin(phase[0,ncase-1]) lt 3
end
print transients
if transients gt 0
  let timepoints = length(time)
  print timepoints
end

* Qcrit of each case from the charge that its smallest flipping trial delivered
let k = 0
foreach name $names
  if bad[k] eq 0
    if qflip[k] gt 0
      let qcrit_{$name}_fc = qflip[k] * 1e15
      print qcrit_{$name}_fc
    else
      let number = k + 1
      set kk = "$&number"
      echo "Error: xc$kk has no flipping trial"
    end
  end
  let k = k + 1
end
.endc
.end
