#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 sar_logic base]
set sdc [file join $root flow sar_logic constraint.sdc]
set libs [file join $flow_home platforms ihp-sg13g2 lib]

# TIMING SESSION
# The same script runs inside openroad, once a corner, with the corner in LOGIC_FLOW_CORNER.
if {[llength [info commands read_db]]} {
  set corner $env(LOGIC_FLOW_CORNER)
  set reports [file join $work sta $corner]
  file mkdir $reports
  read_liberty [file join $libs [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ sg13g2_stdcell_typ_1p20V_25C.lib
  } $corner]]
  read_db [file join $results 6_final.odb]
  read_spef [file join $results 6_final.spef]
  source $sdc
  set_propagated_clock [all_clocks]

  if {$corner eq "typ"} {
    # Power at 1 MS/s with about 10 RDY edges a sample, so RDY is given a 100 ns period. About one net in 20
    # changes at each RDY edge, and cmp changes once a decision on average. The other inputs are static.
    # Activity propagated from cmp alone read dout changing nine times a sample, so every net is set instead.
    create_clock -name clks -period 1000 [get_ports clks]
    create_clock -name rdy -period 100 [get_ports rdy]
    set_propagated_clock [all_clocks]
    set_power_activity -global -activity 0.05 -clock [get_clocks rdy]
    set_power_activity -input -activity 0
    set_power_activity -input_ports [get_ports cmp] -activity 1 -clock [get_clocks rdy]
    report_power -digits 6 > [file join $reports power.rpt]
    exit
  }

  set checks {-format full_clock_expanded -fields {input_pin} -digits 3}
  report_checks -path_delay max -group_path_count 1 {*}$checks > [file join $reports setup.rpt]
  report_checks -path_delay min -group_path_count 1 {*}$checks > [file join $reports hold.rpt]
  report_checks -path_delay max -from [get_ports cmp] {*}$checks > [file join $reports cmp_setup.rpt]
  report_checks -path_delay min -from [get_ports cmp] {*}$checks > [file join $reports cmp_hold.rpt]
  report_checks -path_delay max -from [get_clocks rdy] -to [get_ports {dp[*] dn[*] ens long_settle trk}] \
    {*}$checks > [file join $reports drivers.rpt]
  check_setup -verbose > [file join $reports check_setup.rpt]
  report_disabled_edges > [file join $reports disabled_edges.rpt]
  exit
}

# FLOW
# With the argument "timing" only the timing sessions are run again, on the last routed design.
if {[lindex $argv 0] ne "timing"} {
  file delete -force $work
  file mkdir $work
  set started [clock milliseconds]
  exec make -C $flow_home DESIGN_CONFIG=[file join $root flow sar_logic config.mk] WORK_HOME=$work \
    NUM_CORES=2 finish > [file join $work flow.log] 2>@1
  puts "flow wall time [expr {([clock milliseconds] - $started) / 1000.0}] s"
}

# SIGN-OFF TIMING
foreach corner {slow fast typ} {
  set env(LOGIC_FLOW_CORNER) $corner
  exec openroad -no_init -threads 1 -exit [info script] > [file join $work sta_$corner.log] 2>@1
}
