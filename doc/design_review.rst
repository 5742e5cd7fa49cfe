Kouvel design review
====================

The plan was reviewed twice against the specification and its locked limits, by reading and
arithmetic with small behavioural loop models. Each finding below has its failing case, its
severity, the fix that the design carries, and the test or run that covers it. Runs named here are
``signoff sim signoff/kouvel.toml BENCH --corner CORNER`` from the project's root, on the schematic.
A run that has not been made is said so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - THR changes at the step start and LCK rises at mid-step, so each preamp stage has
       16.7 ns. Two 4 ns stages keep 8% of a 2-step threshold move, which is 0.16 step of
       hysteresis on top of a 0.13-step offset.
     - blocks comparator_offset and model_agreement
     - Preamp memory at LCK under 1% of a 2-step change at every corner and speed.
     - ``q_memory`` at tt and ss_cold, both speeds: at most 0.34% of a 2-step change is left at LCK (ss_cold, fast), and the decision follows in all four. ``preamp_ac``: each stage's storage loop has at least 94 degrees. The offset bench bisects all three comparisons in the real sequence: worst 0.148 step over 30 seeds at each of the four corners (CI run at ba0b2ca, schematic).
   * - R2
     - The threshold was applied during offset storage, so comparison 1 was against zero. Last
       code 14 with y at level 14 returned 17.
     - blocks dc_accuracy and sine_tracking
     - THR stays neutral during TRK and IOS and takes T(j1) at the start of step 1.
     - ``q_codes`` at tt and ss_cold: 10 cases with x1, x2 and u held for last codes 3 and 14 and the true code across the window, 60 decisions, no error.
   * - R3
     - After reset the code starts at mid-scale and the integrators at zero, so at -0.75 FS x1
       reached 5.9 steps and x2 11.8 steps.
     - blocks model_agreement, costs dc margin
     - IRST holds for 6 frames after RSTN.
     - ``make test-logic`` checks IRST timing against reset and speed changes (passes). The dc
       bench prints the EDGE count and the x1 and x2 peaks: over all 16 dc runs at most 4 edges
       in 64 codes, x1 at most 1.52 steps and x2 at most 0.99 steps (ff_cold), CI run at
       ba0b2ca.
   * - R4
     - At ss_cold minimum-length transmission gates were expected to be off near mid-rail, and
       the StrongARM starved.
     - blocks dc_accuracy at ss_cold
     - Boosted gates for the input and feedforward switches, sized transmission gates near VCM,
       NMOS switches at the 0.3 V OTA input common mode (VCMI).
     - ``sw_res`` at ss_cold: the boosted unit switch has at most 2.05 kohm over 0.2 to 1.0 V
       and a 1u/2u transmission gate at most 23.5 kohm (6 ns on C2s). ``q_latch`` at ss_cold: 1 mV resolves correctly. The dc runs at 0 and +-0.1 FS at ss_cold are not written yet.
   * - R5
     - CI time: a slow sample has 24 CKL cycles, and the plan assumed the same CPU a sample as
       fast mode.
     - risks the 120-minute CI limit
     - CKL and CKS are digital oscillators in the d_cosim testbenches, the reset comes 1.5 us
       after the supply ramp, and the CPU time of a sample is measured in both modes.
     - One whole-circuit sample takes 20.6 s in fast mode and 24.2 s in slow mode at tt (CI run
       of 2026-12-23, eight single-thread runs on eight cores; doc/verification.md). Settling
       was cut from 16 to 8 codes.
   * - R6
     - OTA1 offset refers 1:1 to the input, and the plan allowed 8 mV, the whole dc limit.
     - costs margin
     - OTA1 input pair 40u/0.5u (20 um^2 each).
     - ``ota1_offset`` over 30 seeds at ss_cold (make review): -2.58 to +1.88 mV, sigma
       1.02 mV. A whole dc run at the worst seed (16, ss_cold, fast, -0.75 FS, every device with
       its mismatch draw, scratch run at trtol 1, 2026-12-24): 0.1838% of FS, one code in 64.
   * - R7
     - The boxcar's droop (0.74% of FS) and an integer alignment leave little of the 3% limit.
     - costs margin
     - Alignment at 7.5 codes against the linearly interpolated input, sine from zero phase at
       reset release, judged from code 32.
     - ``tests/test_measurement.py``: the known answer of an ideal input (0.72% of FS), the ideal
       loop's codes (1.0 to 2.5%), and a planted half-sample shift that the known answer catches.
   * - R8
     - SLOW drove the bias directly, and a 24-cycle CKS in fast mode or a missing CKS raised no
       SYNC_ERR.
     - minor
     - SLOW is registered into SLOWQ, with IRST held for 16 frames after a change. SYNC_ERR on any
       period other than 6 or 24 cycles, or on no edge for two frames.
     - ``make test-logic`` (passes). The tt run that toggles SLOW is not written yet.
   * - R9
     - A bare StrongARM resets both outputs high within a few hundred ps of LCK falling, racing
       the logic's read.
     - minor
     - SR latch after the StrongARM.
     - ``q_codes`` reads CMP at each step end through the SR latch. The extracted quantizer transient with the logic's delays needs the layout and is not run.
   * - R10
     - Three comparisons resolve 8 codes, so an overflow past the window is not observable.
     - minor
     - EDGE marks a search that ends on a window edge other than 0 or 17.
     - ``make test-logic`` checks EDGE with y at the edge and one code beyond (passes).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a full-scale input step with the integrators clipped, the window search cycles
       between window edges for ever with VALID high. No row starts from anything but a reset
       and a slow input.
     - blocks the function after an input step
     - Two successive searches that end on the same side's window edge drop VALID and hold IRST
       for 6 frames.
     - ``make test-logic``: the loop model breaks all 168 cycling DC steps between -8 and +8
       steps and never fires on a -3 dBFS sine or on DC inputs; the RTL recovers the failing
       case in 9 samples.
   * - S2
     - The comparator's delay is missing from the logic's timing, so setup can pass falsely.
     - blocks the logic flow rows once built
     - The latest CMP arrival after LCK is measured at ss_cold and becomes an input delay of CMP
       in the flow's constraints.
     - ``q_latch`` at ss_cold: CMP follows LCK by 1.74 ns for a 1 mV input. The flow that takes it as CMP's input delay is not built yet.
   * - S3
     - Distortion of the input sampler and the DAC references reaches the output unshaped, and
       the model treats both as ideal.
     - could hide a miss of the model's 80 dB
     - A sampler and DAC deck with the real input and reference impedances, whose error against
       input level goes into the model.
     - ``sampler`` (make review), integ1 with the real input and reference impedances, one DC level a
       frame from -0.9 to +0.9 FS: the fitted third harmonic at -3 dBFS is -110 dBc at tt (fast),
       -88 dBc at ss_hot fast and -106 dBc at ss_hot slow, far below the case's 0.01 u^3 example.
       At ss_hot fast single levels scatter by up to 0.21% of FS with no smooth trend, which is not
       explained yet. The model that would take the measured error is not built, so the case stays
       on the pending list.
   * - S4
     - Offset storage ends on the same logic edge that moves the thresholds and bottom plates.
       With IOS 0.5 ns late, decisions 2 and 3 can be wrong by 0.8 step.
     - blocks dc_accuracy on a routed logic block
     - The quantizer releases the summation node first and applies thresholds and bottom-plate
       moves behind a locally delayed copy of the falling IOS.
     - ``q_codes`` at tt and ss_cold with IOS 0.5 ns late and 0.5 ns early: no decision error.
   * - S5
     - The OTA stability bench did not name the clock phase, and phase 1 (feedback factor about
       0.89, light load) is the less stable one.
     - blocks ota1_pm
     - ota1_ac and ota2_ac measure the differential and common-mode loops in both phases with
       that phase's feedback and load and report the lower margin.
     - ``ota1_ac`` and ``ota2_ac`` at all four corners, both speeds: OTA1 at least 78.7 degrees
       (ff_cold, fast), OTA2 at least 81.1 degrees, common-mode loops at least 83 degrees.

