# hasten_ctrl: clocks, derates, the analog and register ports, and the clk_ref/clk_mon crossings
current_design hasten_ctrl

set ref_period 20.0
set mon_period 8.0

# Synchroniser inputs get one fmon period, so both ends of a window level see the same latency.
# A held count has been still for at least one reference period when the clk_ref side reads it.
set sync_bound $mon_period
set held_bound $ref_period

# Every crossing is named by the registers at its two ends. A name that matches nothing stops the
# flow, so a renamed register can't leave a crossing timed as a synchronous path.
proc crossing_cells {pattern} {
  set cells [get_cells $pattern]
  if {[llength $cells] == 0} {
    error "hasten_ctrl.sdc: no register matches $pattern"
  }
  return $cells
}

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_mon -period $mon_period [get_ports clk_mon]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# analog ports
set analog_outputs [get_ports {band[*] fine[*] nsel[*] bias_en}]

# The detector's retimed sign is valid 3 ns after the reference edge at the slowest corner.
set_input_delay -max 3.0 -clock clk_ref [get_ports pd_sign]
set_input_delay -min 0.0 -clock clk_ref [get_ports pd_sign]

# Codes leave on the falling edge and must reach the DAC, bank and dividers within 4 ns, which
# leaves the tail RC about four time constants before the detector samples on the next rising edge.
set_output_delay -max 6.0 -clock clk_ref $analog_outputs
set_output_delay -min 0.0 -clock clk_ref $analog_outputs

# register port and status, on the rising edge of clk_ref
set bus_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set bus_outputs [get_ports {reg_rdata[*] lock freq_fault cal_fail ref_lost}]
set_input_delay -max 6.0 -clock clk_ref $bus_inputs
set_input_delay -min 0.5 -clock clk_ref $bus_inputs
set_output_delay -max 6.0 -clock clk_ref $bus_outputs
set_output_delay -min 0.0 -clock clk_ref $bus_outputs

# Reset asserts asynchronously and is released by the two-flop reset synchronisers of each domain.
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay $sync_bound -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# clk_ref to clk_mon: the three window levels and the reference toggle of the watchdog
foreach {from to} {
  u_lock_detect.window_level* u_lock_count.level_sync*
  u_band_search.window_level* u_search_count.level_sync*
  u_monitor.window_level*     u_mon_count.level_sync*
  ref_toggle*                 u_mon_count.toggle_sync*
} {
  set_max_delay $sync_bound -ignore_clock_latency -from [crossing_cells $from] -to [crossing_cells $to]
  set_false_path -hold -from [crossing_cells $from] -to [crossing_cells $to]
}

# clk_mon to clk_ref: the three done toggles and the reference-loss toggle
foreach {from to} {
  u_lock_count.done_toggle*   u_lock_detect.done_sync*
  u_search_count.done_toggle* u_band_search.done_sync*
  u_mon_count.done_toggle*    u_monitor.done_sync*
  u_mon_count.lost_toggle*    lost_sync*
} {
  set_max_delay $sync_bound -ignore_clock_latency -from [crossing_cells $from] -to [crossing_cells $to]
  set_false_path -hold -from [crossing_cells $from] -to [crossing_cells $to]
}

# clk_mon to clk_ref: counts and the gap flag, held still and qualified by their done toggles
set ref_registers [all_registers -clock clk_ref]
foreach from {u_lock_count.count_held* u_search_count.count_held* u_mon_count.count_held*
              u_mon_count.gap_held*} {
  set_max_delay $held_bound -ignore_clock_latency -from [crossing_cells $from] -to $ref_registers
  set_false_path -hold -from [crossing_cells $from] -to $ref_registers
}

# ref_lost clears lock at once through the lock-release reset synchroniser on clk_ref, and is read
# in STATUS and at its own pin. The ports' 6 ns output delay counts against their bound.
set lost_register [crossing_cells u_mon_count.ref_lost*]
set_max_delay $sync_bound -ignore_clock_latency -from $lost_register -to [crossing_cells u_lock_release.*]
set_false_path -hold -from $lost_register -to [crossing_cells u_lock_release.*]
set lost_ports [get_ports {reg_rdata[*] ref_lost}]
set_max_delay [expr {$sync_bound + 6.0}] -ignore_clock_latency -from $lost_register -to $lost_ports
set_false_path -hold -from $lost_register -to $lost_ports
