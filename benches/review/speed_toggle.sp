* Kouvel whole modulator: SLOW toggled to the other mode and back at +0.5 FS, CKS moving with it

* The harness of modulator.inc is repeated here with CKS and SLOW of the deck's own, because its
* d_osc gives CKS one fixed rate.

.option reltol=1e-3 klu method=gear

.include $ROOT/spice/integ1.sp
.include $ROOT/spice/integ2.sp
.include $ROOT/spice/kouvel_analog.sp
.include $ROOT/spice/quantizer.sp

.param fckl=30e6
.param tckl={1/fckl}

* The deck starts in the mode that slow gives, goes to the other one and comes back. Each
* change is made at a CKS edge common to both rates (in CKL cycles, fast edges at 5 + 6m and slow
* ones at 23 + 24m), and the rate moves two cycles after it. Going slow, SLOW rises with the
* rate. Going fast, SLOW falls only as the first short period ends, four cycles later, which is
* the order in which the logic must not flag SYNC_ERR.
.param t_rstn=0.508u
.param t_rate_1={(slow ? 265 : 97)*tckl} t_slow_1={(slow ? 269 : 97)*tckl}
.param t_rate_2={(slow ? 601 : 1369)*tckl} t_slow_2={(slow ? 601 : 1373)*tckl}
.param t_stop={(slow ? 1867 : 1693)*tckl}
.param vin_fs=0.5

* supply ramp, logic supply at once
vdda vdda 0 pwl(0 0 0.5u {vdd})
vssa vssa 0 0

* references from the chip through 50 ohm
vrefp refp_s 0 1.0
rrefp refp_s vrefp 50
vrefn refn_s 0 0.2
rrefn refn_s vrefn 50
vcm cm_s 0 0.6
rcm cm_s vcm 50

* CKL as in the harness
vclock clock_ctl 0 1
ackl clock_ctl ckl ckl_source
.model ckl_source d_osc(cntl_array=[0 2] freq_array=[{fckl} {fckl}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* CKS at either rate, one CKL cycle high, rising on a CKL falling edge (fast at 5 + 6m, slow
* at 23 + 24m CKL cycles), picked by the fast-rate enable
vcksf cksf_a 0 pulse(0 {vddd} {5*tckl-0.1n} 0.2n 0.2n {tckl-0.2n} {6*tckl})
vckss ckss_a 0 pulse(0 {vddd} {23*tckl-0.1n} 0.2n 0.2n {tckl-0.2n} {24*tckl})
vfast fast_a 0 pwl(0 {(1-slow)*vddd} {t_rate_1} {(1-slow)*vddd} {t_rate_1+0.2n} {slow*vddd}
+ {t_rate_2} {slow*vddd} {t_rate_2+0.2n} {(1-slow)*vddd})
acksin [cksf_a ckss_a fast_a] [cksf_d ckss_d fast_d] logic_in
ainvfast fast_d slowrate_d gate_inv
aandf [cksf_d fast_d] cksf_on gate_and
aands [ckss_d slowrate_d] ckss_on gate_and
aorcks [cksf_on ckss_on] cks gate_or
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)

vrstn rstn_a 0 pwl(0 0 {t_rstn} 0 {t_rstn+0.2n} {vddd})
vslow slow_a 0 pwl(0 {slow*vddd} {t_slow_1} {slow*vddd} {t_slow_1+0.2n} {(1-slow)*vddd}
+ {t_slow_2} {(1-slow)*vddd} {t_slow_2+0.2n} {slow*vddd})
aadc [rstn_a slow_a cmp] [rstn slow_d cmp_d] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

acosim [ckl cks rstn slow_d cmp_d]
+ [ph1_d trk_d ios_d lck_d ffsel_d
+  thr15_d thr14_d thr13_d thr12_d thr11_d thr10_d thr9_d thr8_d thr7_d thr6_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d
+  dac16_d dac15_d dac14_d dac13_d dac12_d dac11_d dac10_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  irst_d slowq_d code4_d code3_d code2_d code1_d code0_d valid_d sync_err_d edge_d] logic
.model logic d_cosim(simulation="$ROOT/build/kouvel_logic_cosim.so" delay=10p)

* logic outputs with real edges
adac [ph1_d trk_d ios_d lck_d ffsel_d
+  thr15_d thr14_d thr13_d thr12_d thr11_d thr10_d thr9_d thr8_d thr7_d thr6_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d
+  dac16_d dac15_d dac14_d dac13_d dac12_d dac11_d dac10_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  irst_d slowq_d code4_d code3_d code2_d code1_d code0_d valid_d sync_err_d edge_d]
+ [ph1_o trk_o ios_o lck_o ffsel_o
+  thr15_o thr14_o thr13_o thr12_o thr11_o thr10_o thr9_o thr8_o thr7_o thr6_o thr5_o thr4_o thr3_o thr2_o thr1_o thr0_o
+  dac16_o dac15_o dac14_o dac13_o dac12_o dac11_o dac10_o dac9_o dac8_o dac7_o dac6_o dac5_o dac4_o dac3_o dac2_o dac1_o dac0_o
+  irst_o slowq_o code4 code3 code2 code1 code0 valid sync_err edge] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3n t_fall=0.3n)

