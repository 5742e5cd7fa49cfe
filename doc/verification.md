# Verification

Every row of the specification has a testbench in benches/, run by `signoff run
signoff/kouvel.toml` at the corners of the locked limits (tt, ss_hot, ss_cold, ff_cold) and at both
speeds where the row asks. The logic runs as Verilator code inside ngspice through d_cosim.

The quantizer's core (preamplifier, latch, offset-storage and summation capacitors with their
switches) is drawn by layout/quantizer.py. `signoff run signoff/quantizer.toml` checks its DRC
and LVS and runs comparator_offset_drawn on its extracted netlist, nominal at the four corners,
with the sequencer, threshold gating and bias beside it as schematics. The modulator's rows in
signoff/kouvel.toml still simulate the core's schematic: an extracted offset run costs about 1.8
times a schematic one (5.0 against 2.8 CPU minutes on average at tt), which would add about 260
CPU minutes to CI while it already runs over its time with the schematic, and comparator_offset
misses on the extracted core (below; signoff/pending, quantizer-layout). An extracted dc run
costs about the same as a schematic one. `make extracted` runs the dc_accuracy and comparator_offset
rows whole on the extracted core (benches/extracted.toml); what it has given so far is under
"The rows on the extracted core" below. Every other block is simulated as its schematic with the
kit's junction areas. The quantizer core's schematic no longer carries estimated wire loads, the
other blocks do.

## Testbenches of the rows

| testbench | rows | circuit and method |
|---|---|---|
| sine | sine_tracking, model_agreement | whole modulator, -3 dBFS 25 kHz sine from zero phase at reset release, 200 codes; `kouvel.sine_post` takes the 16-code boxcar against the input interpolated 7.5 codes earlier, judged from code 32. For model_agreement it fits the first integrator's gain and input delay to the same record, runs the model with them (the rest nominal) on the bench's reset, CKS phase and sine, and compares the x1 peaks over the same codes, read at TRK's fall |
| dc | dc_accuracy | whole modulator, DC input of vin_fs, the mean of 64 codes after 2 settling codes; also prints the EDGE count and the x1 and x2 peaks |
| power | power_fast, power_slow | whole modulator, mean power of VDDA and the three references over 5 frames after reset release |
| ota1_ac, ota2_ac | ota1_gain, ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm | OTA with its integrator network in phase 1 and in phase 2, Middlebrook double injection, the lower margin of the two phases |
| preamp_ac | preamp_storage_pm | each preamp stage in its offset-storage loop, the worse margin |
| offset | comparator_offset, comparator_offset_drawn | quantizer in its real sequence, 30 mismatch seeds a corner; each of five thresholds (T(10), T(12) and T(11) on the path from code 9, T(1) and T(17) on the paths from codes 0 and 17) closed by CMP decisions to a 0.04-step bracket, whose middle is its offset; worst kept in steps at the input |
| logic_reset | logic_reset | command: Icarus run of the logic from power-up through reset, counting outputs still unknown |
| logic_bench | logic_bench | command: self-checking SystemVerilog testbench of the logic inside the real-number model (window tracking, DWA and its wrap, reset, overload, speed changes both ways, wrong CKS rates, review L4 and L7) |
| logic_flow | logic_setup_slow and the other logic_* rows | command: the OpenROAD flow of the logic with sg13g2_stdcell at 30 MHz, 5% derate, slow and fast standard-cell corners (flow/), printing setup and hold slack, the derate and route violations |
| startup | bias_startup | bias block and its loads from a 0 to VDD supply ramp, time from the 90% point until every output is within 5% |
| model | model_sndr_fast, model_sndr_slow and the four model stretch rows | command testbench, one run a seed at ss_hot: block decks at that corner and seed, then the real-number model on a -3 dBFS sine for 65536 samples in each mode, SNDR and SFDR from `kouvel.spectrum` (below) |

The whole-circuit testbenches share benches/modulator.inc. The input comes through 1 kohm a side
and VREFP, VREFN and VCM through 50 ohm. The supply ramps in 0.5 us and RSTN rises at 0.508 us, away
from a CKL rising edge. CKL and CKS are digital oscillators into the logic, because they reach
nothing else. Every logic output that reaches the analog top level goes through a bridge with
0.3 ns edges and 1 kohm. These testbenches run at reltol 1e-3 with KLU and trtol 1 (see the
design notes), the block testbenches at reltol 1e-4. Both use gear integration. The drawn quantizer's configuration runs its offset testbench with KLU.

The whole-circuit decks write their raw time points, and `kouvel.records` reads x1 and x2 at
TRK's fall, where the quantizer takes them, and the codes 10 ns after PH1's fall. The block
testbenches (ota1_ac, ota2_ac, preamp_ac, offset, q_memory) take their bias currents and VCMI from
the bias cell with the chip's VCMI decoupling, so they follow the bias over corners (about 3 uA
and 0.20 V at ss_cold, 6.6 uA and 0.36 V at ff and 85 C). The offset testbench runs at the
configuration's tolerances. chgtol 1e-13, reltol 1e-3 and trapezoidal integration each made it
cheaper and each stopped some seeds with a time step too small (design notes).

The offset testbench decides each threshold with the latch itself (review L9). The first
decision sits at the flip typical of the schematic and the second 0.04 step away on the side that
the first points to; after that every decision bounds the latch input at which the latch flips,
and the next input is steered to the middle of those bounds, with bisection on a 0.04-step grid
as the fallback. Closed thresholds leave the turn, and a run that has not closed all five by
frame 40 prints no figure and fails. Paired schematic runs against the reference testbench
offset_decision.sp, seeds 1 to 4 at the four corners (`signoff sim signoff/kouvel.toml offset`
and `offset_decision --samples 4`, 2026-12-25): 79 of 80 brackets overlap, the worst run read
0.181 step (ff_cold, seed 4) against 0.153, and a run took 11 to 20 frames and 59654 Newton
iterations on average, against 76960 for offset_decision.sp and 50346 for the former latch-input
figure. The one pair that does not overlap is T(17) at ff_cold, seed 2, where the two feedforward
banks flip 0.016 step apart (design notes).

## Model testbench

