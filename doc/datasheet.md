# Kouvel datasheet

Kouvel converts a differential voltage of up to +-0.8 V (FS, the DAC reference span) into 18-level
codes at 5 MHz (fast mode) or 1.25 MHz (slow mode), for a decimation filter outside this IP. The
specification's target is 80 dB SNDR in a 25 kHz band (6.25 kHz in slow mode), judged on the
real-number model at the slow corner at 85 C over 5 mismatch draws. With its parameters from the
block testbenches at that corner and each seed, and the in-band noise estimated from .noise
(below), the model gives 83.0 to 84.0 dB (25 kHz band) and 83.2 to 84.2 dB (6.25 kHz band) at
-3 dBFS; the noise estimate, mostly OTA1's flicker noise, sets that figure. Figures below come from the schematic
through ngspice unless they say extracted or model, with the run named beside each.

## Operating conditions

| quantity | value |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V, both following the same supply |
| temperature | -40 to 85 C |
| VCM, VREFP, VREFN | 0.6 V, 1.0 V, 0.2 V from the chip, about 50 ohm |
| input | VINP and VINN, each 0.6 +- 0.4 V at full scale |
| CKL | 30 MHz, the only timing master |
| CKS | 5 MHz (fast) or 1.25 MHz (slow), synchronous to CKL, rising on a CKL falling edge |

## Ports

| port | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground |
| VINP, VINN | in | differential input |
| VCM, VREFP, VREFN | in | common mode and DAC references, decoupled inside by 20 pF and 40 pF |
| CKL, CKS | in | logic clock and frame sync |
| RSTN | in | asynchronous reset, active low |
| SLOW | in | 1 selects 1.25 MHz sampling at a quarter of the bias |
| CODE[4:0] | out | code 0 to 17, level (2 CODE - 17)/17 FS, registered as PH1 falls |
| VALID | out | CODE is valid (low during reset, speed change, overload recovery and after a frame that a CKS edge cut short) |
| EDGE | out | the search ended on a window edge, a possible overflow |
| SYNC_ERR | out | CKS period other than 6 (fast) or 24 (slow) CKL cycles, or no CKS for two frames; cleared only by RSTN |

## Timing

A frame is one sample: six steps of one CKL cycle in fast mode (200 ns) or four cycles in slow
mode (800 ns). Steps 0 to 3 are phase 1 (input sampling, then three comparisons) and steps 4 and 5
are phase 2 (integration). The logic restarts its step counter 1.5 CKL cycles after a CKS rising
edge. After RSTN rises, IRST keeps the integrators cleared for six whole frames and VALID is low.
After a change of SLOW, IRST and a low VALID last 16 frames. The CKS rate may change up to one
fast frame before SLOW: one period of the other mode's length is accepted if SLOW follows before
the next CKS edge. The rate may also follow SLOW one period late, because the first CKS edge after
SLOWQ moves only sets the frame phase. A CKS that keeps the old rate after SLOW moves raises
SYNC_ERR. With SLOW set and CKS still at the fast rate every frame is cut short, so IRST stays
high and VALID low until CKS is corrected or RSTN falls.

## Performance

Worst figures over the corners that each row names (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold
1.08 V -40 C, ff_cold 1.32 V -40 C), with the margin to the specification's limit and the run.
"CI aa7064a" is the run of .ci/run at that commit on 2026-12-25 (doc/verification.md). Rows
marked open stand in signoff/pending with their reasons.

