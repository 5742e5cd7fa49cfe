* quantizer: the drawn core beside its schematic control

.subckt quantizer VDDA VSSA IB VCM VCMI VREFP VREFN X1P X1N X2P X2N VINP VINN
+ GFF0P GFF0N GFF1P GFF1N PHI1EF0 PHI1EF1 FFSEL TRK IOS LCK
+ THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7 THR8 THR9 THR10 THR11 THR12 THR13 THR14 THR15 CMP

* sequencer and threshold gating
xcontrol VDDA VSSA IOS TRK LCK FFSEL
+ THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7 THR8 THR9 THR10 THR11 THR12 THR13 THR14 THR15
+ IOSS IOS1 IOS1B IOS2 IOS2B APPLY APPLYB TRKE TRKEB SUM0 SUM1 CA0 CA0B CA1 CA1B RST RSTB LCKI
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 quantizer_control

* summation, preamplifier and latch (OP and ON, the preamplifier outputs, are kept as probes)
xcore VDDA VSSA IB VCM VCMI VREFP VREFN X1P X1N X2P X2N VINP VINN
+ GFF0P GFF0N GFF1P GFF1N PHI1EF0 PHI1EF1
+ IOSS IOS1 IOS1B IOS2 IOS2B APPLY APPLYB TRKE TRKEB SUM0 SUM1 CA0 CA0B CA1 CA1B RST RSTB LCKI
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 CMP OP ON quantizer_core
.ends quantizer
