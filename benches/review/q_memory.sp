Quantizer memory: the threshold rises by two steps with y 0.05 step below the new one

.include $ROOT/spice/quantizer.sp

.param slow=0
.param tstep={33.333n*(1+3*slow)} tf={6*tstep} tr=0.3n rl=500 tramp=20n ts=1.5u
.param j1=9 j2=11 j3=10 y=0.1835
.func lev(i,j) {i < j-1 ? vddd : 0}

* supplies and references, ramped together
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

* integrators at zero, input y on the feedforward capacitors
vx1 x10 0 pwl(0 0 {tramp} 0.6)
rx1p x10 x1p 1k
rx1n x10 x1n 1k
vx2 x20 0 pwl(0 0 {tramp} 0.6)
rx2p x20 x2p 1k
rx2n x20 x2n 1k
vinp vinp0 0 {0.6+y/2}
rinp vinp0 vinp 1k
vinn vinn0 0 {0.6-y/2}
rinn vinn0 vinn 1k
vg1p g1p0 0 pulse(0 {0.6+y/2+vdd} {ts} {tr} {tr} {4*tstep-tr} {2*tf})
rg1p g1p0 gff1p 1k
vg1n g1n0 0 pulse(0 {0.6-y/2+vdd} {ts} {tr} {tr} {4*tstep-tr} {2*tf})
rg1n g1n0 gff1n 1k
vg0p g0p0 0 pulse(0 {0.6+y/2+vdd} {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})
rg0p g0p0 gff0p 1k
vg0n g0n0 0 pulse(0 {0.6-y/2+vdd} {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})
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