| row | limit | figure | margin | where | source, run |
|---|---|---|---|---|---|
| sine tracking, tt, fast, -3 dBFS 25 kHz | at most 3% of FS | 1.62% | 1.38% | tt, fast | schematic, CI aa7064a |
| dc accuracy, -0.75 and +0.75 FS, both speeds | at most 1% of FS | 0.184% | 0.816% | ss_hot, fast, -0.75 FS | schematic, CI aa7064a, 15 of 16 runs: ss_cold, slow, +0.75 FS stopped with a time step too small (open); the row names the extracted core (open) |
| comparator offset, 30 seeds a corner | at most 0.25 step | missed on the extracted core: 8 of 30 seeds over 0.25 step at tt, seven at the 0.32-step search edge (make extracted, 2026-12-25); 0.185 step on the schematic | none | tt on the extracted core; ff_cold, seed 7 on the schematic | extracted core at tt, make extracted (2026-12-25); schematic, CI aa7064a; ss_hot, ss_cold and ff_cold were not run extracted (open) |
| comparator offset of the drawn core, nominal | at most 0.25 step | 0.185 step | 0.065 step | tt | extracted, CI aa7064a |
| OTA1 gain with its integrator load | at least 55 dB | 65.3 dB | 10.3 dB | ss_hot, fast | schematic, CI aa7064a |
| OTA1 phase margin, differential | at least 60 degrees | 78.5 | 18.5 | ff_cold, fast | schematic, CI aa7064a |
| OTA1 common-mode loop margin | at least 45 degrees | 88.5 | 43.5 | tt, slow | schematic, CI aa7064a |
| OTA2 phase margin, differential | at least 60 degrees | 80.9 | 20.9 | ff_cold, fast | schematic, CI aa7064a |
| OTA2 common-mode loop margin | at least 45 degrees | 82.9 | 37.9 | ss_cold, fast | schematic, CI aa7064a |
| preamplifier offset-storage loop margin | at least 45 degrees | 98.5 | 53.5 | ss_cold, fast | schematic, CI aa7064a |
| bias start-up from a supply ramp | at most 10 us | 0.44 us | 9.56 us | ff_cold, slow | schematic, CI aa7064a (VCMI itself comes within 1 mV of its final value only 8.6 to 18.2 us into the dc runs of the same CI, design review L14) |
| analog power, fast mode | at most 550 uW | 236.7 uW | 313.3 uW | tt | schematic, CI aa7064a |
| analog power, slow mode | at most 200 uW | 71.6 uW | 128.4 uW | tt | schematic, CI aa7064a |
| model SNDR, 25 kHz band, 5 seeds | at least 80 dB | 83.07 dB | 3.07 dB | ss_hot, seed 2 | model from schematic block decks, CI aa7064a |
| model SNDR, 6.25 kHz band, 5 seeds | at least 80 dB | 83.23 dB | 3.23 dB | ss_hot, seed 2 | model, CI aa7064a |
| model against the sine run, first-integrator peak | at most 20% | 5.03% | 14.97% | tt, fast | model and schematic, CI aa7064a |
| stretch: model SNDR, both bands | at least 88 dB | 83.07 and 83.23 dB | missed by 4.9 dB | ss_hot, seed 2 | model, CI aa7064a; gates nothing |
| stretch: model SFDR with DAC mismatch, both bands | at least 95 dB | 95.83 and 96.06 dB | 0.8 dB | ss_hot, seed 2 | model, CI aa7064a; gates nothing |
| logic testbench around the model: failed checks | 0 | 0 | | | Icarus, CI aa7064a |
| logic reset: outputs unknown after reset | 0 | 0 | | | Icarus, CI aa7064a |
| logic setup slack, slow and fast standard-cell corners | at least 0 ns | 0.494 and 0.563 ns | | 30 MHz, 5% derate | OpenROAD, CI aa7064a |
| logic hold slack, slow and fast | at least 0 ns | 0.677 and 0.106 ns | | | OpenROAD, CI aa7064a |
| logic derate and route violations | at least 5%, 0 | 5%, 0 | | | OpenROAD, CI aa7064a |

## Power by block

Analog power at tt (1.2 V, 27 C) on the schematic. The whole-modulator figures are the power rows
of the run of .ci/run at 1048d9f. The split comes from benches/review/power_blocks.sp
(`make review`, at 97708d9), which runs each block alone, biased, clocked and loaded as in the
modulator; its sum is 4.6% (fast) and 3.8% (slow) below the whole modulator's VDDA figure,
the switching of the quantizer's sequencer, latch and DWA that it holds still.

| block | fast mode (uW) | slow mode (uW) |
|---|---|---|
| OTA1 | 110.0 | 31.6 |
| OTA2 | 45.3 | 13.0 |
| preamplifier | 32.0 | 9.6 |
| bias cell with VCMI, including the three currents it delivers | 24.4 | 11.3 |
| clock generator and switch drivers | 3.2 | 0.8 |
| bootstrapped switches | 7.6 | 1.9 |
| quantizer switching, sequencer and DWA (whole modulator less the blocks) | 10.8 | 2.7 |
| VDDA, whole modulator | 233.2 | 70.8 |
| references VREFP, VREFN and VCM, whole modulator | 4.5 | 1.1 |
| analog power, whole modulator (limits 550 and 200) | 237.7 | 71.9 |

