Quantizer decisions through the window search for last codes 3 and 14

.include $ROOT/spice/quantizer.sp
* Own copies of the schematic cells around the drawn core, for the drawn quantizer's configuration.
* Where signoff supplies these cells it drops the copies.
.include $ROOT/build/cells/quantizer_control.spice
.include $ROOT/build/cells/bias.spice

.param slow=0
.param tstep={33.333n*(1+3*slow)} tf={6*tstep} tr=0.3n rl=500 tramp=20n ts=1.5u
.param k=3 c=2 yoff=0 skew=0
.func thr(j) {0.8*(2*j-18)/17}
.param y={0.8*(2*c-17)/17 + yoff*1.6/17}
.param sy={y > 0 ? 1 : -1}
.param x1d={0.04*sy} x2d={-0.03*sy} ud={y - 2*x1d - x2d}
.param lo={max(0, min(10, k-3))}
.param j1={lo+4}
.param d1={y > thr(j1) ? 1 : 0}
.param j2={lo+4*d1+2}
.param d2={y > thr(j2) ? 1 : 0}
.param j3={lo+4*d1+2*d2+1}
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

* Bias cell with the chip's VCMI decoupling. The sequence starts 1.5 us after the ramp, when
* VCMI is within 1% at ss_cold.
vslow slowq 0 {slow*vdd}
xbias vdda 0 slowq 0 0 ib vcmi bias
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1

* integrator outputs and input held
vx1p x1p0 0 pwl(0 0 {tramp} {0.6+x1d/2})
rx1p x1p0 x1p 1k
vx1n x1n0 0 pwl(0 0 {tramp} {0.6-x1d/2})
rx1n x1n0 x1n 1k
vx2p x2p0 0 pwl(0 0 {tramp} {0.6+x2d/2})
rx2p x2p0 x2p 1k
vx2n x2n0 0 pwl(0 0 {tramp} {0.6-x2d/2})
rx2n x2n0 x2n 1k
vinp vinp0 0 {0.6+ud/2}
rinp vinp0 vinp 1k
vinn vinn0 0 {0.6-ud/2}
rinn vinn0 vinn 1k
vg1p g1p0 0 pulse(0 {0.6+ud/2+vdd} {ts} {tr} {tr} {4*tstep-tr} {2*tf})
rg1p g1p0 gff1p 1k
vg1n g1n0 0 pulse(0 {0.6-ud/2+vdd} {ts} {tr} {tr} {4*tstep-tr} {2*tf})
rg1n g1n0 gff1n 1k
vg0p g0p0 0 pulse(0 {0.6+ud/2+vdd} {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})
rg0p g0p0 gff0p 1k
vg0n g0n0 0 pulse(0 {0.6-ud/2+vdd} {ts+tf} {tr} {tr} {4*tstep-tr} {2*tf})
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
* IOS may be moved against TRK, THR and the plates by skew
vios ios0 0 pulse(0 {vddd} {ts+skew} {tr} {tr} {tstep-tr} {tf})
rios ios0 ios {rl}
vlck1 lck1 0 pulse(0 {vddd} {ts+1.5*tstep} {tr} {tr} {0.5*tstep-tr} {tf})
vlck2 lck2 lck1 pulse(0 {vddd} {ts+2.5*tstep} {tr} {tr} {0.5*tstep-tr} {tf})
vlck3 lck3 lck2 pulse(0 {vddd} {ts+3.5*tstep} {tr} {tr} {0.5*tstep-tr} {tf})
rlck lck3 lck {rl}