* thresholds: neutral, then T(j1), T(j2), T(j3), then neutral
vth0 th00 0 pwl(0 0 {tramp} {lev(0,9)} {ts} {lev(0,9)} {ts+tstep} {lev(0,9)} {ts+tstep+tr} {lev(0,j1)} {ts+2*tstep} {lev(0,j1)}
+ {ts+2*tstep+tr} {lev(0,j2)} {ts+3*tstep} {lev(0,j2)} {ts+3*tstep+tr} {lev(0,j3)} {ts+4*tstep} {lev(0,j3)}
+ {ts+4*tstep+tr} {lev(0,9)} {ts+tf} {lev(0,9)}) r={ts}
rth0 th00 thr0 {rl}
vth1 th10 0 pwl(0 0 {tramp} {lev(1,9)} {ts} {lev(1,9)} {ts+tstep} {lev(1,9)} {ts+tstep+tr} {lev(1,j1)} {ts+2*tstep} {lev(1,j1)}
+ {ts+2*tstep+tr} {lev(1,j2)} {ts+3*tstep} {lev(1,j2)} {ts+3*tstep+tr} {lev(1,j3)} {ts+4*tstep} {lev(1,j3)}
+ {ts+4*tstep+tr} {lev(1,9)} {ts+tf} {lev(1,9)}) r={ts}
rth1 th10 thr1 {rl}
vth2 th20 0 pwl(0 0 {tramp} {lev(2,9)} {ts} {lev(2,9)} {ts+tstep} {lev(2,9)} {ts+tstep+tr} {lev(2,j1)} {ts+2*tstep} {lev(2,j1)}
+ {ts+2*tstep+tr} {lev(2,j2)} {ts+3*tstep} {lev(2,j2)} {ts+3*tstep+tr} {lev(2,j3)} {ts+4*tstep} {lev(2,j3)}
+ {ts+4*tstep+tr} {lev(2,9)} {ts+tf} {lev(2,9)}) r={ts}
rth2 th20 thr2 {rl}
vth3 th30 0 pwl(0 0 {tramp} {lev(3,9)} {ts} {lev(3,9)} {ts+tstep} {lev(3,9)} {ts+tstep+tr} {lev(3,j1)} {ts+2*tstep} {lev(3,j1)}
+ {ts+2*tstep+tr} {lev(3,j2)} {ts+3*tstep} {lev(3,j2)} {ts+3*tstep+tr} {lev(3,j3)} {ts+4*tstep} {lev(3,j3)}
+ {ts+4*tstep+tr} {lev(3,9)} {ts+tf} {lev(3,9)}) r={ts}
rth3 th30 thr3 {rl}
vth4 th40 0 pwl(0 0 {tramp} {lev(4,9)} {ts} {lev(4,9)} {ts+tstep} {lev(4,9)} {ts+tstep+tr} {lev(4,j1)} {ts+2*tstep} {lev(4,j1)}
+ {ts+2*tstep+tr} {lev(4,j2)} {ts+3*tstep} {lev(4,j2)} {ts+3*tstep+tr} {lev(4,j3)} {ts+4*tstep} {lev(4,j3)}
+ {ts+4*tstep+tr} {lev(4,9)} {ts+tf} {lev(4,9)}) r={ts}
rth4 th40 thr4 {rl}
vth5 th50 0 pwl(0 0 {tramp} {lev(5,9)} {ts} {lev(5,9)} {ts+tstep} {lev(5,9)} {ts+tstep+tr} {lev(5,j1)} {ts+2*tstep} {lev(5,j1)}
+ {ts+2*tstep+tr} {lev(5,j2)} {ts+3*tstep} {lev(5,j2)} {ts+3*tstep+tr} {lev(5,j3)} {ts+4*tstep} {lev(5,j3)}
+ {ts+4*tstep+tr} {lev(5,9)} {ts+tf} {lev(5,9)}) r={ts}
rth5 th50 thr5 {rl}
vth6 th60 0 pwl(0 0 {tramp} {lev(6,9)} {ts} {lev(6,9)} {ts+tstep} {lev(6,9)} {ts+tstep+tr} {lev(6,j1)} {ts+2*tstep} {lev(6,j1)}
+ {ts+2*tstep+tr} {lev(6,j2)} {ts+3*tstep} {lev(6,j2)} {ts+3*tstep+tr} {lev(6,j3)} {ts+4*tstep} {lev(6,j3)}
+ {ts+4*tstep+tr} {lev(6,9)} {ts+tf} {lev(6,9)}) r={ts}
rth6 th60 thr6 {rl}
vth7 th70 0 pwl(0 0 {tramp} {lev(7,9)} {ts} {lev(7,9)} {ts+tstep} {lev(7,9)} {ts+tstep+tr} {lev(7,j1)} {ts+2*tstep} {lev(7,j1)}
+ {ts+2*tstep+tr} {lev(7,j2)} {ts+3*tstep} {lev(7,j2)} {ts+3*tstep+tr} {lev(7,j3)} {ts+4*tstep} {lev(7,j3)}
+ {ts+4*tstep+tr} {lev(7,9)} {ts+tf} {lev(7,9)}) r={ts}
rth7 th70 thr7 {rl}
vth8 th80 0 pwl(0 0 {tramp} {lev(8,9)} {ts} {lev(8,9)} {ts+tstep} {lev(8,9)} {ts+tstep+tr} {lev(8,j1)} {ts+2*tstep} {lev(8,j1)}
+ {ts+2*tstep+tr} {lev(8,j2)} {ts+3*tstep} {lev(8,j2)} {ts+3*tstep+tr} {lev(8,j3)} {ts+4*tstep} {lev(8,j3)}
+ {ts+4*tstep+tr} {lev(8,9)} {ts+tf} {lev(8,9)}) r={ts}
rth8 th80 thr8 {rl}
vth9 th90 0 pwl(0 0 {tramp} {lev(9,9)} {ts} {lev(9,9)} {ts+tstep} {lev(9,9)} {ts+tstep+tr} {lev(9,j1)} {ts+2*tstep} {lev(9,j1)}
+ {ts+2*tstep+tr} {lev(9,j2)} {ts+3*tstep} {lev(9,j2)} {ts+3*tstep+tr} {lev(9,j3)} {ts+4*tstep} {lev(9,j3)}
+ {ts+4*tstep+tr} {lev(9,9)} {ts+tf} {lev(9,9)}) r={ts}
rth9 th90 thr9 {rl}
vth10 th100 0 pwl(0 0 {tramp} {lev(10,9)} {ts} {lev(10,9)} {ts+tstep} {lev(10,9)} {ts+tstep+tr} {lev(10,j1)} {ts+2*tstep} {lev(10,j1)}
+ {ts+2*tstep+tr} {lev(10,j2)} {ts+3*tstep} {lev(10,j2)} {ts+3*tstep+tr} {lev(10,j3)} {ts+4*tstep} {lev(10,j3)}
+ {ts+4*tstep+tr} {lev(10,9)} {ts+tf} {lev(10,9)}) r={ts}
rth10 th100 thr10 {rl}
vth11 th110 0 pwl(0 0 {tramp} {lev(11,9)} {ts} {lev(11,9)} {ts+tstep} {lev(11,9)} {ts+tstep+tr} {lev(11,j1)} {ts+2*tstep} {lev(11,j1)}
+ {ts+2*tstep+tr} {lev(11,j2)} {ts+3*tstep} {lev(11,j2)} {ts+3*tstep+tr} {lev(11,j3)} {ts+4*tstep} {lev(11,j3)}
+ {ts+4*tstep+tr} {lev(11,9)} {ts+tf} {lev(11,9)}) r={ts}
rth11 th110 thr11 {rl}
vth12 th120 0 pwl(0 0 {tramp} {lev(12,9)} {ts} {lev(12,9)} {ts+tstep} {lev(12,9)} {ts+tstep+tr} {lev(12,j1)} {ts+2*tstep} {lev(12,j1)}
+ {ts+2*tstep+tr} {lev(12,j2)} {ts+3*tstep} {lev(12,j2)} {ts+3*tstep+tr} {lev(12,j3)} {ts+4*tstep} {lev(12,j3)}
+ {ts+4*tstep+tr} {lev(12,9)} {ts+tf} {lev(12,9)}) r={ts}
rth12 th120 thr12 {rl}
vth13 th130 0 pwl(0 0 {tramp} {lev(13,9)} {ts} {lev(13,9)} {ts+tstep} {lev(13,9)} {ts+tstep+tr} {lev(13,j1)} {ts+2*tstep} {lev(13,j1)}
+ {ts+2*tstep+tr} {lev(13,j2)} {ts+3*tstep} {lev(13,j2)} {ts+3*tstep+tr} {lev(13,j3)} {ts+4*tstep} {lev(13,j3)}
+ {ts+4*tstep+tr} {lev(13,9)} {ts+tf} {lev(13,9)}) r={ts}
rth13 th130 thr13 {rl}
vth14 th140 0 pwl(0 0 {tramp} {lev(14,9)} {ts} {lev(14,9)} {ts+tstep} {lev(14,9)} {ts+tstep+tr} {lev(14,j1)} {ts+2*tstep} {lev(14,j1)}
+ {ts+2*tstep+tr} {lev(14,j2)} {ts+3*tstep} {lev(14,j2)} {ts+3*tstep+tr} {lev(14,j3)} {ts+4*tstep} {lev(14,j3)}
+ {ts+4*tstep+tr} {lev(14,9)} {ts+tf} {lev(14,9)}) r={ts}
rth14 th140 thr14 {rl}
vth15 th150 0 pwl(0 0 {tramp} {lev(15,9)} {ts} {lev(15,9)} {ts+tstep} {lev(15,9)} {ts+tstep+tr} {lev(15,j1)} {ts+2*tstep} {lev(15,j1)}
+ {ts+2*tstep+tr} {lev(15,j2)} {ts+3*tstep} {lev(15,j2)} {ts+3*tstep+tr} {lev(15,j3)} {ts+4*tstep} {lev(15,j3)}
+ {ts+4*tstep+tr} {lev(15,9)} {ts+tf} {lev(15,9)}) r={ts}
rth15 th150 thr15 {rl}

