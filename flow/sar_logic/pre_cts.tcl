# RDY DELAY
# cmp is valid from 0.1 ns before the RDY edge at the pins until about 2.4 ns after it, and it reaches the
# registers through its own buffer tree and the decision logic. Three delay cells ahead of the RDY tree move the
# capture edge into that window. They are kept out of timing repair, which would size them away.
set source rdy
set delays {}
foreach stage {1 2 3} {
  set delay [insert_buffer -buffer_cell sg13g2_dlygate4sd3_1 -net $source -buffer_name rdy_delay -net_name rdy_delayed]
  lappend delays $delay
  set source [get_full_name [get_nets -of_objects [get_pins [get_full_name $delay]/X]]]
}
set_dont_touch $delays
