Power by block: each analog block on its own supply, fed, clocked and loaded as in kouvel_analog

.include $ROOT/spice/integ1.sp
.include $ROOT/spice/integ2.sp
.include $ROOT/build/cells/quantizer_core.spice

* reltol 1e-3 and KLU as in the whole-circuit testbenches
.option reltol=1e-3 klu

.param fckl=30e6
.param tstep={(1+3*slow)/fckl}
.param tframe={6*tstep}
.param tr=0.3n
.param t_clock=0.6u
.param t_release={t_clock+2*tframe}
.param t_from={t_clock+9*tframe+2.5*tstep}
.param t_to={t_from+2*tframe}

* One supply a block, ramped as in the whole-circuit testbenches. The integrators' supplies
* feed their OTAs, and beside them only the DAC bit and reset inverters and switch wells.
vbias vdd_bias 0 pwl(0 0 0.5u {vdd})
vclk vdd_clk 0 pwl(0 0 0.5u {vdd})
vboot vdd_boot 0 pwl(0 0 0.5u {vdd})
vota1 vdd_ota1 0 pwl(0 0 0.5u {vdd})
vota2 vdd_ota2 0 pwl(0 0 0.5u {vdd})
vpre vdd_pre 0 pwl(0 0 0.5u {vdd})
vload vdd_load 0 pwl(0 0 0.5u {vdd})

* references from the chip through 50 ohm, decoupled as in kouvel_analog
vrefp refp_s 0 1.0
rrefp refp_s vrefp 50
vrefn refn_s 0 0.2
rrefn refn_s vrefn 50
vcm cm_s 0 0.6
rcm cm_s vcm 50
xdrp vrefp 0 cap_cmim w=163e-6 l=163e-6 m=1
xdrn vrefn 0 cap_cmim w=163e-6 l=163e-6 m=1
xdcm vcm 0 cap_cmim w=115e-6 l=115e-6 m=1

* input at mid-scale through 1 kohm a side
vin in_s 0 0.6
rinp in_s vinp 1k
rinn in_s vinn 1k

* logic outputs, 0.3 ns edges through 1 kohm as from the bridges
vslowq slowq_s 0 {slow*vddd}
rslowq slowq_s slowq 1k
vph1 ph1_s 0 pulse(0 {vddd} {t_clock} {tr} {tr} {4*tstep-tr} {tframe})
rph1 ph1_s ph1 1k
vffsel ffsel_s 0 pulse(0 {vddd} {t_clock} {tr} {tr} {tframe-tr} {2*tframe})
rffsel ffsel_s ffsel 1k
virst irst_s 0 pwl(0 {vddd} {t_release} {vddd} {t_release+tr} 0)
rirst irst_s irst 1k

* DAC code 8 and 9 in turn, changing at PH1's fall, so that x1 stays near zero
vdhi dhi_s 0 {vddd}
vdlo dlo_s 0 0
vd8 d8_s 0 pulse(0 {vddd} {t_clock+4*tstep} {tr} {tr} {tframe-tr} {2*tframe})
rd0 dhi_s dac0 1k
rd1 dhi_s dac1 1k
rd2 dhi_s dac2 1k
rd3 dhi_s dac3 1k
rd4 dhi_s dac4 1k
rd5 dhi_s dac5 1k
rd6 dhi_s dac6 1k
rd7 dhi_s dac7 1k
rd8 d8_s dac8 1k
rd9 dlo_s dac9 1k
rd10 dlo_s dac10 1k
rd11 dlo_s dac11 1k
rd12 dlo_s dac12 1k
rd13 dlo_s dac13 1k
rd14 dlo_s dac14 1k
rd15 dlo_s dac15 1k
rd16 dlo_s dac16 1k

* bias cell, its three output currents through ammeters
xbias vdd_bias 0 slowq ibota1 ibota2 ibpre vcmi bias
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1
vmb1 ibota1 ib1 0
vmb2 ibota2 ib2 0
vmb3 ibpre ib3 0

* clock generator and switch drivers
xclk vdd_clk 0 ph1 ffsel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ phi1f0 phi1f0b phi1f1 phi1f1b phi1ef0 phi1ef1 clkgen

* bootstrapped switches: the 17 unit switches a side, then the four feedforward caps
xbsp vdd_boot 0 vinp phi1 phi1b gp bootsw
xbsn vdd_boot 0 vinn phi1 phi1b gn bootsw
xbf0p vdd_boot 0 vinp phi1f0 phi1f0b gff0p bootsw
xbf0n vdd_boot 0 vinn phi1f0 phi1f0b gff0n bootsw
xbf1p vdd_boot 0 vinp phi1f1 phi1f1b gff1p bootsw
xbf1n vdd_boot 0 vinn phi1f1 phi1f1b gff1n bootsw
xwgp gp 0 cparasitic c=40f
xwgn gn 0 cparasitic c=40f

