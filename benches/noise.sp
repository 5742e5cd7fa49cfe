* In-band noise of the modulator referred to its input, an estimate from .noise in each phase

* ngspice has no periodic noise analysis, so each phase of the switched-capacitor circuit is held
* in its DC configuration and its .noise is read as the charge that the phase leaves behind.
* Phase 1 gives the charge on the unit capacitors' top plates as phi1e opens, phase 2 the charge
* on Ci1 as phi2 opens. We integrate each output density twice: over the band, where it enters
* directly, and above fs/2, where it aliases into the band as white noise. The second integrator
* is referred back through (1 - 1/z) and the preamplifier through (1 - 1/z)^2.

* KLU stops .noise, so this deck uses the sparse solver
.option sparse

.include $ROOT/spice/integ1.sp
.include $ROOT/spice/integ2.sp
.include $ROOT/build/cells/quantizer_core.spice

* supplies and phase levels
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vquiet quiet 0 0.6
vslowq slowq 0 0

* bias: one cell for the phase 2 OTAs and the preamplifier, one for the phase 1 OTAs
xbias1 vdda 0 slowq ibota1 ibota2 ibpre vcmi bias
xbias2 vdda 0 slowq ibota1b ibota2b 0 vcmi2 bias
xdci vcmi 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1
xdci2 vcmi2 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1

* references and common mode from the chip, decoupled as in kouvel_analog
vrefp_src refp_s 0 1.0
rrefp refp_s vrefp 50
vrefn_src refn_s 0 0.2
rrefn refn_s vrefn 50
vcm_src cm_s 0 0.6
rcm cm_s vcm 50
xdrp vrefp 0 cap_cmim w=163e-6 l=163e-6 m=1
xdrn vrefn 0 cap_cmim w=163e-6 l=163e-6 m=1
xdcm vcm 0 cap_cmim w=115e-6 l=115e-6 m=1

* input through 1 kohm a side
vin_src in_s 0 0.6 ac 1
rinp in_s vinp 1k
rinn in_s vinn 1k

* DAC at code 13, whose level (0.53 FS) is near the rms of a -3 dBFS sine
vdac_hi dhi 0 {vdd}
vdac_lo dlo 0 0

* boosted gate level from a transient of bootsw with the 17 unit gates and its wire
vgp gp 0 1.8
vgn gn 0 1.8
vck ck_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 133n 200n)
rck ck_s ck 100
vckb ckb_s 0 pulse({vdd} 0 10n 0.3n 0.3n 133n 200n)
rckb ckb_s ckb 100
vbin bin_s 0 0.6
rbin bin_s bin 1k
xboost vdda 0 bin ck ckb gboost bootsw
xgates bin gboost bin 0 sg13_lv_nmos w=17u l=0.13u ng=17 m=1
xwire gboost 0 cparasitic c=40f

* first integrator, phase 1: units sampling the input, top plates on VCMI, Ci1 held in reset
xph1 vdda 0 ibota1b vcm vcmi vinp vinn gp gn vrefp vrefn
+ hi lo hi lo hi lo hi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo x1p_ph1 x1n_ph1 integ1

* first integrator, phase 2: DAC on the bottom plates, top plates on OTA1's inputs
xph2 vdda 0 ibota1 vcm vcmi quiet quiet lo lo vrefp vrefn
+ lo hi lo hi lo hi lo
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo x1p_ph2 x1n_ph2 integ1

* second integrator, phase 1 (x1 sampled onto C2s) and phase 2
xs2a vdda 0 ibota2b vcm vcmi quiet quiet hi lo hi lo hi lo hi x2p_s2a x2n_s2a integ2
xs2b vdda 0 ibota2 vcm vcmi quiet quiet lo hi lo hi lo hi lo x2p_s2b x2n_s2b integ2

* preamplifier amplifying, offset storage open, the latch precharging as its load
vsum_p sump 0 0.6 ac 1
vsum_n sumn 0 0.6
xpre vdda 0 ibpre sump sumn op on o1p o1n o1n o1p on op lo hi lo hi lo hi q_preamp
xlatch vdda 0 on op lo lp ln q_strongarm

