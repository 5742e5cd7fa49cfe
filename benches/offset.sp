Quantizer offset referred to the modulator input, bisected in the real sequence

.include $ROOT/spice/quantizer.sp
* Own copies of the schematic cells around the drawn core, for the drawn quantizer's configuration.
* Where signoff supplies these cells it drops the copies.
.include $ROOT/build/cells/quantizer_control.spice
.include $ROOT/build/cells/bias.spice
* supplies and references, ramped together
.param tstep={33.333n*(1+3*slow)} tf={6*tstep} tr=0.3n rl=500 tramp=20n ts=1.5u
* Two bisection rounds for each of the five thresholds, then a frame to read the last. A third
* round moved no threshold by more than 0.008 step in paired runs and took 44% more iterations.
.param rounds=2
.csparam tstep={tstep}
.csparam tf={tf}
.csparam ts={ts}
.csparam vddd={vddd}
.csparam rounds={rounds}
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vvcm vcm0 0 pwl(0 0 {tramp} 0.6)
rvcm vcm0 vcm 50
cvcm vcm 0 20p
vrp vrp0 0 pwl(0 0 {tramp} 1.0)
rrp vrp0 vrefp 50
crp vrefp 0 20p
vrn vrn0 0 pwl(0 0 {tramp} 0.2)
rrn vrn0 vrefn 50
crn vrefn 0 20p

* Bias cell with the chip's VCMI decoupling, OTA outputs sunk to ground. The sequence
* starts 1.5 us after the ramp, when VCMI is within 1% at ss_cold.
vslow slowq 0 {slow*vdd}
xbias vdda 0 slowq 0 0 ib vcmi bias
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1

* integrator outputs at zero
vx1 x10 0 pwl(0 0 {tramp} 0.6)
rx1p x10 x1p 1k
rx1n x10 x1n 1k
vx2 x20 0 pwl(0 0 {tramp} 0.6)
rx2p x20 x2p 1k
rx2n x20 x2n 1k

* input, stepped between frames by the search below
vinp vinp0 0 dc 0.6
rinp vinp0 vinp 1k
vinn vinn0 0 dc 0.6
rinn vinn0 vinn 1k

* Boosted gates at the input plus VDDA
vw1 w10 0 pulse(0 1 {ts} {tr} {tr} {4*tstep-tr} {2*tf})
bg1p g1p0 0 v = v(w10)*(v(vinp0) + vdd)
rg1p g1p0 gff1p 1k
bg1n g1n0 0 v = v(w10)*(v(vinn0) + vdd)
rg1n g1n0 gff1n 1k
vw0 w00 0 pulse(0 1 {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})
bg0p g0p0 0 v = v(w00)*(v(vinp0) + vdd)
rg0p g0p0 gff0p 1k
bg0n g0n0 0 v = v(w00)*(v(vinn0) + vdd)
rg0n g0n0 gff0n 1k

* logic
ve1 e10 0 pulse(0 {vddd} {ts} {tr} {tr} {4*tstep-1n-tr} {2*tf})
re1 e10 phi1ef1 {rl}
ve0 e00 0 pulse(0 {vddd} {ts+tf} {tr} {tr} {4*tstep-1n-tr} {2*tf})
re0 e00 phi1ef0 {rl}
vsel sel0 0 pulse(0 {vddd} {ts} {tr} {tr} {tf-tr} {2*tf})
rsel sel0 ffsel {rl}
vtrk trk0 0 pulse(0 {vddd} {ts} {tr} {tr} {tstep-tr} {tf})
rtrk trk0 trk {rl}
vios ios0 0 pulse(0 {vddd} {ts} {tr} {tr} {tstep-tr} {tf})
rios ios0 ios {rl}
vlck1 lck1 0 pulse(0 {vddd} {ts+1.5*tstep} {tr} {tr} {0.5*tstep-tr} {tf})
vlck2 lck2 lck1 pulse(0 {vddd} {ts+2.5*tstep} {tr} {tr} {0.5*tstep-tr} {tf})
vlck3 lck3 lck2 pulse(0 {vddd} {ts+3.5*tstep} {tr} {tr} {0.5*tstep-tr} {tf})
rlck lck3 lck {rl}

* Threshold lines. u1 to u3 hold the number of units high in steps 1 to 3 of the coming
* frame and are set by the search below; the other steps have 8 units high (T = 0).
vs1 s1 0 pulse(0 1 {ts+tstep} {tr} {tr} {tstep-tr} {tf})
vs2 s2 0 pulse(0 1 {ts+2*tstep} {tr} {tr} {tstep-tr} {tf})
vs3 s3 0 pulse(0 1 {ts+3*tstep} {tr} {tr} {tstep-tr} {tf})
vu1 u1 0 dc 9
vu2 u2 0 dc 11
vu3 u3 0 dc 10
vrmp rmp 0 pwl(0 0 {tramp} 1)
.func lev(k) {vddd*v(rmp)*((1 - v(s1) - v(s2) - v(s3))*(k < 8) + v(s1)*(k < v(u1)) + v(s2)*(k < v(u2)) + v(s3)*(k < v(u3))))}
bth0 th0 0 v = lev(0)
bth1 th1 0 v = lev(1)
bth2 th2 0 v = lev(2)
bth3 th3 0 v = lev(3)
bth4 th4 0 v = lev(4)
bth5 th5 0 v = lev(5)
bth6 th6 0 v = lev(6)
bth7 th7 0 v = lev(7)
bth8 th8 0 v = lev(8)
bth9 th9 0 v = lev(9)
bth10 th10 0 v = lev(10)
bth11 th11 0 v = lev(11)
bth12 th12 0 v = lev(12)
bth13 th13 0 v = lev(13)
bth14 th14 0 v = lev(14)
bth15 th15 0 v = lev(15)
rth0 th0 thr0 {rl}
rth1 th1 thr1 {rl}
rth2 th2 thr2 {rl}
rth3 th3 thr3 {rl}
rth4 th4 thr4 {rl}
rth5 th5 thr5 {rl}
rth6 th6 thr6 {rl}
rth7 th7 thr7 {rl}
rth8 th8 thr8 {rl}
rth9 th9 thr9 {rl}
rth10 th10 thr10 {rl}
rth11 th11 thr11 {rl}
rth12 th12 thr12 {rl}
rth13 th13 thr13 {rl}
rth14 th14 thr14 {rl}
rth15 th15 thr15 {rl}