* integrators with OTA1 and OTA2
xint1 vdd_ota1 0 ib1 vcm vcmi vinp vinn gp gn vrefp vrefn
+ phi1 phi1b phi1e phi2 phi2b phi2e irst
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14 dac15 dac16
+ x1p x1n integ1
xint2 vdd_ota2 0 ib2 vcm vcmi x1p x1n phi1 phi1b phi1e phi2 phi2b phi2e irst x2p x2n integ2

* Summation and latch as loads, on a supply of their own that is not reported. Their
* controls sit at the step 0 levels of quantizer_control (offset storage and tracking on,
* thresholds neutral); only the feedforward switches follow the clocks.
vhi hi_s 0 {vdd}
rhi1 hi_s ioss 500
rhi2 hi_s ios1 500
rhi3 hi_s ios2 500
rhi4 hi_s trke 500
rhi5 hi_s applyb 500
rhi6 hi_s sum0 500
rhi7 hi_s ca0b 500
rhi8 hi_s ca1b 500
rhi9 hi_s rstb 500
rhi10 hi_s thhi 500
rlo1 0 ios1b 500
rlo2 0 ios2b 500
rlo3 0 trkeb 500
rlo4 0 apply 500
rlo5 0 sum1 500
rlo6 0 ca0 500
rlo7 0 ca1 500
rlo8 0 rst 500
rlo9 0 lck 500
rlo10 0 thlo 500
xsp vdd_load 0 vcm vcmi vrefp vrefn x1p x2p vinp gff0p gff1p phi1ef0 phi1ef1
+ ioss trke trkeb apply applyb sum0 sum1 ca0 ca0b ca1 ca1b
+ thlo thlo thlo thlo thlo thlo thlo thlo thhi thhi thhi thhi thhi thhi thhi thhi sp q_summer
xsn vdd_load 0 vcm vcmi vrefp vrefn x1n x2n vinn gff0n gff1n phi1ef0 phi1ef1
+ ioss trke trkeb apply applyb sum0 sum1 ca0 ca0b ca1 ca1b
+ thhi thhi thhi thhi thhi thhi thhi thhi thlo thlo thlo thlo thlo thlo thlo thlo sn q_summer
xl vdd_load 0 on op lck lp ln q_strongarm
xr vdd_load 0 ln lp cmp q_srlatch
ccmp cmp 0 10f

* preamplifier on the summation nodes, in offset storage
xpre vdd_pre 0 ib3 sp sn op on o1p o1n o1n o1p on op ios1 ios1b ios2 ios2b rst rstb q_preamp

* The OTAs' switched-capacitor common-mode loops take about ten frames to forget the cold
* start, so the means start 9 frames after the first clock, and OTA1's change from the two
* frames before is printed as a check.
.tran 2n {t_to+tstep} 0 10n
.save i(vbias) i(vclk) i(vboot) i(vota1) i(vota2) i(vpre) i(vrefp) i(vrefn) i(vcm)
+ i(vmb1) i(vmb2) i(vmb3)

* Mean power over one FFSEL period, two frames, in uW. The window's ends sit in step 2, away
* from every edge. Means are integrals over the window, because ngspice's avg does not
* interpolate at the window's ends and would count part of a time step beyond it.
.param window={t_to-t_from}
.meas tran bias_uw integ par('-i(vbias)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran bias_to_ota1_uw integ par('i(vmb1)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran bias_to_ota2_uw integ par('i(vmb2)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran bias_to_preamp_uw integ par('i(vmb3)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran clkgen_uw integ par('-i(vclk)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran bootsw_uw integ par('-i(vboot)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran ota1_uw integ par('-i(vota1)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran ota2_uw integ par('-i(vota2)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran preamp_uw integ par('-i(vpre)*vdd*1e6/window') from={t_from} to={t_to}
.meas tran refp_uw integ par('-i(vrefp)*1.0*1e6/window') from={t_from} to={t_to}
.meas tran refn_uw integ par('-i(vrefn)*0.2*1e6/window') from={t_from} to={t_to}
.meas tran cm_uw integ par('-i(vcm)*0.6*1e6/window') from={t_from} to={t_to}
.meas tran ota1_before_uw integ par('-i(vota1)*vdd*1e6/window') from={t_from-2*tframe} to={t_from}
.meas tran ota1_change_uw param='ota1_uw-ota1_before_uw'
.meas tran references_uw param='refp_uw+refn_uw+cm_uw'
.meas tran supply_uw param='bias_uw+clkgen_uw+bootsw_uw+ota1_uw+ota2_uw+preamp_uw'
.meas tran analog_uw param='supply_uw+references_uw'
.end