* output drive of the logic's cells, about 1 kohm
rph1 ph1_o ph1 1k
rtrk trk_o trk 1k
rios ios_o ios 1k
rlck lck_o lck 1k
rffsel ffsel_o ffsel 1k
rthr0 thr0_o thr0 1k
rthr1 thr1_o thr1 1k
rthr2 thr2_o thr2 1k
rthr3 thr3_o thr3 1k
rthr4 thr4_o thr4 1k
rthr5 thr5_o thr5 1k
rthr6 thr6_o thr6 1k
rthr7 thr7_o thr7 1k
rthr8 thr8_o thr8 1k
rthr9 thr9_o thr9 1k
rthr10 thr10_o thr10 1k
rthr11 thr11_o thr11 1k
rthr12 thr12_o thr12 1k
rthr13 thr13_o thr13 1k
rthr14 thr14_o thr14 1k
rthr15 thr15_o thr15 1k
rdac0 dac0_o dac0 1k
rdac1 dac1_o dac1 1k
rdac2 dac2_o dac2 1k
rdac3 dac3_o dac3 1k
rdac4 dac4_o dac4 1k
rdac5 dac5_o dac5 1k
rdac6 dac6_o dac6 1k
rdac7 dac7_o dac7 1k
rdac8 dac8_o dac8 1k
rdac9 dac9_o dac9 1k
rdac10 dac10_o dac10 1k
rdac11 dac11_o dac11 1k
rdac12 dac12_o dac12 1k
rdac13 dac13_o dac13 1k
rdac14 dac14_o dac14 1k
rdac15 dac15_o dac15 1k
rdac16 dac16_o dac16 1k
rirst irst_o irst 1k
rslowq slowq_o slowq 1k

xdut vdda vssa vinp vinn vcm vrefp vrefn ph1 trk ios lck ffsel
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 thr9 thr10 thr11 thr12 thr13 thr14 thr15
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14 dac15 dac16
+ irst slowq cmp kouvel_analog

* input through 1 kohm a side
vinp dcp 0 {0.6+0.4*vin_fs}
rinp dcp vinp 1k
vinn dcn 0 {0.6-0.4*vin_fs}
rinn dcn vinn 1k

.tran 2n {t_stop}
.save v(ph1) v(trk) v(valid) v(irst) v(edge) v(slowq) v(sync_err) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(dcp) v(dcn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* trtol 7 halves this run, which passed with it. It stopped some dc and sine runs with a time
* step too small, so the rows stay at trtol 1.
.control
set xtrtol=7
run
rusage all
let vin = v(dcp) - v(dcn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata speed_toggle.dat ph1 trk valid irst edge slowq sync_err vin x1 x2 code0 code1 code2
+ code3 code4
.endc
.end
