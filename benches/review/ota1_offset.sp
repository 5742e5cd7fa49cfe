* OTA1 input offset in its integrating phase, bias from the bias cell

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 50
vhi hi 0 {vdd}
vlo lo 0 0

* bias cell with the chip's VCMI decoupling
vslow slowq 0 {slow*vdd}
xbias vdda vssa slowq ib ib2 vssa vcmi bias
xdci vcmi vssa cap_cmim w=36.46e-6 l=36.46e-6 m=1

* phase 1 held, integrating capacitors and the next stage's sampling load
rc1 hi phi1 100
rc2 lo phi1b 100
rc3 lo phi2 100
rc4 hi phi2b 100
xota vdda vssa ib vcm inp inn outp outn phi1 phi1b phi2 phi2b ota1
xcip inp outn cap_cmim w=36.6u l=36.6u m=1
xcin inn outp cap_cmim w=36.6u l=36.6u m=1
xc2p outp vssa cap_cmim w=12.95u l=12.95u m=1
xc2n outn vssa cap_cmim w=12.95u l=12.95u m=1

* Unity differential feedback around VCMI stands in for the switched capacitors, which hold no
* DC. The inputs stay at the chip's input common mode, so the output's differential voltage is
* the offset times A/(1 + A).
einp inp 0 vol='v(vcmi) + (v(outn) - v(outp))/2'
einn inn 0 vol='v(vcmi) + (v(outp) - v(outn))/2'

* The control node gets the charge state of the switched-capacitor refresh, as in ota1_ac.
ecm cmq 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(ib)'
rcmq cmq xota.cmfb 10meg

.control
op
let offset_mv = (v(outp) - v(outn))*1e3
let output_cm_v = (v(outp) + v(outn))/2
print offset_mv output_cm_v
.endc

.end
