* ota1_ac: OTA1 loop gain with its integrator load, phase 1 and phase 2

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 50
vrp_src vrp_s 0 1.0
rrp vrp_s vrefp 50
crp vrefp 0 20p
vrn_src vrn_s 0 0.2
rrn vrn_s vrefn 50
crn vrefn 0 20p
vin_src vin_s 0 0.6
rin vin_s vin 1k
vhi hi 0 {vdd}
vlo lo 0 0

* bias cell with the chip's VCMI decoupling
* The two copies take IBOTA1 and IBOTA2, which are equal mirrors.
vslow slowq 0 {slow*vdd}
xbias vdda vssa slowq ib1 ib2 vssa vcmi bias
xdci vcmi vssa cap_cmim w=36.46e-6 l=36.46e-6 m=1

* phase 1: Ci1 alone at the virtual ground, C2s on the outputs
rc11 hi c1_phi1 100
rc12 lo c1_phi1b 100
rc13 lo c1_phi2 100
rc14 hi c1_phi2b 100
x1 vdda vssa ib1 vcm f1p f1n o1p o1n c1_phi1 c1_phi1b c1_phi2 c1_phi2b ota1
vz1p f1p r1p dc 0 ac 0
vz1n f1n r1n dc 0 ac 0 180
iz1p 0 f1p dc 0 ac 0
iz1n 0 f1n dc 0 ac 0 180
xci1p r1p o1n cap_cmim w=36.6u l=36.6u m=1
xci1n r1n o1p cap_cmim w=36.6u l=36.6u m=1
xcs1p t1p vin cap_cmim w=36.6u l=36.6u m=1
xcs1n t1n vin cap_cmim w=36.6u l=36.6u m=1
xst1p t1p hi vcmi vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xst1n t1n hi vcmi vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsv1p t1p lo r1p vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsv1n t1n lo r1n vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
x2sp o1p hi s1p vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
x2sq o1p lo s1p vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
x2sn o1n hi s1n vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
x2so o1n lo s1n vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xc2sp s1p g1p cap_cmim w=12.95u l=12.95u m=1
xc2sn s1n g1n cap_cmim w=12.95u l=12.95u m=1
x2gp g1p hi vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
x2gn g1n hi vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cw1p o1p 0 50f
cw1n o1n 0 50f

* phase 2: Cs at the virtual ground, wiring on the outputs
rc21 lo c2_phi1 100
rc22 hi c2_phi1b 100
rc23 hi c2_phi2 100
rc24 lo c2_phi2b 100
x2 vdda vssa ib2 vcm f2p f2n o2p o2n c2_phi1 c2_phi1b c2_phi2 c2_phi2b ota1
vz2p f2p r2p dc 0 ac 0
vz2n f2n r2n dc 0 ac 0 180
iz2p 0 f2p dc 0 ac 0
iz2n 0 f2n dc 0 ac 0 180
xci2p r2p o2n cap_cmim w=36.6u l=36.6u m=1
xci2n r2n o2p cap_cmim w=36.6u l=36.6u m=1
xcs2p t2p b2p cap_cmim w=36.6u l=36.6u m=1
xcs2n t2n b2n cap_cmim w=36.6u l=36.6u m=1
xst2p t2p lo vcmi vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xst2n t2n lo vcmi vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsv2p t2p hi r2p vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsv2n t2n hi r2n vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xdp b2p hi vrefn vssa sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xdn b2n lo vrefp vdda sg13_lv_pmos w=20u l=0.13u ng=4 m=1
cw2p o2p 0 50f
cw2n o2n 0 50f

* DC state of the floating nodes
* The virtual grounds sit at VCMI through 100 Mohm, with 10 Gohm of DC feedback so that
* an offset cannot rail the outputs. The control node gets the charge state that the
* switched-capacitor refresh converges to (output common mode minus VCM plus the bias
* level) through 10 Mohm. All of these are far below every frequency of interest.
r1pb r1p vcmi 100meg
r1nb r1n vcmi 100meg
r1pf r1p o1n 10g
r1nf r1n o1p 10g
r2pb r2p vcmi 100meg
r2nb r2n vcmi 100meg
r2pf r2p o2n 10g
r2nf r2n o2p 10g
e1cm q1 0 vol='(v(o1p)+v(o1n))/2 - v(vcm) + v(ib1)'
r1cm q1 x1.cmfb 10meg
e2cm q2 0 vol='(v(o2p)+v(o2n))/2 - v(vcm) + v(ib2)'
r2cm q2 x2.cmfb 10meg

