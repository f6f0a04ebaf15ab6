source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage {usage: tclsh typical.tcl CONFIG PENDING BENCH=STATUS ...
  Prints the table that signoff sim left in build/signoff/NAME.sim.BENCH, then the rows that it
  printed to build/typical/BENCH.log, STATUS being its exit status. In a sim that failed, a
  missed row is open when PENDING lists it, and any other row that is not met fails.}

# PENDING LIST

proc read_pending {path} {
    set keys {}
    foreach line [split [read_text $path] \n] {
        set key [lindex [regexp -inline {\S+} $line] 0]
        if {$key ne "" && [string index $key 0] ne "#"} {
            lappend keys $key
        }
    }
    return $keys
}

# The key NAME:spec or NAME:spec:ROW that lists the row, with * in NAME and ROW, or "".
proc pending_key {keys name row} {
    foreach key $keys {
        set parts [split $key :]
        if {[llength $parts] < 2 || [llength $parts] > 3} {
            continue
        }
        lassign $parts owner check item
        if {$item eq ""} {
            set item *
        }
        if {$check eq "spec" && [string match $owner $name] && [string match $item $row]} {
            return $key
        }
    }
    return ""
}

# VERDICT

# One verdict a row, {row state text} with state ok, ungated, open or failed, from the lines
# "row NAME, STATE: FIGURE" that signoff sim printed.
proc judge_bench {bench log status keys name} {
    set verdicts {}
    set missed 0
    foreach line [split [read_text $log] \n] {
        if {![regexp {^row (\S+), ([^:]+): (.*)$} $line -> row state figure]} {
            continue
        }
        if {[regexp {^(met|measured)\M} $state]} {
            lappend verdicts [list $row ok "$state: $figure"]
            continue
        }
        # A sim that exits 0 has judged its misses to gate nothing, as a stretch row's.
        if {$status == 0 && [string match missed* $state]} {
            lappend verdicts [list $row ungated "$state: $figure \[gates nothing\]"]
            continue
        }
        incr missed
        set key [expr {[string match missed* $state] ? [pending_key $keys $name $row] : ""}]
        if {$key ne ""} {
            lappend verdicts [list $row open "$state: $figure \[open: $key\]"]
        } else {
            lappend verdicts [list $row failed "$state: $figure"]
        }
    }
    if {$status != 0 && $missed == 0} {
        lappend verdicts [list $bench failed "signoff sim exited with $status and printed no missed row (see $log)"]
    }
    return $verdicts
}

# COMMAND LINE

proc typical_main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr $::usage
        return 2
    }
    set arguments [lassign $arguments config pending]
    set name [file rootname [file tail $config]]
    set failed 0
    set status [exit_status typical $::usage {
        set keys [read_pending $pending]
        set verdicts {}
        foreach argument $arguments {
            if {![regexp {^(\w+)=(\d+)$} $argument -> bench status]} {
                usage_error "$argument is not BENCH=STATUS"
            }
            set table [file join build signoff $name.sim.$bench spec table.md]
            puts "\n$bench ($table)\n"
            puts [string trim [read_text $table]]
            lappend verdicts {*}[judge_bench $bench [file join build typical $bench.log] $status $keys $name]
        }
        puts ""
        set counts [dict create ok 0 ungated 0 open 0 failed 0]
        foreach verdict $verdicts {
            lassign $verdict row state text
            dict incr counts $state
            if {$state ne "ok"} {
                puts "typical: $row $text"
            }
        }
        puts "typical: [dict get $counts ok] rows met or measured, [dict get $counts ungated] gating\
            nothing, [dict get $counts open] open, [dict get $counts failed] failed"
        set failed [dict get $counts failed]
    }]
    expr {$status ? $status : $failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [typical_main $argv]
}
