Quantizer offset referred to the modulator input, bisected in the real sequence

.include $ROOT/spice/quantizer.sp
* supplies and references, ramped together
.param tstep={33.333n*(1+3*slow)} tf={6*tstep} tr=0.3n rl=500 tramp=20n ts=30n
.csparam tstep={tstep}
.csparam tf={tf}
.csparam ts={ts}
.csparam vddd={vddd}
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
vcmi vcmi0 0 pwl(0 0 {tramp} 0.3)
rcmi vcmi0 vcmi 1k
ccmi vcmi 0 2p
ib vdda ib pwl(0 0 {tramp} {5u-3.75u*slow})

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

* Boosted gates at VCM + VDDA: the input moves by at most 0.16 V a side here.
vg1 g10 0 pulse(0 {0.6+vdd} {ts} {tr} {tr} {4*tstep-tr} {2*tf})
rg1p g10 gff1p 1k
rg1n g10 gff1n 1k
vg0 g00 0 pulse(0 {0.6+vdd} {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})
rg0p g00 gff0p 1k
rg0n g00 gff0n 1k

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

* Search path of last code 9: T(10), then T(12), then T(11). Only THR8 to THR10 move.
vthh thh0 0 pwl(0 0 {tramp} {vddd})
rth0 thh0 thr0 {rl}
rth1 thh0 thr1 {rl}
rth2 thh0 thr2 {rl}
rth3 thh0 thr3 {rl}
rth4 thh0 thr4 {rl}
rth5 thh0 thr5 {rl}
rth6 thh0 thr6 {rl}
rth7 thh0 thr7 {rl}
vth8 th80 0 pulse(0 {vddd} {ts+tstep} {tr} {tr} {3*tstep-tr} {tf})
rth8 th80 thr8 {rl}
vth9 th90 0 pulse(0 {vddd} {ts+2*tstep} {tr} {tr} {2*tstep-tr} {tf})
rth9 th90 thr9 {rl}
vth10 th100 0 pulse(0 {vddd} {ts+2*tstep} {tr} {tr} {tstep-tr} {tf})
rth10 th100 thr10 {rl}
rth11 0 thr11 {rl}
rth12 0 thr12 {rl}
rth13 0 thr13 {rl}
rth14 0 thr14 {rl}
rth15 0 thr15 {rl}

xq vdda 0 ib vcm vcmi vrefp vrefn x1p x1n x2p x2n vinp vinn gff0p gff0n gff1p gff1n phi1ef0 phi1ef1 ffsel trk ios lck
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 thr15 cmp quantizer
ccmp cmp 0 10f

.tran 5n {ts+9*tf+4*tstep}
.save v(cmp) v(xq.op) v(xq.on)

* Three bisections, one for each comparison, take turns frame by frame. Frame f sums the
* input sampled in frame f-1, so the input for frame f+2 is set at the end of frame f.
.control
let lsb = 1.6/17
let tv = vector(3)
let tv[0] = 1*lsb
let tv[1] = 3*lsb
let tv[2] = 2*lsb
let lo = tv - 0.32*lsb
let hi = tv + 0.32*lsb
let vlo = vector(3)*0
let vhi = vector(3)*0
let plo = vector(3)*0
let phi = vector(3)*0
let rounds = 3
let frames = 3*rounds + 1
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
run

let f = 1
while f <= frames
  if f >= 2
    let c = f - 2 - 3*floor((f-2)/3)
    let tread = ts + (f-1)*tf + (c+2)*tstep - 1n
    let tlatch = ts + (f-1)*tf + (c+1.5)*tstep - 0.2n
    let n = length(time)
    let after = time ge tread
    let i = floor(n - mean(after)*n + 0.5)
    let decision = v(cmp)[$&i]
    let after = time ge tlatch
    let i = floor(n - mean(after)*n + 0.5)
    let latchin = v(xq.on)[$&i] - v(xq.op)[$&i]
    let m = (lo[$&c] + hi[$&c])/2
    if decision > vddd/2
      let hi[$&c] = m
      let vhi[$&c] = latchin
      let phi[$&c] = 1
    else
      let lo[$&c] = m
      let vlo[$&c] = latchin
      let plo[$&c] = 1
    end
  end
  if f < frames - 1
    let c = f - 3*floor(f/3)
    let u = (lo[$&c] + hi[$&c])/2
    let vp = 0.6 + u/2
    let vn = 0.6 - u/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
  end
  if f < frames
    resume
  end
  let f = f + 1
end

* Within the last bracket, whose ends gave opposite decisions, the flip is placed where the
* latch input crosses zero. A bracket still on its first edge means the flip lies outside
* it: report that edge.
let start = 0.32*lsb
let est = (lo + hi)/2
let k = 0
while k < 3
  if plo[$&k] * phi[$&k] > 0
    let est[$&k] = lo[$&k] + (hi[$&k] - lo[$&k])*vlo[$&k]/(vlo[$&k] - vhi[$&k])
  end
  if lo[$&k] <= tv[$&k] - start + 1e-9
    let est[$&k] = tv[$&k] - start
  end
  if hi[$&k] >= tv[$&k] + start - 1e-9
    let est[$&k] = tv[$&k] + start
  end
  let k = k + 1
end
let offset = (est - tv)/lsb
let worst = vecmax(abs(offset))
echo "offsets in steps, T(10) T(12) T(11): $&offset"
echo "abs_lsb = $&worst"
.endc
