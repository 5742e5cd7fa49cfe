StrongARM and SR latch resolving 1 mV, delay from LCK to CMP

.include ../../build/cells/quantizer_core.spice
.include ../../build/cells/quantizer_control.spice
.include ../../build/cells/bias.spice

.param slow=0
.param tstep={33.333n*(1+3*slow)} tr=0.3n vd=1m
* second-stage output impedance
.param rq=40k ts=1u
vdda vdda 0 pwl(0 0 20n {vdd})

* Bias cell with the chip's VCMI decoupling; the comparisons start 1 us after the ramp, once IB
* has settled. The input level is that of a preamplifier output
* at rest: the stage's mirrors rebuilt from IB, so the diode load carries a quarter of IB.
vslow slowq 0 {slow*vdd}
xbias vdda 0 slowq 0 0 ib vcmi bias
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1
xmb0 ib ib 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
xmb1 vbp ib 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
xmb2 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
xmt cmq ib 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
xmc cmq vbp vdda vdda sg13_lv_pmos w=3u l=1u ng=1 m=1
xmd cmq cmq vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 m=1

* input: -1 mV, then +1 mV, then -1 mV, one comparison each
vip ip0 cmq pwl(0 {-vd/2} {ts+2*tstep} {-vd/2} {ts+2*tstep+1n} {vd/2} {ts+3*tstep} {vd/2} {ts+3*tstep+1n} {-vd/2})
vin in0 cmq pwl(0 {vd/2} {ts+2*tstep} {vd/2} {ts+2*tstep+1n} {-vd/2} {ts+3*tstep} {-vd/2} {ts+3*tstep+1n} {vd/2})
rip ip0 ip {rq}
rin in0 in {rq}
cip ip 0 5f
cin in 0 5f

* LCK at mid-step, as in steps 1 to 3
vlck lck0 0 pulse(0 {vddd} {ts+1.5*tstep} {tr} {tr} {0.5*tstep-tr} {tstep})
rlck lck0 lck 500
rlo 0 ioslo 500

* the quantizer's own LCK buffer, StrongARM and SR latch
xc vdda 0 ioslo ioslo lck ioslo ioss ios1 ios1b ios2 ios2b apply applyb trke trkeb sum0 sum1 ca0 ca0b ca1 ca1b rst rstb lcki
+ the theb q_ctrl
xl vdda 0 ip in lcki lp ln q_strongarm
xr vdda 0 ln lp cmp q_srlatch
ccmp cmp 0 10f

.tran 10p {ts+4*tstep}
.save v(lck) v(cmp)

.meas tran first find v(cmp) at={ts+2*tstep-0.5n}
.meas tran second find v(cmp) at={ts+3*tstep-0.5n}
.meas tran third find v(cmp) at={ts+4*tstep-0.5n}
.meas tran lckr2 when v(lck)={vddd/2} rise=2
.meas tran cmpr when v(cmp)={vdd/2} rise=1 from={ts+2*tstep}
.meas tran lckr3 when v(lck)={vddd/2} rise=3
.meas tran cmpf when v(cmp)={vdd/2} fall=1 from={ts+3*tstep}
.meas tran latch_ok param='(first < vdd/2) && (second > vdd/2) && (third < vdd/2) ? 1 : 0'
.meas tran lck_to_cmp_ns param='max(cmpr - lckr2, cmpf - lckr3)*1e9'