benches/model.sh runs `python3 -m kouvel.model_bench` once a seed. It simulates three decks at
the row's corner and seed, with signoff's header and the cells' netlist: benches/model_integrators.sp
in each mode (both integrators open loop with their DAC units, sampler, clock generator and bias),
benches/offset.sp and benches/review/q_memory.sp in fast mode. From them it writes a parameter
file for each mode (the design notes, 'Model parameters from the block decks', give each
parameter's source), runs the model in Icarus on the -3 dBFS sine and prints the SNDR and SFDR in
that mode's band. A deck that stops, a figure that a deck does not print and a record that
breaks off all fail the run. A model run that overloads is measured, and the bench prints how many
frames had VALID low. The noise comes from benches/noise.sp, run at the same corner and seed: the
white input noise a sample with the .noise estimate's in-band power (an estimate, design notes 'In-band
noise').

`signoff sim signoff/kouvel.toml model --corner ss_hot --samples 5 -j 2` at fc83deb (2026-12-25
15:23 to 15:53, decks on the schematic, figures from the model, with the noise) met both rows and
the two SFDR stretch rows, and missed the two SNDR stretch rows (88 dB):

| seed | integ1_gain, fast | input delay, fast | noise_rms, fast | SNDR fast | SFDR fast | SNDR slow | SFDR slow | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.9934 | 5.18 ns | 3.41e-4 FS | 83.96 dB | 98.48 dB | 84.13 dB | 98.83 dB | 10.1 min |
| 2 | 0.9932 | 5.17 ns | 3.38e-4 FS | 83.03 dB | 95.86 dB | 83.17 dB | 95.92 dB | 10.3 min |
| 3 | 0.9931 | 4.99 ns | 3.38e-4 FS | 83.33 dB | 97.06 dB | 83.49 dB | 97.23 dB | 9.9 min |
| 4 | 0.9936 | 5.08 ns | 3.36e-4 FS | 83.99 dB | 97.32 dB | 84.13 dB | 97.37 dB | 10.2 min |
| 5 | 0.9926 | 5.15 ns | 3.31e-4 FS | 83.92 dB | 98.10 dB | 84.15 dB | 98.12 dB | 8.7 min |

The earlier run of the same testbench without the noise (`-j 1`, before the noise deck was
joined) gave 109.3 to 111.6 dB SNDR and 117.9 to 122.0 dB SFDR over the same seeds, so the
noise estimate sets the SNDR:

| seed | integ1_gain, fast | input delay, fast | DAC unit sigma | largest offset | SNDR fast | SFDR fast | SNDR slow | SFDR slow | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.9934 | 5.18 ns | 0.079% | 0.065 step | 109.31 dB | 117.94 dB | 111.01 dB | 119.63 dB | 8.7 min |
| 2 | 0.9932 | 5.17 ns | 0.055% | 0.145 step | 110.21 dB | 122.02 dB | 110.45 dB | 120.77 dB | 10.1 min |
| 3 | 0.9931 | 4.99 ns | 0.085% | 0.065 step | 110.55 dB | 121.20 dB | 110.93 dB | 120.91 dB | 8.7 min |
| 4 | 0.9936 | 5.08 ns | 0.051% | 0.065 step | 110.62 dB | 120.43 dB | 110.41 dB | 120.59 dB | 7.8 min |
| 5 | 0.9926 | 5.15 ns | 0.060% | 0.065 step | 111.57 dB | 120.96 dB | 110.08 dB | 120.54 dB | 7.5 min |

No run lost a frame to VALID low. CPU is ngspice's and Icarus's time for the whole sample: each
integrator deck took 2.1 to 2.8 minutes, the offset deck 1.6 to 2.8, q_memory about 1.4, the noise
deck about 0.6 and the model's two runs about 0.35. The slow-mode integrator fit gave 1.002 to 1.003. At
seed 2 q_memory printed memory_decision_ok = 0: that seed's latch flips about 0.1 step from
T(11) (the offset deck read 0.093), so both of q_memory's inputs, 0.05 step either side of the
threshold, fall on one side of the decision. The memory parameter comes from the latch input and
does not use the decisions.

The row adds about 48 CPU minutes to CI. Its planted fault (integ1_ci_small, Ci1 drawn 33.46 um)
first failed the row itself, which reran the row's five samples, about as much again, after every
other row. In a patched copy, nominal
devices at ss_hot (`signoff sim`, 2026-12-25), the fault gave a fitted gain of 1.178 and
57.1 dB fast (189 frames with VALID low) and 55.1 dB slow. `signoff run signoff/kouvel.toml
--only faults` (2026-12-25, at fc83deb) applied it to a copy: model_sndr_fast read 57.52, 56.93 and
60.76 dB at ss_hot, seeds 1, 2 and 4 (182, 140 and 84 frames with VALID low), so the row fails
under the fault. The check then starts a clean run of every row, whole-circuit sine and dc runs
included, and it was stopped there for the session's time, so the faults check did not finish.

The fault is now aimed at a short bench, kouvel.integ1_check (`make check-integ1`): the model
testbench's integrator deck at typical, nominal, two segments of eight frames, fitted for the first
integrator's gain. It reads 1.00212 on the design (residual 0.0014 step rms, 66 s of ngspice) and
1.18914 on a patched copy, where it fails with 'first integrator gain 1.1891, not within 2% of
Cs/Ci1 = 1'. In `signoff run signoff/kouvel.toml --only faults` (2026-12-25, working tree before
the commit that aims it) the clean copy passed and the patched one failed with that message; the
check then began its clean run of every row and was stopped, as before. CI's faults check, which
takes the rows from the same run, is recorded with the run of .ci/run below.

## The rows on the extracted core

