# Whole-circuit record at tt over fixed mismatch seeds, with a table of each sample's figures.
# tclsh scripts/mismatch.tcl SAMPLES JOBS OUT

source [file join [file dirname [info script]] figures.tcl]

lassign $argv samples jobs out
set figures {code_error_lsb fallbacks recovered power_uw lsb_node_min_v}

# RUN
# signoff exits non-zero when a sample misses a row or stops, and the table below still lists it.
set status [catch {exec signoff sim -j $jobs --out $out signoff/adc.toml record --corner tt \
    --samples $samples >@ stdout 2>@ stderr}]

# FIGURES OF EACH RUN
proc first_error {folder} {
    foreach log [glob -nocomplain -directory $folder *.log] {
        set stream [open $log]
        set text [read $stream]
        close $stream
        if {[regexp -line {^.*(Timestep too small|ERROR|[Ee]rror:).*$} $text line]} {
            return [string trim $line]
        }
    }
    return "no figures"
}

# TABLE
set rows [list "| run | [join $figures { | }] | note |" "|[string repeat ---| [expr {[llength $figures] + 2}]]"]
set folders [lsort -dictionary [glob -nocomplain -type d -directory $out/spec/record *]]
if {[llength $folders] == 0} {
    puts stderr "no record runs under $out/spec/record"
    exit 1
}
set missing 0
foreach folder $folders {
    set found [log_figures [glob -nocomplain -directory $folder *.log]]
    set cells {}
    set note ""
    foreach name $figures {
        if {[dict exists $found $name]} {
            lappend cells [dict get $found $name]
        } else {
            lappend cells "-"
            set note [first_error $folder]
        }
    }
    if {$note ne ""} {
        incr missing
    }
    lappend rows "| [file tail $folder] | [join $cells { | }] | $note |"
}
finish_table $rows $out/mismatch.md [expr {$status || $missing}]
