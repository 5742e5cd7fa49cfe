# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are
ngspice runs of the schematic on 2026-12-23. Where an entry says scratch run, the run was made by
hand outside signoff and is not kept.

## Logic

**Wrapper output bits above 31 read the wrong bits.** ngspice's Verilator shim tests output bits
with a 32-bit shift, so bit i of the 48-bit output vector read bit i mod 32 and PH1, TRK and LCK
came out as DAC bits. The wrapper now has two 24-bit output ports, which vlnggen chains high first,
so the deck still sees one 48-pin vector in the documented order.

**IRST covered only five frames.** The first CKS edge after reset cut frame 1 short and the
counter counted it. A frame cut short by a CKS restart is no longer counted, so IRST always spans
six whole frames.

**A testbench X check passed on clean values.** Icarus's `$isunknown` returned 1 on a
concatenation with no X bit. The reset test checks one 48-bit wire instead.

**The tracking loop cycled forever after a full-scale step.** With the integrators clipped, the
window search settles into a cycle that never reaches the input, with VALID high (the failing case
of the second plan review). Two successive searches that end on the same side's window edge now
drop VALID and hold IRST for six frames. The loop model in `tests/logic/loop_model.py` shows that
the rule never fires on a -3 dBFS sine (65536 samples, both speeds) or on DC inputs of -0.75, 0 and
+0.75 FS, and that it breaks every one of the 168 cycling DC steps between -8 and +8 steps. It also
fires on input steps of 1.5 steps (0.18 FS) or more, which costs about seven invalid codes. Three
or four successive edges instead of two left cycling cases, so two was kept.

**SYNC_ERR latched on an ordinary slow-to-fast change.** The period was checked against SLOWQ
while SLOW's two-flop synchronizer still lagged a CKS rate that the system may move a fast frame
earlier. A period of the other mode's length now only arms a flag, which becomes SYNC_ERR at the
next CKS edge unless SLOW has moved. SLOW must therefore follow a rate change within one fast
frame.

**A wrong CKS rate after a speed change went unseen (review L7).** With SLOW set and CKS left at
the fast rate, every CKS edge cut a frame in step 1, so the settling count never ended, the
period check stayed masked and VALID stayed high over a frozen CODE; a genuine SYNC_ERR was also
cleared by any speed change. VALID now falls at a speed change and on every frame that a CKS
edge cuts, the period check runs through the hold with only the first CKS edge after SLOWQ moves
excused, and only RSTN clears SYNC_ERR. With SLOW set and CKS still at 6 cycles every frame is
cut, so IRST stays high and VALID low until CKS is corrected or RSTN falls. A first testbench case
jumped the testbench's own CKS counter, which gave no rising edge because slow CKS stays high
for 12 cycles; the case now shortens one CKS period to 10 cycles.

## OTAs and bias

**OTA1 gain stopped at 50 to 55 dB.** sg13_lv_nmos reaches a gm/gds of only 25 to 45 even at
2 to 4 um length, so the NMOS side of the folded cascode limited the output resistance to about
1.5 Mohm. Single-transistor gain boosters on the NMOS cascodes fixed it. Their Vgs also sets the
fold node at 0.27 V (tt) to 0.35 V (ss_cold).

**Phase 1 margin was 47 degrees at ss_cold, fast mode.** With a feedback factor of 0.89, a light
load and the high gm at cold, the crossover reached about 200 MHz, close to the fold and booster
poles. A 150 fF cmim between the outputs brought every corner and phase to 78 degrees or more.

**Output common mode sat 35 to 40 mV above VCM.** The PMOS mirror ran 12% high and the fold sinks
sat at a lower Vds than the IB diode. The sinks were split into five fixed and four CMFB-controlled
units, which brought the output common mode within 0 to 28 mV of VCM.

**Outputs railed at the testbench's operating point.** Gate leakage through the 1 Tohm resistor
that gives the CMFB control node its DC state moved the node. The resistor is now 10 Mohm, still
far below the common-mode loop's crossover.

**Bias current halved at ss_cold.** With rhigh (+45% at wcs and -40 C) the reference fell to
2.6 uA. rppd (+9%) gives 3.05 uA. The remaining drop at cold is how a constant-gm reference
behaves. In a scratch run OTA1 still had 322 uS and 87 degrees there, and ota1_ac meets its rows at
ss_cold in the CI run at ba0b2ca.

**OTA1's output cascodes left saturation at ff, 85 C, 1.08 V.** The triode device of the PMOS
cascode bias (MPC1, 2u/4u) put 0.36 V across the output current sources there, leaving 0.12 V
for the cascodes, and the gain fell to 52.4 dB in fast mode. At 4u/4u the sources take 0.25 V,
and the gain is at least 61.9 dB over the four locked corners and the four crossings, both
speeds (`signoff sim benches/crossings.toml ota1_ac`, 2026-12-24, schematic). At 3u it was
59.4 dB and at 6u 59.9 dB, where the current sources themselves leave saturation at ss_cold.

## Quantizer

**The SR latch decided 1 mV wrongly at ss_cold.** A NAND SR latch wired straight to the StrongARM
outputs loaded them unequally with its state, worth 1 to 5 mV of offset. One inverter on each
output now feeds a NOR latch.

**A multi-step input left the preamp with memory.** A large input turns one diode load off, and it
recovers slowly. Each stage's outputs are now shorted for about 2 ns after every LCK fall. At
ss_cold the output common mode still takes about 10 ns to recover, which raises the next
comparison's gain by up to 1.5 times but does not move its threshold, so q_memory finds the flip
point by interpolation rather than by a raw voltage difference.

**The offset bench cost 16 s a bisection step.** A fresh transient for every step was far over
budget for 120 runs a row. The bench now runs one transient, stopped and resumed, in which the
three bisections take turns frame by frame. It still takes 73 to 85 s of CPU a run.

**The summation ratios rested on two cap sizes.** Threshold units were 1.93 um and Cff, Ck1 and
Ck2 8.12 um, so wiring on the small plates moved T(j) in proportion to its distance from neutral.
Every summation capacitor is now made of one 1.93 um unit (5.9 fF): Cff 17 units, Ck1 34, Ck2 17
and a threshold 1. The nominal weights are unchanged, and Cff's mismatch grows from 0.123% to
0.126%.

**Bus wiring coupled the plates and the preamp.** The first drawn core ran one Metal3 track per
net at minimum spacing, which put 60 fF from Ck1's bottom-plate track on the summing node and
72 fF of Miller capacitance across the first preamp stage. Quiet nets now have VSSA shield tracks,
and the comparator and the summation have separate buses.

**Threshold units varied by 10% with their neighbours.** VSSA verticals at the column edges and
between the top-plate and bottom-plate groups, with a Metal5 VSSA line between rows, brought the
spread to 2% on the extracted core.

**TRKE coupling gave 0.6 step of offset.** The TRKE track lay beside one side's Ck1 bottom-plate
track (18 fF). TRKE falls about when IOSS does, so every decision read 1. Removing groups of
extracted capacitors from a copy of the deck found it (0.18 step without the Ck bottom-plate
capacitors, 0.016 without any). Every Ck and Cff plate track is now shielded.

**The extracted core still decides wrongly.** Cff's bottom plates float while threshold units
switch beside them, and 8 fF from those units gives 13 wrong codes in q_codes at tt, with
thresholds far from neutral off by 0.5 step or more. A VSSA shield beside every bottom-plate
vertical cut that to 7 but moved an offset sample to 0.32 step, so it was taken out. The summing
node carries about 400 fF a side (230 fF of it to VSSA), which shrinks a modulator step at the
preamp input from about 16 mV to about 12 mV (estimated from the extracted capacitances, not
simulated). The core is one long row of devices above a bus, and a compact, symmetric placement
is the fix that remains.

**Quantizer testbenches need the supply ramp.** With DC supplies the quantizer deck's operating
point failed through gmin and source stepping into the transient fallback, because nodes behind
open switches float. The supplies ramp, and the sequence starts after 1.5 us, once VCMI (2 pF
behind the bias cell) has settled to 1%.

## Modulator

**The DAC units dominated simulation time.** The first DAC unit gated its reference switches with
its own NAND and NOR of PHI2 and the bit (11 transistors a unit), so the 34 units held 64% of the
modulator's transistors, and in a scratch run (with a behavioural comparator in place of the
quantizer, since it was not built yet) a whole-circuit frame took 7.8 s of CPU. The unit now selects its
reference on an inner node (MID) that always sits on VREFP or VREFN, and a phase 2 transmission
gate connects it to the bottom plate (7 transistors). The bit may change while phase 2 is off,
which the non-overlap guarantees.

**The time step collapsed after reset release.** With the real quantizer in the loop and reltol
1e-4, a scratch run of the whole modulator advanced less than 0.2 us of circuit time in five minutes once the
integrators were released. The whole-circuit testbenches run at reltol 1e-3 with the KLU solver.
Block benches keep the configuration's 1e-4. Trapezoidal integration gave the same codes and x1
as gear over the first frames of a scratch run at tt and was 20% faster, but it stopped with a time step too small
at ss_hot (7.6 us into a dc run of an earlier CI rehearsal), so gear stays.

**Pulse sources for CKL and CKS cost analog time steps.** Each CKL edge was a breakpoint of the
analog solver although CKL reaches only the logic. CKL and CKS are now XSPICE digital oscillators
(d_osc), which cut the time per frame by about 11% in the same kind of scratch run.

**The sampler bench first read errors of 1.4% of FS.** The levels began as soon as the clocks
started, and VCMI (about 120 kohm behind 2 pF) and the boost caps took about 1 us to settle, so
the first four frames carried the start-up and looked like distortion at negative inputs. The clocks
now start 2.4 us before the first level. Note that the whole modulator clocks for 1.3 us before
reset release, so this start-up is part of its first frames too.