Review of the first transistor landing
--------------------------------------

The as-built netlists, the logic and the stored dc records were read against the plan. The
repairs of the same round are listed after the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The records were linearized to 2 ns and read at PH1's fall, so x1 and x2 took in part of
       phase 2. At ff_cold (fast, -0.75 FS) a fit gave a recorded x1 step of (u - v) +
       0.27 (c(n+1) - c(n)).
     - model_agreement judged on a wrong figure
     - The decks write raw time points with TRK, and x1 and x2 are read at TRK's fall.
     - ``tests/test_measurement.py`` (a record whose integrators move at PH1's fall must read the
       value at TRK's fall) and ``python3 -m kouvel.integrator_fit``. On the four tt dc records of
       2026-12-23 (schematic) the code term is below 0.0001 with a residual of 0.0001 step, against
       0.005 to 0.006 with the former reading of the same records. The ff_cold record of the CI
       run is in doc/verification.md.
   * - L2
     - Threshold units were 1.93 um cmim and Cff, Ck1 and Ck2 8.12 um, so their ratios rested on
       the area and perimeter model and on the wiring each plate got. The offset bench bisected
       only mid-scale thresholds.
     - comparator_offset on the extracted quantizer
     - Every summation capacitor is made of one 1.93 um unit (Cff 17 units, Ck1 34, Ck2 17, a
       threshold 1), common-centroid with dummies in the drawn core. The offset bench also
       bisects the outermost thresholds, T(1) and T(17).
     - On the extracted core the units carry the same wiring within 2%, with Ck1/Cff = 2.005 and
       Ck2/Cff = 1.0035. ``offset`` at tt, five seeds, schematic: T(1) and T(17) within 0.073
       step. comparator_offset_drawn on the extracted core: 0.32 to 0.79 step over 30 seeds at tt with three bisection rounds (run at b853a83); with two rounds the search reaches its 0.32-step edge in 29 of 30 seeds (run at 86df007); not met (signoff/pending).
   * - L3
     - Block benches fed an ideal 5 uA (1.25 uA slow) and VCMI = 0.3 V at every corner, whereas
       the bias cell gives about 3 uA and 0.2 V at ss_cold.
     - OTA, preamp and offset rows at the extreme corners measured on another circuit
     - ota1_ac, ota2_ac, preamp_ac, offset and q_memory take their bias and VCMI from the bias
       cell with the chip's decoupling.
     - The same rows at every corner in the CI run. Before the CI run, at ss_cold: OTA1 gain
       72.5 dB (fast), preamp margin 98.3 degrees, memory 0.28% (fast).
   * - L4
     - SYNC_ERR latched on an ordinary slow-to-fast change, when CKS moved to 6 cycles before
       SLOW's synchronizer did.
     - mode change needs a reset
     - A period that fits the other mode only arms a flag, which becomes SYNC_ERR at the next
       CKS edge unless SLOW has moved. Periods are not checked while SLOW's synchronized value
       and SLOWQ differ. (Since L7 only RSTN clears SYNC_ERR.)
     - ``make test-logic``: CKS moving before and after SLOW in both directions, no SYNC_ERR,
       IRST for 16 frames with VALID low, codes valid after it, and a wrong period still raising
       SYNC_ERR (145 checks pass; the former logic fails 6). ``make speed-toggle`` on transistors
       at tt.

Repairs of the same round:

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Case
     - Fix
     - Covered by
   * - ``make sine`` needed matplotlib, which nothing installed, so it failed after its run.
     - make installs pytest and matplotlib from PyPI and imports both before any long run.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - The README named a machine kind for its tools.
     - The README lists each tool with its version.
     - Reading the README.
   * - The datasheet said that a decimation filter gives 80 dB SNDR, which nothing had measured.
     - The datasheet gives 80 dB as the specification's target.
     - Reading the datasheet.
   * - The dc deck's operating point needs gmin stepping or the transient fallback.
     - Not fixed. A start that ramps the supply, references and inputs together gave an all-zero
       operating point and the same figures in paired fast-mode dc runs, but it doubled the
       Newton iterations a point of the slow-mode runs at tt and ff_cold, so that .ci/run took
       133 minutes, and it was taken out again (signoff/pending, dc-operating-point).
     - Paired dc runs at ss_cold and tt, runs of 12 frames at tt in slow mode (design notes), and
       the run of .ci/run at 03139b0 (doc/verification.md).
   * - Single sampler levels scatter by up to 0.21% of FS at ss_hot, fast mode.
     - Not fixed. The error follows the number of DAC units that change between frames. The
       bits now change at PH1's fall, as in the chip, which did not remove it.
     - ``sampler`` (make review); signoff/pending, sampler-scatter.
   * - CI took 97 minutes at ba0b2ca and 179 minutes on a busier machine, and the CI run of the
       next round ended at its 120-minute limit.
     - trtol 7 and 3, a 100 ps maximum step, trapezoidal integration, chgtol 1e-13 and reltol
       1e-3 were tried and each stopped runs with a time step too small, so none is used (design
       notes). The configurations run one after the other, so the sine run never shares a core.
       The offset testbench bisects in two rounds (31% fewer iterations, figures within 0.008
       step of three rounds), and the dc testbench ends one frame after its last code. The dc
       testbench now reads 2 settling codes instead of 8 (9% fewer frames, on the same time
       steps as before) and the drawn core's offset runs use KLU. trtol 2 stopped 2 of 9 dc
       runs and a 10 ns largest step stopped one; neither is used. Not fixed: the run of
       .ci/run at 86df007 took 134 minutes for about 1015 CPU minutes, the CI run of 8638dc1
       reached its limit with only the two power runs left, and about 80% of a run's time is
       the kit's PSP model. The locked rows need a decision on CI's time or on the number of
       transistor runs.
     - The runs' times and iteration counts, per testbench, in doc/verification.md.

Review of the drawn-core landing
--------------------------------

The logic, the layout script, the quantizer testbenches and the drawn core's records were read
against the plan. The extracted core made 13 wrong decisions in ``q_codes`` at tt and read 0.271
step in the drawn offset row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - THR returned to neutral on the CKL edge where PH1 falls, so the threshold units swung
       while PHI1EF and GFF opened and Cff was being isolated. ``q_codes`` moved its thresholds
       1 ns after PHI1EF ended, so it reproduced the fault instead of exposing it.
     - wrong decisions far from neutral
     - q_ctrl counts a frame's decisions with four NAND latches set on edges that it already
       has, and its last latch clears the threshold enable, so the units return to neutral
       3.1 ns after the third LCK rise at tt and stay there until APPLY falls (54 gates against
       34, about 527 Newton iterations more a frame in the whole-circuit runs). A first counter
       on the delayed LCK edges cost 42% more in the offset testbench and was dropped.
     - ``q_codes`` holds the thresholds to mid step 4 and tries T(2) and T(16), from the bias
       cell. On the third layout (extracted, nominal, 2026-12-25) it makes 1 wrong decision of
       84 at tt (the second frame's first decision at T(4)) and 0 at ss_cold, against 4 at tt
       on the second layout with the same sequencer and 6 with the former one. The one left
       comes from the drawn comparator's low latch-input gain (signoff/pending, quantizer-extracted-decisions).
   * - L6
     - Every Metal5 bottom plate spanned its column, and threshold verticals ran under the
       floating Cff and Ck plates.
     - wrong decisions on the extracted core
     - Each plate is its unit and enclosure inside a grounded Metal5 mesh. Verticals run on
       Metal3 under a VSSA Metal4 sheet, open only under their own plate, with VSSA Metal3 lines
       between columns.
     - The coupling table in the design notes: threshold-unit bottoms to the Cff and Ck bottom
       plates fell from 18 to 55 fF a group to 0.8 to 4 fF. ``q_codes`` as in L5, with the
       counting sequencer; the redraw alone with it left 12 wrong decisions at tt until the latch
       was balanced (design notes).
   * - L7
     - SLOW set while CKS kept the fast rate cut every frame, so the settling count never ended,
       the period check stayed masked, SYNC_ERR never rose and VALID stayed high over a frozen
       CODE. A genuine SYNC_ERR was cleared by any speed change.
     - silent stale output
     - VALID falls at a speed change and on every frame that a CKS edge cuts. The CKS period
       check runs through the hold, only the first CKS edge after SLOWQ moves is excused, and
       only RSTN clears SYNC_ERR.
     - ``make test-logic``: SLOW set with CKS left at 6 cycles and SLOW cleared with CKS left at
       24, a slow frame cut in step 2, a wrong rate kept through a speed change, and the L4 case
       with SLOW moved at every CKL cycle around the CKS edge, both directions (627 checks pass;
       the former logic fails 8).
   * - L8
     - CF0, CF1 and CK2 have 17 units, and the seventeenth paired with a dummy, about 0.2 of a
       column pitch off centre.
     - offset and tones
     - Each odd group spans two or three columns whose x moments cancel, each column symmetric
       in y.
     - ``make layout`` prints every group's centroid: all ten groups at x = 0.000 um and
       y = 0.000 um.
   * - L9
     - The offset figure was the zero of the preamplifier's output, so the StrongARM's own
       offset and kickback were outside it.
     - comparator_offset reads low
     - benches/offset.sp closes each threshold by CMP decisions to a 0.04-step bracket and
       reports its middle, steering each next input to the middle of the latch-input bounds that
       the decisions so far give. Both offset rows take this figure.
     - Paired schematic runs against benches/review/offset_decision.sp (plain bisection to
       0.02 step), seeds 1 to 4 at the four corners: 79 of 80 brackets overlap, worst 0.181
       against 0.153 step (ff_cold, seed 4). The run of .ci/run at 1048d9f: comparator_offset
       at most 0.185 step over the 119 seeds that ended (schematic) and comparator_offset_drawn
       0.105 to 0.185 step (extracted, nominal, four corners).

Repairs of the same round:

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Case
     - Fix
     - Covered by
   * - ``make sine`` needed matplotlib, which nothing installed, so it failed after its run.
     - make installs pytest and matplotlib from PyPI and imports both before any long run.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - The README named a machine kind for its tools.
     - The README lists each tool with its version.
     - Reading the README.
   * - The datasheet said that a decimation filter gives 80 dB SNDR, which nothing had measured.
     - The datasheet gives 80 dB as the specification's target.
     - Reading the datasheet.
   * - The dc deck's operating point needs gmin stepping or the transient fallback.
     - Not fixed. A start that ramps the supply, references and inputs together gave an all-zero
       operating point and the same figures in paired fast-mode dc runs, but it doubled the
       Newton iterations a point of the slow-mode runs at tt and ff_cold, so that .ci/run took
       133 minutes, and it was taken out again (signoff/pending, dc-operating-point).
     - Paired dc runs at ss_cold and tt, runs of 12 frames at tt in slow mode (design notes), and
       the run of .ci/run at 03139b0 (doc/verification.md).
   * - Single sampler levels scatter by up to 0.21% of FS at ss_hot, fast mode.
     - Not fixed. The error follows the number of DAC units that change between frames. The
       bits now change at PH1's fall, as in the chip, which did not remove it.
     - ``sampler`` (make review); signoff/pending, sampler-scatter.
   * - CI took 97 minutes at ba0b2ca and 179 minutes on a busier machine, and the CI run of the
       next round ended at its 120-minute limit.
     - trtol 7 and 3, a 100 ps maximum step, trapezoidal integration, chgtol 1e-13 and reltol
       1e-3 were tried and each stopped runs with a time step too small, so none is used (design
       notes). The configurations run one after the other, so the sine run never shares a core.
       The offset testbench bisects in two rounds (31% fewer iterations, figures within 0.008
       step of three rounds), and the dc testbench ends one frame after its last code. The dc
       testbench now reads 2 settling codes instead of 8 (9% fewer frames, on the same time
       steps as before) and the drawn core's offset runs use KLU. trtol 2 stopped 2 of 9 dc
       runs and a 10 ns largest step stopped one; neither is used. Not fixed: the run of
       .ci/run at 86df007 took 134 minutes for about 1015 CPU minutes, the CI run of 8638dc1
       reached its limit with only the two power runs left, and about 80% of a run's time is
       the kit's PSP model. The locked rows need a decision on CI's time or on the number of
       transistor runs.
     - The runs' times and iteration counts, per testbench, in doc/verification.md.

Review of the drawn-core landing
--------------------------------

The logic, the layout script, the quantizer testbenches and the drawn core's records were read
against the plan. The extracted core made 13 wrong decisions in ``q_codes`` at tt and read 0.271
step in the drawn offset row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - THR returned to neutral on the CKL edge where PH1 falls, so the threshold units swung
       while PHI1EF and GFF opened and Cff was being isolated. ``q_codes`` moved its thresholds
       1 ns after PHI1EF ended, so it reproduced the fault instead of exposing it.
     - wrong decisions far from neutral
     - q_ctrl counts a frame's decisions with four NAND latches set on edges that it already
       has, and its last latch clears the threshold enable, so the units return to neutral
       3.1 ns after the third LCK rise at tt and stay there until APPLY falls (54 gates against
       34, about 527 Newton iterations more a frame in the whole-circuit runs). A first counter
       on the delayed LCK edges cost 42% more in the offset testbench and was dropped.
     - ``q_codes`` holds the thresholds to mid step 4 and tries T(2) and T(16), from the bias
       cell. On the third layout (extracted, nominal, 2026-12-25) it makes 1 wrong decision of
       84 at tt (the second frame's first decision at T(4)) and 0 at ss_cold, against 4 at tt
       on the second layout with the same sequencer and 6 with the former one. The one left
       comes from the drawn comparator's low latch-input gain (signoff/pending, quantizer-extracted-decisions).
   * - L6
     - Every Metal5 bottom plate spanned its column, and threshold verticals ran under the
       floating Cff and Ck plates.
     - wrong decisions on the extracted core
     - Each plate is its unit and enclosure inside a grounded Metal5 mesh. Verticals run on
       Metal3 under a VSSA Metal4 sheet, open only under their own plate, with VSSA Metal3 lines
       between columns.
     - The coupling table in the design notes: threshold-unit bottoms to the Cff and Ck bottom
       plates fell from 18 to 55 fF a group to 0.8 to 4 fF. ``q_codes`` as in L5, with the
       counting sequencer; the redraw alone with it left 12 wrong decisions at tt until the latch
       was balanced (design notes).
   * - L7
     - SLOW set while CKS kept the fast rate cut every frame, so the settling count never ended,
       the period check stayed masked, SYNC_ERR never rose and VALID stayed high over a frozen
       CODE. A genuine SYNC_ERR was cleared by any speed change.
     - silent stale output
     - VALID falls at a speed change and on every frame that a CKS edge cuts. The CKS period
       check runs through the hold, only the first CKS edge after SLOWQ moves is excused, and
       only RSTN clears SYNC_ERR.
     - ``make test-logic``: SLOW set with CKS left at 6 cycles and SLOW cleared with CKS left at
       24, a slow frame cut in step 2, a wrong rate kept through a speed change, and the L4 case
       with SLOW moved at every CKL cycle around the CKS edge, both directions (627 checks pass;
       the former logic fails 8).
   * - L8
     - CF0, CF1 and CK2 have 17 units, and the seventeenth paired with a dummy, about 0.2 of a
       column pitch off centre.
     - offset and tones
     - Each odd group spans two or three columns whose x moments cancel, each column symmetric
       in y.
     - ``make layout`` prints every group's centroid: all ten groups at x = 0.000 um and
       y = 0.000 um.
   * - L9
     - The offset figure was the zero of the preamplifier's output, so the StrongARM's own
       offset and kickback were outside it.
     - comparator_offset reads low
     - benches/review/offset_decision.sp closes each threshold by CMP decisions to a 0.04-step
       bracket (0.02-step resolution), steered by the preamplifier output. It takes 46% more
       Newton iterations a run, so the locked rows keep the former figure for CI's time
       (signoff/pending, offset-decision).
     - tt, seed 1, schematic: former figure 0.0670 step, decision figure 0.0771. Seeds 1 to 4 at
       the four corners (schematic): at most 0.1533 step (ff_cold, seed 4), against at most
       0.158 step over 120 runs of the former figure. ``make review`` runs it.

Repairs of the same round:

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Case
     - Fix
     - Covered by
   * - OTA1 had 52.4 dB at ff, 85 C, 1.08 V in fast mode, its output cascodes in triode.
     - The triode device of the PMOS cascode bias is 4u/4u instead of 2u/4u.
     - ``ota1_ac`` at the four locked corners and the four crossings, both speeds: at least
       61.9 dB and 76.4 degrees (benches/crossings.toml, 2026-12-24).
   * - Whole-circuit runs at trtol 7 stopped with Newton stuck on one time point.
     - The OTAs' CMFB split is an always-on NMOS instead of a poly resistor with no current.
       Stops remained, and neither decoupling the bias loop nor moving its resistors' body
       removed them, so the runs stay at trtol 1.
     - Scratch and ``signoff sim`` runs in the design notes: 3 of 13 dc runs still stopped at
       trtol 7; with the bias resistors forced linear the tt one ran through.
   * - OTA1's offset was never simulated (R6).
     - None needed.
     - ``ota1_offset`` over 30 seeds at ss_cold and one whole dc run at the worst seed (R6).
   * - The speed-toggle testbench did not include the quantizer level, so it could not run.
     - The include is added.
     - Not rerun.
   * - CI's work did not fit its time.
     - The drawn core's row runs nominal at the four corners, and the drawn core's
       configuration runs on two cores beside the modulator's. Not fixed: the budget of 75
       minutes needs trtol 7, a cheaper sequencer for L5 and a cheaper decision-based offset
       method (signoff/pending, ci-time).
     - The run of .ci/run in doc/verification.md.
   * - The drawn core's offset row read T(1) at -0.21 to -0.31 step (nominal, four corners),
       the other thresholds within 0.15: over the limit at ss_hot and ss_cold.
     - The Cff and Ck columns' TopMetal1 bars are 2.74 um instead of 1.64 um, so that their
       units carry the same wiring capacitance as the threshold units (about 0.33 against
       0.31 fF a unit) and the thresholds no longer weigh 1.8% more than the input.
     - Scratch runs of the offset deck on edited copies of the extracted netlist found the
       cause; ``signoff sim signoff/quantizer.toml offset`` at the four corners then read 0.109
       to 0.202 step (design notes), and the run of .ci/run in doc/verification.md.

Third review
------------

The drawn core's second landing was read against the second review, and main's whole-circuit
decks were rerun as scratch runs. The redrawn array and the logic's speed-change rules were as
L6 to L8 asked, and the drawn core met its own row at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - Two repairs were built, shown to work and taken out again for CI's time: the counting
       sequencer of L5 and the decision-based offset figure of L9.
     - wrong decisions on the extracted core; offset rows read low
     - Both are in the design and the testbenches (L5 and L9 above). CI's time is not won
       back by easing either.
     - ``q_codes`` on the extracted core at tt and ss_cold (1 and 0 wrong decisions of 84,
       2026-12-25); both offset rows on the decision figure in the run of .ci/run at 1048d9f.
       That run took 125 minutes against CI's 120, and one schematic offset run stopped
       (doc/verification.md, signoff/pending ci-time).
   * - L11
     - No simulator setting removes the time-step stops at xtrtol 7. sw_lin on the bias
       cell's rppd let some dc cases run past their stops, but the tt and ss_hot sines still
       stopped, and so did the ss_hot sine with both bias resistors ideal.
     - CI time
     - None adopted. The whole-circuit testbenches stay at trtol 1, and time has to come from
       fewer events a frame, a cheaper circuit or method, or a smaller extracted netlist.
     - The kit notes and the design notes ("Neither the bias loop nor its resistors start the
       stops"). The run of .ci/run at 1048d9f at trtol 1: no whole-circuit run stopped.
   * - L12
     - The transistor row and bus of the drawn core were not redrawn: 540 by 161 um for 156
       transistors, with summing nodes and switch lines crossing a long channel, and an
       extracted offset run cost about twice a schematic one.
     - area, extracted-run cost
     - The third layout folds the row under the array: threshold units under their columns,
       the switch rows mirrored about the centre line, the preamplifier's input capacitors
       under the summing nodes.
     - 177.4 by 207.7 um (0.0368 mm2) against 539.9 by 160.8 um, and 1942 extracted wiring
       capacitors against 4481 (``signoff extract``, design notes). In the run of .ci/run at
       1048d9f an extracted offset run with the decision figure took 4.1 to 5.6 CPU minutes
       with KLU (4.7 on average, nominal) against 2.6 on average for the schematic's (120
       seeds), so it still costs about 1.8 times as much.
   * - L13
     - Checked, not a fault: the sampler testbench's scatter would cap SNDR near 60 dB if it
       were in the loop, but a fit of the first integrator's steps in 200-frame sine records
       bounds the error a toggling unit at 2e-6 step (tt) and 1e-5 (ss_hot), with a gain of
       1.0024 and 0.9907 and an input delay of 3.6 and 5.6 ns.
     - a trap for the model's parameters
     - The model takes the first integrator's gain and input delay from such a fit:
       model/tt.params from the fit, and the sine testbench's post fits its own record before
       it runs the model beside it.
     - tests/test_model.py recovers gain 0.9907 and 5.6 ns from the model's own codes. The tt
       sine record of the run of .ci/run at 1048d9f gives a gain of 1.00269 and 3.608 ns
       (``kouvel.sine_post``'s fit), against 1.0024 and 3.6 ns in model/tt.params.
   * - L14
     - VCMI settles in microseconds, not in the 0.44 us that bias_startup reports: the start-up
       testbench loads it with 2 pF and the OTAs' gates, where the circuit hangs the
       integrators' top plates, the summation and the offset storage on it every phase.
     - start-up row reads far too fast; records start in a transient
     - Not built yet: VCMI's real load in the start-up testbench and a VCMI that settles before
       the loop starts (signoff/pending, startup-vcmi-load).
     - Measured so far: ``python3 -m kouvel.vcmi`` on the dc records of the run of .ci/run at
       aa7064a. VCMI comes within 1 mV of its final value (0.202 V at ss_cold to 0.325 V at
       ss_hot) 8.6 to 18.2 us into the runs; at the first averaged code it is 97 to 123 mV away
       in fast mode and 1.6 to 21 mV in slow mode (doc/verification.md).

Repairs of the same round:

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Case
     - Fix
     - Covered by
   * - One schematic offset run (ss_cold, seed 6) stopped with a time step too small in the
       run of .ci/run at 1048d9f, so comparator_offset gave no value.
     - The offset testbench selects KLU, which changes only the solver's round-off. The cause
       of the stop is not found.
     - The whole row with KLU (``signoff sim``, 120 runs, 2026-12-25): no stop, 116 of 119
       seeds with the same figure, worst 0.1854 step (doc/verification.md).
   * - On the extracted core comparator_offset misses at tt: 8 of 30 seeds over 0.25 step,
       because the drawn comparator's gain at LCK is about a third of the schematic's.
     - Not fixed. The comparator's wiring is where the fix lies (signoff/pending,
       quantizer-layout and quantizer-extracted-decisions).
     - ``make extracted`` at tt (doc/verification.md); the other corners were not run.
   * - The model testbench's SNDR held no noise.
     - It runs benches/noise.sp at the same corner and seed and takes the .noise estimate as
       the model's input noise.
     - ``signoff sim signoff/kouvel.toml model --corner ss_hot``, 5 seeds: 83.03 to 84.15 dB
       against 109.3 to 111.6 dB without the noise (doc/verification.md).
   * - The sequencer's two reset delays were four q_dly pairs each, so every LCK edge and
       APPLY's rise switched eight slow nodes in turn, and ngspice followed each with its own
       short steps, in a CI that runs over its time.
     - One pair of long inverters (q_dlyl) for each delay, a little longer than the four pairs
       at every corner (2.8 and 3.2 ns at tt against 2.6 and 2.7), with the sequence's order
       unchanged (doc/design_notes.md, 'One slow delay pair in place of four').
     - The four dc runs at tt (fast mode: the same code at all 73 TRK falls as CI's runs at
       9dcb525, x1 within 3.8 uV, 8% fewer Newton iterations); q_codes, 0 wrong at tt and ss_cold
       on the schematic and 1 at tt (the same case as before) on the extracted core; the run of
       .ci/run at aa7064a: every row met but one dc run (ss_cold, slow, +0.75 FS), which stopped
       with a time step too small and stands open in signoff/pending; 7 to 9% fewer iterations
       in every whole-circuit run, 108 minutes in all (doc/verification.md).
   * - The planted fault of the model (integ1_ci_small) reran the model testbench's 5 samples
       after every row, about 10 minutes at the end of CI.
     - It is aimed at kouvel.integ1_check, the model testbench's integrator deck at tt for about a
       CPU minute, which reads the first integrator's gain: 1.002 clean, 1.189 with the fault.
     - tests/test_integ1_check.py; the faults check of the run of .ci/run at aa7064a, three of
       three faults caught in 111 s (doc/verification.md).
   * - The datasheet gave comparator offset as met with 0.065 step of margin (schematic); the
       row names the extracted core, which misses it at tt.
     - The row gives the extracted miss, no margin, and the corners not run.
     - Reading the datasheet.
