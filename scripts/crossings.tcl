# Each block's shortest bench once at every corner of sweeps/crossings.toml, with a table of the figures.
# tclsh scripts/crossings.tcl JOBS OUT

source [file join [file dirname [info script]] figures.tcl]

lassign $argv jobs out
set benches {comp_noise comp_offset comp_tran clkgen sw_ron dac_settle}
set columns {
    comp_noise noise_mv
    comp_offset offset_change_mv
    comp_tran delay_ns
    comp_tran sign_errors
    clkgen short_ns
    clkgen long_ns
    clkgen strobes_after_stop
    sw_ron ron_max_kohm
    dac_settle settle_msb_ns
    dac_settle settle_preset_ns
    dac_settle settle_return_ns
    dac_settle cp_pct
}

# RUN
# signoff exits non-zero when a row is missed or a run stops; the table still lists every corner.
set status [catch {exec signoff sim -j $jobs --out $out sweeps/crossings.toml {*}$benches >@ stdout 2>@ stderr}]

# CORNERS IN THE CONFIGURATION ORDER
set stream [open sweeps/crossings.toml]
set corners [regexp -all -inline -line {^name = "(\w+)"$} [read $stream]]
close $stream
set names {}
foreach {line name} $corners {
    if {[file isdirectory $out/spec/comp_noise/$name]} {
        lappend names $name
    }
}
if {[llength $names] == 0} {
    puts stderr "no runs under $out/spec"
    exit 1
}

# TABLE
# The settle columns compare the clock generator's delays with the array's settling at the same corner.
set header "| corner |"
foreach {bench figure} $columns {
    append header " $bench.$figure |"
}
append header " short >= msb step | long >= preset, return |"
set rows [list $header "|[string repeat ---| [expr {[llength $columns] / 2 + 3}]]"]
set missing 0
foreach name $names {
    set row "| $name |"
    set values {}
    foreach {bench figure} $columns {
        set found [log_figures [list $out/spec/$bench/$name/run.log]]
        if {[dict exists $found $figure]} {
            set value [dict get $found $figure]
            dict set values $bench.$figure $value
            append row " [format %.4g $value] |"
        } else {
            append row " no value |"
            incr missing
        }
    }
    foreach {delay settles} {clkgen.short_ns {dac_settle.settle_msb_ns} clkgen.long_ns {dac_settle.settle_preset_ns dac_settle.settle_return_ns}} {
        set verdict "yes"
        foreach settle $settles {
            if {![dict exists $values $delay] || ![dict exists $values $settle]} {
                set verdict "no value"
                break
            }
            if {[dict get $values $delay] < [dict get $values $settle]} {
                set verdict "no"
            }
        }
        append row " $verdict |"
    }
    lappend rows $row
}
finish_table $rows $out/crossings.md [expr {$status || $missing}]
