# Kouvel

Kouvel is a second-order, 18-level delta-sigma modulator IP on IHP SG13G2 (sg13_lv devices only).
It digitises the photodiode and laser-bias monitor voltages of an optical transceiver: 80 dB SNDR
in a 25 kHz band at 5 MHz sampling from 1.2 V, and, with the speed pin, 1.25 MHz sampling and a
6.25 kHz band at a quarter of the OTA and preamplifier bias.

Two things set it apart. The input reaches a passive summation one sample late (delayed input
feedforward), so both integrators carry only quantization error. One tracking comparator makes three
comparisons a sample, a binary search over an 8-code window around its last code, so the 18-level
quantizer needs a single StrongARM latch.

```
 VINP/VINN -> bootsw -> 17 x Cu a side -> integ1 (OTA1) --x1--> integ2 (OTA2)
              DAC: VREFP/VREFN a unit (DWA)    |                 | x2
 bootsw -> feedforward caps (odd/even hold u(n-1)) --+-----------+
                   summer: u(n-1) + 2 x1 + x2 - T(j) -> preamp (2 stages, IOS) -> StrongARM + SR latch -> CMP
 CKL 30 MHz, CKS, SLOW, RSTN -> kouvel_logic: sequencer, tracking search, DWA
        -> PH1 TRK IOS LCK FFSEL THR[15:0] DAC[16:0] IRST SLOWQ CODE[4:0] VALID SYNC_ERR EDGE
 bias (constant-gm, start-up, SLOWQ = 1/4, VCMI) -> OTA1, OTA2, preamp;  clkgen: PH1 -> phases
```

## Results

