#!/usr/bin/env tclsh
# Usage: tclsh scripts/dac_transfer_stimulus.tcl OUTPUT
#
# The schedule matches the one that measure/dac_transfer.py reads back; tests/test_dac_transfer.py
# compares the two.

if {$argc != 1} {
    puts stderr "usage: dac_transfer_stimulus.tcl OUTPUT"
    exit 1
}

# SCHEDULE
set first 100e-9
set period 30e-9
set on 15e-9
set edge 1e-9
set track_end 60e-9
set enable 70e-9
set vref_step 0.05
set bits {8 7 6 5 4 3 2 1 0}
set msb {8 7 6 5}

# Bit states of each side, then the window presets k = -15 to 15 (P side for k > 0).
set states {}
foreach side {P N} {
    foreach bit $bits {
        lappend states [list D$side$bit]
    }
}
for {set k -15} {$k <= 15} {incr k} {
    set side [expr {$k > 0 ? "P" : "N"}]
    set pins {}
    foreach index {0 1 2 3} bit $msb {
        if {(abs($k) >> (3 - $index)) & 1} {
            lappend pins D$side$bit
        }
    }
    lappend states $pins
}

proc number {value} {
    return [format %.6g $value]
}

proc pwl {points} {
    set fields {}
    foreach {time value} $points {
        lappend fields [number $time] $value
    }
    return "pwl([join $fields " "])"
}

# SOURCES
set lines [list "* Written by scripts/dac_transfer_stimulus.tcl, on the schedule that measure/dac_transfer.py reads back."]
foreach side {P N} {
    foreach bit $bits {
        set pin D$side$bit
        set points [list 0.0 0]
        set index 0
        foreach pins $states {
            if {$pin in $pins} {
                set start [expr {$first + $period * $index}]
                lappend points $start 0 [expr {$start + $edge}] "{vdd}" \
                    [expr {$start + $on}] "{vdd}" [expr {$start + $on + $edge}] 0
            }
            incr index
        }
        lappend lines "V$pin [string tolower $pin]_src 0 [pwl $points]"
    }
}

lappend lines "VSW sw_src 0 [pwl [list 0 {{vdd}} $track_end {{vdd}} [expr {$track_end + $edge}] 0]]"
lappend lines "VSWB swb_src 0 [pwl [list 0 0 $track_end 0 [expr {$track_end + $edge}] {{vdd}}]]"
lappend lines "VENS ens_src 0 [pwl [list 0 0 $enable 0 [expr {$enable + $edge}] {{vdd}}]]"
lappend lines "VENSB ensb_src 0 [pwl [list 0 {{vdd}} $enable {{vdd}} [expr {$enable + $edge}] 0]]"
set step [expr {$first + $period * [llength $states]}]
set raised "{vref+[number $vref_step]}"
lappend lines "VREF vref_src 0 [pwl [list 0 {{vref}} $step {{vref}} [expr {$step + $edge}] $raised]]"

set file [open [lindex $argv 0] w]
puts $file [join $lines "\n"]
close $file