* Thresholds along the search: neutral, T(j1), T(j2), T(j3), neutral. The return to neutral
* comes in mid step 4, away from the PHI1EF and GFF edges, so that any charge the units leave on
* the feedforward capacitors comes from the quantizer's own sequence.
vth0 th00 0 pwl(0 0 {tramp} {lev(0,9)} {ts} {lev(0,9)} {ts+tstep} {lev(0,9)} {ts+tstep+tr} {lev(0,j1)} {ts+2*tstep} {lev(0,j1)}
+ {ts+2*tstep+tr} {lev(0,j2)} {ts+3*tstep} {lev(0,j2)} {ts+3*tstep+tr} {lev(0,j3)} {ts+4.5*tstep} {lev(0,j3)}
+ {ts+4.5*tstep+tr} {lev(0,9)} {ts+tf} {lev(0,9)}) r={ts}
rth0 th00 thr0 {rl}
vth1 th10 0 pwl(0 0 {tramp} {lev(1,9)} {ts} {lev(1,9)} {ts+tstep} {lev(1,9)} {ts+tstep+tr} {lev(1,j1)} {ts+2*tstep} {lev(1,j1)}
+ {ts+2*tstep+tr} {lev(1,j2)} {ts+3*tstep} {lev(1,j2)} {ts+3*tstep+tr} {lev(1,j3)} {ts+4.5*tstep} {lev(1,j3)}
+ {ts+4.5*tstep+tr} {lev(1,9)} {ts+tf} {lev(1,9)}) r={ts}
rth1 th10 thr1 {rl}
vth2 th20 0 pwl(0 0 {tramp} {lev(2,9)} {ts} {lev(2,9)} {ts+tstep} {lev(2,9)} {ts+tstep+tr} {lev(2,j1)} {ts+2*tstep} {lev(2,j1)}
+ {ts+2*tstep+tr} {lev(2,j2)} {ts+3*tstep} {lev(2,j2)} {ts+3*tstep+tr} {lev(2,j3)} {ts+4.5*tstep} {lev(2,j3)}
+ {ts+4.5*tstep+tr} {lev(2,9)} {ts+tf} {lev(2,9)}) r={ts}
rth2 th20 thr2 {rl}
vth3 th30 0 pwl(0 0 {tramp} {lev(3,9)} {ts} {lev(3,9)} {ts+tstep} {lev(3,9)} {ts+tstep+tr} {lev(3,j1)} {ts+2*tstep} {lev(3,j1)}
+ {ts+2*tstep+tr} {lev(3,j2)} {ts+3*tstep} {lev(3,j2)} {ts+3*tstep+tr} {lev(3,j3)} {ts+4.5*tstep} {lev(3,j3)}
+ {ts+4.5*tstep+tr} {lev(3,9)} {ts+tf} {lev(3,9)}) r={ts}
rth3 th30 thr3 {rl}
vth4 th40 0 pwl(0 0 {tramp} {lev(4,9)} {ts} {lev(4,9)} {ts+tstep} {lev(4,9)} {ts+tstep+tr} {lev(4,j1)} {ts+2*tstep} {lev(4,j1)}
+ {ts+2*tstep+tr} {lev(4,j2)} {ts+3*tstep} {lev(4,j2)} {ts+3*tstep+tr} {lev(4,j3)} {ts+4.5*tstep} {lev(4,j3)}
+ {ts+4.5*tstep+tr} {lev(4,9)} {ts+tf} {lev(4,9)}) r={ts}
rth4 th40 thr4 {rl}
vth5 th50 0 pwl(0 0 {tramp} {lev(5,9)} {ts} {lev(5,9)} {ts+tstep} {lev(5,9)} {ts+tstep+tr} {lev(5,j1)} {ts+2*tstep} {lev(5,j1)}
+ {ts+2*tstep+tr} {lev(5,j2)} {ts+3*tstep} {lev(5,j2)} {ts+3*tstep+tr} {lev(5,j3)} {ts+4.5*tstep} {lev(5,j3)}
+ {ts+4.5*tstep+tr} {lev(5,9)} {ts+tf} {lev(5,9)}) r={ts}
rth5 th50 thr5 {rl}
vth6 th60 0 pwl(0 0 {tramp} {lev(6,9)} {ts} {lev(6,9)} {ts+tstep} {lev(6,9)} {ts+tstep+tr} {lev(6,j1)} {ts+2*tstep} {lev(6,j1)}
+ {ts+2*tstep+tr} {lev(6,j2)} {ts+3*tstep} {lev(6,j2)} {ts+3*tstep+tr} {lev(6,j3)} {ts+4.5*tstep} {lev(6,j3)}
+ {ts+4.5*tstep+tr} {lev(6,9)} {ts+tf} {lev(6,9)}) r={ts}
rth6 th60 thr6 {rl}
vth7 th70 0 pwl(0 0 {tramp} {lev(7,9)} {ts} {lev(7,9)} {ts+tstep} {lev(7,9)} {ts+tstep+tr} {lev(7,j1)} {ts+2*tstep} {lev(7,j1)}
+ {ts+2*tstep+tr} {lev(7,j2)} {ts+3*tstep} {lev(7,j2)} {ts+3*tstep+tr} {lev(7,j3)} {ts+4.5*tstep} {lev(7,j3)}
+ {ts+4.5*tstep+tr} {lev(7,9)} {ts+tf} {lev(7,9)}) r={ts}
rth7 th70 thr7 {rl}
vth8 th80 0 pwl(0 0 {tramp} {lev(8,9)} {ts} {lev(8,9)} {ts+tstep} {lev(8,9)} {ts+tstep+tr} {lev(8,j1)} {ts+2*tstep} {lev(8,j1)}
+ {ts+2*tstep+tr} {lev(8,j2)} {ts+3*tstep} {lev(8,j2)} {ts+3*tstep+tr} {lev(8,j3)} {ts+4.5*tstep} {lev(8,j3)}
+ {ts+4.5*tstep+tr} {lev(8,9)} {ts+tf} {lev(8,9)}) r={ts}
rth8 th80 thr8 {rl}
vth9 th90 0 pwl(0 0 {tramp} {lev(9,9)} {ts} {lev(9,9)} {ts+tstep} {lev(9,9)} {ts+tstep+tr} {lev(9,j1)} {ts+2*tstep} {lev(9,j1)}
+ {ts+2*tstep+tr} {lev(9,j2)} {ts+3*tstep} {lev(9,j2)} {ts+3*tstep+tr} {lev(9,j3)} {ts+4.5*tstep} {lev(9,j3)}
+ {ts+4.5*tstep+tr} {lev(9,9)} {ts+tf} {lev(9,9)}) r={ts}
rth9 th90 thr9 {rl}
vth10 th100 0 pwl(0 0 {tramp} {lev(10,9)} {ts} {lev(10,9)} {ts+tstep} {lev(10,9)} {ts+tstep+tr} {lev(10,j1)} {ts+2*tstep} {lev(10,j1)}
+ {ts+2*tstep+tr} {lev(10,j2)} {ts+3*tstep} {lev(10,j2)} {ts+3*tstep+tr} {lev(10,j3)} {ts+4.5*tstep} {lev(10,j3)}
+ {ts+4.5*tstep+tr} {lev(10,9)} {ts+tf} {lev(10,9)}) r={ts}
rth10 th100 thr10 {rl}
vth11 th110 0 pwl(0 0 {tramp} {lev(11,9)} {ts} {lev(11,9)} {ts+tstep} {lev(11,9)} {ts+tstep+tr} {lev(11,j1)} {ts+2*tstep} {lev(11,j1)}
+ {ts+2*tstep+tr} {lev(11,j2)} {ts+3*tstep} {lev(11,j2)} {ts+3*tstep+tr} {lev(11,j3)} {ts+4.5*tstep} {lev(11,j3)}
+ {ts+4.5*tstep+tr} {lev(11,9)} {ts+tf} {lev(11,9)}) r={ts}
rth11 th110 thr11 {rl}
vth12 th120 0 pwl(0 0 {tramp} {lev(12,9)} {ts} {lev(12,9)} {ts+tstep} {lev(12,9)} {ts+tstep+tr} {lev(12,j1)} {ts+2*tstep} {lev(12,j1)}
+ {ts+2*tstep+tr} {lev(12,j2)} {ts+3*tstep} {lev(12,j2)} {ts+3*tstep+tr} {lev(12,j3)} {ts+4.5*tstep} {lev(12,j3)}
+ {ts+4.5*tstep+tr} {lev(12,9)} {ts+tf} {lev(12,9)}) r={ts}
rth12 th120 thr12 {rl}
vth13 th130 0 pwl(0 0 {tramp} {lev(13,9)} {ts} {lev(13,9)} {ts+tstep} {lev(13,9)} {ts+tstep+tr} {lev(13,j1)} {ts+2*tstep} {lev(13,j1)}
+ {ts+2*tstep+tr} {lev(13,j2)} {ts+3*tstep} {lev(13,j2)} {ts+3*tstep+tr} {lev(13,j3)} {ts+4.5*tstep} {lev(13,j3)}
+ {ts+4.5*tstep+tr} {lev(13,9)} {ts+tf} {lev(13,9)}) r={ts}
rth13 th130 thr13 {rl}
vth14 th140 0 pwl(0 0 {tramp} {lev(14,9)} {ts} {lev(14,9)} {ts+tstep} {lev(14,9)} {ts+tstep+tr} {lev(14,j1)} {ts+2*tstep} {lev(14,j1)}
+ {ts+2*tstep+tr} {lev(14,j2)} {ts+3*tstep} {lev(14,j2)} {ts+3*tstep+tr} {lev(14,j3)} {ts+4.5*tstep} {lev(14,j3)}
+ {ts+4.5*tstep+tr} {lev(14,9)} {ts+tf} {lev(14,9)}) r={ts}
rth14 th140 thr14 {rl}
vth15 th150 0 pwl(0 0 {tramp} {lev(15,9)} {ts} {lev(15,9)} {ts+tstep} {lev(15,9)} {ts+tstep+tr} {lev(15,j1)} {ts+2*tstep} {lev(15,j1)}
+ {ts+2*tstep+tr} {lev(15,j2)} {ts+3*tstep} {lev(15,j2)} {ts+3*tstep+tr} {lev(15,j3)} {ts+4.5*tstep} {lev(15,j3)}
+ {ts+4.5*tstep+tr} {lev(15,9)} {ts+tf} {lev(15,9)}) r={ts}
rth15 th150 thr15 {rl}