* DC state of the floating nodes
* Each virtual ground and each stored gate takes its operating point through an ideal inductor,
* which makes no noise and is open at every frequency integrated. A conductance of 1e-9 S sets a
* noise-gain corner inside the slow band, and at 1e-10 S ngspice finds no operating point. The
* CMFB control nodes get the level that the switched-capacitor refresh converges to, as in
* ota1_ac, through 1e-7 S that makes no noise.
l1ip xph2.inp vcmi 1e9
l1in xph2.inn vcmi 1e9
l2ip xs2b.inp vcmi 1e9
l2in xs2b.inn vcmi 1e9
lp1p xpre.g1p o1n 1e9
lp1n xpre.g1n o1p 1e9
lp2p xpre.g2p on 1e9
lp2n xpre.g2n op 1e9
bcm1 0 xph1.xota.cmfb i=1e-7*((v(x1p_ph1)+v(x1n_ph1))/2 - v(vcm) + v(ibota1b) - v(xph1.xota.cmfb))
bcm2 0 xph2.xota.cmfb i=1e-7*((v(x1p_ph2)+v(x1n_ph2))/2 - v(vcm) + v(ibota1) - v(xph2.xota.cmfb))
bcm3 0 xs2a.xota.cmfb i=1e-7*((v(x2p_s2a)+v(x2n_s2a))/2 - v(vcm) + v(ibota2b) - v(xs2a.xota.cmfb))
bcm4 0 xs2b.xota.cmfb i=1e-7*((v(x2p_s2b)+v(x2n_s2b))/2 - v(vcm) + v(ibota2) - v(xs2b.xota.cmfb))

* outputs, each the differential charge over its sampling capacitor
* The units' charge is read inside cap_cmim, behind its 55 mohm, whose flat noise would
* otherwise add to the integral up to the sweep's end. Cw is integ1's 60 fF top-plate wire.
.param cw_ratio={60f/2.0p}
bq1 q1 0 v=(v(xph1.xup0.xcu.1)-v(xph1.xup0.bot) + v(xph1.xup1.xcu.1)-v(xph1.xup1.bot)
+ + v(xph1.xup2.xcu.1)-v(xph1.xup2.bot) + v(xph1.xup3.xcu.1)-v(xph1.xup3.bot)
+ + v(xph1.xup4.xcu.1)-v(xph1.xup4.bot) + v(xph1.xup5.xcu.1)-v(xph1.xup5.bot)
+ + v(xph1.xup6.xcu.1)-v(xph1.xup6.bot) + v(xph1.xup7.xcu.1)-v(xph1.xup7.bot)
+ + v(xph1.xup8.xcu.1)-v(xph1.xup8.bot) + v(xph1.xup9.xcu.1)-v(xph1.xup9.bot)
+ + v(xph1.xup10.xcu.1)-v(xph1.xup10.bot) + v(xph1.xup11.xcu.1)-v(xph1.xup11.bot)
+ + v(xph1.xup12.xcu.1)-v(xph1.xup12.bot) + v(xph1.xup13.xcu.1)-v(xph1.xup13.bot)
+ + v(xph1.xup14.xcu.1)-v(xph1.xup14.bot) + v(xph1.xup15.xcu.1)-v(xph1.xup15.bot)
+ + v(xph1.xup16.xcu.1)-v(xph1.xup16.bot)
+ - v(xph1.xun0.xcu.1)+v(xph1.xun0.bot) - v(xph1.xun1.xcu.1)+v(xph1.xun1.bot)
+ - v(xph1.xun2.xcu.1)+v(xph1.xun2.bot) - v(xph1.xun3.xcu.1)+v(xph1.xun3.bot)
+ - v(xph1.xun4.xcu.1)+v(xph1.xun4.bot) - v(xph1.xun5.xcu.1)+v(xph1.xun5.bot)
+ - v(xph1.xun6.xcu.1)+v(xph1.xun6.bot) - v(xph1.xun7.xcu.1)+v(xph1.xun7.bot)
+ - v(xph1.xun8.xcu.1)+v(xph1.xun8.bot) - v(xph1.xun9.xcu.1)+v(xph1.xun9.bot)
+ - v(xph1.xun10.xcu.1)+v(xph1.xun10.bot) - v(xph1.xun11.xcu.1)+v(xph1.xun11.bot)
+ - v(xph1.xun12.xcu.1)+v(xph1.xun12.bot) - v(xph1.xun13.xcu.1)+v(xph1.xun13.bot)
+ - v(xph1.xun14.xcu.1)+v(xph1.xun14.bot) - v(xph1.xun15.xcu.1)+v(xph1.xun15.bot)
+ - v(xph1.xun16.xcu.1)+v(xph1.xun16.bot))/17 + cw_ratio*(v(xph1.topp)-v(xph1.topn))
bq2 q2 0 v=v(xph2.xcip.1)-v(x1p_ph2)-v(xph2.xcin.1)+v(x1n_ph2)
bq3 q3 0 v=v(xs2a.xc2p.1)-v(xs2a.topp)-v(xs2a.xc2n.1)+v(xs2a.topn)
bq4 q4 0 v=v(xs2b.xcip.1)-v(x2p_s2b)-v(xs2b.xcin.1)+v(x2n_s2b)

