Preamplifier stages in their offset-storage loops: loop gain and phase margin

* The storage loops are inside the quantizer, so its sub-circuits are used here directly.
.include ../build/cells/quantizer_core.spice

* supplies, references and bias
vdda vdda 0 {vdd}
vcm vcm0 0 0.6
rvcm vcm0 vcm 50
cvcm vcm 0 20p
vrp vrp0 0 1.0
rrp vrp0 vrefp 50
crp vrefp 0 20p
vrn vrn0 0 0.2
rrn vrn0 vrefn 50
crn vrefn 0 20p

* bias cell with the chip's VCMI decoupling, OTA outputs sunk to ground
vslow slowq 0 {slow*vdd}
xbias vdda 0 slowq 0 0 ib vcmi bias
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1

vx x0 0 0.6
rx1p x0 x1p 1k
rx1n x0 x1n 1k
rx2p x0 x2p 1k
rx2n x0 x2n 1k
vin vin0 0 0.6
rinp vin0 vinp 1k
rinn vin0 vinn 1k

* Step 0 levels: offset storage and tracking on, thresholds at neutral, capacitor 0 summed,
* capacitor 1 sampling. The gate logic is left out: its outputs are driven here.
vhi hi0 0 {vdd}
vboost bo0 0 {0.6+vdd}
rhi1 hi0 ioss 500
rhi2 hi0 ios1 500
rhi3 hi0 ios2 500
rhi4 hi0 trke 500
rhi5 hi0 applyb 500
rhi6 hi0 sum0 500
rhi7 hi0 ca0b 500
rhi8 hi0 ca1b 500
rhi9 hi0 phi1ef1 500
rhi10 hi0 rstb 500
rlo1 0 ios1b 500
rlo2 0 ios2b 500
rlo3 0 trkeb 500
rlo4 0 apply 500
rlo5 0 sum1 500
rlo6 0 ca0 500
rlo7 0 ca1 500
rlo8 0 phi1ef0 500
rlo9 0 rst 500
rlo10 0 gff0 1k
rlo11 0 lck 500
rbo bo0 gff1 1k
rdlo 0 dlo 500
rdhi hi0 dhi 500

* summing nodes with their real capacitors and switches
xsp vdda 0 vcm vcmi vrefp vrefn x1p x2p vinp gff0 gff1 phi1ef0 phi1ef1 ioss trke trkeb apply applyb sum0 sum1 ca0 ca0b ca1 ca1b
+ dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi sp q_summer
xsn vdda 0 vcm vcmi vrefp vrefn x1n x2n vinn gff0 gff1 phi1ef0 phi1ef1 ioss trke trkeb apply applyb sum0 sum1 ca0 ca0b ca1 ca1b
+ dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo sn q_summer

* Loop probes at the drain ends of the four storage loops; each stage is opened alone.
xp vdda 0 ib sp sn op on o1p o1n f1p f1n f2p f2n ios1 ios1b ios2 ios2b rst rstb q_preamp
v1p f1p o1n dc 0 ac 0
v1n f1n o1p dc 0 ac 0
i1p 0 o1n dc 0 ac 0
i1n 0 o1p dc 0 ac 0
v2p f2p on dc 0 ac 0
v2n f2n op dc 0 ac 0
i2p 0 on dc 0 ac 0
i2n 0 op dc 0 ac 0

* the latch as the second stage's load, precharging
xl vdda 0 on op lck lp ln q_strongarm
xr vdda 0 ln lp cmp q_srlatch
ccmp cmp 0 10f

.control
save all
op
let vcmi_v = v(vcmi)
print vcmi_v
alter v1p acmag=1
alter v1n acmag=1
alter v1n acphase=180
ac dec 20 1e4 1e11
alter v1p acmag=0
alter v1n acmag=0
alter i1p acmag=1
alter i1n acmag=1
alter i1n acphase=180
ac dec 20 1e4 1e11
alter i1p acmag=0
alter i1n acmag=0
alter v2p acmag=1
alter v2n acmag=1
alter v2n acphase=180
ac dec 20 1e4 1e11
alter v2p acmag=0
alter v2n acmag=0
alter i2p acmag=1
alter i2n acmag=1
alter i2n acphase=180
ac dec 20 1e4 1e11

* Middlebrook's double injection: T = (Tv Ti - 1)/(2 + Tv + Ti)
let tv1 = -ac1.v(o1n)/ac1.v(f1p)
let ix1 = -ac2.i(v1p)
let ti1 = (1 - ix1)/ix1
let t1 = (tv1*ti1 - 1)/(2 + tv1 + ti1)
let tv2 = -ac3.v(on)/ac3.v(f2p)
let ix2 = -ac4.i(v2p)
let ti2 = (1 - ix2)/ix2
let t2 = (tv2*ti2 - 1)/(2 + tv2 + ti2)
let db1 = vdb(t1)
let db2 = vdb(t2)
let ph1 = 180*cph(t1)/pi
let ph2 = 180*cph(t2)/pi
let gain1 = mag(t1[0])
let gain2 = mag(t2[0])
let db1bw = db1 - db1[0] + 3.0103
let db2bw = db2 - db2[0] + 3.0103
meas ac fu1 when db1=0
meas ac fu2 when db2=0
meas ac phu1 find ph1 when db1=0
meas ac phu2 find ph2 when db2=0
meas ac bw1 when db1bw=0
meas ac bw2 when db2bw=0
let pm1 = 180 + phu1
let pm2 = 180 + phu2
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let fu1m = fu1/1e6
let fu2m = fu2/1e6
let bw1m = bw1/1e6
let bw2m = bw2/1e6
echo "stage 1: gain $&gain1, bandwidth $&bw1m MHz, unity loop gain at $&fu1m MHz, margin $&pm1 deg"
echo "stage 2: gain $&gain2, bandwidth $&bw2m MHz, unity loop gain at $&fu2m MHz, margin $&pm2 deg"
echo "pm_deg = $&pm"
.endc