xq vdda 0 ib vcm vcmi vrefp vrefn x1p x1n x2p x2n vinp vinn gff0p gff0n gff1p gff1n phi1ef0 phi1ef1 ffsel trk ios lck
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 thr15 cmp quantizer
ccmp cmp 0 10f

.save v(cmp)
.csparam tend={ts+2*tf+4*tstep}
.csparam tsv={ts}
.csparam tfv={tf}
.csparam tst={tstep}
.csparam vddd={vddd}

* Cases: last code, true code, y from the code's level in steps, IOS delay. Frames 2 and 3
* use the two feedforward capacitors; all six decisions are checked against the search. The
* last four place y 0.2 step from T(2) and T(16), the outermost thresholds of a search.
.control
compose ck values 3 3 3 3 14 14 14 14 14 3 3 3 14 14
compose cc values 0 2 4 7 10 12 15 17 12 4 1 2 15 16
compose cy values 0.3 0 (-0.3) 0 0.3 0 (-0.3) (-0.3) 0.2 (-0.2) 0.3 (-0.3) 0.3 (-0.3)
compose cs values 0 0 0 0 0 0 0 0 0.5e-9 (-0.5e-9) 0 0 0 0
let lsb = 1.6/17
set errors = 0
set r = 0
repeat 14
  let kk = const.ck[$r]
  let cv = const.cc[$r]
  let yo = const.cy[$r]
  let sk = const.cs[$r]
  alterparam k = $&kk
  alterparam c = $&cv
  alterparam yoff = $&yo
  alterparam skew = $&sk
  reset
  tran 5n $&const.tend
  let kk = const.ck[$r]
  let cv = const.cc[$r]
  let yo = const.cy[$r]
  let sk = const.cs[$r]
  let yv = 0.8*(2*cv - 17)/17 + yo*const.lsb
  let low = kk - 3
  if low < 0
    let low = 0
  end
  if low > 10
    let low = 10
  end
  let ja = low + 4
  let da = 0
  if yv > 0.8*(2*ja - 18)/17
    let da = 1
  end
  let jb = low + 4*da + 2
  let db = 0
  if yv > 0.8*(2*jb - 18)/17
    let db = 1
  end
  let jc = low + 4*da + 2*db + 1
  let dc = 0
  if yv > 0.8*(2*jc - 18)/17
    let dc = 1
  end
  let want = vector(3)
  let want[0] = da
  let want[1] = db
  let want[2] = dc
  let code = jc - 1 + dc
  let bad = 0
  let got = vector(6)
  let n = length(time)
  let f = 0
  while f < 2
    let s = 0
    while s < 3
      let tread = const.tsv + (f+1)*const.tfv + (s+2)*const.tst - 1n
      let after = time ge tread
      let i = floor(n - mean(after)*n + 0.5)
      let bit = 0
      if v(cmp)[$&i] > const.vddd/2
        let bit = 1
      end
      let slot = 3*f + s
      let got[$&slot] = bit
      if bit ne want[$&s]
        let bad = bad + 1
      end
      let s = s + 1
    end
    let f = f + 1
  end
  echo "case $r: last code $&kk, code $&code, y $&yv V, IOS delay $&sk s: decisions $&got, expected $&want"
  let e = $errors + bad
  set errors = "$&e"
  let rn = $r + 1
  set r = "$&rn"
end
echo "code_errors = $errors"
rusage all
.endc
