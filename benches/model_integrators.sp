* Both integrators with their DAC, sampler and clock generator, open loop, for the model

* kouvel.model_bench writes stimulus.inc beside this deck: the input sine (sinp, sinn), PH1, TRK,
* IRST and the 17 DAC bits, and the parameters slow and tend. The bits follow the codes of an
* ideal loop on the same input, rotated as DWA does, so x1 stays near its normal range. IRST
* clears both integrators every eighth frame, since OTA offsets would pile up without the loop.

.include $ROOT/spice/integ1.sp
.include $ROOT/spice/integ2.sp
.include stimulus.inc

vdda vdda 0 pwl(0 0 0.5u {vdd})
xbias vdda 0 slowq ibota1 ibota2 ibpre vcmi bias
vslowq slowq_s 0 {slow*vddd}
rslowq slowq_s slowq 1k
xib3 ibpre 0 nload
.subckt nload d s
xm d d s s sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends nload

* references and decoupling as in kouvel_analog
vrefp refp_s 0 1.0
rrefp refp_s vrefp 50
vrefn refn_s 0 0.2
rrefn refn_s vrefn 50
vcm cm_s 0 0.6
rcm cm_s vcm 50
xdrp vrefp 0 cap_cmim w=163e-6 l=163e-6 m=1
xdrn vrefn 0 cap_cmim w=163e-6 l=163e-6 m=1
xdcm vcm 0 cap_cmim w=115e-6 l=115e-6 m=1
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1

* phases and boosted gates
rph1 ph1_s ph1 1k
rffsel ffsel 0 1k
xclk vdda 0 ph1 ffsel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb f0 f0b f1 f1b ef0 ef1 clkgen
xbsp vdda 0 vinp phi1 phi1b gp bootsw
xbsn vdda 0 vinn phi1 phi1b gn bootsw
xwgp gp 0 cparasitic c=40f
xwgn gn 0 cparasitic c=40f

* input through 1 kohm a side
rinp sinp vinp 1k
rinn sinn vinn 1k

rirst irst_s irst 1k

xint1 vdda 0 ibota1 vcm vcmi vinp vinn gp gn vrefp vrefn
+ phi1 phi1b phi1e phi2 phi2b phi2e irst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 x1p x1n integ1
xint2 vdda 0 ibota2 vcm vcmi x1p x1n phi1 phi1b phi1e phi2 phi2b phi2e irst x2p x2n integ2

* The quantizer's tracking capacitors Ck1 (200 fF) and Ck2 (100 fF) load x1 and x2 while TRK
* is high and sit at VCM otherwise, as in the summer.
rtrk trk_s trk 1k
xtrkb vdda 0 trk trkb integ1_inv
xk1p x1p trk k1p 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk1pb x1p trkb k1p vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xk1pc k1p trkb vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk1n x1n trk k1n 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk1nb x1n trkb k1n vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xk1nc k1n trkb vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xck1p k1p vcmi cap_cmim w=11.5e-6 l=11.5e-6 m=1
xck1n k1n vcmi cap_cmim w=11.5e-6 l=11.5e-6 m=1
xk2p x2p trk k2p 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk2pb x2p trkb k2p vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xk2pc k2p trkb vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk2n x2n trk k2n 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xk2nb x2n trkb k2n vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xk2nc k2n trkb vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xck2p k2p vcmi cap_cmim w=8.12e-6 l=8.12e-6 m=1
xck2n k2n vcmi cap_cmim w=8.12e-6 l=8.12e-6 m=1

* An 8 ns largest step in slow mode stopped a run with a time step too small at ss_hot.
.tran 2n {tend}
.save v(ph1) v(trk) v(sinp) v(sinn) v(x1p) v(x1n) v(x2p) v(x2n)

* Unit capacitors as the kit's mismatch drew them in this run, each side, then the record
.control
run
rusage all
echo "units:"
print @c.xint1.xup0.xcu.c1[capacitance] @c.xint1.xup1.xcu.c1[capacitance] @c.xint1.xup2.xcu.c1[capacitance]
print @c.xint1.xup3.xcu.c1[capacitance] @c.xint1.xup4.xcu.c1[capacitance] @c.xint1.xup5.xcu.c1[capacitance]
print @c.xint1.xup6.xcu.c1[capacitance] @c.xint1.xup7.xcu.c1[capacitance] @c.xint1.xup8.xcu.c1[capacitance]
print @c.xint1.xup9.xcu.c1[capacitance] @c.xint1.xup10.xcu.c1[capacitance] @c.xint1.xup11.xcu.c1[capacitance]
print @c.xint1.xup12.xcu.c1[capacitance] @c.xint1.xup13.xcu.c1[capacitance] @c.xint1.xup14.xcu.c1[capacitance]
print @c.xint1.xup15.xcu.c1[capacitance] @c.xint1.xup16.xcu.c1[capacitance]
print @c.xint1.xun0.xcu.c1[capacitance] @c.xint1.xun1.xcu.c1[capacitance] @c.xint1.xun2.xcu.c1[capacitance]
print @c.xint1.xun3.xcu.c1[capacitance] @c.xint1.xun4.xcu.c1[capacitance] @c.xint1.xun5.xcu.c1[capacitance]
print @c.xint1.xun6.xcu.c1[capacitance] @c.xint1.xun7.xcu.c1[capacitance] @c.xint1.xun8.xcu.c1[capacitance]
print @c.xint1.xun9.xcu.c1[capacitance] @c.xint1.xun10.xcu.c1[capacitance] @c.xint1.xun11.xcu.c1[capacitance]
print @c.xint1.xun12.xcu.c1[capacitance] @c.xint1.xun13.xcu.c1[capacitance] @c.xint1.xun14.xcu.c1[capacitance]
print @c.xint1.xun15.xcu.c1[capacitance] @c.xint1.xun16.xcu.c1[capacitance]
print @c.xint1.xcip.c1[capacitance] @c.xint1.xcin.c1[capacitance]
let vin = v(sinp) - v(sinn)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata integrators.dat ph1 trk vin x1 x2
.endc
