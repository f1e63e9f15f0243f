# Figures printed as "name = number" in the given logs; a log that is missing gives none.
proc log_figures {logs} {
    set found {}
    foreach log $logs {
        if {![file exists $log]} {
            continue
        }
        set stream [open $log]
        foreach line [split [read $stream] "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                dict set found $name $value
            }
        }
        close $stream
    }
    return $found
}

# Writes the table rows to a file and prints them; ends the runner with a failing status when the sweep did.
proc finish_table {rows path failed} {
    set table [join $rows "\n"]
    set stream [open $path w]
    puts $stream $table
    close $stream
    puts $table
    exit [expr {$failed ? 1 : 0}]
}