`make extracted` runs dc_accuracy and comparator_offset with the quantizer core's extracted
netlist (third layout, 1942 wiring capacitors) in place of its schematic, every other block as
its schematic. So far it has run at tt only (`signoff sim benches/extracted.toml dc offset
--corner tt -j 6`, 2026-12-25 14:57 to 15:47, at 27924b8's decks, with KLU in the offset deck;
signoff's summary calls the rows "on the schematic" because the other blocks are). ss_hot, ss_cold
and ff_cold were not run.

| row at tt | extracted core | schematic core, same decks |
|---|---|---|
| dc_accuracy, fast mode, -0.75 and +0.75 FS | 0% and 0% of FS | 0% and 0% (run of .ci/run at 1048d9f) |
| dc_accuracy, slow mode, -0.75 and +0.75 FS | 0.1838% and 0.1838% of FS | 0% and 0% |
| dc runs, CPU minutes | 30.2, 30.2, 33.8 and 33.8 (368585 to 416839 iterations) | 36.3, 36.4, 40.5 and 39.9 (375472 to 424493) |
| x1 and x2 peaks, fast mode | 1.13 and 1.37 steps | 1.02 and 0.58 steps |
| comparator_offset, 30 seeds | 0.032 to 0.32 step, 8 seeds over 0.25: missed | 0.06 to 0.145 step |
| offset runs, CPU minutes | 2.8 to 7.3, 5.0 on average (150 in all) | 1.8 to 4.2, 2.8 on average (the KLU run in the notes below, same decks) |

The dc row holds on the extracted core at tt, both speeds. A dc run costs no more than on the
schematic; the x2 peak is more than twice the schematic's, which the design notes do not explain
yet. The two fast-mode runs had 19 and 16 d_cosim rollbacks, all at CKL falling edges, where the
logic reads no input, and no run stopped. comparator_offset misses: the latch flips between -23 and +28 mV of latch input over the 30
seeds, and the drawn core's latch input moves only 0.06 to 0.2 V a step (0.3 to 0.6 V on the
schematic), so the StrongARM's own mismatch reaches up to a third of a step at the input. Seven
seeds ended at the search range's edge of 0.32 step, so for them 0.32 is a lower bound. This is
the drawn comparator's low gain at LCK that leaves one wrong decision in q_codes
(signoff/pending, quantizer-extracted-decisions and quantizer-layout).

## Design-review testbenches

`make review` runs the first nine. They print figures that no locked row holds. The results are
`signoff sim` runs of these testbenches on the schematic, at the corners named, on 2026-12-23
unless a date is given. `make speed-toggle` and `make overload` run whole-circuit testbenches at
tt, and `make crossings` runs each block's shortest testbench at the crossings of
benches/crossings.toml.

| testbench | what it shows | result |
|---|---|---|
| sw_res | resistance of the boosted unit switch and of a 1u/2u transmission gate over 0.2 to 1.0 V | at ss_cold at most 2.05 kohm and 23.5 kohm; the boosted gate keeps 0.93 V over its source |
| q_latch | StrongARM and SR latch with a 1 mV input, delay from LCK to CMP, bias from the bias cell | resolves at tt and ss_cold, 0.85 ns and 2.54 ns (2026-12-24; 1.74 ns at ss_cold with the former ideal 5 uA) |
| q_memory | preamp memory after a 2-step threshold change, bias from the bias cell | at most 0.28% at LCK (ss_cold, fast), limit 1% |
| q_codes | the three decisions with x1, x2 and u held, last codes 3 and 14, T(2) and T(16), IOS 0.5 ns late and early, thresholds held to mid step 4, bias from the bias cell; also on the extracted core through signoff/quantizer.toml | on the third layout with the counting sequencer of the design (2026-12-25): 1 wrong of 84 on the extracted core at tt (the second frame's first decision at T(4)) and 0 at ss_cold, and the same with its one-pair reset delays (0 at tt and ss_cold on the schematic); on the second layout with the same sequencer 4 wrong at tt, 0 at ss_cold, and 0 on the schematic at tt (2026-12-24) |
| sampler | charge of one sample against input level through integ1, the DAC at the nearest code | -88 dBc fitted third harmonic at ss_hot, fast; the scatter of single levels is open (design notes) |
| noise | in-band noise at the input, an estimate from .noise in each phase of the integrators, both modes | 6.1e-10 V^2 fast and 5.7e-10 slow at tt (84.2 and 84.5 dB below a -3 dBFS sine), 7.4e-10 and 7.1e-10 at ss_hot (83.4 and 83.5 dB), three quarters of it OTA1's flicker (2026-12-25, design notes) |
| ota1_offset | OTA1 in its integrating phase, unity differential feedback around VCMI, 30 seeds at ss_cold | -2.58 to +1.88 mV, sigma 1.02 mV (2026-12-24); a whole dc run at the worst seed read 0.1838% of FS (design notes) |
| offset_decision | the reference for the offset testbench: each threshold closed by CMP decisions to 0.02 step, by plain bisection | seeds 1 to 4 at the four corners: at most 0.1533 step (ff_cold, seed 4), 69000 to 92000 Newton iterations a run (2026-12-24) |
| power_blocks | mean power of each analog block on its own supply, fed, clocked and loaded as in the modulator, tt, both modes | design notes, Power by block |
| speed_toggle | fast to slow with CKS moving with SLOW, then slow to fast with CKS moving 4 CKL cycles before SLOW, at +0.5 FS | IRST for 16 whole frames with VALID low after each change, SYNC_ERR never set, mean of 32 codes within 0.37% (slow) and 0.74% (fast) of the input; 23.6 CPU minutes, run at trtol 7 |
| overload | a step from -0.75 to +0.75 FS at tt, fast mode | the overload rule fires at sample 2 and VALID returns at sample 9, both as tests/logic/loop_model.py predicts; the mean of 32 codes afterwards equals the input's level; 10.7 CPU minutes, run at trtol 7 |

The speed_toggle and overload runs wrote records linearized to 2 ns. Their decks now write raw
time points with TRK, as the row testbenches do, and were not rerun since; speed_toggle also
lacked the quantizer level's include, so it could not have run as committed before 2026-12-24.

### Crossings

`make crossings` at commit 0a31615 (before the quantizer was split and drawn), schematic, two
offset seeds a corner. slow_cold equals the locked ss_cold corner.

| testbench, figure | slow_cold | ff, 85 C, 1.08 V | ss, 85 C, 1.08 V, bcs passives | ff, -40 C, 1.32 V, wcs passives |
|---|---|---|---|---|
| ota1_ac gain (dB), fast / slow | 72.5 / 76.8; 69.1 / 70.3 after | 52.4 / 70.8 (misses 55); 61.9 / 66.7 after the cascode-bias change | 57.1 / 72.7; 63.6 / 67.8 after | 75.8 / 79.0; 72.8 / 74.3 after |
| ota1_ac margin (degrees), fast / slow | 87.3 / 89.2 | 77.1 / 78.5 | 82.3 / 83.2 | 81.4 / 82.6 |
| ota2_ac margin (degrees), fast / slow | 84.2 / 85.8 | 79.6 / 82.5 | 80.8 / 83.5 | 82.4 / 84.5 |
| preamp_ac margin (degrees), fast / slow | 98.3 / 102.0 | 109.0 / 110.1 | 105.1 / 107.7 | 106.9 / 107.1 |
| startup settling (us), fast / slow | 0.19 / 0.25 | 0.20 / 0.25 | 0.27 / 0.32 | 0.59 / 0.60 |
| q_latch delay (ns), every case resolves | 1.74 | 0.79 | 1.33 | 0.51 |
| offset (steps), two seeds | 0.053 to 0.078 | 0.132 to 0.136 | 0.099 to 0.102 | 0.032 to 0.061 |

At ff, 85 C and 1.08 V OTA1's PMOS output cascodes left saturation, so its gain missed the
specification's 55 dB in fast mode. With the wider triode device in the cascode bias (design
notes) ota1_ac gives at least 61.9 dB and 76.4 degrees over the four locked corners and these
crossings, both speeds, and ota2_ac at least 79.6 degrees (`signoff sim benches/crossings.toml
ota1_ac ota2_ac`, 2026-12-24, schematic). The other testbenches of the table were not rerun.
The common-mode loops keep at least 82 degrees at every crossing.

