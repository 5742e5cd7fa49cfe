* Kouvel whole modulator: -3 dBFS 25 kHz sine from zero phase at reset release, 200 codes

.param t_rstn=0.508u
.param t_sine=1.818u
.param fin=25e3
.param amplitude={0.4*10**(-3/20)}

.include $ROOT/benches/modulator.inc

* input through 1 kohm a side
vinp sinp 0 sin(0.6 {amplitude} {fin} {t_sine})
rinp sinp vinp 1k
vinn sinn 0 sin(0.6 {-amplitude} {fin} {t_sine})
rinn sinn vinn 1k

.tran 2n {t_sine+202*tframe}
.save v(ph1) v(trk) v(valid) v(irst) v(edge) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(sinp) v(sinn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(cmp) v(xdut.vcmi)

.control
run
rusage all
let vin = v(sinp) - v(sinn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata sine.dat ph1 trk valid irst edge vin x1 x2 code0 code1 code2 code3 code4 cmp vcmi
.endc
.end