The modulator's table is spec/table.md of `signoff run signoff/kouvel.toml` in the run of .ci/run
on 2026-12-25 at commit aa7064a (clean clone, shared/ beside it, empty HOME, eight cores), on the
schematic. That run took 108 minutes, within CI's 120, and signoff/kouvel.toml ended SIGNOFF FAIL
for one reason: the dc run at ss_cold, slow mode, +0.75 FS stopped with a time step too small, so
dc_accuracy had no value there; the other 15 dc runs met the row, and so did every other row. The
stop repeats, and it now stands in signoff/pending (kouvel:spec:dc_accuracy), with which the same
runs end SIGNOFF OPEN. The run of .ci/run at 56921b0 (2026-12-25 21:33, clean clone, empty HOME,
eight cores) took 6572 s, 110 minutes, and ended with exit 0: signoff/kouvel.toml SIGNOFF OPEN after
6545 s, signoff/quantizer.toml SIGNOFF PASS after 527 s. The dc_accuracy line below shows the 15
runs that gave a value. Rows that are not
met or not built stand in signoff/pending with their reasons (doc/verification.md, Simulation
time, gives the run's CPU minutes).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, schematic, typical, fast mode: a -3 dBFS, 25 kHz sine for 200 sampling cycles; a 16-code boxcar, aligned for its delay, follows the input | at most 3 | 1.6211 | % of FS, largest deviation | tt slow=0 | 1.6211 | 1.6211 | met on the schematic |
| Transistors, extracted quantizer, every corner, both speeds: for DC inputs of -0.75 and +0.75 FS the mean of 64 codes lies within 1% of FS of the input | at most 1 | 0.1838 | % of FS | ss_hot slow=0 vin_fs=-0.75 | 0 | 0.1838 | no value: 1 of 16 runs stopped (signoff/pending); the other 15 met on the schematic |
| Transistors, extracted quantizer, 30 fixed-seed mismatch runs per corner: comparator offset referred to the modulator input, untrimmed | at most 0.25 | 0.185 | quantizer steps | ff_cold slow=0 sample 7 | 0.025 | 0.185 | met on the schematic |
| Transistors, schematic, every corner, both speeds: the first OTA with its integrator load | at least 55 | 65.294 | dB | ss_hot slow=0 | 65.294 | 74.245 | met on the schematic |
| Transistors, schematic, every corner, both speeds: the first OTA with its integrator load, differential loop | at least 60 | 78.461 | degrees | ff_cold slow=0 | 78.461 | 89.186 | met on the schematic |
| Stability of the first OTA's switched-capacitor common-mode loop, in its integrating phase | at least 45 | 88.499 | degrees | tt slow=1 | 88.499 | 92.619 | met on the schematic |
| Stability of the second OTA with its integrator load, differential loop | at least 60 | 80.901 | degrees | ff_cold slow=0 | 80.901 | 85.787 | met on the schematic |
| Stability of the second OTA's switched-capacitor common-mode loop, in its integrating phase | at least 45 | 82.869 | degrees | ss_cold slow=0 | 82.869 | 87.219 | met on the schematic |
| Stability of each preamplifier stage in its offset-storage loop, the worse of the two | at least 45 | 98.5 | degrees | ss_cold slow=0 | 98.5 | 108.47 | met on the schematic |
| The self-biased current reference starts from a supply ramp: time from the supply's 90% point until every bias current is within 5% of its final value | at most 10 | 0.43855 | us | ff_cold slow=1 | 0.19393 | 0.43855 | met on the schematic |
| Transistors, schematic, typical: analog power (analog supply and references, logic excluded), fast mode | at most 550 | 236.66 | uW | tt slow=0 | 236.66 | 236.66 | met on the schematic |
| Transistors, schematic, typical: analog power (analog supply and references, logic excluded), slow mode | at most 200 | 71.623 | uW | tt slow=1 | 71.623 | 71.623 | met on the schematic |
| Model, slow corner at 85 C, -3 dBFS input, data-weighted averaging on: peak SNDR in the 25 kHz band, each of 5 fixed-seed mismatch draws (comparator offset and DAC units from ngspice) | at least 80 | 83.07 | dB | ss_hot sample 2 | 83.07 | 84.04 | met on the schematic |
| Model, slow corner at 85 C, -3 dBFS input, data-weighted averaging on: peak SNDR in the 6.25 kHz band, each of 5 fixed-seed mismatch draws (comparator offset and DAC units from ngspice) | at least 80 | 83.23 | dB | ss_hot sample 2 | 83.23 | 84.21 | met on the schematic |
| The model's first-integrator peak against the transistor sine run's, same corner and stimulus | at most 20 | 5.032 | % | tt slow=0 | 5.032 | 5.032 | met on the schematic |
| Stretch, model only: SNDR in the 25 kHz band | at least 88 | 83.07 | dB | ss_hot sample 2 | 83.07 | 84.04 | missed on the schematic (stretch) |
| Stretch, model only: SNDR in the 6.25 kHz band | at least 88 | 83.23 | dB | ss_hot sample 2 | 83.23 | 84.21 | missed on the schematic (stretch) |
| Stretch, model only: SFDR with DAC unit mismatch, 25 kHz band | at least 95 | 95.83 | dB | ss_hot sample 2 | 95.83 | 98.66 | met on the schematic (stretch) |
| Stretch, model only: SFDR with DAC unit mismatch, 6.25 kHz band | at least 95 | 96.06 | dB | ss_hot sample 2 | 96.06 | 98.91 | met on the schematic (stretch) |
| Self-checking SystemVerilog bench of the logic around the modulator's model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow, sg13g2_stdcell at 30 MHz, 5% derate: worst setup slack at the slow corner | at least 0 | 0.4938 | ns | tt | 0.4938 | 0.4938 | met |
| Worst hold slack at the slow corner | at least 0 | 0.6769 | ns | tt | 0.6769 | 0.6769 | met |
| Worst setup slack at the fast corner | at least 0 | 0.5631 | ns | tt | 0.5631 | 0.5631 | met |
| Worst hold slack at the fast corner | at least 0 | 0.106 | ns | tt | 0.106 | 0.106 | met |
| The on-chip-variation derate that the flow's timing applied, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| Routed with no violation: the detailed router's count after the last iteration | at most 0 | 0 |  | tt | 0 | 0 | met |

The dc_accuracy and comparator_offset rows name the extracted quantizer, and they still run on
its schematic in CI, because an extracted offset run costs about 1.8 times a schematic one and
CI is already over its time (signoff/pending, quantizer-layout). `make extracted` runs both rows
on the extracted core: at tt, dc_accuracy holds (0.1838% of FS) and comparator_offset misses (8
of 30 seeds over 0.25 step, up to the search edge of 0.32), because the drawn comparator's gain
at LCK is too low (doc/verification.md). The drawn core's own
configuration, signoff/quantizer.toml, ended SIGNOFF PASS in the same CI run: zero DRC errors, an
LVS match, a caught layout fault and this table for its row on the extracted netlist:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, extracted quantizer alone, nominal devices at every corner: comparator offset referred to the modulator input, untrimmed | at most 0.25 | 0.185 | quantizer steps | tt slow=0 | 0.105 | 0.185 | met |

The first picture below is the drawn quantizer core (layout/picture.py): the common-centroid
summation array at the top, the threshold units in four groups under it, then the switch rows and,
at the bottom, the comparator with the preamplifier's input capacitors. The plot after
it is written by `make sine` (kouvel/plot_sine.py) and shows the codes of the ba0b2ca run's sine
against the input. More curves are in doc/datasheet.md.

![The drawn quantizer core](doc/quantizer_layout.png)

![Codes of the tt sine run against the input](doc/sine_tt.png)

## Running it

`signoff` is a required tool: it runs the benches at the corners of the locked limits and holds
each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending), which CI prints.

