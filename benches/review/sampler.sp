* Input sampler and DAC references: charge error against input level, through integ1

* Clocking starts at 0.6 us and the levels at 3 us, once VCMI and the boost caps have settled.
* Thirteen frames follow, one DC input level each from -0.9 to +0.9 FS, with the DAC at the
* nearest code. IRST clears the integrator in the first half of every phase 1, so x1 at the end
* of phase 2 is the charge of one sample, (u - v) in FS, plus the sampler's and references'
* errors.

.include $ROOT/spice/integ1.sp

.param tclock=0.6u
.param t0=3u
.param tframe={200n*(1+3*slow)}
.param tph1={tframe*2/3}
.param ustep=0.15

vdda vdda 0 pwl(0 0 0.5u {vdd})
xbias vdda 0 slowq ibota1 ibota2 ibpre vcmi bias
vslowq slowq_s 0 {slow*vddd}
rslowq slowq_s slowq 1k
xib2 ibota2 0 nload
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

* phases from PH1, as from the logic
vph1 ph1_s 0 pulse(0 {vddd} {tclock} 0.3n 0.3n {tph1-0.3n} {tframe})
rph1 ph1_s ph1 1k
xclk vdda 0 ph1 ffsel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb f0 f0b f1 f1b ef0 ef1 clkgen
rffsel ffsel 0 1k
xbsp vdda 0 vinp phi1 phi1b gp bootsw
xbsn vdda 0 vinn phi1 phi1b gn bootsw
xwgp gp 0 cparasitic c=40f
xwgn gn 0 cparasitic c=40f

* integrator cleared in the first half of each phase 1
virst irst_s 0 pulse({vddd} 0 {t0+tph1/2} 0.3n 0.3n {tframe-tph1/2-0.6n} {tframe})
rirst irst_s irst 1k

* input stairs through 1 kohm a side
bu ufs 0 v=ustep*(min(max(floor((time-t0)/tframe),0),12)-6)
binp sinp 0 v=0.6+0.4*v(ufs)
binn sinn 0 v=0.6-0.4*v(ufs)
rinp sinp vinp 1k
rinn sinn vinn 1k

* DAC bits at the nearest code, changing at PH1's fall as the logic's do
bud ufsd 0 v=ustep*(min(max(floor((time-t0-tph1)/tframe),0),12)-6)
bcode code 0 v=floor((v(ufsd)*17+17)/2+0.5)
bd0 d0s 0 v={vddd}*(v(code)>0.5)
bd1 d1s 0 v={vddd}*(v(code)>1.5)
bd2 d2s 0 v={vddd}*(v(code)>2.5)
bd3 d3s 0 v={vddd}*(v(code)>3.5)
bd4 d4s 0 v={vddd}*(v(code)>4.5)
bd5 d5s 0 v={vddd}*(v(code)>5.5)
bd6 d6s 0 v={vddd}*(v(code)>6.5)
bd7 d7s 0 v={vddd}*(v(code)>7.5)
bd8 d8s 0 v={vddd}*(v(code)>8.5)
bd9 d9s 0 v={vddd}*(v(code)>9.5)
bd10 d10s 0 v={vddd}*(v(code)>10.5)
bd11 d11s 0 v={vddd}*(v(code)>11.5)
bd12 d12s 0 v={vddd}*(v(code)>12.5)
bd13 d13s 0 v={vddd}*(v(code)>13.5)
bd14 d14s 0 v={vddd}*(v(code)>14.5)
bd15 d15s 0 v={vddd}*(v(code)>15.5)
bd16 d16s 0 v={vddd}*(v(code)>16.5)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k
rd8 d8s d8 1k
rd9 d9s d9 1k
rd10 d10s d10 1k
rd11 d11s d11 1k
rd12 d12s d12 1k
rd13 d13s d13 1k
rd14 d14s d14 1k
rd15 d15s d15 1k
rd16 d16s d16 1k

xint vdda 0 ibota1 vcm vcmi vinp vinn gp gn vrefp vrefn
+ phi1 phi1b phi1e phi2 phi2b phi2e irst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 x1p x1n integ1

* x1 loads: integ2's sampling cap and the quantizer's Ck1, lumped
xl2p x1p 0 cap_cmim w=12.86e-6 l=12.86e-6 m=1
xl2n x1n 0 cap_cmim w=12.86e-6 l=12.86e-6 m=1

.tran 2n {t0+13*tframe}
.save v(x1p) v(x1n) v(ufs) v(code)

* error of frame k in FS: x1 / FS - (u - v)
.meas tran e0 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+1*tframe-2n}
.meas tran e1 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+2*tframe-2n}
.meas tran e2 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+3*tframe-2n}
.meas tran e3 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+4*tframe-2n}
.meas tran e4 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+5*tframe-2n}
.meas tran e5 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+6*tframe-2n}
.meas tran e6 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+7*tframe-2n}
.meas tran e7 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+8*tframe-2n}
.meas tran e8 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+9*tframe-2n}
.meas tran e9 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+10*tframe-2n}
.meas tran e10 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+11*tframe-2n}
.meas tran e11 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+12*tframe-2n}
.meas tran e12 find par('(v(x1p)-v(x1n))/0.8-v(ufs)+(2*v(code)-17)/17') at={t0+13*tframe-2n}

* Least-squares cubic over k = -6..6 with the orthogonal polynomial k^3 - 25 k (sum of
* squares 20592), scaled to u in FS; third harmonic at -3 dBFS is a3 A^2 / 4.
.meas tran b3 param='(-66*e0 + 0*e1 + 36*e2 + 48*e3 + 42*e4 + 24*e5 + 0*e6 - 24*e7 - 42*e8 - 48*e9 - 36*e10 + 0*e11 + 66*e12)/20592'
.meas tran a3_fs param='b3/(ustep*ustep*ustep)'
.meas tran hd3_dbc param='20*log10(abs(a3_fs)*0.5/4+1e-12)'
.meas tran offset_pct param='100*(e0+e1+e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12)/13'
.end