## Simulation time

The run of .ci/run at aa7064a (2026-12-25 19:37 to 21:25, clean clone, shared/ beside it, empty
HOME, eight cores, nothing else running) took 6457 s, 108 minutes: build and tests under a minute,
signoff/kouvel.toml 6429 s on eight cores, and signoff/quantizer.toml 543 s beside it on two.
The drawn core's configuration ended SIGNOFF PASS. The modulator's ended SIGNOFF FAIL: every row
was met but dc_accuracy, where the run at ss_cold, slow mode, +0.75 FS stopped with a time step
too small at 10.158 us and gave no value; the other 15 dc runs met the row (0.1838% of FS at
worst, ss_hot, fast). The stop repeats: the same deck, run again from its run folder, stopped at
the same time point (2026-12-25 21:32). It now stands in signoff/pending (kouvel:spec:dc_accuracy),
under which signoff counts that item open. The run of .ci/run at 56921b0 (2026-12-25 21:33, clean
clone, empty HOME, eight cores) took 6572 s, 110 minutes, and ended with exit 0: signoff/kouvel.toml
SIGNOFF OPEN after 6545 s, signoff/quantizer.toml SIGNOFF PASS after 527 s. The faults check passed
all three planted faults in 111 s. The run of .ci/run at 94fa73e, which changes only the datasheet
and the review table (2026-12-26 09:24, clean clone, shared/ beside it, empty HOME, eight cores,
nothing else running), ended with exit 0 in 6791 s, 113 minutes, with the same outcome: the same
dc run stopped at 10.158 us, the faults check passed three of three in 128 s, and the same 236
rollbacks came. Its runs took the same Newton iterations (346332 in the dc run at tt, fast, +0.75
FS) at 5.3 ms an iteration against 4.9, so the same work took more CPU minutes: dc 467 (6.3 in
the stopped run), offset 254, sine 81, model 50, power 12 and the drawn core 16, against 447, 244,
75, 42, 12 and 16 at aa7064a.
CPU minutes are ngspice's analysis time summed over the runs, one thread a run (the model
testbench's own count of ngspice and Icarus time):

| configuration, testbench | runs | CPU minutes | one run |
|---|---|---|---|
| kouvel, dc (schematic, trtol 1) | 16 | 447 | 27.2 to 32.6 minutes (fast mode 27.2 to 28.6, slow 29.2 to 32.6), and 5.3 for the run that stopped |
| kouvel, offset (decision figure, schematic, KLU) | 120 | 244 | 1.2 to 3.5 minutes; 11 to 23 frames, 13.7 on average |
| kouvel, sine (schematic, trtol 1) | 1 | 75 | 75 minutes |
| kouvel, model (ngspice and Icarus) | 5 | 42 | about 8.4 minutes |
| kouvel, power (schematic, trtol 1) | 2 | 12 | 5.5 and 6.1 minutes |
| quantizer, offset (nominal, extracted core, KLU) | 4 | 16 | 3.1 to 4.4 minutes |
| flow, logic testbenches, block testbenches, the three planted faults | | about 9 | the flow about 5 minutes, the faults 111 s |

That is about 845 CPU minutes, against a budget of about 550, so the aim of 75 minutes is missed
(signoff/pending, ci-time), but the run took 108 minutes against CI's 120, where the run of CI at
9dcb525 below ran out of time. The dc run at tt, fast, +0.75 FS took 346332 Newton iterations in
1684 s, 4.9 ms an iteration, against 375472 at 4.7 ms in CI's run at 9dcb525. What this round
changed:

- The sequencer's one delay pair for each reset delay (doc/design_notes.md, 'One slow delay pair
  in place of four') took 7 to 9% off every whole-circuit run's Newton iterations (dc fast
  330904 to 361969 against 361460 to 393004; dc slow 377982 to 412018 against 408469 to 441341;
  the sine 982552 against 1067341), and 24 of the 879 transistors out of each iteration. The
  offset row took 244 CPU minutes against 270 with 13.7 frames a run on average against 13.2,
  since every seed is a new mismatch draw.
- The model's planted fault now runs a one-minute integrator check instead of the model
  testbench's five samples, so the faults check took 111 s, where CI's run at 9dcb525 ran out of
  time in it.
- The model testbench took 42 CPU minutes against 56.

The whole-circuit runs had 236 d_cosim rollbacks: 35 in the sine, 4 in the fast-mode power run,
197 in the dc runs (39 to 52 in each fast-mode run at ss_hot and ss_cold, 6 and 8 at tt, 1 and 2
at ff_cold, none in slow mode). .ci/run read each against the CKL phase and the saved CMP: 224
came at CKL falling edges, where the logic reads no input, and 12 at rising edges (5, 4, 2 and
1 in four fast-mode dc runs), at all of which CMP had held its value since the decision before,
so the logic read the same CMP. The stopped run had none before its stop.

