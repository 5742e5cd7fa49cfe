# kouvel_logic at 30 MHz

current_design kouvel_logic

set period 33.333
set half [expr {$period / 2}]

create_clock -name CKL -period $period [get_ports CKL]
set_clock_uncertainty 0.3 [get_clocks CKL]

# RSTN and SLOW are synchronized by two flops each
set_false_path -from [get_ports {RSTN SLOW}]

# CKS comes from the chip's frame sync, which moves it on CKL's falling edge
set_input_delay -clock CKL -clock_fall 8.0 [get_ports CKS]

# CMP settles 2.54 ns after LCK rises at ss_cold (q_latch). LCK rises on CKL's falling edge in
# fast mode and is given 3 ns below, so CMP is in at most 5.54 ns after that edge.
set lck_budget 3.0
set latch_delay 2.54
set_input_delay -clock CKL -clock_fall [expr {$lck_budget + $latch_delay}] [get_ports CMP]

# Lines into the analog settle within 3 ns of their edge, so THR leaves the preamplifier most of
# the half step before LCK. LCK moves on either edge.
set analog_outputs [get_ports {PH1 TRK IOS FFSEL THR[*] DAC[*] IRST SLOWQ}]
set_output_delay -clock CKL [expr {$period - 3.0}] $analog_outputs
set_output_delay -clock CKL [expr {$half - $lck_budget}] [get_ports LCK]
set_output_delay -clock CKL -clock_fall -add_delay [expr {$half - $lck_budget}] [get_ports LCK]

# The DAC bits leave the edge that drops PH1, and a unit may only change while phase 2 is off.
# Phase 2 starts 0.94 ns after PH1 falls at ff_cold, the shortest of the four corners (clkgen
# alone, 1 kohm drive), so every bit must be in within 0.9 ns of PH1's fall.
for {set bit 0} {$bit < 17} {incr bit} {
    set_data_check -fall_from [get_ports PH1] -to [get_ports "DAC\[$bit\]"] -setup -0.9
}

# chip-side outputs: a fifth of the period
set_output_delay -clock CKL [expr {0.2 * $period}] [get_ports {CODE[*] VALID SYNC_ERR EDGE}]

# on-chip variation, early and late
set derate_pct 5.0
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