xq vdda 0 ib vcm vcmi vrefp vrefn x1p x1n x2p x2n vinp vinn gff0p gff0n gff1p gff1n phi1ef0 phi1ef1 ffsel trk ios lck
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 thr15 cmp quantizer
ccmp cmp 0 10f


.save v(cmp) v(xq.op) v(xq.on)

* Runs a and b are the real case: T(9) ahead of T(11), with y 0.05 step below T(11) and
* then 0.05 step above. Runs c and d hold T(11) for both comparisons. The second comparison
* of the second frame is read at its LCK edge; the flip point of each pair is found by
* interpolating the latch input, so that a change of gain is not taken for memory.
.csparam tend={ts+tf+4*tstep}
.csparam tlck={ts+tf+2.5*tstep-0.2n}
.csparam tread={ts+tf+3*tstep-1n}
.csparam vddd={vddd}
.control
let lsb = 1.6/17
tran 5n $&tend
let n = length(time)
let after = time ge tlck
let i = floor(n - mean(after)*n + 0.5)
let ra = v(xq.on)[$&i] - v(xq.op)[$&i]
let after = time ge tread
let i = floor(n - mean(after)*n + 0.5)
let da = v(cmp)[$&i]

let yb = 2.05*const.lsb
alterparam y = $&yb
reset
tran 5n $&tend
let n = length(time)
let after = time ge tlck
let i = floor(n - mean(after)*n + 0.5)
let rb = v(xq.on)[$&i] - v(xq.op)[$&i]
let after = time ge tread
let i = floor(n - mean(after)*n + 0.5)
let db = v(cmp)[$&i]

let yc = 1.95*const.lsb
alterparam y = $&yc
alterparam j1 = 11
reset
tran 5n $&tend
let n = length(time)
let after = time ge tlck
let i = floor(n - mean(after)*n + 0.5)
let rc = v(xq.on)[$&i] - v(xq.op)[$&i]

let yd = 2.05*const.lsb
alterparam y = $&yd
reset
tran 5n $&tend
let n = length(time)
let after = time ge tlck
let i = floor(n - mean(after)*n + 0.5)
let rd = v(xq.on)[$&i] - v(xq.op)[$&i]

* flip points in steps above y = T(11) - 0.05 step
let fa = 0.1*tran1.ra/(tran1.ra - tran2.rb)
let fc = 0.1*tran3.rc/(tran3.rc - rd)
let memory = 100*(fa - fc)/2
let followed = 0
if tran1.da < vddd/2
  if tran2.db > vddd/2
    let followed = 1
  end
end
let ma = 1000*tran1.ra
let mb = 1000*tran2.rb
let mc = 1000*tran3.rc
let md = 1000*rd
echo "latch input at LCK, mV: $&ma and $&mb after the change, $&mc and $&md without it"
echo "memory_pct = $&memory"
echo "memory_decision_ok = $&followed"
.endc