* poly resistors: each with a capacitor, whose integrated noise must come out as kT/C
vpoly poly_s 0 0.3 ac 1
xrppd poly_s rp 0 rppd w=0.5e-6 l=235e-6 m=1 b=0
xcrppd rp 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1
xrhigh poly_s rh 0 rhigh w=0.5e-6 l=20e-6 m=1 b=0
xcrhigh rh 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1

* temperature for kT
btemp tsense 0 v=temper
rtemp tsense 0 1

.control
set num_threads=1
set ota_devices = ( xmb1.nsg13_lv_nmos xmb2.nsg13_lv_nmos xmb4.nsg13_lv_nmos xmc1.nsg13_lv_nmos
+ xmc2.nsg13_lv_nmos xmg1.nsg13_lv_nmos xmg2.nsg13_lv_nmos xms1.nsg13_lv_nmos xms2.nsg13_lv_nmos
+ xms3.nsg13_lv_nmos xms4.nsg13_lv_nmos xmr1.nsg13_lv_nmos xmsa1n.nsg13_lv_nmos
+ xmsa2n.nsg13_lv_nmos xmsb1.nsg13_lv_nmos xmsb2.nsg13_lv_nmos xmra1n.nsg13_lv_nmos
+ xmra2n.nsg13_lv_nmos xmrb1.nsg13_lv_nmos xmrb2.nsg13_lv_nmos xmp1.nsg13_lv_pmos
+ xmpc2.nsg13_lv_pmos xmpc1.nsg13_lv_pmos xmt.nsg13_lv_pmos xm1.nsg13_lv_pmos xm2.nsg13_lv_pmos
+ xmp5.nsg13_lv_pmos xmp6.nsg13_lv_pmos xmp3.nsg13_lv_pmos xmp4.nsg13_lv_pmos xmg3.nsg13_lv_pmos
+ xmg4.nsg13_lv_pmos xmsa1p.nsg13_lv_pmos xmsa2p.nsg13_lv_pmos xmra1p.nsg13_lv_pmos
+ xmra2p.nsg13_lv_pmos )

* Shot noise of gate and junction leakage into the floating virtual ground. The integrator
* accumulates it, so in a stationary phase 2 it rises as 1/f^2 and dwarfs the OTA's flicker.
* It is taken out of the phase 2 charge and referred through the integrator's gain instead.
set ota_leakage = ( xota.xm1.nsg13_lv_pmos_igs xota.xm1.nsg13_lv_pmos_igd
+ xota.xm2.nsg13_lv_pmos_igs xota.xm2.nsg13_lv_pmos_igd )
set switch_leakage = ( xtp1.nsg13_lv_nmos_igs xtp1.nsg13_lv_nmos_igd xtp1.nsg13_lv_nmos_ibs
+ xtp1.nsg13_lv_nmos_ibd xtn1.nsg13_lv_nmos_igs xtn1.nsg13_lv_nmos_igd xtn1.nsg13_lv_nmos_ibs
+ xtn1.nsg13_lv_nmos_ibd xtp2.nsg13_lv_nmos_igs xtp2.nsg13_lv_nmos_igd xtp2.nsg13_lv_nmos_ibs
+ xtp2.nsg13_lv_nmos_ibd xtn2.nsg13_lv_nmos_igs xtn2.nsg13_lv_nmos_igd xtn2.nsg13_lv_nmos_ibs
+ xtn2.nsg13_lv_nmos_ibd xrip.nsg13_lv_nmos_igs xrip.nsg13_lv_nmos_igd xrip.nsg13_lv_nmos_ibs
+ xrip.nsg13_lv_nmos_ibd xrin.nsg13_lv_nmos_igs xrin.nsg13_lv_nmos_igd xrin.nsg13_lv_nmos_ibs
+ xrin.nsg13_lv_nmos_ibd )

