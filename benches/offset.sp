Quantizer offset referred to the modulator input, from the latch decision in the real sequence

.include $ROOT/spice/quantizer.sp
* Own copies of the schematic cells around the drawn core, for the drawn quantizer's configuration.
* Where signoff supplies these cells it drops the copies.
.include $ROOT/build/cells/quantizer_control.spice
.include $ROOT/build/cells/bias.spice
* Supplies and references are ramped together. Frame 1 starts at ts, 1.5 us after the ramp,
* when VCMI is within 1% at ss_cold. A run that has not closed every threshold by frame 40
* gives no figure.
* KLU: with the sparse solver seed 6 at ss_cold (schematic) stopped with a time step too small on
* the step-2 LCK rise of frame 13, and ran through with KLU (design notes)
.option klu
.param tstep={33.333n*(1+3*slow)} tf={6*tstep} tr=0.3n rl=500 tramp=20n ts=1.5u frames=40
.csparam tstep={tstep}
.csparam tf={tf}
.csparam ts={ts}
.csparam vddd={vddd}
.csparam frames={frames}

* supplies and references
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

* bias cell with the chip's VCMI decoupling, OTA outputs sunk to ground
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

* feedforward pair 1 samples in odd frames, pair 0 in even ones
vw1 w10 0 pulse(0 1 {ts} {tr} {tr} {4*tstep-tr} {2*tf})
vw0 w00 0 pulse(0 1 {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})

* boosted gates at the input plus VDDA
bg1p g1p0 0 v = v(w10)*(v(vinp0) + vdd)
rg1p g1p0 gff1p 1k
bg1n g1n0 0 v = v(w10)*(v(vinn0) + vdd)
rg1n g1n0 gff1n 1k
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
.func lev(k) {vddd*v(rmp)*((1 - v(s1) - v(s2) - v(s3))*(k < 8) + v(s1)*(k < v(u1)) + v(s2)*(k < v(u2)) + v(s3)*(k < v(u3)))}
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
.tran 5n {ts+frames*tf+4*tstep}
.save v(cmp) v(xq.op) v(xq.on)

* Five threshold searches share the frames, each on the search path of the real logic:
*   T(10) in step 1, T(12) in step 2, T(11) in step 3 of the path from last code 9
*   T(1) in step 3 of the path from last code 0 (T(4), T(2), T(1)), no unit high
*   T(17) in step 3 of the path from last code 17 (T(14), T(16), T(17)), all 16 units high
* The outer thresholds are reached with the input alone, x1 and x2 at zero. Frame f sums the
* input sampled in frame f-1, so the input for frame f+2 and the path of frame f+1 are set at
* the end of frame f.
*
* The searches keep the turn T(1), T(17), T(10), T(12), T(11): the frame before a threshold's
* frame always has the path and the input of the threshold before it in the turn. Once that one
* is closed, the frame before repeats the middle of its bracket and its decision is not used.
* Other closed thresholds are left out, so a threshold that needs a third decision costs one or
* two frames, not a whole turn. T(1) and T(17) come first because they miss most often.
*
* A threshold is closed by latch decisions alone, to a bracket of 0.04 step whose middle is
* reported; a flip outside the search range of +-0.32 step reports the range edge. The first
* decision is taken at the flip typical of the schematic (seeds 1 to 4 at the four corners), so
* that a second decision 0.04 step away, on the side the first one points to, mostly closes the
* bracket. After that the latch input (preamplifier output just before LCK) steers, once a slope
* is known. All thresholds share one latch, so every decision so far bounds the latch input at
* which the latch flips. The next input is where the threshold's latch input reaches the middle
* of those bounds, on the line through its last two points or between its two tested ends.
.control
let lsb = 1.6/17
let nc = 5
compose tv values 1 3 2 (-8) 8
let tv = tv*lsb
compose first values 0.04 0.05 0.025 (-0.04) 0.085
let first = tv + first*lsb
compose readstep values 1 2 3 3 3
compose units1 values 9 9 9 3 13
compose units2 values 11 11 11 1 15
compose units3 values 10 10 10 0 16
let span = 0.32*lsb
let width = 0.04*lsb
let lo = tv - span
let hi = tv + span
let lotested = vector(5)*0
let hitested = vector(5)*0
let closed = vector(5)*0
let used = vector(5)*0
let estimate = tv

* last two points of each threshold, input and latch input
let ua = vector(5)*0
let va = vector(5)*0
let ub = vector(5)*0
let vb = vector(5)*0
let vlo = vector(5)*0
let vhi = vector(5)*0

