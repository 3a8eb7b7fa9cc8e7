current_design dqslice_ctrl

# Core clock, 125 MHz. tx_clk is ser8's clk_div4 from the same source at twice the rate, rising
# with clk (tx_2to1 reads the core's toggle without a synchroniser), so the two are timed together.
create_clock -name core -period 8.0 [get_ports clk]
create_clock -name tx -period 4.0 [get_ports tx_clk]

# Each DQ's deser8 clk_div4 comes from the DQS delay line at 250 MHz, of any phase to the core.
# The read FIFO (rx_1to2) crosses on Gray pointers through two registers, so a pointer bit must
# arrive within one write period. A FIFO word is read two core edges after the pointer that
# announces it, so its path from the memory gets one core period. No crossing is timed in hold.
set rx_clocks {}
for {set i 0} {$i < 8} {incr i} {
  create_clock -name rx$i -period 4.0 [get_ports "rx_clk[$i]"]
  lappend rx_clocks rx$i
}
foreach rx $rx_clocks {
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks $rx] -to [get_clocks {core tx}]
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {core tx}] -to [get_clocks $rx]
  set_false_path -hold -from [get_clocks $rx] -to [get_clocks {core tx}]
  set_false_path -hold -from [get_clocks {core tx}] -to [get_clocks $rx]
}
set fifo_words [get_cells -regexp {.*u_rx\.memory.*}]
if {[llength $fifo_words] == 0} {
  error "no read FIFO memory cells found"
}
set_max_delay 8.0 -ignore_clock_latency -from $fifo_words -to [get_clocks core]
foreach a $rx_clocks {
  foreach b $rx_clocks {
    if {$a ne $b} { set_false_path -from [get_clocks $a] -to [get_clocks $b] }
  }
}

# 5 % on every cell and net delay, applied again by flow/derate.tcl at each step.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Ports. The register bus and the ZQ comparator are core-clocked; the write bytes leave on
# tx_clk for ser8 and the read bytes arrive on each rx_clk from deser8. The analog codes and
# enables change only between reads, but are held to a core cycle like the bus.
set core_inputs [list [get_ports rst_n] [get_ports reg_addr*] [get_ports reg_wdata*] \
                  [get_ports reg_write] [get_ports wr_data*] [get_ports zq_cmp] [get_ports marker_ack]]
set_input_delay 1.6 -clock core $core_inputs
set_output_delay 1.6 -clock core [all_outputs]
set_output_delay 0.8 -clock tx [get_ports tx_d*]
for {set i 0} {$i < 8} {incr i} {
  set bits {}
  for {set b [expr {8 * $i}]} {$b < [expr {8 * $i + 8}]} {incr b} { lappend bits [get_ports "rx_q[$b]"] }
  set_input_delay 0.8 -clock rx$i $bits
}
set_false_path -from [get_ports rst_n] -to [get_clocks $rx_clocks]
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