The main job runs the real-number model (model/kouvel_model.sv, around the logic itself) at
typical on a -3 dBFS sine for 65536 samples in Icarus, prints its SNDR and SFDR in the 25 kHz band,
and plots its output spectrum (doc/model_spectrum.png), in about 15 seconds:

    make model

Its parameters (model/tt.params) take the first integrator's gain and input delay from a fit of a
transistor sine record at typical and a white input noise from the .noise estimate of
benches/noise.sp at typical (84.8 dB SNDR, an estimate, most of it OTA1's flicker noise). The
comparator offsets, DAC units and the other parameters are still nominal (signoff/pending, model).

The whole-circuit sine run on transistors at typical, with a plot of its codes (doc/sine_tt.png),
takes about an hour of one core:

    make sine

The tests (measurement code, the model against the loop's equations, the logic's testbench):

    make test

The first integrator's gain on its transistors at typical, about a CPU minute, the short bench at
which the planted fault integ1_ci_small is aimed:

    make check-integ1

VCMI's settling in the dc records of a finished run (design review L14):

    python3 -m kouvel.vcmi RUN_FOLDER/spec/dc/*/dc.dat

`make extracted` runs the dc_accuracy and comparator_offset rows on the drawn core's extracted
netlist, which CI's time does not hold (doc/verification.md).

CI (`.ci/run`) builds everything, runs `make test`, then `signoff run` on every configuration in
signoff/: the modulator's on every core and the drawn core's beside it on two. It prints each
configuration's report and time, every ten minutes how many simulation runs of each testbench
have started and ended, and for each whole-circuit run its count of d_cosim rollback and
time-step messages. With every locked row on transistors its work was about 845 CPU minutes and
108 minutes in the run at aa7064a (doc/verification.md, Simulation time), within CI's 120 but
not the budget of 75 minutes (signoff/pending, ci-time). Both make targets
install the Python packages they use (pytest and matplotlib, from PyPI) before anything long
starts.

The tools below must be on the PATH. The versions are those that the recorded runs used.

| tool | version | used for |
|---|---|---|
| signoff | 1.6c | sign-off of every configuration in signoff/ |
| ngspice | 45, with KLU, XSPICE and d_cosim | every testbench |
| Verilator | 5.046 | the logic inside ngspice (vlnggen) |
| xschem | 3.4.7 | schematic netlists |
| Icarus Verilog | 13.0 | the logic's testbenches and the model |
| OpenROAD, Yosys | 26Q2, 0.69 with read_slang | the logic through the stock OpenROAD flow in `$FLOW_HOME` (ihp-sg13g2 platform) |
| KLayout | 0.30.8 | the quantizer layout script and DRC |
| Magic, Netgen | 8.3.629, 1.5.321 | extraction and LVS (through signoff) |
| Python | 3.11 with NumPy | measurement code and tests |
| IHP SG13G2 PDK | the open PDK under `$PDK_ROOT/ihp-sg13g2` | sg13_lv devices, cap_cmim, rppd |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf blocks as xschem schematics, netlisted by make into build/cells |
| layout/ | the KLayout script that draws the quantizer core into build/gds (never committed), and its picture script |
| spice/ | the levels above them: integ1, integ2, quantizer, kouvel_analog |
| rtl/ | kouvel_logic in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the modulator and its sine testbench |
| flow/ | the logic's OpenROAD flow configuration, constraints and sign-off timing script |
| benches/ | ngspice testbenches, one for each row of the specification, and design-review benches in benches/review |
| kouvel/ | measurement code that reads the bench records, the SNDR measurement and the model's runner |
| tests/ | tests of the measurement code, the logic testbench, test inputs in tests/cases |
| signoff/ | the signoff configurations (kouvel for the modulator, quantizer for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, verification record |