xq vdda 0 ib vcm vcmi vrefp vrefn x1p x1n x2p x2n vinp vinn gff0p gff0n gff1p gff1n phi1ef0 phi1ef1 ffsel trk ios lck
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 thr15 cmp quantizer
ccmp cmp 0 10f

* The tolerances stay at the configuration's. chgtol 1e-13, reltol 1e-3 and trapezoidal
* integration each cut the time points, and each stopped some seeds with a time step too small
* at a latch decision (doc/design_notes.md).
.tran 5n {ts+5*rounds*tf+4*tstep}
.save v(cmp) v(xq.op) v(xq.on)

* Five bisections take turns frame by frame, each on the search path of the real logic:
*   T(10) in step 1, T(12) in step 2, T(11) in step 3 of the path from last code 9
*   T(1) in step 3 of the path from last code 0 (T(4), T(2), T(1)), no unit high
*   T(17) in step 3 of the path from last code 17 (T(14), T(16), T(17)), all 16 units high
* The outer thresholds are reached with the input alone, x1 and x2 at zero. Frame f sums
* the input sampled in frame f-1, so the input for frame f+2 and the path of frame f+1 are
* set at the end of frame f.
.control
let lsb = 1.6/17
let nc = 5
compose tv values 1 3 2 (-8) 8
let tv = tv*lsb
compose readstep values 1 2 3 3 3
compose units1 values 9 9 9 3 13
compose units2 values 11 11 11 1 15
compose units3 values 10 10 10 0 16
let lo = tv - 0.32*lsb
let hi = tv + 0.32*lsb
* the last two bisection points of each threshold: input and latch input
let ua = vector(5)*0
let va = vector(5)*0
let ub = vector(5)*0
let vb = vector(5)*0
let frames = nc*rounds + 1
let f = 1
while f < frames
  let tq = ts + (f-1)*tf + 4.5*tstep
  stop when time = $&tq
  let f = f + 1
end

let u = (lo[0] + hi[0])/2
let vp = 0.6 + u/2
let vn = 0.6 - u/2
alter vinp dc = $&vp
alter vinn dc = $&vn
let c = nc - 1
let a = units1[$&c]
alter vu1 dc = $&a
let a = units2[$&c]
alter vu2 dc = $&a
let a = units3[$&c]
alter vu3 dc = $&a
run

let f = 1
while f <= frames
  if f >= 2
    let c = f - 2 - nc*floor((f-2)/nc)
    let tread = ts + (f-1)*tf + (readstep[$&c] + 1)*tstep - 1n
    let tlatch = ts + (f-1)*tf + (readstep[$&c] + 0.5)*tstep - 0.2n
    let n = length(time)
    let after = time ge tread
    let i = floor(n - mean(after)*n + 0.5)
    let decision = v(cmp)[$&i]
    let after = time ge tlatch
    let i = floor(n - mean(after)*n + 0.5)
    let latchin = v(xq.on)[$&i] - v(xq.op)[$&i]
    let m = (lo[$&c] + hi[$&c])/2
    let ua[$&c] = ub[$&c]
    let va[$&c] = vb[$&c]
    let ub[$&c] = m
    let vb[$&c] = latchin
    if decision > vddd/2
      let hi[$&c] = m
    else
      let lo[$&c] = m
    end
  end
  if f < frames - 1
    let c = f - nc*floor(f/nc)
    let u = (lo[$&c] + hi[$&c])/2
    let vp = 0.6 + u/2
    let vn = 0.6 - u/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
  end
  if f < frames
    let c = f - 1 - nc*floor((f-1)/nc)
    let a = units1[$&c]
    alter vu1 dc = $&a
    let a = units2[$&c]
    alter vu2 dc = $&a
    let a = units3[$&c]
    alter vu3 dc = $&a
    resume
  end
  let f = f + 1
end

* The flip is placed where the latch input crosses zero on the line through the last two
* bisection points: between them when their decisions differ, beyond the second when they
* agree. Both take the latch input as linear in the input over the search range; the paired
* runs against three rounds tested only flips between the points. A flip outside the search
* range reports its edge.
let start = 0.32*lsb
let est = ub
let k = 0
while k < nc
  if abs(vb[$&k] - va[$&k]) > 1e-9
    let est[$&k] = ub[$&k] - vb[$&k]*(ub[$&k] - ua[$&k])/(vb[$&k] - va[$&k])
  end
  if est[$&k] < tv[$&k] - start
    let est[$&k] = tv[$&k] - start
  end
  if est[$&k] > tv[$&k] + start
    let est[$&k] = tv[$&k] + start
  end
  let k = k + 1
end
let offset = (est - tv)/lsb
let t10_lsb = offset[0]
let t12_lsb = offset[1]
let t11_lsb = offset[2]
let t1_lsb = offset[3]
let t17_lsb = offset[4]
let worst = vecmax(abs(offset))
print t10_lsb t12_lsb t11_lsb t1_lsb t17_lsb
echo "abs_lsb = $&worst"
rusage all
.endc