* Latch-input gain in volts per input volt, unknown (0) until a threshold has two points; the
* first step from a lone point is limited to 0.12 step.
let slope = 0
let gain = vector(5)*0
let reach = 0.12*lsb

* bounds of the latch input at which the latch flips, from decisions 0 and 1
let flipdown = 0
let flipup = 0
let seendown = 0
let seenup = 0

* threshold, kind (1 read, 0 frame before) and input of every frame
let turn = vector(frames + 3)*0
let kind = vector(frames + 3)*0
let input = vector(frames + 3)*0
let late = 0

* frame 1 has the path of T(11), frame 2 reads T(1)
let turn[1] = 2
let turn[2] = 3
let kind[2] = 1
let input[2] = first[3]
let vp = 0.6 + input[2]/2
let vn = 0.6 - input[2]/2
alter vinp dc = $&vp
alter vinn dc = $&vn
let c = turn[1]
let a = units1[$&c]
alter vu1 dc = $&a
let a = units2[$&c]
alter vu2 dc = $&a
let a = units3[$&c]
alter vu3 dc = $&a
let tq = ts + 4.5*tstep
stop when time > $&tq
run

* A stop on time > halts at the first point past the mark, where the = form once let a run
* pass a frame (extracted core). A halt more than half a step late still voids the figure.
let f = 1
let busy = 1
while busy > 0
  let tq = ts + (f - 1)*tf + 4.5*tstep
  let n = length(time)
  let tnow = time[n - 1]
  if tnow > tq + 0.5*tstep
    let late = late + 1
  end

  * read frame f
  if kind[$&f] = 1
    let c = turn[$&f]
    let start = ts + (f - 1)*tf
    let tread = start + (readstep[$&c] + 1)*tstep - 1n
    let tlatch = start + (readstep[$&c] + 0.5)*tstep - 0.2n
    let after = time ge tread
    let i = floor(n - mean(after)*n + 0.5)
    let decision = v(cmp)[$&i]
    let after = time ge tlatch
    let i = floor(n - mean(after)*n + 0.5)
    let latchin = v(xq.on)[$&i] - v(xq.op)[$&i]
    let p = input[$&f]
    let step = (p - tv[$&c])/lsb
    echo "frame $&f threshold $&c input $&step steps, decision $&decision V, latch input $&latchin V"
    if decision > vddd/2
      if seenup = 0
        let flipup = latchin
      end
      if latchin < flipup
        let flipup = latchin
      end
      let seenup = 1
      if p < hi[$&c]
        let hi[$&c] = p
        let vhi[$&c] = latchin
        let hitested[$&c] = 1
      end
    else
      if seendown = 0
        let flipdown = latchin
      end
      if latchin > flipdown
        let flipdown = latchin
      end
      let seendown = 1
      if p > lo[$&c]
        let lo[$&c] = p
        let vlo[$&c] = latchin
        let lotested[$&c] = 1
      end
    end
    let ua[$&c] = ub[$&c]
    let va[$&c] = vb[$&c]
    let ub[$&c] = p
    let vb[$&c] = latchin
    let used[$&c] = used[$&c] + 1
    if used[$&c] >= 2
      let rise = 0
      if abs(ub[$&c] - ua[$&c]) > 1e-9
        let rise = (vb[$&c] - va[$&c])/(ub[$&c] - ua[$&c])
      end
      if rise > 0
        let estimate[$&c] = ub[$&c] - vb[$&c]/rise
        let gain[$&c] = rise
        let slope = rise
      end
    end
    if hi[$&c] - lo[$&c] <= width*1.001
      let closed[$&c] = 1
    end
  end

  * Frame f+2 reads the threshold after that of frame f+1 in the turn while it is open.
  * Otherwise it repeats the bracket middle of the threshold before the next open one.
  let h = f + 1
  let held = turn[$&h]
  let c = held + 1 - nc*floor((held + 1)/nc)
  let g = f + 2
  let turn[$&g] = c
  if closed[$&c] = 1
    let kind[$&g] = 0
    let k = 1
    let found = 0
    while k < nc
      let d = c + k - nc*floor((c + k)/nc)
      if found = 0
        if closed[$&d] = 0
          let found = 1
          let e = d - 1
          if e < 0
            let e = e + nc
          end
          let turn[$&g] = e
        end
      end
      let k = k + 1
    end
    let c = turn[$&g]
    let p = (lo[$&c] + hi[$&c])/2
  else
    let kind[$&g] = 1
    if used[$&c] = 0
      let p = first[$&c]
    else
      if slope = 0
        * no slope yet: step 0.04 step the way the decision points
        if hitested[$&c] = 1
          let p = hi[$&c] - width
        else
          let p = lo[$&c] + width
        end
      else
        * latch input at the flip: zero until bounded, then inside the bounds
        let flipat = 0
        if seenup = 1
          if flipat > flipup
            let flipat = flipup
          end
        end
        if seendown = 1
          if flipat < flipdown
            let flipat = flipdown
          end
          if seenup = 1
            let flipat = (flipdown + flipup)/2
          end
        end
        let rise = gain[$&c]
        if rise = 0
          let rise = slope
        end
        let predicted = ub[$&c] + (flipat - vb[$&c])/rise
        if used[$&c] = 1
          if predicted > ub[$&c] + reach
            let predicted = ub[$&c] + reach
          end
          if predicted < ub[$&c] - reach
            let predicted = ub[$&c] - reach
          end
        end
        * Between two tested ends the flip is interpolated, which stays inside the bracket
        * when the preamplifier limits (ss_cold).
        if lotested[$&c] = 1
          if hitested[$&c] = 1
            if vhi[$&c] - vlo[$&c] > 1e-9
              let predicted = lo[$&c] + (flipat - vlo[$&c])*(hi[$&c] - lo[$&c])/(vhi[$&c] - vlo[$&c])
            end
          end
        end

        * Close the bracket when the predicted flip lies within 0.04 step of a tested end,
        * else land 0.02 step past it, away from the nearer tested end.
        if predicted - lo[$&c] > hi[$&c] - predicted
          let p = predicted - width/2
        else
          let p = predicted + width/2
        end
        if hitested[$&c] = 0
          let p = predicted + width/2
        end
        if lotested[$&c] = 0
          let p = predicted - width/2
        end
        let margin = -1
        if lotested[$&c] = 1
          if lo[$&c] + width - predicted >= 0
            let p = lo[$&c] + width
            let margin = lo[$&c] + width - predicted
          end
        end
        if hitested[$&c] = 1
          if predicted - hi[$&c] + width >= 0
            if predicted - hi[$&c] + width > margin
              let p = hi[$&c] - width
            end
          end
        end
      end
      * Plain bisection after four decisions, or when the step would leave the bracket, on a
      * grid of 0.04 step from the lower end so that it ends on a bracket of exactly 0.04 step.
      let bisect = 0
      if used[$&c] >= 4
        let bisect = 1
      end
      if p < lo[$&c] + width/8
        let bisect = 1
      end
      if p > hi[$&c] - width/8
        let bisect = 1
      end
      if bisect = 1
        let cells = floor((hi[$&c] - lo[$&c])/width + 0.999)
        let p = lo[$&c] + width*floor(cells/2)
      end
    end
  end
  let input[$&g] = p
  let vp = 0.6 + p/2
  let vn = 0.6 - p/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn

  * path of frame f+1
  let c = turn[$&h]
  let a = units1[$&c]
  alter vu1 dc = $&a
  let a = units2[$&c]
  alter vu2 dc = $&a
  let a = units3[$&c]
  alter vu3 dc = $&a

  let busy = 1
  if vecmin(closed) > 0
    let busy = 0
  end
  if f >= frames
    let busy = 0
  end
  if busy > 0
    let f = f + 1
    let tq = ts + (f - 1)*tf + 4.5*tstep
    delete all
    stop when time > $&tq
    resume
  end
end

* A closed bracket with an untested end lies on the edge of the search range, and the edge
* is reported.
let flip = (lo + hi)/2
let k = 0
while k < nc
  if lotested[$&k] = 0
    let flip[$&k] = lo[$&k]
  end
  if hitested[$&k] = 0
    let flip[$&k] = hi[$&k]
  end
  let k = k + 1
end
let offset = (flip - tv)/lsb
let latch_input = (estimate - tv)/lsb
let t10_lsb = offset[0]
let t12_lsb = offset[1]
let t11_lsb = offset[2]
let t1_lsb = offset[3]
let t17_lsb = offset[4]
let resolution = vecmax(hi - lo)/2/lsb
let worst = vecmax(abs(offset))
echo "latch input estimates, steps: $&latch_input"
echo "decisions per threshold: $&used"
print t10_lsb t12_lsb t11_lsb t1_lsb t17_lsb
echo "frames = $&f"
echo "late_halts = $&late"
echo "latch flips between $&flipdown and $&flipup V of latch input"
echo "resolution_lsb = $&resolution"
if late = 0
  if vecmin(closed) > 0
    echo "abs_lsb = $&worst"
  end
end
rusage all
.endc