VCMI in the dc records of this run (`python3 -m kouvel.vcmi` on each dc.dat, read at PH1's falls;
the stopped run's record is left out), design review L14. In fast mode the first averaged code
comes 1.84 us after reset release, while VCMI is still 97 to 123 mV from its final value, and it
moves by that much over the 64 averaged codes; in slow mode it is 1.6 to 21 mV away. The rows are
met all the same (the x1-step fit of L14 gives -0.0097 step a volt of VCMI at tt), but the
records do not start in steady state, and VCMI's settling before the loop starts is not built
yet (signoff/pending, startup-vcmi-load):

| run | VCMI at the end (V) | within 1 mV from (us) | first averaged code (us) | VCMI there less the end (mV) | spread over the averaged codes (mV) |
|---|---|---|---|---|---|
| ff_cold_slow_0_vin_fs_-0.75 | 0.2951 | 9.35 | 2.35 | -103.10 | 103.16 |
| ff_cold_slow_0_vin_fs_0.75 | 0.2951 | 9.55 | 2.35 | -103.09 | 103.16 |
| ff_cold_slow_1_vin_fs_-0.75 | 0.2946 | 15.75 | 7.75 | -10.70 | 10.73 |
| ff_cold_slow_1_vin_fs_0.75 | 0.2946 | 15.75 | 7.75 | -10.67 | 10.69 |
| ss_cold_slow_0_vin_fs_-0.75 | 0.2023 | 11.15 | 2.35 | +96.77 | 96.86 |
| ss_cold_slow_0_vin_fs_0.75 | 0.2023 | 11.15 | 2.35 | +97.20 | 97.30 |
| ss_cold_slow_1_vin_fs_-0.75 | 0.2021 | 8.55 | 7.75 | +1.57 | 2.46 |
| ss_hot_slow_0_vin_fs_-0.75 | 0.3245 | 12.35 | 2.35 | -123.40 | 123.50 |
| ss_hot_slow_0_vin_fs_0.75 | 0.3245 | 12.35 | 2.35 | -123.39 | 123.43 |
| ss_hot_slow_1_vin_fs_-0.75 | 0.3250 | 18.15 | 7.75 | -20.88 | 20.93 |
| ss_hot_slow_1_vin_fs_0.75 | 0.3250 | 18.15 | 7.75 | -20.83 | 20.88 |
| tt_slow_0_vin_fs_-0.75 | 0.2933 | 10.95 | 2.35 | -112.06 | 112.26 |
| tt_slow_0_vin_fs_0.75 | 0.2933 | 10.95 | 2.35 | -112.04 | 112.26 |
| tt_slow_1_vin_fs_-0.75 | 0.2932 | 16.55 | 7.75 | -14.78 | 14.80 |
| tt_slow_1_vin_fs_0.75 | 0.2932 | 16.55 | 7.75 | -14.77 | 14.80 |

### The runs at 9dcb525 and 1048d9f

CI's own run of the commit 9dcb525 (2026-12-25 16:20 to 18:20, on this kind of machine) stopped
at CI's 7200 s. signoff/quantizer.toml ended SIGNOFF PASS. In signoff/kouvel.toml every
[[spec]] row was met (23 of 23 items, 6790 s), the model's rows among them for the first time in
CI: model_sndr_fast 83.03 to 83.99 dB and model_sndr_slow 83.17 to 84.15 dB at ss_hot over the
five seeds, model_agreement 5.026%; no run stopped with a time step too small, the offset row
included (KLU). The faults check then began the planted fault integ1_ci_small, which reran the
model testbench's five samples, and CI's time ran out there. Its logs give these CPU minutes
(ngspice's analysis time, one thread a run; the model testbench's own count of ngspice and Icarus
time):

| configuration, testbench | runs | CPU minutes | one run |
|---|---|---|---|
| kouvel, dc (schematic, trtol 1) | 16 | 458 | 25.4 to 33.2 minutes (fast mode 25.4 to 29.7, slow 27.2 to 33.2) |
| kouvel, offset (decision figure, schematic, KLU) | 120 | 270 | 11 to 21 frames, 13.2 on average |
| kouvel, sine (schematic, trtol 1) | 1 | 74 | 74 minutes |
| kouvel, model (ngspice and Icarus) | 5 | 56 | 10.8 to 11.7 minutes |
| kouvel, power (schematic, trtol 1) | 2 | 15 | 7.0 and 7.7 minutes |
| quantizer, offset (nominal, extracted core) | 4 | 16 | 3.5 to 4.6 minutes |
| flow, logic testbenches, block testbenches | | about 7 | |

That is about 896 CPU minutes. The machine ran the dc run at tt, fast, +0.75 FS at 4.7 ms a
Newton iteration (375472 in 1780 s), against 5.8 ms in the run at 1048d9f. The whole-circuit runs
had 150 d_cosim rollbacks, as at 1048d9f (25 in the sine, 5 in power, 120 in the dc runs), and no
stop.

The run of .ci/run at 1048d9f (2026-12-25 11:48 to 13:53, clean clone, shared/ beside it, empty
HOME, eight cores) took 7503 s, 125 minutes: build and tests about a minute,
signoff/kouvel.toml 7479 s on eight cores, and signoff/quantizer.toml 622 s beside it on two.
Three helpers' scratch runs, each under about a CPU-minute and one at a time, ran beside it. The
drawn core's configuration ended SIGNOFF PASS and the modulator's SIGNOFF FAIL, because one of
the 120 comparator_offset runs (ss_cold, seed 6) stopped with a time step too small at 4.183 us,
on the step-2 LCK rise of frame 13, so the row gave no value (below). CPU minutes are ngspice's
analysis time summed over the runs (the `Total analysis time` of each run's log), one thread a
run:

| configuration, testbench | runs | CPU minutes | one run |
|---|---|---|---|
| kouvel, dc (schematic, trtol 1) | 16 | 556 | 30.7 to 40.5 minutes (fast mode 30.7 to 36.4, slow 32.8 to 40.5) |
| kouvel, offset (decision figure, schematic) | 120 | 310 | 1.7 to 5.5 minutes |
| kouvel, sine (schematic, trtol 1) | 1 | 90 | 90 minutes |
| kouvel, power (schematic, trtol 1) | 2 | 10 | 4.5 and 5.3 minutes |
| kouvel, ota1_ac, ota2_ac, preamp_ac, startup, the planted circuit fault | 32 and the fault | about 2 | seconds |
| kouvel, logic_flow, logic_bench, logic_reset, the planted logic fault | 4 | about 5 | the flow about 4.7 minutes, the rest seconds |
| quantizer, offset (nominal, extracted core, third layout, decision figure, KLU) | 4 | 19 | 4.1 to 5.6 minutes |

That is about 990 CPU minutes, against a budget of about 550, and 125 minutes against CI's 120
and its aim of 75, so the budget is not met and this run would not pass in CI's time
(signoff/pending, ci-time). Newton iterations tell the decks from the machine: the dc run at tt,
fast, +0.75 FS took 375472 iterations in 2183 s, 5.8 ms an iteration, against 4.1 to 6.3 ms in
the runs below. The threshold order of review L5 adds about 13% to a whole-circuit frame (paired
16-frame runs in the design notes: 82443 iterations against 72688) and about 19% to an offset
run (59647 against 49754 at tt, seed 1), and the decision figure of review L9 about 18% to an
offset run (59654 against 50346 on average). At this run's speed that is about 65 CPU minutes in
the dc row and 10 in the sine for L5, and about 90 in the offset row for L5 and L9 together; the
logic's flow and testbenches add about 5. The rest of the growth since f2f064b is the machine's
state. The drawn core's four runs took 19 CPU minutes with the decision figure on the third
layout (9 at f2f064b with the latch-input figure on the second).

The run of .ci/run at f2f064b (2026-12-25 02:26 to 03:48, same conditions, nothing else
running) took 4911 s, 82 minutes: build and tests under a minute,
signoff/kouvel.toml 4889 s on eight cores, and signoff/quantizer.toml 296 s beside it on two.
The modulator's configuration ended SIGNOFF OPEN and the drawn core's SIGNOFF PASS. CPU minutes
are ngspice's analysis time summed over the runs (the `Total analysis time` of each run's log),
one thread a run:

| configuration, testbench | runs | CPU minutes | one run |
|---|---|---|---|
| kouvel, dc (schematic, trtol 1) | 16 | 387 | 21.4 to 28.5 minutes |
| kouvel, offset (two rounds, latch-input figure, schematic) | 120 | 158 | 1.0 to 1.6 minutes |
| kouvel, sine (schematic, trtol 1) | 1 | 63 | 63 minutes |
| kouvel, power (schematic, trtol 1) | 2 | 10 | 4.5 and 5.2 minutes |
| kouvel, ota1_ac, ota2_ac, preamp_ac, startup, the planted fault | 40 | about 2 | seconds (their logs print no analysis total; figure from a673fd8) |
| quantizer, offset (nominal, extracted core, wider Cff and Ck bars) | 4 | 9 | 2.1 to 2.4 minutes |

That is about 630 CPU minutes, against a budget of about 550, and 82 minutes against 75, so the
budget is not met (signoff/pending, ci-time). The decks of the modulator are those of the run at
a673fd8 below (only comments differ), and the same runs took 12 to 26% fewer CPU minutes, so the
difference is the machine's state. What this round adds: the wider TopMetal1 bars of the Cff and
Ck columns leave the drawn core's four offset runs at 9 CPU minutes (12 at a673fd8, on the
slower machine state); the ramped start, tried and taken out again, would have added about 190 CPU minutes
to the dc row (run at 03139b0 below).

