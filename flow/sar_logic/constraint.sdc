current_design sar_logic

# CLOCK GENERATOR FIGURES
# From the clkgen bench on the schematic at commit 8bed0c8, at ff_hot, where the cycle, the lead and the hold are
# shortest. Both edges of the cmp lead are taken at the logic side of the interface buffers.
set rdy_cycle 14.744     ;# RDY rise to the next CLKC rise in short settles (14.995 at tt, 19.284 at ss_cold)
set short_settle 11.995  ;# RDY fall to CLKC rise (11.974 at tt, 15.064 at ss_cold)
set first_strobe 12.131  ;# GO rise to the first CLKC rise (12.210 at tt, 15.459 at ss_cold)
set cmp_lead 0.103       ;# cmp rise to RDY rise (0.149 at tt, 0.247 at ss_cold)
set cmp_hold 2.414       ;# RDY rise to CLKC fall (2.526 at tt, 3.388 at ss_cold)

# CLOCKS
create_clock -name clks -period 1000 [get_ports clks]

# The cycle leaves out the comparator's own decision time, so the real RDY period is longer.
create_clock -name rdy -period $rdy_cycle [get_ports rdy]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set drivers [get_ports {dp[*] dn[*] ens long_settle trk}]
set status [get_ports {dout[*] valid sath satl pred forced}]
set settings [get_ports {tm[*] msb_in[*] alpha[*]}]

proc pin_load {cells} {
  set total 0.0
  foreach cell $cells {
    set largest 0.0
    foreach pin [get_lib_pins */$cell/A] {
      set largest [expr {max($largest, [get_property $pin capacitance])}]
    }
    set total [expr {$total + $largest}]
  }
  return $total
}

# Every input comes from an sg13g2_buf_1, and every output drives the interface cells of spice/sar_adc.spice.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load [pin_load sg13g2_buf_1] [get_ports {dp[*] dn[*] long_settle}]
set_load [pin_load {sg13g2_buf_1 sg13g2_inv_1}] [get_ports ens]
set_load [pin_load {sg13g2_buf_2 sg13g2_inv_2}] [get_ports trk]
set_load [pin_load sg13g2_buf_1] $status

# COMPARATOR DECISION
# RDY is made from the same comparator edge as cmp, through the ready detect, so cmp arrives only cmp_lead
# ahead of the RDY edge that must capture it. Setup is checked against that same edge (multicycle 0): cmp must
# reach every register before that edge does. Hold is checked against it too (multicycle -1): cmp must stay
# until that edge has passed every register, and it changes no earlier than cmp_hold after the edge, when
# CLKC falls and the comparator is reset.
set_input_delay -clock rdy -max [expr {-$cmp_lead}] [get_ports cmp]
set_input_delay -clock rdy -min $cmp_hold [get_ports cmp]
set_multicycle_path -setup 0 -from [get_ports cmp]
set_multicycle_path -hold -1 -from [get_ports cmp]

# DRIVERS
# A driver step launched by an RDY edge must reach the pins within the short settle delay. That leaves the rest of
# the RDY cycle (2.75 ns at ff_hot) to the interface buffer and the array, which settles in 1.2 ns there.
set_output_delay -clock rdy -max [expr {$rdy_cycle - $short_settle}] $drivers
set_output_delay -clock rdy -min 0 $drivers

# SAMPLING CLOCK PINS
# The outside pins get a fifth of the sample period, and the status pins must settle before the next CLKS edge.
set_input_delay -clock clks -max 200 [concat $settings [get_ports rst_n]]
set_input_delay -clock clks -min 0 [concat $settings [get_ports rst_n]]
set_output_delay -clock clks -max 0 $status
set_output_delay -clock clks -min 0 $status

# CROSSINGS
# The domains are asynchronous, but each crossing has a bound set by the conversion sequence. conv, set by CLKS,
# releases the RDY registers from reset, and tm_q, msb_q and alpha_q change at the same edge and stay static
# through the conversion. No RDY edge comes before GO has run the first strobe delay.
set_max_delay -ignore_clock_latency -from [get_clocks clks] -to [get_clocks rdy] $first_strobe

# fin clears conv, and update_toggle and the results leave the RDY domain at the end of a conversion, at least
# the shortest track time (300 ns) ahead of the next CLKS edge.
set_max_delay -ignore_clock_latency -from [get_clocks rdy] -to [get_clocks clks] 300
set_false_path -hold -from [get_clocks clks] -to [get_clocks rdy]
set_false_path -hold -from [get_clocks rdy] -to [get_clocks clks]

# RST_N releases the RDY registers while RDY is still: conv, cleared by RST_N too, keeps GO low until a CLKS
# edge after the release.
set_false_path -from [get_ports rst_n] -to [get_clocks rdy]
