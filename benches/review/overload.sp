* Kouvel whole modulator: input step from -0.75 to +0.75 FS, overload rule and recovery, fast

* PH1 falls at 58.5 + 6m CKL cycles once the reset frames end, so the step lands in phase 2
* after the sixth code at -0.75 FS. The 47 codes after it cover the recovery that the loop model
* predicts, 4 settling codes and 32 averaged ones, with two to spare.
* With the step at 89 cycles ngspice stopped at 244 cycles with a time step too small, 0.36 ns
* after LCK rose, so the step is made half a cycle later.
.param t_rstn=0.508u
.param t_step={89.5*tckl}
.param t_stop={373*tckl}
.param vin_low=-0.75 vin_high=0.75

.include $ROOT/benches/modulator.inc

* input through 1 kohm a side
vinp stepp 0 pwl(0 {0.6+0.4*vin_low} {t_step} {0.6+0.4*vin_low} {t_step+1n} {0.6+0.4*vin_high})
rinp stepp vinp 1k
vinn stepn 0 pwl(0 {0.6-0.4*vin_low} {t_step} {0.6-0.4*vin_low} {t_step+1n} {0.6-0.4*vin_high})
rinn stepn vinn 1k

.tran 2n {t_stop}
.save v(ph1) v(trk) v(valid) v(irst) v(edge) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(stepp) v(stepn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* trtol 7 halves this run, which passed with it. It stopped some dc and sine runs with a time
* step too small, so the rows stay at trtol 1.
.control
set xtrtol=7
run
rusage all
let vin = v(stepp) - v(stepn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata overload.dat ph1 trk valid irst edge vin x1 x2 code0 code1 code2 code3 code4
.endc
.end
