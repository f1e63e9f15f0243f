#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 3}]

# SUPPLIES
# corner, first supply, last supply, count
set sweeps {
    {tt 1.08 1.32 16}
    {ss_cold 1.00 1.08 32}
    {ff_hot 1.25 1.40 32}
}

proc supplies {first last count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.4f [expr {$first + ($last - $first) * $index / ($count - 1)}]]
    }
    return $values
}

# RUNS
set total 0
set stopped {}
set report {}
foreach sweep $sweeps {
    lassign $sweep corner first last count
    set out build/signoff/clkgen_sweep/$corner
    set command [list signoff sim -j $jobs --out $out sweeps/clkgen_sweep.toml clkgen_sweep \
        --corner $corner --at vdd=[join [supplies $first $last $count] ,]]
    # signoff exits non-zero when any run fails; the logs below decide
    catch {exec {*}$command 2>@1} output
    set runs [lsort [glob -nocomplain -type d $out/spec/clkgen_sweep/*]]
    if {[llength $runs] != $count} {
        puts stderr "$corner: $count runs expected, [llength $runs] found\n$output"
        exit 2
    }
    set corner_stops 0
    foreach run $runs {
        set channel [open $run/run.log]
        set log [read $channel]
        close $channel
        incr total
        if {![regexp {end_ns = 540\M} $log]} {
            incr corner_stops
            set reason unknown
            regexp {Timestep too small; time = ([-+.e0-9]+)} $log -> reason
            lappend stopped "[file tail $run] stopped at $reason s"
        }
    }
    lappend report [format "%-8s %2d supplies from %s to %s V, %d stopped" $corner $count $first $last $corner_stops]
}

# SUMMARY
set summary [join [concat $report $stopped [list "$total runs, [llength $stopped] stopped"]] \n]
file mkdir build/signoff/clkgen_sweep
set channel [open build/signoff/clkgen_sweep/summary.txt w]
puts $channel $summary
close $channel
puts $summary
exit [expr {[llength $stopped] > 0}]
