#!/usr/bin/env tclsh

set cell [file join [file dirname [file dirname [file normalize [info script]]]] cells sar_clkgen.sch]

array set symbols {
    n sg13g2_pr/sg13_lv_nmos.sym
    p sg13g2_pr/sg13_lv_pmos.sym
    mim sg13g2_pr/cap_cmim.sym
    wire sg13g2_pr/cap_cpara.sym
}

# PIN OFFSETS
array set pin_offset {
    n,D {20 -30} n,G {-20 0} n,S {20 30} n,B {20 0}
    p,S {20 -30} p,G {-20 0} p,D {20 30} p,B {20 0}
    cap,c0 {0 -30} cap,c1 {0 30}
}
array set stub {D {0 -20} S {0 20} G {-20 0} B {30 0} c0 {0 -20} c1 {0 20}}

set ports {
    {ipin GO} {ipin LONG} {ipin OUTP} {ipin OUTN}
    {opin CLKC} {opin RDY} {iopin VDDD} {iopin VSS}
}

# DELAY STAGES
# A stage is a NAND of the line input and the previous stage, loaded by a MOS capacitor, and an inverter. Its
# long NMOS pair sets the delay of a rising input; the line input resets every stage at once through the wide
# PMOS, so a line is clear within a few hundred picoseconds of its input falling. Each line is a single stage
# with a wide MOS load: every stage that switches costs the whole-circuit run small steps.
proc stage {prefix line_input previous output length cap reason} {
    set node ${prefix}_n
    set middle ${prefix}_m
    set name M[string toupper $prefix]
    return [list \
        [list ${name}R p [list $node $line_input VDDD] {0.5 0.13} "fast reset of the stage"] \
        [list ${name}P p [list $node $previous VDDD] {0.3 0.13} "restores the stage while the line runs"] \
        [list ${name}A n [list $node $previous $middle] [list 0.15 $length] $reason] \
        [list ${name}B n [list $middle $line_input VSS] [list 0.15 $length] "as the NMOS above"] \
        [list ${name}C n [list VSS $node VSS] [list $cap 1.0] "MOS load that sets the stage delay with the pair"] \
        [list ${name}IP p [list $output $node VDDD] {0.3 0.13} "output inverter"] \
        [list ${name}IN n [list $output $node VSS] {0.15 0.13} "as MIP"] \
    ]
}

proc line {prefix line_input first stages length cap output reason} {
    set devices {}
    set previous $first
    for {set index 1} {$index <= $stages} {incr index} {
        set node [expr {$index == $stages ? $output : "$prefix$index"}]
        lappend devices {*}[stage $prefix$index $line_input $previous $node $length $cap $reason]
        set previous $node
    }
    return $devices
}

# DEVICES BY GROUP
# {name kind {D G S} or {c0 c1} size reason}
set groups [list \
    [list "READY DETECT" {
        {MWAITN1 n {waiting OUTP VSS} {0.3 0.13} "NOR on the comparator outputs; small load on its latch"}
        {MWAITN2 n {waiting OUTN VSS} {0.3 0.13} "as MWAITN1"}
        {MWAITP1 p {waiting_stack OUTP VDDD} {0.6 0.13} "series pair at twice the NMOS width keeps the NOR edges close"}
        {MWAITP2 p {waiting OUTN waiting_stack} {0.6 0.13} "as MWAITP1"}
        {MRDYN n {RDY waiting VSS} {0.3 0.13} "drives one kit buffer input, the reset line and the route to the logic"}
        {MRDYP p {RDY waiting VDDD} {0.6 0.13} "as MRDYN"}
        {CWAIT wire {waiting VSS} 1e-15 "route to four gates"}
        {MRUNNA n {run_n waiting run_stack} {0.3 0.13} "NAND of waiting and GO starts the settle line"}
        {MRUNNB n {run_stack GO VSS} {0.3 0.13} "as MRUNNA"}
        {MRUNPA p {run_n waiting VDDD} {0.3 0.13} "as MRUNNA"}
        {MRUNPB p {run_n GO VDDD} {0.3 0.13} "as MRUNNA"}
        {MRUNIP p {run run_n VDDD} {1.0 0.13} "drives the reset PMOS and the lower NMOS of both settle stages"}
        {MRUNIN n {run run_n VSS} {0.5 0.13} "as MRUNIP"}
    }] \
    [list "RESET DELAY" [concat \
        [line rst RDY RDY 1 1.0 2.45 reset_done \
            "one stage holds CLKC about 2.6 ns after a decision, so the logic captures it"] {
        {MRSTOP p {reset_done_n reset_done VDDD} {0.3 0.13} "inverter into the strobe gate"}
        {MRSTON n {reset_done_n reset_done VSS} {0.15 0.13} "as MRSTOP"}
    }]] \
    [list "SHORT SETTLE" [line sh run run 1 2.0 7.1 short_done \
        "one stage of 12 ns at tt, 15 ns at ss_cold, against 2.4 ns of DAC settling"]] \
    [list "LONG SETTLE" [line lg run short_done 1 2.0 7.15 long_done \
        "one more stage after the short line for the settle after a preset or a return"]] \
    [list "SETTLE SELECT" {
        {MLONGP p {long_n LONG VDDD} {0.3 0.13} "LONG inverted for the short branch"}
        {MLONGN n {long_n LONG VSS} {0.15 0.13} "as MLONGP"}
        {MSELLNA n {long_sel LONG long_stack} {0.3 0.13} "NAND of LONG and the long line"}
        {MSELLNB n {long_stack long_done VSS} {0.3 0.13} "as MSELLNA"}
        {MSELLPA p {long_sel LONG VDDD} {0.3 0.13} "as MSELLNA"}
        {MSELLPB p {long_sel long_done VDDD} {0.3 0.13} "as MSELLNA"}
        {MSELSNA n {short_sel long_n short_stack} {0.3 0.13} "NAND of not LONG and the short line"}
        {MSELSNB n {short_stack short_done VSS} {0.3 0.13} "as MSELSNA"}
        {MSELSPA p {short_sel long_n VDDD} {0.3 0.13} "as MSELSNA"}
        {MSELSPB p {short_sel short_done VDDD} {0.3 0.13} "as MSELSNA"}
    }] \
    [list "STROBE" {
        {MENNA n {enable long_sel enable_stack1} {0.45 0.13} "NAND3: a settle done, or a decision still held; both lines are clear before waiting can rise again"}
        {MENNB n {enable_stack1 short_sel enable_stack2} {0.45 0.13} "as MENNA"}
        {MENNC n {enable_stack2 waiting VSS} {0.45 0.13} "as MENNA"}
        {MENPA p {enable long_sel VDDD} {0.3 0.13} "as MENNA"}
        {MENPB p {enable short_sel VDDD} {0.3 0.13} "as MENNA"}
        {MENPC p {enable waiting VDDD} {0.3 0.13} "as MENNA"}
        {MSTBNA n {strobe_n GO strobe_stack1} {0.45 0.13} "NAND3 of GO, enable and no reset; GO low stops CLKC at once"}
        {MSTBNB n {strobe_stack1 enable strobe_stack2} {0.45 0.13} "stack of three, wider for a sharp CLKC"}
        {MSTBNC n {strobe_stack2 reset_done_n VSS} {0.45 0.13} "as MSTBNB"}
        {MSTBPA p {strobe_n GO VDDD} {0.3 0.13} "as MSTBNA"}
        {MSTBPB p {strobe_n enable VDDD} {0.3 0.13} "as MSTBNA"}
        {MSTBPC p {strobe_n reset_done_n VDDD} {0.3 0.13} "as MSTBNA"}
        {MCLKN n {CLKC strobe_n VSS} {0.6 0.13} "drives the comparator clock, about 5 fF, with sharp edges"}
        {MCLKP p {CLKC strobe_n VDDD} {1.2 0.13} "as MCLKN"}
        {CCLK wire {CLKC VSS} 2e-15 "route to the port"}
    }] \
]

