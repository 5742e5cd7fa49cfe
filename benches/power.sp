* Kouvel whole modulator: analog power over 5 frames after reset release, input at mid-scale

.param t_rstn=0.508u
.param t_release={t_rstn+8*tframe}

.include $ROOT/benches/modulator.inc

* input through 1 kohm a side, a small offset so that the codes move
vinp dcp 0 0.61
rinp dcp vinp 1k
vinn dcn 0 0.59
rinn dcn vinn 1k

.tran 2n {t_release+8*tframe}
.save i(vdda) i(vrefp) i(vrefn) i(vcm)

* Power delivered by the analog supply and the three references; the logic's bridges are
* ideal and are not counted.
.meas tran supply_w avg par('-i(vdda)*vdd') from={t_release+3*tframe} to={t_release+8*tframe}
.meas tran refp_w avg par('-i(vrefp)*1.0') from={t_release+3*tframe} to={t_release+8*tframe}
.meas tran refn_w avg par('-i(vrefn)*0.2') from={t_release+3*tframe} to={t_release+8*tframe}
.meas tran cm_w avg par('-i(vcm)*0.6') from={t_release+3*tframe} to={t_release+8*tframe}
.meas tran analog_uw param='(supply_w+refp_w+refn_w+cm_w)*1e6'
.end
