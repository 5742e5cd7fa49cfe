* Kouvel whole modulator: DC input of vin_fs, 2 settling and 64 averaged codes after reset release

.param t_rstn=0.508u

.include $ROOT/benches/modulator.inc

* input through 1 kohm a side
vinp dcp 0 {0.6+0.4*vin_fs}
rinp dcp vinp 1k
vinn dcn 0 {0.6-0.4*vin_fs}
rinn dcn vinn 1k

* IRST spans six whole frames from the first CKS edge after RSTN, so the first code comes 7.05
* (slow) to 7.21 (fast) frames after RSTN and the 66th, the last that kouvel.dc_post reads, at
* most 72.21 frames after it (run at 86df007). The largest time step stays at the 2 ns that
* .tran gives it: 10 ns stopped a run (design notes).
.tran 2n {t_rstn+73*tframe}
.save v(ph1) v(trk) v(valid) v(irst) v(edge) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(dcp) v(dcn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(cmp) v(xdut.vcmi)

.control
run
rusage all
let vin = v(dcp) - v(dcn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata dc.dat ph1 trk valid irst edge vin x1 x2 code0 code1 code2 code3 code4 cmp vcmi
.endc
.end