set column_pitch 1400
set row_pitch 200

proc number {value} {
    return [format %g $value]
}

proc label {x y net flip index} {
    return "C {lab_pin.sym} $x $y [expr {$flip ? 2 : 0}] 0 {name=l$index sig_type=std_logic lab=$net}"
}

proc device {name kind nets size x y index_name} {
    global symbols pin_offset stub
    upvar $index_name index
    set lines {}
    if {$kind in {n p}} {
        lassign $size width length
        set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        lappend lines "C {$symbols($kind)} $x $y 0 0 {name=$name\nl=[number $length]u\nw=[number $width]u\nng=1\nm=1\nmodel=$model\nspiceprefix=X\n}"
        set bulk [expr {$kind eq "n" ? "VSS" : "VDDD"}]
        set terminals [list D [lindex $nets 0] G [lindex $nets 1] S [lindex $nets 2] B $bulk]
        set offsets $kind
    } else {
        if {$kind eq "mim"} {
            lappend lines "C {$symbols($kind)} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=[number [lindex $size 0]]e-6\nl=[number [lindex $size 1]]e-6\nm=1\nspiceprefix=X\n}"
        } else {
            lappend lines "C {$symbols($kind)} $x $y 0 0 {name=$name\nmodel=cparasitic\nC=[number [expr {$size * 1e15}]]f\nspiceprefix=X\n}"
        }
        set terminals [list c0 [lindex $nets 0] c1 [lindex $nets 1]]
        set offsets cap
    }
    foreach {pin net} $terminals {
        lassign $pin_offset($offsets,$pin) offset_x offset_y
        lassign $stub($pin) stub_x stub_y
        set pin_x [expr {$x + $offset_x}]
        set pin_y [expr {$y + $offset_y}]
        set end_x [expr {$pin_x + $stub_x}]
        set end_y [expr {$pin_y + $stub_y}]
        lappend lines "N $pin_x $pin_y $end_x $end_y {lab=$net}"
        lappend lines [label $end_x $end_y $net [expr {$pin ne "G"}] $index]
        incr index
    }
    return $lines
}

proc schematic {} {
    global ports groups column_pitch row_pitch
    set lines [list \
        "v {xschem version=3.4.4 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {Generated by scripts/sar_clkgen_sch.tcl; edit the script, not this file} 0 -320 0 0 0.4 0.4 {}" \
    ]
    set row 0
    foreach port $ports {
        lassign $port kind name
        lappend lines "C {$kind.sym} -300 [expr {$row * 60}] 0 0 {name=p[expr {$row + 1}] lab=$name}"
        incr row
    }

    set index 1
    set column 0
    foreach group $groups {
        lassign $group title devices
        set x [expr {$column * $column_pitch + 100}]
        lappend lines "T {$title} [expr {$x - 40}] -200 0 0 0.5 0.5 {}"
        set row 0
        foreach entry $devices {
            lassign $entry name kind nets size reason
            set y [expr {$row * $row_pitch}]
            lappend lines {*}[device $name $kind $nets $size $x $y index]
            lappend lines "T {$reason} [expr {$x + 130}] [expr {$y - 20}] 0 0 0.2 0.2 {}"
            incr row
        }
        incr column
    }
    return "[join $lines \n]\n"
}

set channel [open $cell w]
fconfigure $channel -translation lf
puts -nonewline $channel [schematic]
close $channel