### Earlier runs

The run of .ci/run at 03139b0 (2026-12-25 00:09 to 02:22, same conditions) had every
whole-circuit deck start with the supply, references and inputs ramped together. It took 7993 s,
133 minutes, over CI's 120: signoff/kouvel.toml 7967 s, signoff/quantizer.toml 289 s beside it
(SIGNOFF OPEN and SIGNOFF PASS). Its table (schematic) differed from the one above in four
rows: sine 1.9075% of FS against 1.6211, dc_accuracy 0.1838% at ff_cold instead of ss_hot, power
234.12 and 71.174 uW against 234.97 and 71.194; every measured row was met. CPU minutes: dc 579 (22.8 to 81.8 a
run: slow mode at tt 51 and at ff_cold 81 minutes a run), offset 154, sine 64, power 13, drawn
core's offset 8.8. The slow-mode dc runs at tt and ff_cold took twice the Newton iterations a time
point, so the ramped start was taken out (design notes, signoff/pending, dc-operating-point).

The run of .ci/run at a673fd8 (2026-12-24 16:59 to 18:43, clean clone, shared/ beside it, empty
HOME, eight cores, nothing else running) took 6255 s, 104 minutes: build and tests under a minute,
signoff/kouvel.toml 6227 s on eight cores, and signoff/quantizer.toml 380 s beside it on two.
Both ended SIGNOFF OPEN. CPU minutes are ngspice's analysis time summed over the runs (the
`Total analysis time` of each run's log), one thread a run:

| configuration, testbench | runs | CPU minutes | one run |
|---|---|---|---|
| kouvel, dc (schematic, trtol 1) | 16 | 489 | 27.1 to 35.1 minutes |
| kouvel, offset (two rounds, latch-input figure, schematic) | 120 | 214 | 1.4 to 2.2 minutes |
| kouvel, sine (schematic, trtol 1) | 1 | 79 | 79 minutes |
| kouvel, power (schematic, trtol 1) | 2 | 11 | 5.0 and 5.7 minutes |
| kouvel, ota1_ac, ota2_ac, preamp_ac, startup, the planted fault | 40 | about 2 | seconds |
| quantizer, offset (nominal, extracted core) | 4 | 12 | 2.7 to 3.3 minutes |

That is about 807 CPU minutes, against a budget of about 550, so the budget's 75 minutes are not
met (signoff/pending, ci-time). The drawn core's row, now nominal at the four corners, costs 12
CPU minutes where its 30 seeds cost 102 to 109. With the whole-circuit runs at trtol 7 the same
runs would take about 1.6 times fewer Newton iterations, but that setting stops runs (design
notes). What the changes of this round add, in Newton iterations of one run: the transistor CMFB
split and OTA1's cascode bias leave the whole-circuit runs' cost where it was (dc 27 to 35 CPU
minutes a run against 25 to 36 at 55d1dbc); the counting sequencer for L5 would have added 42% to
an offset run (71131 against 49947 iterations at tt, seed 2) and the decision-based offset figure
46% (72650 against 49754, seed 1), which is why neither is in the rows yet.