**Keeping trtol at 7 halved a dc run but broke others.** Any XSPICE device makes ngspice lower
trtol from 7 to 1 for the whole circuit, and the d_cosim logic, its bridges and the clock
oscillators are XSPICE devices. With `set xtrtol=7` in the configuration's init lines, a dc run at
tt (fast, -0.75 FS) took 46170 time points and 1213 s against 103816 points and 2242 s (paired
`signoff sim` runs on 2026-12-23, schematic). All four tt dc runs gave the same mean as at trtol 1
(0.1838, 0.1838, 0 and 0.1838% of FS). Their codes were identical for 63 frames and then took
another, equally valid path after a decision close to a threshold. But the tt sine run stopped with
a time step too small at 19.1 us, and so did a dc run at ff_cold 2.5 us after reset release, Newton
stuck on one point for 1212 iterations. xtrtol=4 failed the same way. A 1 Tohm shunt on every node
(`.option rshunt=1e12`) let that ff_cold run through, but a rehearsal of the dc row with the shunt
and the ramped start below then failed in 6 of its first 11 runs (tt, ss_hot and ss_cold, between
0.8 and 46 us, three of them reporting node vrefp). The whole-circuit runs stayed at trtol 1
and the shunt is not used. The stops were later followed to the kit's poly resistors, but no
change around them removed the stops (see 'Neither the bias loop nor its resistors start the
stops').

**x1 and x2 were read partly inside phase 2.** The records were linearized to a 2 ns grid and read
at PH1's fall, so the next grid point could lie past the non-overlap (design review, L1). The decks
now write their raw time points and `kouvel.records` reads the integrators at TRK's fall, where the
quantizer takes them. `python3 -m kouvel.integrator_fit` fits the recorded x1 steps to
a (u - v) + b (c(n+1) - c(n)). On the tt dc records of the paired runs b is below 0.0001 with a
residual of 0.0001 step, where the former reading of the same records gives b = 0.005 to 0.006.

**The dc operating point needs gmin stepping or ngspice's transient fallback.** The deck starts
with the references, VCM and the inputs at their final values and the supply at 0 V, so current
flows into an unpowered chip through its junctions (VREFP sits at 0.89 V in the initial solution).
Ramping the supply, references and inputs together from 0 V gave an all-zero operating point with
no gmin stepping in two short dc runs (tt and ss_cold), but it was rehearsed only together with
trtol 7 and the node shunt, and that rehearsal failed as described above. Run on its own at
trtol 1 (paired dc runs from signoff's decks, 2026-12-24), the ramped start needed no stepping,
where the former start fell back to a transient operating point at ss_cold. Codes after reset
release were identical for the first 34 of 66 frames at ss_cold, fast, -0.75 FS and the first 6
at tt, fast, +0.75 FS, with x1 at every TRK fall within 0.28 mV (0.3% of a step) until then.
After that a decision near a threshold took each pair along other valid paths, and the means
were the same (codes 2.125 and 14.875, 0% of FS). Every whole-circuit deck then ramped the
supply, references and inputs together.

**The ramped start doubled the slow-mode runs at tt and ff_cold.** In the run of .ci/run at 03139b0
(2026-12-25 00:09 to 02:22, the only complete one with the ramped start) the dc runs took 0.32 to
0.40 million Newton iterations at ss_hot and ss_cold and in fast mode at tt, but 0.76 million in
slow mode at tt (51 minutes a run) and 1.35 million in slow mode at ff_cold (81 minutes; fast mode
there 0.49 million), with 3.5 to 4.1 iterations a time point against 6.3 at tt, slow, and a similar
number of points. The run took 133 minutes, and its sine read 1.9075% of FS against 1.6211 with the
former start (both met). Paired runs of that CI's tt, slow, +0.75 FS deck to 12 frames after RSTN
rises, one ramped and one with the former start, took 128415 and 64188 iterations for about the same
number of points (20191 and 19202), and 'XSPICE time is behind vtime' came 11 times and never.
Dumping every node 4 frames after RSTN (3.7 us) showed the bias cell's nodes identical, but the
first integrator's input-capacitor node at 0.306 V against 0.226 V, OTA1's and OTA2's tails 70 mV
apart, a plate of the second integrator's capacitor 0.12 V apart and the preamplifier's first tail
54 mV apart, which suggests that the integrators' common mode keeps the start's charge. Which node
makes Newton work harder was not found. The former start is back, with its operating point from
ngspice's fallback (signoff/pending, dc-operating-point); a start that defines the integrators'
common mode is the next try.

**The sampler bench's scatter is tied to the number of DAC units that change.** At ss_hot, fast
mode, the error of a level was about +0.03% of FS where no unit changed, about -0.09% where one
changed and about +0.19% where two changed, and did not follow the input level or the residue.
A variant whose code rose by exactly one a frame gave a smooth error curve. Moving the bits'
change from the frame start to PH1's fall, where the logic changes them, left the figures within
0.01% of FS. The cause is not found yet (see signoff/pending, sampler-scatter).

**A 16-code mean could not resolve 1% of FS after a speed change.** At +0.5 FS the first
integrator swung from -1.24 to +0.89 steps on transistors, more than the loop model shows, and a
mean of 16 codes missed by 1.47% of FS in the speed-toggle run. The speed-toggle and overload
testbenches average 32 codes.

**The overload run stopped with a time step too small.** At tt with trtol 7 it stopped 0.36 ns
after LCK rose, on a latch decision during ordinary tracking after the recovery. The input step
now comes half a CKL cycle later, which let the run through. This is a workaround, and the cause
is the same as for the dc and sine runs at trtol 7 (see 'Newton sticks near the poly resistors
at trtol 7').

**OTA1 lost gain at ff, 85 C, 1.08 V.** Its PMOS output cascodes are in triode there, with 0.12 V
from source to drain, while the sources take 0.36 V. The gain is 52.4 dB in fast mode. The pcas
generator now splits the headroom more evenly (see 'OTA1's output cascodes left saturation').

**The offset testbench stopped at chgtol 1e-13.** Raising chgtol halved the offset testbench's time
points, and five seeds at tt and ss_cold ran through. In the run of .ci/run at b853a83, eight
seeds stopped with a time step too small (19 and 26 at tt near 4 us, with node vcm named, and
six at ff_cold). The testbench is back at the default chgtol, which costs more CPU time in CI.

**The offset testbench cost about 175 s a run with five thresholds.** At the default chgtol a tt
run took 72000 Newton iterations (signoff sim at tt, two seeds, 2026-12-23), so the offset row's
120 runs alone needed about 350 CPU minutes. The testbench now bisects each threshold twice, not
three times, and places the flip on the line through the last two bisection points: between them
where their decisions differ, beyond the second where they agree (a case that the paired runs
did not reach, as every flip lay between the points). That is 11 frames instead of
16 and 50000 iterations. In paired runs with seeds 1 and 2 at tt, ss_cold and ff_cold the 30
threshold offsets moved by at most 0.008 step (0.0858 to 0.0778 for T(17) at tt, seed 2), and the
worst of each run by at most 0.008 (doc/verification.md).

**Looser time-step control stops runs at random.** Each setting below was tried on a case that
had stopped before, one ngspice thread, schematic, on 2026-12-23, run by hand from signoff's run
folders (scratch runs):
- dc at ff_cold, fast, -0.75 FS, xtrtol 7: stopped at 9.35 us with a time step too small and no
  node named, 1.7 ns after a CKL rising edge, where PH2 rises and the bootstrapped switches and
  the clock generator switch. With itl4 40 and with gmin 1e-10 it stopped at the same time
  point, so neither Newton's iteration limit nor gmin is the cause; the missing node name points
  to a step that the truncation estimate keeps shrinking. With a 100 ps maximum step it stopped at
  7.30 us, after 82500 time points (the whole run takes about 105600 at trtol 1). At xtrtol 3 it stopped at 3.35 us, and with
  trapezoidal integration at xtrtol 7 at 4.22 us. With the poly resistors (bias cell and the OTAs'
  common-mode filters) replaced by ideal resistors of the nominal sheet value it ran through at
  xtrtol 3 and at xtrtol 7 (50146 time points against about 105600 at trtol 1); with the MIM
  capacitors replaced by ideal ones instead it stopped at 7.55 us at xtrtol 3.
- offset at ff_cold, seed 20002, chgtol 1e-13: stopped at 2.35015 us, on an LCK rising edge,
  with Newton failing at VCM. The same with gmin 1e-10, itl4 40, rshunt 1e12, KLU, pivrel 0.1, and
  with VCM 10 mohm from its source. It ran through with trapezoidal integration, with backward
  Euler (maxord 1), with the bias cell's resistors ideal, and with a copy of the kit's rppd
  subcircuit under another name, which has the corner's resistance without the mismatch draw.
- offset at the default chgtol with reltol 1e-3 (2.4 times fewer CPU seconds at tt): one of two
  seeds stopped at ss_cold (at 32 ns, in the supply ramp) and one of two at ff_cold. With
  trapezoidal integration (about 1.5 times fewer): 2 of the first 24 ff_cold seeds stopped.

That a small change of one resistor's value moves the stop away says that which run stops
depends on the exact sequence of time steps rather than on one device, and that the default
settings only make a stop rare: no run at trtol 1 with the configuration's tolerances has
stopped in a CI run so far. The stops were later followed to the kit's poly resistors, but no
change around them removed the stops (see 'Neither the bias loop nor its resistors start the
stops'), and the offset testbench stays at the configuration's tolerances.

**CI's two configurations shared the cores.** .ci/run ran signoff/kouvel.toml and
signoff/quantizer.toml side by side, each on every core, so that for most of the run two
simulations shared each core and the sine run, the longest single run, advanced at about half
speed. The configurations now run one after the other, each on every core, the drawn quantizer
first.

**The offset testbench missed one of its stops.** In the run of .ci/run at 86df007, seed 10 of
the drawn core's offset row (extracted, tt) gave no value: ngspice did not halt at the
`stop when time = ...` of its fourth frame (2.25 us), ran on to the next stop, and the search
read decisions one frame late until an index fell off the end of the record. In ngspice's public
source a stop on time halts where the time point equals the stop time within 3 units in the last
place, and a breakpoint is set there; why no time point came that close here is not found. The other 29 seeds and
the earlier CI runs stopped at every frame. In the rehearsal of .ci/run at 87cc443, whose
quantizer configuration ended, with the KLU solver for the drawn core (below), every seed stopped
at every frame and gave a value. KLU changes
the round-off, not the rule of the stop, so the cause is still not found; the row stays in
signoff/pending.

**trtol 2 stopped 2 of 9 dc runs.** Eight scratch runs on 2026-12-24 (eight at once, one
ngspice thread each, from the run folders of the run at 86df007) tried the dc case that had
stopped at trtol 7 and 3 (ff_cold, fast, -0.75 FS). It ran through at xtrtol 2 with reltol 1e-3
(82522 time points, 1702 s) and at xtrtol 7 with reltol 3e-4 (79788, 1685 s), against 105634
and 2054 s at trtol 1, with the same mean (0% of FS) and an x1 peak of 1.0038 steps against
1.0030. At xtrtol 7 with reltol 1e-4 five dc runs and the sine had not ended after 32 minutes,
where trtol 1 takes 32 to 40 minutes for those dc runs, so that setting saves little at best;
they were stopped. A rehearsal of .ci/run at eb2afbb then had xtrtol 2
with a 10 ns largest step and two settling codes: of the first nine dc runs, ss_hot, fast,
-0.75 FS stopped at 10.35 us with a time step too small at node vrefp, and ss_cold, slow,
-0.75 FS at 0.235 us, inside the supply ramp, with no node named. The seven others took 27%
(fast) and 34% (slow) fewer Newton iterations than at trtol 1 in the run at 86df007; the same
step and settling changes at trtol 1 (run at 87cc443) take 8% and 18% fewer, so trtol 2 alone
saves about a fifth. Repeating a stopped run at trtol 1 would hardly pay at that rate: if 2 runs
in 9 stop half way, a run costs on average about 0.93 of a trtol-1 run (0.78 x 0.8 + 0.22 x 1.4),
and a late stop makes one run 1.4 times as long, which lengthens CI's last wave. The rehearsal
was stopped and trtol stays 1.

**A 10 ns largest step stopped a dc run at trtol 1.** The whole-circuit decks had taken the
2 ns of their .tran step as the largest step, and between clock edges the step sat at that
limit. With 10 ns (rehearsal of .ci/run at 87cc443, trtol 1, two settling codes), slow runs needed 10%
fewer Newton iterations beyond the shorter record and fast runs none, but the dc run at ff_cold,
fast, -0.75 FS stopped at 1.62 us with a time step too small at node vrefp, so that rehearsal
was stopped too. The decks are back at 2 ns. Their step sequence is then the one of every earlier
run up to the dc record's new end, where none of them stopped.

**Where a whole-circuit run's time goes.** `perf` on a scratch dc run at tt (trtol 1, 2026-12-24) put
59% of the samples in the PSP103 model's evaluation (the kit's psp103.osdi), 15% in the pow, log
and exp that it calls and 8% in its Jacobian and right-hand-side loads; `rusage all` gives about
5% to the matrix factorization and solve. The modulator has 795 MOS transistors (quantizer core
156, quantizer control 198, first integrator with its DAC units 249, clock generator 68), so a
run costs its Newton iterations times an evaluation of every transistor, and only fewer time
points or iterations make it cheaper.

**The machine's speed moved by half between runs.** The load time of one Newton iteration of
the dc deck at tt, fast, +0.75 FS was 4.1 ms in the CI run of 8638dc1, 4.9 ms in the run at
86df007 and 6.3 ms in the rehearsal at 87cc443 (started 2026-12-24 06:01, nothing else running, steal
time near zero), and 5.0 ms at ff_cold in the scratch runs of 04:18, each with eight runs on
eight cores. CPU minutes in doc/verification.md are therefore given with the run that measured
them, and iteration counts compare settings.

**The drawn core's offset runs spent 29% factoring.** On the extracted core the default solver
(Sparse 1.3) took 70 of 242 s of a tt offset run (seed 1, rehearsal at eb2afbb) in factoring the
matrix that the extracted capacitors fill, against 5% on the schematic. With KLU the
factorization took 27 s and the run 218 s, with nearly the same time points (13345 against
13355) and the same figure (rehearsal at 87cc443), so the drawn quantizer's configuration uses KLU.
The modulator's offset runs stay on the default solver.

**CI does not fit its 120 minutes.** The run of .ci/run at 86df007 took 134 minutes for about
1015 CPU minutes (doc/verification.md): 570 for the 16 dc runs, 237 for the offset row's 120
runs, 109 for the drawn core's 30 extracted offset runs, 83 for the sine and 13 for power. Eight
cores cannot do that work in 120 minutes in any order. Halving the whole-circuit runs needs
trtol 7, which stops runs at random (above). The CI run of 8638dc1, on a faster machine state,
reached its limit with only the two power runs left. Two settling codes instead of eight in
the dc testbench and KLU on the drawn core take about 7 minutes off that, which would end near
118 minutes in the same state and near 150 in the slowest state seen (doc/verification.md). trtol 2 and a 10 ns
largest step, each tried in a rehearsal, stopped runs. About 80% of a run is the kit's PSP model.
Since then the drawn core's row runs nominal at the four corners and the configurations overlap
(see 'CI needed about 800 CPU minutes at a673fd8').

**Newton sticks near the poly resistors at trtol 7.** With `set xtrtol=7` the dc run at ff_cold,
fast, -0.75 FS stopped at 9.35169 us with a time step of 2.5e-21 s, "cause unrecorded", after
1212 Newton iterations on its last time point, at the same point in two runs, one of them with
the kit's rppd copied under another name (scratch runs from signoff's run folder on 2026-12-24).
The OTAs' CMFB split was a 2 kohm rppd with only gate current through it, so its voltage sat near
zero and changed sign at every clock edge, where the r3_cmc model swaps its terminals and solves
a quartic for depletion and velocity saturation. With the split resistors forced linear
(r3_cmc's sw_lin) the run went past that point, and with an always-on 1u/0.13u NMOS in their place
it ran through, so the split is now that NMOS in both OTAs (ota1_ac and ota2_ac moved by less than
0.1 degree and 0.02 dB). At trtol 7 with the NMOS split, 10 of 13 dc runs and the tt sine then ran
through, with about 1.6 times fewer Newton iterations than at trtol 1, but three dc runs stopped
the same way: tt, slow, +0.75 FS at 37.62 us after 1212 iterations on its last point, ff_cold,
fast, -0.75 FS at 1.55 us and ss_cold, slow, +0.75 FS at 2.96 us with node vrefn named
(`signoff sim signoff/kouvel.toml dc`, 2026-12-24, former sequencer). With the bias cell's two
rppd forced linear as well, the tt run ran through. Forcing the kit's model
linear is not the kit's resistor, and a resistor that sets the bias current cannot become a
transistor, so the whole-circuit runs stay at trtol 1. A paired run at ff_cold, fast, -0.75 FS
(NMOS split, same logic library) gave identical codes for the first 35 of 72 frames with x1 at
every TRK fall within 0.38 mV (0.4% of a step), after which a decision near a threshold sent the
two runs along other valid paths; the means were 0.1838% and 0% of FS, one code in 64 apart.

**OTA1's offset moves the dc mean by less than a code.** `make review` runs ota1_offset, OTA1 in
its integrating phase with unity differential feedback around VCMI, over 30 seeds at ss_cold
(schematic, 2026-12-24): -2.58 to +1.88 mV, sigma 1.02 mV. A whole dc run at the worst seed
(seed 16, ss_cold, fast, -0.75 FS, every device with its mismatch draw, scratch run at trtol 1
from signoff's deck) read 0.1838% of FS, one code in 64, as the nominal runs do.

**A logic library rebuilt under a running simulation crashed it.** Two whole-circuit runs ended
with exit code -11 and no message while `make all` rebuilt build/kouvel_logic_cosim.so, which
`cp` rewrote in place under the d_cosim instances that had it mapped. The Makefile now copies
the library to a temporary name and renames it, so a running simulation keeps the old file.

## Drawn core, second layout

**Threshold verticals under the floating plates (review L6).** Full-width Metal5 plates and
verticals that ran up to each net's highest unit put threshold-unit bottoms under the Cff and Ck
plates, 18 to 55 fF a group. Each plate is now its unit and enclosure inside a grounded Metal5
mesh. Verticals run on Metal3 under a VSSA Metal4 sheet that opens only under their own plate,
with a VSSA Metal3 line between columns. Threshold-unit bottoms now reach the Cff and Ck bottom
plates with 0.8 to 4 fF a group (extracted, signoff extract).

The extracted coupling of the redrawn core, in fF from each switching net (P side / N side) to
the summing nodes S and to the Cff and Ck plates, from `signoff extract signoff/quantizer.toml`
on 2026-12-24, before the Cff and Ck columns got wider bars (below); the former layout's figure is
in brackets where it differs. The core's schematic has no wire loads, so its estimate is 0
everywhere.

| switching net | S | Cff0 top | Cff1 top | Cff0 bottom | Cff1 bottom | Ck1 bottom | Ck2 bottom |
|---|---|---|---|---|---|---|---|
| DP0 to DP15, summed | 0.77/0.76 | 0.76/0.76 | 0.76/1.12 (0.76/0.76) | 0.76/0.76 | 0.77/0.76 | 0.78/0.76 | 0.76/0.76 |
| DN0 to DN15, summed | 0.77/0.77 | 0/0.76 | 0/0.76 | 0/0.76 | 0/0.77 | 0.01/0.80 | 0/0.76 |
| threshold-unit bottoms, summed | 5.54/5.75 (24.5/24.6), the units' own weight | 0.79/1.30 (2.19/4.73) | 0.70/1.28 (2.28/4.03) | 1.11/2.02 (17.8/23.2) | 2.29/3.95 (33.9/44.2) | 0.82/1.99 (32.3/42.3) | 1.20/1.97 (40.7/54.8) |
| TRKE, TRKEB | 0.21/0.21 | 0.05/0.16 | 0.05/0.16 | 0.05/0.16 | 0.05/0.16 | 0.39/0.64 | 0.39/0.64 |
| IOSS | 0.06/0.06 | 0.02/0.05 | 0.02/0.05 | 0.02/0.05 | 0.02/0.05 | 0.02/0.05 | 0.02/0.05 |
| IOS1, IOS1B, IOS2, IOS2B | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| SUM0 / SUM1 | 0.08 / 0.09 | up to 0.11 | up to 0.11 | up to 0.05 | up to 0.07 | up to 0.05 | up to 0.05 |
| CA0, CA0B / CA1, CA1B | 0.10 | up to 0.14 | up to 0.15 | 0.27/0.39 (own) | 0.28/0.40 (own) | up to 0.10 | up to 0.10 |
| PHI1EF0 / PHI1EF1 | 0.05/0.06 | 0.06/0.12 (own) | 0.08/0.15 (own) | up to 0.05 | up to 0.05 | up to 0.05 | up to 0.05 |
| GFF0 / GFF1 | 0.05 | up to 0.02 | up to 0.02 | 0.11/0.19 (own) | 0.12/0.19 (own) | up to 0.05 | up to 0.05 |

Rows other than the threshold units' are as before, because the transistor row and bus were not
redrawn. What is left on the Cff1 bottom plates comes mostly from XU0's drain in the transistor
row, and the DP and DN sums from bus crossings.

**Odd groups off their centroid (review L8).** CF0, CF1 and CK2 have 17 units. Each now spans two
or three columns of 3 to 9 units whose x moments cancel, each column symmetric in y, and
`make layout` prints every group's centroid (all ten at 0.000 um).

**Unit weights moved with the row.** Verticals seen through the gaps under the TopMetal1 bars
gave 0.39 to 0.69 fF a threshold unit. The Metal4 sheet over the verticals brought every unit to
0.26 to 0.32 fF of wiring, against 1.33 to 1.57 fF before.

**Via3 cuts shorted neighbouring verticals in Magic.** A row of cuts at 0.41 um pitch shorted
eight threshold bottoms of a column in Magic's extraction while KLayout kept the nets apart.
Neighbouring cuts are now staggered by 0.6 um.

**The latch decided +15 mV as 0.** The StrongARM's drain nodes differed by 10% and OP and ON by
12% on the extracted core, and every gate strap sat on the device's right, so LCKI reached LN
with 1.9 fF against 0.5 fF on LP. The pairs now run on shielded tracks of equal span with a
trimmed extra length, and the StrongARM rows are mirrored (LCKI to LN and LP 0.76 and 0.54 fF).

**The threshold units moved as the feedforward plates opened (review L5).** A sequencer that
counts the delayed LCK edges of a frame and returns the units to neutral about 3 ns after the
third decision, with a 2 ns preamplifier reset after APPLY rises (the charge transfers at APPLY
left a tail in the first decision), gave 0 wrong decisions of 84 in q_codes on the extracted core
at tt and at ss_cold. It doubled the sequencer's gates (61 against 34), and the offset testbench
at tt then took 71131 Newton iterations against 49947 (seed 2, same testbench), which CI's time
cannot take, so the former sequencer is back and the order stays open (signoff/pending,
quantizer-threshold-order). A cheaper circuit, such as returning the units after every decision
from the delayed LCK alone, is the next try.

**A count on edges that already exist costs less, but not enough (review L5).** The second try
counts the decisions with four SR latches, cleared while APPLY is low, each set on an edge the
sequencer already has: RST after the first decision, then LCK, then RST after the second, then
LCK with LCKD in step 3. THE = NOR(APPLYN, CNTD) replaces APPLY as the threshold gating's enable,
so the units go to neutral about 3.3 ns after the third LCK rise (ss_cold, 1.08 V) and stay there
until APPLY falls. RST is held over that swing, and the preamplifier is also reset for 2 ns after
APPLY rises. On the extracted core q_codes made 0 wrong decisions of 84 at tt and at ss_cold,
where the present sequencer makes 4 at tt (all first decisions at T(4)). Without the reset after
APPLY the count still made 3 at tt. The offset testbench at tt took 58133 Newton iterations for
seed 2 against 49947, 16% more. Paired variants split the former try's 42%: about 4700
iterations for the reset after APPLY and 16500 for counting on the delayed LCK, where counting on
existing edges costs about 4100 and the units' own swing about 350. The drawn core's row read
0.223, 0.261, 0.302 and 0.200 step at tt, ss_hot, ss_cold and ff_cold, against 0.241, 0.288,
0.305 and 0.214, still worst at T(1), so the threshold order is not what holds T(1) over the limit.
The schematic offset row stayed met (0.059 to 0.122 step, two seeds a corner). The sequencer
grows from 34 to 54 gates and every whole-circuit run carries it, while CI already runs about
100 of its 120 minutes, so it did not go in (scratch runs with `signoff sim`, 2026-12-24).

**The threshold units return to neutral after the third decision (review L5).** The second
count above is now in the design. Four NAND latches count a frame's decisions. They are cleared
while APPLY is low, and each is set on an edge the sequencer already has: the reset after the
first LCK fall, the second LCK rise, the reset after the second LCK fall, then LCK and LCKD in step
3. The last latch, DONE, clears the threshold enable (THE = APPLY and not DONE), so the units go
to neutral 3.1 ns after the third LCK rise at tt (3.5 ns at ss_cold, 12 ns before PHI1EF falls) and
stay there until APPLY falls. RST, now a three-input NAND, is held from DONE to the end of the
reset after the third decision, and for about 2.5 ns after APPLY rises. The sequencer grows from
34 to 54 gates. On the second layout (extracted, nominal) q_codes then made 4 wrong decisions of
84 at tt against 6 with the former sequencer, and 0 at ss_cold; the schematic made 0 at tt. The
four left were first decisions at T(4) and second decisions at T(2) with y 0.2 step above the
threshold: the summing node came out 0.07 to 0.09 step short with either sequencer, the
preamplifier gave only about 7 times its input at LCK, and the latch decided 0 at OP - ON =
-7.5 mV and 1 at -9.7 mV, about 0.12 step at the sum, so the drawn core's own offset, not the
order, took q_codes' 0.2-step margin. The schematic offset testbench (latch-input figure) took
59647 and 59399 Newton iterations at tt for seeds 1 and 2 against 49754 and 49947, and moved the
thresholds by +0.02 to +0.05 step. A paired 16-frame dc run at tt (fast, +0.75 FS, schematic) gave
the same codes at every TRK fall with x1 and x2 within 10 uV, and took 82443 iterations and 22399
time points against 72688 and 20165, about 527 iterations and 121 time points more a frame, or
about 40000 iterations more for a whole dc run. The drawn row (latch-input figure, second layout)
read 0.111, 0.185, 0.206 and 0.151 step at tt, ss_hot, ss_cold and ff_cold. With that figure the
schematic offset run at ss_cold, seed 1, stopped with a time step too small on the step-2 LCK rise
(1.78333 us, node vrefp), twice the same. Setting the second count stage 0.5 ns after the LCK rise
let that run through, but q_codes on the extracted core at tt then stopped on the same edge (node
vcm), so that variant was taken out (scratch and `signoff sim` runs, 2026-12-25).

**T(1) read -0.24 step because the thresholds weighed more than the input.** On the redrawn core
(extracted, nominal) the offset row read T(1) at -0.241, -0.288, -0.305 and -0.214 step at tt,
ss_hot, ss_cold and ff_cold, every other threshold within 0.15. Runs of the tt offset deck with
edited copies of the extracted netlist (scratch runs on the netlist of the rehearsal of .ci/run at
379a6e3, 2026-12-24) found the wiring capacitance: with every extracted wire capacitor removed all
five thresholds sat within 0.046 step. Removing groups in turn moved T(1) and T(17) apart, and
scaling only the threshold-unit bottoms' coupling to S (0.30 to 0.32 fF a unit) moved them together:
by 0.75 it gave T(1) -0.152 and T(17) -0.028, by 0.5 -0.053 and -0.104, the odd part (T(17) -
T(1))/2 crossing zero near 0.58. The input path's units carried less: Cff bottom to top 0.26 fF and
Ck1 bottom to S 0.28 fF a unit. The coupling comes from the column's TopMetal1 bar, 1.64 um wide,
over the unit's Metal5 enclosure outside the MIM. Fix: the Cff and Ck columns get a 2.74 um bar
(TopMetal1's space between two such columns is then 1.66 um), which brought them to 0.33 fF a unit
(Cff0 bottom to top 5.56 fF, Ck1 bottom to S 11.43 fF) with the thresholds' own bottom-to-S
capacitors unchanged (4.83 and 4.93 to 4.98 fF a side, from `signoff extract` of both layouts). A
2.2 um bar first gave 0.30 fF a unit and T(1) -0.189, T(17) +0.006 at tt. With 2.74 um the drawn row
read 0.109, 0.196, 0.202 and 0.150 step at tt, ss_hot, ss_cold and ff_cold (worst T(11) at tt and
ff_cold, T(1) at ss_hot and ss_cold; `signoff sim signoff/quantizer.toml offset`, 2026-12-25), and
the core still passes DRC and LVS (`signoff run signoff/quantizer.toml --only drc,lvs`). The
capacitor between the two summing nodes grew with the bars (27.3 to 32.0 fF); it scales input and
thresholds alike.

**The drawn core's offset run stops at its first read frame.** On the redrawn core (extracted,
nominal, tt) the offset testbench stopped with a time step too small at 1.95 us, node vcm, on the
LCK edge of the first read frame, with the former and the decision-based testbench, with and
without KLU and with the bias cell's resistors linear (scratch runs, with the threshold-order
sequencer). The cause is not found (signoff/pending).

## Drawn core, third layout

The transistor rows are folded under the array (review L12): the threshold units in four groups
of eight under the columns that hold their capacitors, the summation bus, the P and N switch rows
mirrored about the core's centre line, and the comparator below them with the preamplifier's input
capacitors right under the summing nodes. The array, its mesh, shields, bar widths and centroids
are those of the second layout. The core is 177.4 by 207.7 um (0.0368 mm2) against 539.9 by
160.8 um (0.0868 mm2), and its extracted netlist has 1942 wiring capacitors against 4481 (signoff
extract, 2026-12-25). The Cff and Ck switches sit in one compact row at the centre rather than
under their columns, because each of those groups spans two to four columns on both halves of
the array, and the summing-node tracks still run about 90 um to the header drops at the array's
left.

The extracted coupling of the third layout, in fF from each switching net (P side / N side) to the
summing nodes S and to the Cff and Ck plates (`signoff extract signoff/quantizer.toml`,
2026-12-25). The core's schematic has no wire loads, so its estimate is 0 everywhere.

| switching net | S | Cff0 top | Cff1 top | Cff0 bottom | Cff1 bottom | Ck1 bottom | Ck2 bottom |
|---|---|---|---|---|---|---|---|
| DP0 to DP15, summed | 0/0 | 0.04/0 | 0/0 | 0.16/0.09 | 0.01/0 | 0.06/0.50 | 0.13/0.01 |
| DN0 to DN15, summed | 0/0 | 0.03/0 | 0/0 | 0.09/0.01 | 0.01/0.19 | 0/0 | 0.31/0.34 |
| threshold-unit bottoms, summed | 4.26/4.42, the units' own weight | 0.27/0 | 0/0.19 | 0.16/0 | 0/0.31 | 0.05/0 | 0.13/0.35 |
| TRKE, TRKEB | 0.11/0.11 | 0.06/0.06 | 0.06/0.06 | 0.17/0.17 | 0.09/0.09 | 0.36/0.36 | 0.29/0.30 |
| IOSS | 0.07/0.07 | 0.04/0.04 | 0.04/0.04 | 0 | 0 | 0 | 0 |
| IOS1, IOS1B, IOS2, IOS2B | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| SUM0, SUM1 | 0.14/0.15 | 0.13/0.13 | 0.08/0.08 | 0 | 0 | 0 | 0 |
| CA0, CA0B, CA1, CA1B | 0.11/0.11 | 0.13/0.13 | 0.11/0.11 | 0.41/0.42 | 0.34/0.35 | 0.32/0.33 | 0.16/0.16 |
| PHI1EF0, PHI1EF1 | 0.08/0.09 | 0.10/0.10 | 0.06/0.06 | 0.02/0.02 | 0 | 0 | 0 |
| GFF0, GFF1 (own side) | 0.05/0 | 0 | 0 | 0.08/0.08 | 0.09/0.08 | 0 | 0 |
| APPLY, APPLYB | 0.11/0.11 | 0.06/0.06 | 0.06/0.06 | 0.09/0.09 | 0.08/0.08 | 0.30/0.31 | 0.37/0.39 |
| RST, RSTB | 0.02/0 | 0 | 0 | 0 | 0 | 0 | 0 |
| LCKI | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The weights that set the summation moved by less than 0.2 fF (Cff0 bottom to top 5.61/5.50 fF,
Ck1 bottom to S 11.43/11.27 fF, Ck2 bottom to S 5.71/5.59 fF). The thresholds' bottom-to-S total
fell from 4.83/4.98 to 4.26/4.42 fF because the bus crossings are gone, the plate totals are now
balanced between P and N (Cff0 bottom 111.4/111.0 fF against 132/163), the comparator's paired
nets agree within 0.04 fF, and SP to SN rose from 31.95 to 34.92 fF.

**Switch gates on Metal2 coupled to their own plates.** The first fold dropped the switch gates
on Metal2, 0.45 um beside their own device's plate drop over the whole bus depth: TRKEB to Ck1
bottom up to 9.3 fF, APPLYB to Ck2 bottom 9.8 fF, SUM to S 1.3 and 2.0 fF, unequal between P and
N, and T(11) and T(17) read at the edge of the search range at tt. Metal4 gates moved 0.6 um
clear of the plate verticals still left 6.2 fF from SUM to Ck1 bottom. The bus is now ordered so
that no switch-gate drop runs through the plate section, and every control line carries at most
0.42 fF to any plate.

**The two Cff banks coupled through the switch row.** With XF0 beside XF1 and XMT0 beside XMT1
there were 4.05/4.33 fF between the banks' bottom plates and 1.42/1.57 fF between their tops. One
bank floats while the other swings, so part of one frame's input was summed into the next, and
T(11) read beyond 0.32 step at tt. Removing only those four capacitors from the extracted netlist
gave 0.124 step. The Ck switches now sit between the two banks' switches, the bank-to-bank
coupling is under 0.3 fF at the bottoms and 0.5/0.6 fF at the tops, and T(11) reads 0.092 step
at tt (latch-input figure).

**The comparator's trims overcompensated.** Its drops are 5.4 um shorter than in the second
layout, and the old trims left OP at 48.04 fF against ON at 45.36 fF. They were refitted with
`signoff extract` at about 0.15 fF a micron of track, and every pair now agrees within 0.04 fF.

**One PMOS order doubled the offset run's iterations.** With the switch row's PMOS in the order
XF0, XT1, XV1, XT2, XV2, XF1 the tt offset run took 114337 Newton iterations against 48326 for the
order XT1, XF0, XV1, XT2, XF1, XV2, with about the same number of time points; its first 1.2 us
took 26870 iterations against 1324. The extra work is a Newton chatter of about 0.1 mV on FFSEL,
FFSELB and LRESET in the schematic sequencer, which carry only device capacitance. Removing
either the APPLY and APPLYB or the SUM and CA parasitics cured it, VSSA shields between the switch
tracks did not. The cause is not understood, so a 1.2 us extracted run (about 5 s when healthy)
screens every layout change.

**T(10) at ss_cold ran to the search edge with the latch-input figure.** On the third layout the
latch input at the nominal T(10) was -27.4 mV in frame 2 and -14.1 mV in frame 7, a slope of
0.89 V/V against 1.4 to 2.1 V/V for the other thresholds at that corner, so the line through the
two points landed beyond the search range (0.32 step). The two points came from opposite Cff banks,
since a threshold was read every fifth frame. The second layout shows the same pattern, smaller
(-7.7 and -0.4 mV, T(10) 0.170 step). Starting the sequence at 4.5 us, removing the remaining
bank-to-bank capacitors, or removing the Cff bottom- or top-plate parasitics left it; removing the
293 capacitors on the comparator's nets brought the row to 0.107 step, but that leaves the
preamplifier unloaded, so it only points at the comparator's wiring. The decision figure below
does not extrapolate, so it does not run away this way.

**One wrong decision is left on the third layout (review L5).** With the counting sequencer,
q_codes on the extracted core made 1 wrong decision of 84 at tt and none at ss_cold (`signoff sim
signoff/quantizer.toml q_codes`, nominal, 2026-12-25). The wrong one is case 2, the second frame's
first decision at T(4), with y 0.2 step from the threshold. On the extracted core the latch input
moves 0.06 to 0.2 V a step against 0.3 to 0.6 V on the schematic, because the preamplifier gives
about 7 times its input at LCK instead of about 25, and the latch flips near -8.5 mV of latch input,
about 0.12 step at the sum. So the drawn comparator's own offset takes most of q_codes' 0.2-step
margin, and the fix lies in the comparator's wiring, not in the threshold order
(signoff/pending, quantizer-extracted-decisions).

**comparator_offset misses on the extracted core.** `make extracted` at tt (2026-12-25) read 0.032
to 0.32 step over 30 seeds, 8 over the 0.25 limit and seven at the search edge, where the schematic
core reads at most 0.145. The latch flips between -23 and +28 mV of latch input over the seeds.
On the schematic the preamplifier's gain at LCK (about 25) divides that to under 0.1 step, on the
drawn core (about 7) it does not, so the cause is the same as that of the wrong decision above:
the preamplifier's outputs are loaded by the comparator's wiring. Not fixed yet; the comparator's
tracks and the latch inputs are where the fix lies (signoff/pending, quantizer-layout).

## Offset from the latch decision

**The offset figure left the latch out (review L9).** benches/review/offset_decision.sp closed
each threshold by CMP decisions to a 0.04-step bracket and reported its middle; the preamplifier
output only steered the next input. At tt, seed 1, the former figure was 0.0670 step and the
decision figure 0.0771. A run took 16 frames against 11, because only one comparison of a frame
can sit near a flip and an input is summed two frames after it is chosen, so 72650 Newton
iterations against 49754 at tt, and the locked rows kept the former figure for CI's time.

**The offset rows take the latch decision.** benches/offset.sp now closes each threshold by CMP
decisions to a 0.04-step bracket and reports its middle, and prints each threshold's latch-input
zero beside it. Three changes bring a run near the former 11 frames. Closed thresholds leave the
turn T(1), T(17), T(10), T(12), T(11): the frame before a read keeps the path and input of the
threshold before it in the turn, repeating its bracket middle once that one is closed, so a third
decision costs one or two frames rather than a whole turn. Every threshold's first decision sits
at the flip typical of the schematic (+0.04, +0.05, +0.025, -0.04 and +0.085 step from seeds 1 to
4 at the four corners), and the second 0.04 step away on the side the first points to. After that,
every decision of every threshold bounds the latch input at which the one latch flips, and the
next input is where the threshold's latch input reaches the middle of those bounds, with bisection
on a 0.04-step grid as the fallback. A run that has not closed every threshold by frame 40 prints
no figure and fails. Paired schematic runs against offset_decision.sp, seeds 1 to 4 at the four
corners (`signoff sim signoff/kouvel.toml offset` and `offset_decision --samples 4`, 2026-12-25):
79 of 80 brackets overlap, the worst run read 0.181 step (ff_cold, seed 4) against 0.153, and a
run took 11 to 20 frames and 59654 Newton iterations on average, against 76960 for
offset_decision.sp and 50346 for the latch-input figure (seeds 1 and 2). Seeds 5 and 6, which did
not set the start points, took 13 to 16 frames. At tt, seed 1, the latch-input figure read 0.0670
step (T(10) 0.0033, T(12) 0.0224, T(11) 0.0154, T(1) -0.0527, T(17) 0.0670) and the decision
figure 0.065 (0.020, 0.030, 0.045, -0.060, 0.065); the latch flipped between 3.2 and 7.1 mV of
latch input.

**The two feedforward banks flip apart.** With every input held for 21 frames (schematic, ff_cold,
seeds 1 and 2, scratch runs) the latch input alternates with frame parity, that is with the Cff
bank summed, and repeats within 0.5 mV. At seed 2 T(17) and T(1) differ by about 0.016 step
between the banks, at seed 1 by 1 to 2 mV. A threshold read every fifth frame alternates banks,
so each bracket holds decisions of both; this is why T(17) at that seed read [0.125, 0.165] here
and [0.077, 0.117] in offset_decision.sp, the one pair of brackets that did not overlap.

**The drawn core's first decision figure did not close at ss_cold.** On the extracted core the
latch input moves 0.06 to 0.2 V a step (0.3 to 0.6 on the schematic), its flip level differs
between thresholds, and plain bisection from a bracket of 0.082 step ended on 0.041 step at a
26-frame limit. Bisection now steps on a 0.04-step grid, and a run may take 40 frames.

**Steering at ss_cold.** The latch-input gain there is about four times the tt value, so the tt
start gain threw the second point to 0.31 step and runs needed 18 to 22 frames. The first step is
now limited to 0.12 step and the last measured slope replaces the start gain (17 to 19 frames).

**An operating point at t = 0 cost more than the ramp.** Gmin and source stepping both failed at
tt for two seeds, ngspice fell back to a transient operating point, which took 3010 iterations
against 1340 for the ramp and 1.5 us settle, and one seed stopped in it at node vcm. The ramp
stays.

**One schematic offset run stopped, and the testbench moved to KLU.** In the run of .ci/run at
1048d9f, seed 6 at ss_cold stopped with a time step too small at 4.18331 us, the step-2 LCK rise
of frame 13, at node vcm, with the sparse solver; it stops at the same point every time. This is
the edge where the threshold-order count sets its second latch, and the same edge stopped a
schematic offset run at ss_cold, seed 1, with the latch-input figure (above). Copies of the run ran through with KLU, with
rshunt 1e12, with trtol 3 and with looser vntol and abstol, all with the same figure (0.06 step),
and stopped at the same point with gmin 1e-11. So the stop again follows the exact sequence of
time steps, not one setting. KLU changes only the linear solver's round-off, takes the same
Newton iterations and about 2% less time, so the offset testbench selects it. The whole row then
ran through, and 116 of 119 seeds gave the same figure (doc/verification.md). Like the
whole-circuit stops, the cause is not found, and another seed may stop with KLU.

## CI time

**CI needed about 800 CPU minutes at a673fd8.** With the whole-circuit runs at trtol 1 the dc row took
489 CPU minutes, the offset row 214, the sine 79 and power 11 in the rehearsal of .ci/run at
a673fd8 (104 minutes in all, doc/verification.md). The drawn
core's row is now nominal at the four corners (4 runs instead of 30), and its configuration runs
on two cores beside the modulator's, which takes every core, so that its single-threaded DRC,
LVS and extraction no longer hold seven cores idle. The 75-minute budget needs trtol 7 (above),
a cheaper sequencer and a cheaper offset method (signoff/pending, ci-time).

**CI at f2f064b: about 630 CPU minutes and 82 minutes.** The same modulator decks as at a673fd8
took dc 387, offset 158, sine 63 and power 10 CPU minutes, 12 to 26% less than then, which is the
machine's state, not the decks (doc/verification.md); the drawn core's row took 9. With the wider bars
its offset runs took 2.1 to 2.4 minutes (2.7 to 3.3 at a673fd8). The budget is still missed by about 80
CPU minutes and 7 minutes.

**One slow delay pair in place of four.** The sequencer's two reset delays, LCK to LCKD (the
latch's reset pulse after each decision, and DONE in step 3) and APPLYN to APPLYND (the reset
for about 3 ns after APPLY rises), were each four q_dly pairs of 0.8 um inverters, so every LCK
edge and APPLY's rise switched eight slow nodes one after another, and ngspice followed each with
its own run of short steps. Time points of a scratch 20-frame dc run at tt, fast, +0.75 FS
(CI's deck of the run at 9dcb525, trtol 1, 2026-12-25), counted in the twelve half periods of CKL
of a frame after reset release, were 8, 163, 9, 165, 89, 98, 90, 94, 111, 146, 8 and 8 (990 a frame;
the LCK edges are the fifth to tenth, TRK's fall and APPLY's rise the fourth); with each chain a
single pair of 1.6 um inverters they were 9, 163, 8, 147, 66, 82, 67, 79, 92, 141, 8 and 8 (870),
and the run took 90000 Newton iterations against 102938, with the same code at every TRK fall and
x1 within 2.7 uV. A fast restoring inverter in the three remaining q_dly and in the clock
generator's four delay pairs took 2% more off (87115), and was not adopted: it moves the
integrators' phase timing for little. The design's pair (q_dlyl: PMOS 0.6/2 um, NMOS 0.3/2.6 um,
the NMOS longer so that the rising delay is not the shorter) gives 2.8 ns rising and 3.2 ns
falling at tt and 1.9 to 4.6 ns over the four corners, against 2.6 to 2.7 ns and 1.8 to 4.0 ns for
the four pairs (a scratch delay bench of both, nominal, loaded by two NAND2 inputs each), so each
pulse is a little longer and nothing in the order of the sequence moves. With that pair the whole
dc runs at tt, fast mode (`signoff sim signoff/kouvel.toml dc --corner tt`, 2026-12-25) gave the
same code at all 73 TRK falls as CI's runs at 9dcb525, x1 within 3.8 uV, in 346910 and 346332
Newton iterations against 377452 and 375472 (-0.75 and +0.75 FS): 8% fewer iterations, and each
3% cheaper for the 24 transistors fewer. The longer pair saves less than the 1.6 um one of the
scratch run, whose pulses (1.7 to 2.1 ns at tt) were shorter than the four pairs'; shorter pulses
were not taken, since the latch's and preamplifier's reset would have less time than before. q_codes reads 0 wrong
decisions of 84 at tt and ss_cold on the schematic with it (`signoff sim signoff/kouvel.toml
q_codes --corner tt,ss_cold`, 2026-12-25), and on the extracted core (signoff/quantizer.toml) 1
wrong at tt, the same case 2 as before (the second frame's first decision at T(4)), and 0 at
ss_cold. comparator_offset_drawn, nominal on the extracted core, reads 0.185, 0.105, 0.143 and
0.185 step at tt, ss_hot, ss_cold and ff_cold (0.105 to 0.185 before), in 4.1 to 5.1 CPU minutes
a run. The netlist has 24 transistors fewer, so every mismatch
draw after the quantizer's control follows a new order and each seed of the offset rows is a new
draw of the same devices: at tt, seeds 1 to 4 read 0.14, 0.105, 0.10 and 0.145 step against
0.065, 0.145, 0.105 and 0.06 before, with 11 to 18 frames a run and about 14% fewer iterations a
frame (`signoff sim signoff/kouvel.toml offset --corner tt --samples 4`). The whole rows' figures
and CPU minutes are in doc/verification.md.

**A dc run stopped at trtol 1 after the sequencer changed.** In the run of .ci/run at aa7064a
the dc run at ss_cold, slow mode, +0.75 FS stopped with a time step of 2.5e-21 s at 10.158 us, 8 ns
after a PH1 fall, with the kit's vmax warnings from both bias resistors just before: the signature
of the stops at trtol 7 (above). Run again from its run folder it stopped on the same time point.
It is the first whole-circuit run to stop at trtol 1 in the CI runs and scratch runs on record;
the same case ran through at 9dcb525 with the four delay pairs (0% of FS). The delay pair changes
no decision in the tt runs (same codes at every TRK fall), so the stop follows the step sequence,
not the circuit's behaviour, as the stops at trtol 7 did. Its cause is still not found; the row's
point stands in signoff/pending with the other 15 runs' figures. A copy of the run with a largest
step of 1.99 ns instead of 2 ns, and a copy of the -0.75 FS case beside it, were started and
stopped unfinished for the session's time.

**The offset testbench at reltol 1e-3 stopped even with KLU.** With `.option klu reltol=1e-3` in
benches/offset.sp (new sequencer, scratch `signoff sim` at tt, 2026-12-25), seeds 1 and 3 stopped
with a time step too small at node vcm (two stops in each log: seed 1 at 2.30 and 1.75 us, seed 3
at 2.59 and 1.82 us), as runs had with the sparse solver (above), so the offset
testbench stays at the configuration's reltol of 1e-4.

**KLU did not speed up the integrator deck.** With `.option klu` in benches/model_integrators.sp
the short integrator check read the same gain (1.00212) in 67 s against 66 s with the sparse
solver (scratch run, 2026-12-25), so the deck keeps the sparse solver.

**The model's planted fault is aimed at a short bench.** integ1_ci_small (Ci1 drawn 33.46 um
square) first failed model_sndr_fast, which reruns the model testbench's 5 samples at ss_hot
after every row, about 10 minutes on five cores at the end of CI. It is now aimed at
kouvel.integ1_check (`make check-integ1`): the model testbench's own integrator deck at tt, nominal,
two segments of eight frames from 1.2 us, fitted for the gain, the input's delay and a constant.
It reads 1.00212 (residual 0.0014 step rms; review L13's fit of a sine record gave 1.0024) in about
a CPU minute, and 1.18914 on the patched copy, where it fails; in `signoff run --only faults` the
clean copy passed and the patched one failed with its message (2026-12-25, scratch run stopped
once the check began a clean run of every row). The model testbench reads the same gain at each
corner and seed, and the model's SNDR rows fell to 56.9 to 60.8 dB on the patched copy (seeds 1,
2 and 4 at fc83deb, doc/verification.md).

**Neither the bias loop nor its resistors start the stops.** At every stop of this kind the
log ends with the kit's vmax warning from both bias resistors, so the bias loop was tried first
(scratch runs with `signoff sim`, one ngspice thread each, 2026-12-24):
- 0.6 pF from each of the loop's gate lines to its rail. The two dc cases that stop early at
  xtrtol 7 (ff_cold, fast, -0.75 FS at 1.55 us and ss_cold, slow, +0.75 FS at 2.96 us) ran past
  their stop, but in the whole dc set at xtrtol 7 three of the four tt runs then stopped (at 5.2,
  16.8 and 31.0 us). The offset testbench at reltol 1e-3 stopped in 2 of 8 runs without the
  capacitors (seeds 1 and 2 at the four corners) and in 4 of 120 with them, two inside the
  20 ns supply ramp and two on the LCK rising edge of a frame (1.75 and 2.75 us). The 116 runs that ended took 22811 Newton iterations on average, against
  about 50000 at reltol 1e-4.
- Both bias resistors over an nwell at VDDA, so that neither end sits at its body's potential.
  The ff_cold dc case and the stopped offset seed ran through, but two of the first six dc runs
  at xtrtol 7 (tt, fast, both inputs, at 1.95 and 2.42 us) and one of the first 24 offset runs at
  reltol 1e-3 (tt, seed 15, at 1.75 us, the LCK edge of frame 2) stopped.

Neither change went in. With itl4 at 100 instead of 10 a stopped offset run (tt, seed 19,
reltol 1e-3) took exactly the same Newton iterations and stopped on the same time point, so no
Newton solve had run into the iteration limit before the stop. The step is cut by something
else, most likely the truncation estimate, and the resistors' warning marks where the last
solves wandered, not where the trouble starts.

## Logic flow

**Routing took 13 minutes on the platform's tracks.** The stock flow's ihp-sg13g2 tracks do not
fall on the cells' grid, and global and detailed routing took 173 and 597 s of a 14-minute run
(one core, scratch run, 2026-12-25). With tracks at 0.48 um across and 0.42 um up on Metal1 to
Metal5 (flow/make_tracks.tcl) and 30% of every layer held back in global routing, they take 31
and 185 s, the whole flow 4.7 minutes, and the router ends with no violation.

**The DAC bits and PH1 leave one edge, and the analog needs them in order.** A DAC unit may only
change its reference while phase 2 is off, and phase 2 starts 0.94 ns (ff_cold), 1.37 ns (tt),
1.86 ns (ss_cold) and 2.08 ns (ss_hot) after PH1 falls at clkgen's input (clkgen alone behind
1 kohm, with 200 fF on PHI1, 300 fF on PHI2 and 100 fF on PHI2E; scratch runs, 2026-12-25). In
the transistor runs every logic output leaves d_cosim at the same instant, so nothing there shows
a skew. The constraints therefore hold every DAC bit to within 0.9 ns of PH1's fall at both
standard-cell corners, a data check that the flow meets with 0.49 ns to spare at the slow corner.

## Logic testbench around the model

**A PH1 fall without a code load was counted three times.** An early cut of benches/logic_bench.sv
dropped RSTN on the CKL edge that it was watching, so the reset's own PH1 fall looked like a frame.
A fall is now counted only while RSTN stays high. A start-up check that the integrators move after
IRST also failed, because VIN sat at the exact level of code 11, u - v was zero and x1 stayed at
zero; the input is now set 0.3 step off the code's level.

**The model read IRST in a race when RSTN fell with PH1 high.** The reset drops PH1 and raises IRST
in the same instant, and the model copied IRST at PH1's fall. The testbench never relied on that
frame, but the model now also clears both integrators whenever IRST is high at the end of phase 2.

## In-band noise

ngspice has no periodic noise analysis, so the noise figures here are an estimate from .noise.
benches/noise.sp holds each phase of the two integrators in its DC configuration (integ1 and
integ2 with the phase levels on their clock ports, the preamplifier amplifying with offset
storage open) and reads the charge that each phase leaves behind. Phase 1 gives the charge on the
units' top plates as phi1e opens, read inside cap_cmim, and phase 2 the charge on Ci1 as phi2
opens. The part of each density inside the band enters directly. The part above fs/2 aliases into
the band as white noise, which is a fraction 2(fB - flo)/fs of it. The band starts at bin 2 of
the model's 65536-sample record (153 Hz fast, 38 Hz slow), the lowest bin that the SNDR
measurement counts. The second integrator is referred back through (1 - 1/z), which keeps 3.3e-4
of a white noise's in-band power, and the preamplifier through (1 - 1/z)^2, which keeps 2.0e-7,
with the summer's gain of 0.174. The DAC sits at code 13 (0.53 FS), near the rms level of a
-3 dBFS sine. Devices are nominal, so VCMI's noise cancels between the two sides.

Two checks run with every estimate. The phase 1 charge integrates to 1.041 (tt) and 1.052
(ss_hot) times 2kT/Cs, against 1.03 expected from the 60 fF top-plate wire, so the fully-on
sampling switches make their whole thermal noise. One rppd and one rhigh, each on a 2 pF cmim,
integrate to 0.997 of kT/C between them, so both poly resistors make noise in .noise. The bench
selects the sparse solver because ngspice refuses .noise under KLU.

The table gives the shares at the input in 1e-12 V^2 (differential), from `signoff sim
signoff/kouvel.toml noise --corner tt` and `--corner ss_hot` at b1c3efb on 2026-12-25, schematic.
The tt run took 55 CPU seconds and the ss_hot run 37.

| share | tt, fast | tt, slow | ss_hot, fast | ss_hot, slow |
|---|---|---|---|---|
| sampling switches and units, phase 1 | 20.0 | 20.0 | 30.1 | 30.1 |
| switches and the rest of phase 2 outside OTA1 | 12.2 | 8.9 | 17.1 | 11.5 |
| OTA1, white (thermal, and flicker above fs/2) | 94.3 | 95.8 | 88.9 | 98.5 |
| OTA1, flicker in the band | 457.9 | 426.7 | 586.5 | 551.3 |
| input resistors, 1 kohm a side | 22.8 | 22.8 | 16.8 | 16.8 |
| reference resistors, 50 ohm | 0.10 | 0.05 | 0.09 | 0.05 |
| leakage into the virtual ground | 0.005 | 0.016 | 0.001 | 0.003 |
| second integrator (OTA2, C2s, switches) | 0.31 | 0.30 | 0.36 | 0.36 |
| preamplifier | 0.001 | 0.001 | 0.001 | 0.001 |
| total | 607.6 | 574.5 | 739.8 | 708.6 |
| below a -3 dBFS sine (0.16 V^2) | 84.2 dB | 84.5 dB | 83.4 dB | 83.5 dB |
| noise_rms for the model, a sample | 3.09e-4 FS | 3.01e-4 FS | 3.41e-4 FS | 3.34e-4 FS |

The switch, resistor and OTA1 white parts add up to 1.5e-10 V^2, the architecture's 6kT/(Cs OSR).
OTA1's flicker does not fit its budget: at 4.3e-10 to 5.9e-10 V^2 it is 8.5 to 12 times the
budgeted 5e-11 and three quarters of the total, which leaves 3.4 to 4.5 dB between the noise and
the specification's 80 dB SNDR. Most of it comes from the input pair (40u/0.5u PMOS), 0.59 uV/rtHz
each at 100 Hz at the Ci1 output, and the PMOS current sources XMP5 and XMP6, 0.32 uV/rtHz each
(scratch run of the bench's phase 2 at tt, fast mode). The rppd of the bias cell and VCMI was not
broken out, since its noise is common to both sides. Left out are OTA1's output noise in phase 1,
the summer's sampled noise, the offset-storage kT/C and the StrongARM. They enter at the second
integrator or at the quantizer, where a sample's variance reaches the band times 3.3e-6 and 2.0e-9
(in input volts), so they would need 0.5 mV rms at x1 and 4 mV rms at the preamplifier to add 1e-12
V^2.

**The gate leakage's shot noise first swamped the flicker.** In a stationary phase 2 the virtual
ground floats, so the shot noise of the input pair's gate current integrates on it and rises as
1/f^2. At 100 Hz the input pair's igs and igd gave 1.87 and 1.02 uV/rtHz at the Ci1 output
against 0.59 uV/rtHz of flicker (same scratch run). The real integrator accumulates that charge
as a small input current, so the bench takes the gate and junction leakage sources of the devices
on the virtual ground out of the phase 2 charge and refers them through the integrator's gain
(2 pi f/fs), which leaves the leakage row above.

**Conductances could not hold the virtual grounds.** With 1e-11 or 1e-10 S from each virtual
ground to VCMI ngspice found no operating point and fell back to a transient one, which left
OTA1's outputs 0.31 V apart (1e-11 S), and the bench took 7 minutes. 1e-9 S converges but sets a
noise-gain corner at 40 Hz, inside the slow band. Each floating node now takes its operating
point through a 1e9 H inductor, which makes no noise and is open at every frequency integrated.

## Power by block

The power rows measure the whole modulator, so benches/review/power_blocks.sp splits the analog
power by block for the datasheet. Every block is its own instance with its own VDDA source, ramped
from 0 V in 0.5 us as in the whole-circuit testbenches, and is biased, clocked and loaded as in
kouvel_analog. The bias cell feeds OTA1, OTA2 and the preamplifier, and its three output currents
pass through ammeters. PH1, FFSEL, IRST, SLOWQ and the DAC bits come from sources with 0.3 ns edges
behind 1 kohm, as the logic's bridges do. The clock generator drives its real loads: the six
bootstrapped switches, the switches and DAC units of integ1 and integ2, the OTAs' common-mode
switches and the feedforward switches of two q_summer instances. The bootstrapped switches drive
the 17 unit switches a side with their wire estimate and the summation's four feedforward
switches. The input sits at mid-scale and the DAC code is 8 and 9 in turn, so x1 stays near zero.

OTA1 and OTA2 are read at the supplies of integ1 and integ2, which also feed the DAC bit inverters
(only bit 8 moves, once a frame), the reset inverters (quiet in the window) and the switches' wells.
The preamplifier sits on the two summation nodes with the StrongARM as its load, held in offset
storage at the step 0 levels. Its supply current is that of its tails and bias branch, which no
switch state changes. The summation and the latch are on a supply of their own that is not reported.
Their controls also sit at the step 0 levels, and only the feedforward switches follow the clocks.

OTA1's switched-capacitor common-mode loop takes about ten frames to forget the cold start, so
the means are taken over two frames (one FFSEL period) starting 9 frames after the first clock.
The deck prints OTA1's change from the two frames before as a check. It was 0.31 uW in fast mode
and 0.02 uW in slow mode. The means are integrals over the window, because ngspice's avg does not
interpolate at the window's ends.

The table comes from `signoff sim signoff/kouvel.toml power_blocks --corner tt --at slow=0,1`
at 97708d9 on 2026-12-25, schematic, tt (1.2 V, 27 C). Each run took 29 CPU seconds.

| block | fast mode (uW) | slow mode (uW) |
|---|---|---|
| OTA1 (integ1's supply) | 110.0 | 31.6 |
| OTA2 (integ2's supply) | 45.3 | 13.0 |
| preamplifier | 32.0 | 9.6 |
| bias cell with VCMI | 24.4 | 11.3 |
| clock generator and switch drivers | 3.2 | 0.80 |
| bootstrapped switches (six) | 7.6 | 1.87 |
| VDDA, sum of the blocks | 222.4 | 68.1 |
| references (VREFP, VREFN and VCM) | 4.1 | 0.99 |
| analog power, sum | 226.5 | 69.0 |

The bias cell's row includes the three reference currents that it delivers, 5.84 uW each in fast
mode and 1.47 uW in slow mode. Added to their blocks, OTA1 takes 115.8 uW in fast mode. Only the
output mirrors follow SLOWQ, so the cell's own 6.9 uW stays the same in both modes. The references
row covers the DAC, the integrators and the two summers held at step 0. VREFN absorbs the charge
that the units bring down from the input's level, so its share is negative (-0.69 and -0.17 uW).

In the run of .ci/run at 1048d9f (doc/verification.md) the power bench gave 237.69 uW in fast
mode and 71.87 uW in slow mode for the whole modulator, of which VDDA took 233.19 and 70.79 uW and
the references 4.50 and 1.08 uW. The sum of the blocks' VDDA is 10.8 uW (4.6%) lower in fast mode
and 2.7 uW (3.8%) lower in slow mode. This difference is the switching that this testbench leaves
out or holds still. It contains the quantizer's sequencer and threshold gating, the threshold
units and the summation switches that they drive, the StrongARM's three decisions a frame with the
SR latch, and the DAC bits that data-weighted averaging rotates. The logic's bridges are ideal and
count in neither figure. All of these follow the clock, and the difference falls by about 4 times
in slow mode, as the frame rate does. The power bench's input (u = 0.025 FS) also differs slightly
from the mid-scale input here.

## Model parameters from the block decks

The model's command testbench (benches/model.sh, which runs `python3 -m kouvel.model_bench`)
simulates the blocks at the corner and seed that signoff gives it, writes one parameter file for
each mode into its run folder, and runs the model on the -3 dBFS sine in both modes. Every
parameter comes from a deck of that run:

| parameter | deck | how |
|---|---|---|
| integ1_gain, integ1_leak, input_delay | benches/model_integrators.sp, each mode | fit of 18 x1 steps, read at TRK's fall |
| integ2_gain, integ2_leak | the same run | fit of 18 x2 steps |
| swing | the same run | the lower of the highest x1 and x2 while both are pushed up 2.5 steps a frame |
| unit0 to unit16 | the same run | each unit's cmim as the kit's mismatch drew it (both sides, each over its own Ci1), mean 1 |
| offset1 to offset17 | benches/offset.sp, fast mode | T(1), T(10), T(11), T(12) and T(17) closed by latch decisions; the others on the line between |
| memory | benches/review/q_memory.sp, fast mode | minus memory_pct over 100 |
| toggle_error | (fitted, not used) | 0 |
| noise_rms | benches/noise.sp, both modes in one run | noise_rms_fs of the mode, an estimate from .noise |

**The integrator deck runs open loop, in segments.** Both integrators sit with their DAC units,
bootstrapped sampler, clock generator and bias cell, and the quantizer's Ck1 and Ck2 load x1 and
x2 through switches while TRK is high. The DAC bits come from sources: they are the codes of an
ideal loop on the same sine, rotated as DWA does, so x1 stays within about 1.5 steps and 3 to
16 units change from one frame to the next. Without the loop an OTA offset piles
up (1 mV is 0.01 step a frame on x1, and x2 sums that again), so IRST clears both integrators in
the phase 2 that ends every eighth frame. The sine spans one period over the three segments,
0.9 FS a microsecond at its steepest in fast mode, so a 5 ns input delay shows up as 0.04 step
and not as the 0.005 step of a -3 dBFS, 25 kHz sine. A fast-mode run takes 40 frames and a slow-mode one
32.

**A start while VCMI still settled spoiled the fit.** With the levels starting 0.6 us after the
clocks, the fit left 0.014 step rms at ss_hot, nearly all of it in the first segment (0.043 step
on its second step). Without that segment the same record fitted to 0.0006 step. The levels
now start 2.2 us after the clocks. The first step after each IRST is left out as well: it came
out 2 to 3% short in fast mode (14% in the very first segment of the first cut) and 0.1 to 0.6%
short in slow mode, and the loop meets such a step only at start-up.

**One large push measures OTA1's slewing, not its swing.** The first cut drove x1 to its limit
with steps of 8 to 12 steps a frame. From +10.9 steps, a frame with u - v of -11.5 steps moved
x1 only to +8.05 steps, and the next one to -3.35 (ss_hot, scratch run), so OTA1 was still
slewing a frame later. The swing frames now push both integrators up by about 2.5 steps a frame.
At ss_hot (nominal devices) x1 stops at 9.8 steps in fast mode and 10.3 in slow mode, and x2
above that, far beyond the 1 to 2 steps of normal operation.

**The bench agrees with review L13 at typical and reads 0.3% high at ss_hot.** Fast mode,
nominal devices, `signoff sim signoff/kouvel.toml model --corner tt --samples 0 -j 1` and the
same at ss_hot (2026-12-25, schematic decks):

| corner | integ1_gain, bench | L13 fit | input delay, bench | L13 fit | fit residual, bench |
|---|---|---|---|---|---|
| tt | 1.0028 | 1.0024 | 3.38 ns | 3.6 ns | 0.0004 step |
| ss_hot | 0.9933 | 0.9907 | 5.06 ns | 5.6 ns | 0.0013 step |

In slow mode the bench gives 1.0038 and 3.45 ns at tt and 1.0022 and 5.47 ns at ss_hot. The L13
figures come from whole-circuit sine records, and the bench differs from them where OTA1 is
slowest. At ss_hot in fast mode x1 is still moving when TRK falls: after Ck1 and C2s have loaded it, x1
at TRK's fall lies up to 0.0027 step (0.0013 rms) from where it stands 10 ns before phase 1
ends, against 0.00007 step in slow mode (nominal record). That read error follows x1 itself, so
it lands in the fitted gain and in the residual, whose 0.0013 step rms it matches, and the
bench's Ck1 is a lumped capacitor on VCMI where the real one charges the summing node. The input
delay comes 0.2 ns (tt) and 0.5 ns (ss_hot) short. The bench's sine moves eight times faster than
the record's, so its delay is the better determined one, but the bench also leaves out the
feedforward switches that sample the same input. Neither cause was tested on its own. At 0.3%
in gain and 0.5 ns in delay the model's SNDR does not move (the loop runs from 0.3 to 1.10 with
no overload, below).

**The toggle term is fitted but not used.** The fit has a term in the number of DAC units that
change, which the sampler testbench's scatter and review L13 point to. At ss_hot (nominal, fast)
it reads 1.0e-4 +- 1.3e-4 step a unit, at tt 2.4e-5 +- 3.7e-5, against 1.0e-5 +- 0.7e-5 in
review L13. The bench's error is larger than the whole effect, and a value of 1e-4 step (1.2e-5
of FS) would by itself take the SNDR to about 78 dB (L13's loop model), so toggle_error stays 0
and the fitted figure is printed beside it.

**Five thresholds are measured and twelve set between them.** A copy of the offset testbench with
all 17 thresholds in its turn took 6.9 CPU seconds a frame at ss_hot (scratch run, CI busy), and
five thresholds already take 11 to 20 frames, so all 17 would cost 5 to 8 CPU minutes a sample on
their own. The bench runs benches/offset.sp as it stands and sets T(2) to T(9) and T(13) to T(16)
on the straight line between their measured neighbours. What one threshold has of its own comes
from its threshold units, 0.52% a unit (1.93 um cmim), about 0.005 step a unit and 0.015 step
over the 8 units between neutral and the outermost threshold. That is under the testbench's own
0.04-step bracket, and the model hardly notices offsets at all: 0.5 step on T(9) alone gives
105.7 dB.

**Offsets and memory come from fast mode.** Offset storage takes out the preamplifier's offset in
both modes, and the slow mode gives the preamplifier four times the time at a quarter of the
current, so both decks run once, in fast mode, for both parameter files. They cost 1.6 to 2.8
and about 1.4 CPU minutes a sample at ss_hot (doc/verification.md), and a second mode would add
that again.

**An overload is measured, not stopped.** model_tb stopped at the first frame with VALID low, so
a loop that overloaded gave no figure at all. It now takes STOP_ON_INVALID, which the bench turns
off: the frames with VALID low stay in the record with whatever CODE holds, the figure is that of
the code stream as delivered, and the bench prints how many frames it lost
(invalid_frames_fast, invalid_frames_slow). `make model` and the tests keep the stop.

**The loop overloads once the first integrator's gain passes about 1.1.** In model runs with the
other parameters nominal and a 5.6 ns input delay, a gain of 0.3 to 1.10 gives 100 to 111 dB,
1.12 loses 14 frames in fast mode (90.2 dB), 1.15 loses 63 (64.9 dB) and 1.19 loses 245 (56.0 dB).
Ci1 therefore must not come out more than about 9% below the 17 units it integrates. The
planted fault tests/faults/integ1_ci_small.patch draws Ci1 33.46 um square instead of 36.46.
