# ferband_logic: constraints for the stock OpenROAD flow (flow/config.mk), slow and fast corners
#
# Names are the flat netlist's (ports and leaf cells, as the flow's Yosys run writes them).

# ---- Clocks ----
# Feedback clock: the ÷16 output. The band search and the self-test run it from band 0 with vi
# at vhi, the fastest the oscillator goes: 1418 MHz / 16 = 88.7 MHz at ff, and 1535 MHz / 16 =
# 96 MHz at the slow-MOS, bcs-passive, 125 C crossing (design review, finding R31). 10 ns is that
# 96 MHz (10.4 ns) with 4 % to spare. First in this file: the flow gives ABC the first period.
create_clock -name fb_clk -period 10.0 [get_ports fb_clk]
# Reference clock: 16 ns (62.5 MHz), the top of the 56.25 to 62.5 MHz reference range
create_clock -name ref_clk -period 16.0 [get_ports ref_clk]

# The delay lines' outputs (rtl/delay_line.sv, four sg13g2_dlygate4sd3_1 each) clock the pulse
# width monitor's sampling flops: each is its clock delayed by 1.00 to 2.28 ns. -combinational:
# the master reaches them through buffers only.
create_generated_clock -name ref_late -source [get_ports ref_clk] -combinational \
  [get_pins {pulse_width.reference_delay.stages[3].delay_cell/X}]
create_generated_clock -name fb_late -source [get_ports fb_clk] -combinational \
  [get_pins {pulse_width.feedback_delay.stages[3].delay_cell/X}]

# Edge jitter and a margin beyond the derate: the divided oscillator and the reference buffer
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# After the tree is built (flow/post_cts.tcl reads this file again): clocks propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- Derate: 5 % on cells and nets, data and clock paths, at both corners ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Ports: a buffer of the kit drives each input, and each output drives 10 fF ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register bus: written and read in the reference domain, 20 % of its period outside
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref_clk -max 3.2 $bus_inputs
set_input_delay -clock ref_clk -min 0.0 $bus_inputs

# Controls and flags: reference-domain registers; ref_lost is the watchdog's feedback-domain flag
set reference_outputs [get_ports {rdata[*] en band[*] code_i[*] code_p[*] cp_en preset force_lo \
  force_hi lock lost_lock search_fail bist_fail bist_done}]
set_output_delay -clock ref_clk -max 3.2 $reference_outputs
set_output_delay -clock ref_clk -min 0.0 $reference_outputs
set_output_delay -clock fb_clk -max 2.0 [get_ports ref_lost]
set_output_delay -clock fb_clk -min 0.0 [get_ports ref_lost]

# ---- The two clocks are asynchronous ----
# No edge of one has a fixed phase to the other. Every path between them goes through a
# synchroniser (two flops, Gray code, or a held bus read after a toggle has crossed), so it is
# timed by its own delay only: at most one feedback period, and no hold check. OpenSTA spells
# -datapath_only as -ignore_clock_latency. Clock groups are not used: they would remove these
# bounds too (docs/notes/049).
set fb_clocks  [get_clocks {fb_clk fb_late}]
set ref_clocks [get_clocks {ref_clk ref_late}]
# Single-bit synchronisers (window, toggles, watchdog flag, dn's wide flag) and lock = locked && !ref_lost
set_max_delay -ignore_clock_latency 10.0 -from $fb_clocks -to $ref_clocks
set_max_delay -ignore_clock_latency 10.0 -from $ref_clocks -to $fb_clocks
set_false_path -hold -from $fb_clocks -to $ref_clocks
set_false_path -hold -from $ref_clocks -to $fb_clocks

# Gray bus of the free-running feedback count into its first reference-domain stage
# (rtl/gray_synchroniser.sv): within one feedback period, so at most one bit is in flight
set_max_delay -ignore_clock_latency 10.0 \
  -from [get_cells {detector.feedback_crossing.source_gray*}] \
  -to [get_cells {detector.feedback_crossing.first_stage*}]

# Held counts (rtl/feedback_counter.sv): held on the feedback clock, read into count on the
# reference clock two to three reference cycles after the toggle that follows them; bounded by
# one feedback period all the same
set_max_delay -ignore_clock_latency 10.0 \
  -from [get_cells {counter.held_rising* counter.held_falling*}] \
  -to [get_cells {counter.count*}]

# ---- Asynchronous inputs ----
# Reset: asserted at once, released through each domain's reset synchroniser
set_false_path -from [get_ports rst_n]
# vi comparators: slow levels into a two-flop synchroniser (level_synchroniser vi_crossing)
set_false_path -from [get_ports {vi_low vi_high}]

# The detector's up and dn: each is sampled a delay-line delay after its own clock edge, to tell
# a narrow pulse from a wide one (rtl/pulse_width_monitor.sv). The route from the pin to the
# sampling flop adds to the measured width, so it is bounded on its own, without the delay
# line's latency: 0.8 ns with the flop's setup (0.19 ns slow) and the 0.2 ns uncertainty leaves
# about 0.4 ns of route, inside the 0.6 ns that a locked loop's pulses have to spare
# (docs/logic.md). No hold check: hold repair would lengthen that route and move the threshold.
# up rises with the reference edge, dn with the feedback edge: each is launched by its clock
set_input_delay -clock ref_clk 0.0 [get_ports up]
set_input_delay -clock fb_clk 0.0 [get_ports dn]
set_max_delay -ignore_clock_latency 0.8 -from [get_ports up] -to [get_cells {pulse_width.up_late*}]
set_max_delay -ignore_clock_latency 0.8 -from [get_ports dn] -to [get_cells {pulse_width.dn_late*}]
set_false_path -hold -from [get_ports {up dn}]