The CI script counts d_cosim's "XSPICE time is behind vtime" in every whole-circuit log. The run
at a673fd8 had 119: up to 30 in a fast-mode run at ss_hot and ss_cold, 5 in the sine, none in
slow mode. 117 came at CKL falling edges, where the logic only raises LCK and reads no input. Two
came at CKL rising edges, where it reads CMP, both inside the reset frames of the ss_cold fast
runs (0.817 and 0.850 us). CMP comes from the SR latch, which has held its value since the
decision about 14 ns earlier, and the rolled-back step was shorter than 1 ns, so the logic read
the same CMP; CMP itself is not recorded, so this was not checked on the waveform. No run
stopped.



Device loading takes about 91% of a whole-circuit run (`rusage all`, which the dc and sine decks
print). A tt dc run in fast mode takes about 104000 time points, of which 28% are rejected, and 3.6
Newton iterations a point, with 3209 circuit equations (run at 86df007). In slow mode a frame has 24 CKL cycles
instead of 6, and every digital event is a breakpoint of the analog solver, so a slow frame costs
about 1.3 times a fast one.

ngspice lowers trtol from 7 to 1 for the whole circuit because of the XSPICE devices. Paired runs
on 2026-12-23 (`signoff sim signoff/kouvel.toml dc --corner tt` and the sine, schematic, one
ngspice thread each on a shared machine) compared the default with `set xtrtol=7`:

| run | trtol 1: points, analysis time | trtol 7: points, analysis time | figures |
|---|---|---|---|
| dc, fast, -0.75 FS | 103816, 2242 s | 46170, 1213 s | mean error 0.1838% of FS in both; x1 peak 1.0158 and 1.0083 steps |
| dc, fast, +0.75 FS | 103792, 2267 s | 45883, 1174 s | mean error 0.1838% in both; x1 peak 1.1144 and 1.0083 steps |
| dc, slow, -0.75 FS | 128675, 2718 s | 71387, 1542 s | mean error 0 in both; x1 peak 1.0046 and 1.0059 steps |
| dc, slow, +0.75 FS | 128637, 2772 s | 71301, 1562 s | mean error 0.1838% in both; x1 peak 1.0046 and 1.0059 steps |
| sine, tt | ran to the end: 1.6211% of FS, x1 peak 0.9422 steps | stopped with a time step too small at 19.1 us | |

The codes of the paired dc runs were identical for 63 frames and then took another, equally
valid path. A rehearsal of the whole dc row at trtol 7 with a 1 Tohm node shunt stopped in 6 of its
first 11 runs, and further settings tried since also stopped runs (design notes), so trtol 7 was
not adopted. The whole-circuit rows therefore cost what they did before: 31 to 41 minutes a dc
run and 83 minutes for the sine in the run at 86df007 below.

A run of .ci/run at commit b853a83 (both configurations side by side on every core) had not ended
after more than 120 minutes, and the CI run of the same work ended at CI's limit. From commit
86df007 on, .ci/run runs the configurations one after the other, each on every core.

The run of .ci/run at 86df007 (2026-12-23 23:29 to 2026-12-24 01:43, clean clone, empty HOME,
eight cores, nothing else running) took 8039 s, 134 minutes: build and tests 3 minutes,
signoff/quantizer.toml 903 s, signoff/kouvel.toml 7098 s. Both ended SIGNOFF OPEN. CPU minutes
of each testbench are ngspice's elapsed time summed over the runs, one thread a run on a core of
its own:

| configuration, testbench | runs | CPU minutes | one run |
|---|---|---|---|
| kouvel, dc (schematic) | 16 | 570 | 31 to 35 minutes fast, 36 to 41 slow |
| kouvel, offset (two rounds, schematic) | 120 | 237 | 1.6 to 2.7 minutes |
| kouvel, sine (schematic) | 1 | 83 | 83 minutes |
| kouvel, power (schematic) | 2 | 13 | 6 and 7 minutes |
| kouvel, ota1_ac, ota2_ac, preamp_ac, startup, the planted fault | 40 | about 2 | seconds |
| quantizer, offset (two rounds, extracted core) | 30 | 109 | 3.2 to 4.2 minutes |

That is about 1015 CPU minutes, so on eight cores no order of the runs finishes in less than
about 127 minutes, and CI's 120 minutes are out of reach with every locked row on transistors at
the settings that have not stopped a run. The modulator's configuration kept 7.7 cores busy on
average. A machine with fewer cores takes proportionally longer. The levers tried and why each
was dropped are in the design notes (time-step control, tolerances, integration method).

The offset testbench took 44000 Newton iterations a run with three comparisons and three
rounds, 72000 with five comparisons and three rounds, and takes 50000 with five comparisons and
two rounds.

### Iterations, and the machine's speed

The CI run of 8638dc1 (2026-12-24, about 02:12 to its limit at about 04:12, on this machine: its
run folders were left in /tmp) ended every dc, sine and offset run of the modulator and was
stopped while its two power runs were running. Its CPU minutes: quantizer offset 102, dc 502 (27.5 to 35.9
a run), sine 74, offset 220. The same work took 570 and 83 minutes of dc and sine in the run at
86df007, because the load time of one Newton iteration moved between runs: 4.1 ms in that CI run,
4.9 ms at 86df007 and 6.3 ms in the rehearsal at 87cc443 for the dc deck at tt, fast, +0.75 FS, each with eight
runs on eight cores. Newton iterations, which do not depend on the machine, compare the settings:

| setting (run) | dc tt fast +0.75 FS | dc tt slow +0.75 FS | result |
|---|---|---|---|
| trtol 1, 8 settling codes, 2 ns largest step (86df007) | 364722 | 415535 | every run ran through |
| trtol 1, 2 settling codes, 10 ns largest step (rehearsal at 87cc443) | 333914 | 341428 | ff_cold, fast, -0.75 FS stopped at 1.62 us; rehearsal stopped |
| trtol 2, 2 settling codes, 10 ns largest step (rehearsal at eb2afbb) | 264599 | 274986 | 2 of the first 9 dc runs stopped; rehearsal stopped |