* boost level at the end of the first phase 1
tran 1n 0.15u
meas tran gate_level find v(gboost) at=142n
let boost_vgs = gate_level - 0.6
print boost_vgs
alter vgp dc = $&gate_level
alter vgn dc = $&gate_level

op
let kt = 1.380649e-23*(v(tsense) + 273.15)
let cs_over_ci1 = 17*@c.xph1.xup0.xcu.c1[capacitance]/@c.xph2.xcip.c1[capacitance]
let kt_over_cs = kt/(17*@c.xph1.xup0.xcu.c1[capacitance])
let kt_over_cpoly = kt/@c.xcrppd.c1[capacitance]
set g2 = $&cs_over_ci1
set kt_over_cs = $&kt_over_cs
set kt_over_cpoly = $&kt_over_cpoly
set vdd_v = $&v(vdda)
let vcmi_v = v(vcmi)
let x1_cm_v = (v(x1p_ph2) + v(x1n_ph2))/2
let x2_cm_v = (v(x2p_s2b) + v(x2n_s2b))/2
print vcmi_v x1_cm_v x2_cm_v cs_over_ci1

* poly resistors, both read inside cap_cmim: 1 when each makes its kT/C, 0.5 when one is silent
noise v(xcrppd.1,xcrhigh.1) vpoly dec 10 1 1e12
let poly_ktc_ratio = onoise_total^2/(2*$kt_over_cpoly)
print poly_ktc_ratio

* Phase 1 and the second integrator's sampling are white and do not depend on the mode.
noise v(q1) vin_src dec 20 1 1e11 1
let sampler_ktc_ratio = onoise_total^2/(2*$kt_over_cs)
let v2 = onoise_total^2
let r2 = onoise_total_rinp^2 + onoise_total_rinn^2
print sampler_ktc_ratio
set p1 = $&v2
set p1_rin = $&r2
noise v(q3) vin_src dec 20 1 1e11
let v2 = onoise_total^2
set s2_sample = $&v2