## Noise

ngspice has no periodic noise analysis, so these figures are an estimate from .noise
(benches/noise.sp, `make review`, at b1c3efb, schematic, nominal devices). Each phase is held in
its DC configuration and the charge it leaves is integrated over the band, with the noise above
fs/2 folded in. In-band noise referred to the input, differential:

| share (1e-12 V^2) | tt, fast | tt, slow | ss_hot, fast | ss_hot, slow |
|---|---|---|---|---|
| OTA1 flicker | 458 | 427 | 587 | 551 |
| OTA1 white | 94 | 96 | 89 | 99 |
| sampling switches and units (kT/C) | 20 | 20 | 30 | 30 |
| input resistors, 1 kohm a side | 23 | 23 | 17 | 17 |
| other phase 2 sources | 12 | 9 | 17 | 12 |
| second integrator, preamplifier, reference resistors | 0.4 | 0.4 | 0.5 | 0.4 |
| total | 608 | 575 | 740 | 709 |
| SNR at -3 dBFS | 84.2 dB | 84.5 dB | 83.4 dB | 83.5 dB |

OTA1's flicker noise, mostly its input pair's, dominates. It is 9 to 12 times the plan's budget of
5e-11 V^2, and the total leaves about 3.4 dB over the specification's 80 dB at ss_hot before
distortion and mismatch.

## Curves

The model's output spectrum at typical comes from `make model` on a -3 dBFS sine of 65536
samples in the fast mode (model/tt.params, plotted at f45d55a): 84.8 dB SNDR and 99.6 dB SFDR in
the 25 kHz band. The first integrator's gain and input delay in that file are fitted to a
transistor record, and its input noise is the .noise estimate above; every other parameter is
nominal, so the plot shows the loop with the circuit's noise but without mismatch or offsets.

![Output spectrum of the model at typical](model_spectrum.png)

SNDR against input amplitude uses the same model and parameters in both modes, 16384 samples a
point, from `make sndr-curve` at f45d55a. The SNDR rises 1 dB a dB up to 87.2 dB at -1 dBFS
(fast; 87.1 dB slow) and falls to 82.7 dB at 0 dBFS, where the loop nears overload.

![SNDR of the model against input amplitude](sndr_amplitude.png)

The sine tracking plot shows the codes of the whole-circuit sine run on the schematic at tt, fast
mode, in the run of .ci/run at ba0b2ca, with the input and the 16-code boxcar that
sine_tracking judges (`make sine`).

![Codes of the tt sine run against the input](sine_tt.png)

The comparator offset histogram holds comparator_offset's 30 seeds at each corner, fast mode, on
the quantizer core's schematic, from the run of .ci/run at 1048d9f (`make offset-histogram`). The
largest offsets are 0.145 step at tt and ss_hot, 0.105 at ss_cold and 0.185 at ff_cold, against a
limit of 0.25. These are the schematic's offsets; on the extracted core the row is missed (see the
table). Most seeds fall on a few values between 0.06 and 0.145 step. In that run seed 6
at ss_cold stopped with a time step too small, so the row gave no value and ss_cold shows 29
seeds, read from the runs' logs.

![Comparator offset over 30 seeds at each corner](offset_histogram.png)

OTA1's loop gain with its integrator load comes from benches/ota1_ac.sp on the schematic at tt,
fast mode (`make ota1-bode` at 5b772a6). The loop crosses 0 dB at 65 MHz with 82 degrees of
margin in phase 1 and at 19.5 MHz with 90 degrees in phase 2, and the OTA's own gain is 70.3 dB.
Below about 1 kHz the testbench's 100 Mohm and 10 Gohm bias resistors, not the capacitors, set
the feedback, so the loop gain falls there.

![Bode plot of OTA1's loop gain at typical](ota1_bode.png)

The drawn quantizer core is written by layout/picture.py from the GDS that layout/quantizer.py
draws, last at 3e05d5f (the third layout, 177.4 by 207.7 um). The common-centroid summation
array is at the top, the threshold units sit in four groups under it, then the switch rows, and
the comparator with the preamplifier's input capacitors is at the bottom.

![The drawn quantizer core](quantizer_layout.png)