* common-mode probes across the control-node split
vy1 x1.cmfbg x1.cmfb dc 0 ac 0
iy1 0 x1.cmfbg dc 0 ac 0
vy2 x2.cmfbg x2.cmfb dc 0 ac 0
iy2 0 x2.cmfbg dc 0 ac 0

* Loop gains by Middlebrook's double injection, so each loop takes a voltage and a current
* run, combined below as T = (Tv Ti - 1)/(Tv + Ti + 2). The combination is complex, so it is
* done here rather than in .meas; no parameter is used inside this block.
.control
set num_threads=1
op
let ocm_phase1_v = (v(o1p)+v(o1n))/2
let ocm_phase2_v = (v(o2p)+v(o2n))/2
let vcmi_v = v(vcmi)
print ocm_phase1_v ocm_phase2_v vcmi_v

* differential loop, voltage injection
alter @vz1p[acmag]=0.5
alter @vz1n[acmag]=0.5
alter @vz2p[acmag]=0.5
alter @vz2n[acmag]=0.5
ac dec 20 10 10g
let tv1 = -(v(r1p)-v(r1n))/(v(f1p)-v(f1n))
let tv2 = -(v(r2p)-v(r2n))/(v(f2p)-v(f2n))
let a1 = (v(o1p)-v(o1n))/(v(f1p)-v(f1n))
let a2 = (v(o2p)-v(o2n))/(v(f2p)-v(f2n))

* differential loop, current injection
alter @vz1p[acmag]=0
alter @vz1n[acmag]=0
alter @vz2p[acmag]=0
alter @vz2n[acmag]=0
alter @iz1p[acmag]=0.5
alter @iz1n[acmag]=0.5
alter @iz2p[acmag]=0.5
alter @iz2n[acmag]=0.5
ac dec 20 10 10g
let ti1 = (i(vz1p)-i(vz1n))/(1 - i(vz1p) + i(vz1n))
let ti2 = (i(vz2p)-i(vz2n))/(1 - i(vz2p) + i(vz2n))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180 + cph(t1)*180/pi
let t2ph = 180 + cph(t2)*180/pi
let a1db = db(ac1.a1)
let a2db = db(ac1.a2)

* Bode data for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ota1_bode.dat t1db t1ph t2db t2ph a1db a2db
meas ac gain1 find a1db at=10
meas ac gain2 find a2db at=10
meas ac fc1 when t1db=0 fall=1
meas ac fc2 when t2db=0 fall=1
meas ac pm1 find t1ph at=fc1
meas ac pm2 find t2ph at=fc2

* common-mode loop, voltage injection
alter @iz1p[acmag]=0
alter @iz1n[acmag]=0
alter @iz2p[acmag]=0
alter @iz2n[acmag]=0
alter @vy1[acmag]=1
alter @vy2[acmag]=1
ac dec 20 10 10g
let cv1 = -v(x1.cmfb)/v(x1.cmfbg)
let cv2 = -v(x2.cmfb)/v(x2.cmfbg)

* common-mode loop, current injection
alter @vy1[acmag]=0
alter @vy2[acmag]=0
alter @iy1[acmag]=1
alter @iy2[acmag]=1
ac dec 20 10 10g
let ci1 = i(vy1)/(1 - i(vy1))
let ci2 = i(vy2)/(1 - i(vy2))
let c1 = (ac3.cv1*ci1 - 1)/(ac3.cv1 + ci1 + 2)
let c2 = (ac3.cv2*ci2 - 1)/(ac3.cv2 + ci2 + 2)
let c1db = db(c1)
let c2db = db(c2)
let c1ph = 180 + cph(c1)*180/pi
let c2ph = 180 + cph(c2)*180/pi
meas ac cf1 when c1db=0 fall=1
meas ac cf2 when c2db=0 fall=1
meas ac cpm1 find c1ph at=cf1
meas ac cpm2 find c2ph at=cf2

* figures, the worse phase of each
let dc_gain_db = ac2.gain1
if ac2.gain2 < ac2.gain1
  let dc_gain_db = ac2.gain2
end
let pm_deg = ac2.pm1
if ac2.pm2 < ac2.pm1
  let pm_deg = ac2.pm2
end
let cm_pm_deg = cpm1
if cpm2 < cpm1
  let cm_pm_deg = cpm2
end
let crossover_phase1_mhz = ac2.fc1/1e6
let crossover_phase2_mhz = ac2.fc2/1e6
print dc_gain_db pm_deg cm_pm_deg crossover_phase1_mhz crossover_phase2_mhz
.endc

.end