The shorter record accounts for the fast runs' 8%, and the largest step for another 10% in slow
mode, where 18 of a frame's 24 CKL cycles are quiet. Both looser settings stopped runs, so the
decks keep trtol 1 and the 2 ns step, and the dc testbench's shorter record (66 codes instead of
72) is the one change to the whole-circuit runs: it takes the same time steps as before up to its
new end, 9% fewer frames. The drawn core's offset runs with KLU took
48950 iterations and 218 s at tt, seed 1 (rehearsal at 87cc443), against 48182 and 242 s with the
default solver (rehearsal at eb2afbb).

What CI's work costs at 55d1dbc, in the CPU minutes of the CI run of 8638dc1 (the fastest
machine state seen): the drawn core's offset row about 92 (102 less KLU's tenth), dc about 458
(502 less the 9% fewer frames), sine 74, offset 220, power about 13 (not ended in that run; 13 at
86df007) and the block testbenches about 2, in all about 860 CPU minutes: at least 107 minutes
on eight cores, after 3 minutes of build and tests. That CI run needed about 5 minutes more than
its 120; the two changes take about 7 minutes off, so the same machine state would end near 118
minutes, and the machine state of the rehearsal at 87cc443 (6.3 ms an iteration) near 150. CI's 120
minutes thus hold only on the fastest machine state seen, and its aim of 30 minutes is out of
reach with every locked row on transistors at settings that have not stopped a run. These
figures are estimates from the runs named; .ci/run was not run in full at 55d1dbc.

The dc row was run at 55d1dbc on its own (`signoff sim signoff/kouvel.toml dc`, schematic,
2026-12-24 07:05 to 08:13, eight runs at once): all 16 runs ran through, and each record is the
CI run of 8638dc1's record line for line up to the new end. dc_accuracy was at most 0.1838% of FS
(ss_hot, fast, both inputs; 0 elsewhere), in 488 CPU minutes (25 to 36 a run) at that time's
machine speed.

## Notes from the CI run

The run at 1048d9f had 150 d_cosim rollbacks ("XSPICE time is behind vtime"): 25 in the sine, 5
in the fast-mode power run, 120 in the dc runs (24 to 28 in each fast-mode run at ss_hot and
ss_cold, 8 and 9 at tt, 0 and 1 at ff_cold, none in slow mode). .ci/run reads each against the
CKL phase and the saved CMP: 133 came at CKL falling edges, where the logic reads no input, and
17 at rising edges, where it reads CMP. At 16 of these CMP had held its value since the decision
before, so the logic read the same CMP; the power deck does not save CMP, so for its one rising
edge (3.683 us, fast mode) this is not checked. No whole-circuit run stopped.

One offset run stopped: ss_cold, seed 6 (schematic), at 4.18331 us, the step-2 LCK rise of frame
13, with the sparse solver's time step cut to 6.25e-21 s at node vcm. The run is repeatable.
Scratch copies of its run folder (2026-12-25) ran through, each with the same figure of 0.06
step, with KLU, with rshunt 1e12, with trtol 3, and with vntol 1e-5 and abstol 1e-11, and stopped
at the same point with gmin 1e-11 and with every node saved. As in the design notes, a small
change of the time steps moves the stop away. The offset testbench now selects KLU.

With KLU the whole comparator_offset row ran through on the schematic (`signoff sim
signoff/kouvel.toml offset`, 120 runs, six at a time, 2026-12-25 14:00 to 14:56, with the deck
as committed at 27924b8): 0.1854 step at worst (ff_cold, seed 2), 120 values from 0.06 to 0.1854,
in 300 CPU minutes. Of the 119 seeds that gave a figure in both runs, 116 gave the same figure
and three at ff_cold moved within the bracket's resolution of 0.02 step (seed 10 0.100 against
0.121, seed 13 0.1280 against 0.1282, seed 2 0.18541 against 0.18542), and seed 6 at ss_cold read
0.06. A paired run of tt, seed 1, on one core beside the same load took 59906 Newton iterations
and 155 s with KLU against 59912 and 159 s with the sparse solver, with the same figure.

The run at f2f064b had 119 rollbacks, as many as the run at a673fd8: 5 in the sine, 2 in the fast-mode power run, 112 in the dc runs (22 to 30 in each
fast-mode run at ss_hot and ss_cold, 1 to 3 at tt and ff_cold, none in slow mode). No run stopped
with a time step too small. Read against the CKL phase of each message's time, 117 came at CKL
falling edges, where the logic reads no input, and two at CKL rising edges, where it reads CMP:
both inside the reset frames of the ss_cold fast-mode dc runs (0.817 and 0.850 us, steps of 0.24
and 0.48 ns rolled back), where the codes are not judged, the same two places as at a673fd8. CMP
has held its value there since the decision about 14 ns earlier, so the logic read the same CMP;
CMP itself is not recorded, so this was not checked on the waveform.

## What is not verified yet

The items of signoff/pending are not built or not met. In short: the dc run at ss_cold, slow
mode, +0.75 FS, which stops with a time step too small since the sequencer's delay pair changed
the step sequence; the modulator's rows on the extracted quantizer core (comparator_offset
misses there at tt, and only tt was run); the drawn comparator's one wrong decision in q_codes;
CI's aim of 75 minutes (108 against CI's 120 at aa7064a); three parts of the model's parameters;
a clean operating point of the whole-circuit decks; the sampler's scatter; and VCMI, whose load
the start-up testbench leaves out and which still settles while the loop runs (review L14).
The run of .ci/run at 56921b0, which adds that pending row, kouvel.vcmi and its test, ended SIGNOFF
OPEN and exit 0 in 110 minutes (Simulation time). q_memory and the speed-toggle and
overload testbenches were not rerun with the sequencer that the design has now (q_codes was), the
crossings were rerun only for ota1_ac and ota2_ac, the noise estimate ran only at tt and ss_hot
with nominal devices (and inside the model testbench at ss_hot with mismatch), and the power split
only at tt. OTA2's offset and the OTAs' swing were not simulated on their own, except the swing
that the model testbench reads.
