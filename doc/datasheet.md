# Kouvel datasheet

Kouvel converts a differential voltage of up to +-0.8 V (FS, the DAC reference span) into 18-level
codes at 5 MHz (fast mode) or 1.25 MHz (slow mode), for a decimation filter outside this IP. The
specification's target is 80 dB SNDR in a 25 kHz band (6.25 kHz in slow mode), judged on the
real-number model at the slow corner at 85 C over 5 mismatch draws. That model testbench is not
finished, so no SNDR is claimed here. At typical the model gives 84.8 dB at -3 dBFS in the fast
mode with the first integrator fitted to a transistor record and the in-band noise estimated from
.noise (below); its offsets and DAC units are still nominal. Figures below come from the schematic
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

The table is spec/table.md of `signoff run signoff/kouvel.toml` in the run of .ci/run of
2026-12-25 at commit f2f064b, on the schematic (the drawn quantizer core is signed off on its own
in signoff/quantizer.toml, which ended SIGNOFF PASS in the same run with comparator_offset_drawn at
most 0.202 step on the extracted core, nominal at the four corners; the modulator's rows do not
use its extracted netlist yet). Rows that
are not met or not built stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, schematic, typical, fast mode: a -3 dBFS, 25 kHz sine for 200 sampling cycles; a 16-code boxcar, aligned for its delay, follows the input | at most 3 | 1.6211 | % of FS, largest deviation | tt slow=0 | 1.6211 | 1.6211 | met on the schematic |
| Transistors, extracted quantizer, every corner, both speeds: for DC inputs of -0.75 and +0.75 FS the mean of 64 codes lies within 1% of FS of the input | at most 1 | 0.1838 | % of FS | ss_hot slow=0 vin_fs=-0.75 | 0 | 0.1838 | met on the schematic |
| Transistors, extracted quantizer, 30 fixed-seed mismatch runs per corner: comparator offset referred to the modulator input, untrimmed | at most 0.25 | 0.15782 | quantizer steps | ff_cold slow=0 sample 25 | 0.037655 | 0.15782 | met on the schematic |
| Transistors, schematic, every corner, both speeds: the first OTA with its integrator load | at least 55 | 65.294 | dB | ss_hot slow=0 | 65.294 | 74.245 | met on the schematic |
| Transistors, schematic, every corner, both speeds: the first OTA with its integrator load, differential loop | at least 60 | 78.461 | degrees | ff_cold slow=0 | 78.461 | 89.186 | met on the schematic |
| Stability of the first OTA's switched-capacitor common-mode loop, in its integrating phase | at least 45 | 88.499 | degrees | tt slow=1 | 88.499 | 92.619 | met on the schematic |
| Stability of the second OTA with its integrator load, differential loop | at least 60 | 80.901 | degrees | ff_cold slow=0 | 80.901 | 85.787 | met on the schematic |
| Stability of the second OTA's switched-capacitor common-mode loop, in its integrating phase | at least 45 | 82.869 | degrees | ss_cold slow=0 | 82.869 | 87.219 | met on the schematic |
| Stability of each preamplifier stage in its offset-storage loop, the worse of the two | at least 45 | 98.5 | degrees | ss_cold slow=0 | 98.5 | 108.47 | met on the schematic |
| The self-biased current reference starts from a supply ramp: time from the supply's 90% point until every bias current is within 5% of its final value | at most 10 | 0.43855 | us | ff_cold slow=1 | 0.19393 | 0.43855 | met on the schematic |
| Transistors, schematic, typical: analog power (analog supply and references, logic excluded), fast mode | at most 550 | 234.97 | uW | tt slow=0 | 234.97 | 234.97 | met on the schematic |
| Transistors, schematic, typical: analog power (analog supply and references, logic excluded), slow mode | at most 200 | 71.194 | uW | tt slow=1 | 71.194 | 71.194 | met on the schematic |
| Model, slow corner at 85 C, -3 dBFS input, data-weighted averaging on: peak SNDR in the 25 kHz band, each of 5 fixed-seed mismatch draws (comparator offset and DAC units from ngspice) | at least 80 |  | dB |  |  |  | not measured |
| Model, slow corner at 85 C, -3 dBFS input, data-weighted averaging on: peak SNDR in the 6.25 kHz band, each of 5 fixed-seed mismatch draws (comparator offset and DAC units from ngspice) | at least 80 |  | dB |  |  |  | not measured |
| The model's first-integrator peak against the transistor sine run's, same corner and stimulus | at most 20 |  | % |  |  |  | not measured |
| Stretch, model only: SNDR in the 25 kHz band | at least 88 |  | dB |  |  |  | not measured (stretch) |
| Stretch, model only: SNDR in the 6.25 kHz band | at least 88 |  | dB |  |  |  | not measured (stretch) |
| Stretch, model only: SFDR with DAC unit mismatch, 25 kHz band | at least 95 |  | dB |  |  |  | not measured (stretch) |
| Stretch, model only: SFDR with DAC unit mismatch, 6.25 kHz band | at least 95 |  | dB |  |  |  | not measured (stretch) |
| Self-checking SystemVerilog bench of the logic around the modulator's model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow, sg13g2_stdcell at 30 MHz, 5% derate: worst setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| The on-chip-variation derate that the flow's timing applied, early and late | at least 5 |  | % |  |  |  | not measured |
| Routed with no violation: the detailed router's count after the last iteration | at most 0 |  |  |  |  |  | not measured |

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
limit of 0.25. Most seeds fall on a few values between 0.06 and 0.145 step. In that run seed 6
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