foreach mode 0 1
  if $mode eq 0
    set name = fast
    set fs = 5e6
    set fb = 25e3
    alter vslowq dc = 0
  else
    set name = slow
    set fs = 1.25e6
    set fb = 6.25e3
    alter vslowq dc = $vdd_v
  end
  let flo = 2*$fs/65536
  let fhalf = $fs/2
  let frac = 2*($fb - flo)/$fs
  set flo = $&flo
  set fhalf = $&fhalf
  set frac = $&frac

  * phase 2 in the band and above fs/2, the latter aliased into the band
  foreach part 0 1
    if $part eq 0
      noise v(q2) vin_src dec 20 $flo $fb 1
      set weight = 1
    else
      noise v(q2) vin_src dec 20 $fhalf 1e11 1
      set weight = $frac
    end
    setplot previous
    let leak_ota = 0*frequency
    foreach source $ota_leakage
      let leak_ota = leak_ota + onoise_n.xph2.$source^2
    end
    let leak = leak_ota
    foreach source $switch_leakage
      let leak = leak + onoise_n.xph2.$source^2
    end
    let ota = -leak_ota
    foreach dev $ota_devices
      let ota = ota + onoise_n.xph2.xota.$dev^2
    end
    let total = onoise_spectrum^2 - leak
    let refs = onoise_rrefp^2 + onoise_rrefn^2
    let total_sum = integ(total)
    let ota_sum = integ(ota)
    let refs_sum = integ(refs)
    let leak_sum = integ(leak*(2*pi*frequency/$fs)^2)
    let last = length(frequency) - 1
    let v_total = total_sum[last]*$weight/$g2^2
    let v_ota = ota_sum[last]*$weight/$g2^2
    let v_refs = refs_sum[last]*$weight/$g2^2
    let v_leak = leak_sum[last]/$g2^2
    let v_floor = ota[0]/$g2^2
    if $part eq 0
      set p2_band = $&v_total
      set p2_band_ota = $&v_ota
      set p2_band_ref = $&v_refs
      set p2_band_leak = $&v_leak
    else
      set p2_alias = $&v_total
      set p2_alias_ota = $&v_ota
      set p2_alias_ref = $&v_refs
      set ota_floor = $&v_floor
    end
  end

  * second integrator's phase 2, from the band edge up, where its own leakage no longer counts
  noise v(q4) vin_src dec 20 $fb 1e11
  let v2 = onoise_total^2
  set s2_integrate = $&v2

  * preamplifier above fs/2, since offset storage removes what is slower; referred to its
  * differential input by twice the gain from one input at the sweep's start
  noise v(op,on) vsum_p dec 20 $fhalf 1e11
  let v2 = onoise_total^2
  set pre_out = $&v2
  setplot previous
  let gain = 2*onoise_spectrum[0]/inoise_spectrum[0]
  let v2 = $pre_out/gain^2
  set pre_gain = $&gain
  set pre_v2 = $&v2

  * in-band shaping, |1 - 1/z|^2 for the second integrator and |1 - 1/z|^4 for the quantizer
  * A step at the modulator input is Cff/(575 fF) = 0.174 of it at the preamplifier.
  let a = pi/$fs
  let fb = $fb
  let fl = $flo
  let shape1 = (2/$fs)*(2*(fb - fl) - (sin(2*a*fb) - sin(2*a*fl))/a)
  let shape2 = (32/$fs)*(3*(fb - fl)/8 - (sin(2*a*fb) - sin(2*a*fl))/(4*a)
  + + (sin(4*a*fb) - sin(4*a*fl))/(32*a))

  * shares at the input, V^2 differential
  let band = fb - fl
  let sampler_v2 = ($p1 - $p1_rin)*$frac
  let ota1_thermal_v2 = $p2_alias_ota + $ota_floor*band
  let ota1_flicker_v2 = $p2_band_ota - $ota_floor*band
  let input_resistors_v2 = $p1_rin*$frac
  let reference_resistors_v2 = $p2_band_ref + $p2_alias_ref
  let phase2_switches_v2 = $p2_band + $p2_alias - $p2_band_ref - $p2_alias_ref
  + - $p2_band_ota - $p2_alias_ota
  let leakage_v2 = $p2_band_leak
  let stage2_v2 = ($s2_sample + $s2_integrate)*shape1
  let preamp_v2 = $pre_v2*shape2/0.174^2
  let inband_v2 = sampler_v2 + phase2_switches_v2 + ota1_thermal_v2 + ota1_flicker_v2
  + + input_resistors_v2 + reference_resistors_v2 + leakage_v2 + stage2_v2 + preamp_v2
  let inband_db = 10*log10(0.32*10^(-0.3)/inband_v2)
  let noise_rms_fs = sqrt(inband_v2/$frac)/0.8
  let stage2_shaping = shape1/$frac
  let quantizer_shaping = shape2/$frac

  echo "inband_v2_$name = $&inband_v2"
  echo "inband_db_$name = $&inband_db"
  echo "noise_rms_fs_$name = $&noise_rms_fs"
  echo "sampler_v2_$name = $&sampler_v2"
  echo "phase2_switches_v2_$name = $&phase2_switches_v2"
  echo "ota1_thermal_v2_$name = $&ota1_thermal_v2"
  echo "ota1_flicker_v2_$name = $&ota1_flicker_v2"
  echo "input_resistors_v2_$name = $&input_resistors_v2"
  echo "reference_resistors_v2_$name = $&reference_resistors_v2"
  echo "leakage_v2_$name = $&leakage_v2"
  echo "stage2_v2_$name = $&stage2_v2"
  echo "preamp_v2_$name = $&preamp_v2"
  echo "stage2_shaping_$name = $&stage2_shaping"
  echo "quantizer_shaping_$name = $&quantizer_shaping"
  echo "preamp_gain_$name = $pre_gain"
end
rusage all
.endc

.end
