source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage {usage: tclsh protect_cost.tcl FOLDER SUMMARY CORNER ...
  Compares the compress runs that make protect-cost left in FOLDER/protected and FOLDER/disabled
  at each CORNER, writes the table to SUMMARY and prints it. A run that failed is listed as
  FAILED, and the exit status is then 1.}

set variants {protected disabled}

# RUN RECORDS

# Exit status of signoff sim, which the make rule writes as the log's last line.
proc exit_status_of {log text} {
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^signoff sim exit status (\d+)$} [lindex $lines end] -> status]} {
        fail "$log does not end with the exit status of signoff sim"
    }
    return $status
}

# Rows that a run missed. A row in any state but met, measured or missed fails the run, and
# so does a run that exited non-zero without a missed row.
proc missed_rows {log} {
    set text [read_text $log]
    set status [exit_status_of $log $text]
    set rows 0
    set missed {}
    foreach line [split $text \n] {
        if {![regexp {^row (\S+), ([^:]+): (.*)$} $line -> row state figure]} {
            continue
        }
        incr rows
        if {[regexp {^(met|measured)\M} $state]} {
            continue
        }
        if {![string match missed* $state]} {
            fail "$log: row $row $state: $figure"
        }
        lappend missed "row $row $state: $figure"
    }
    if {$rows == 0} {
        fail "$log prints no row"
    }
    if {$status != 0 && [llength $missed] == 0} {
        fail "signoff sim exited with $status and printed no missed row (see $log)"
    }
    return $missed
}

# Figures of the corner's own temperature and supply, from the folder named for the corner.
# The rows that carry their own condition run beside it, in folders named CORNER_temp_T_vdd_V.
proc read_run {folder variant corner} {
    set missed [missed_rows [file join $folder $variant $corner.log]]
    set post [file join $folder $variant $corner spec compress $corner post.log]
    set figures {}
    foreach name {pout_sat_dbm pae_p1db_pct vce_peak_v} {
        dict set figures $name [log_figure $post $name]
    }
    dict create figures $figures missed $missed
}

# SUMMARY

proc table_line {cells} {
    format "%-10s %9s %9s %6s   %9s %9s %6s   %9s %9s" {*}$cells
}

proc summary {folder corners} {
    set lines [list \
        "KEEPA protection cost, compress bench at each corner's own temperature and supply" \
        "protected: the project as it is" \
        "disabled: a copy with the Vce sense devices and the collector clamps held off" \
        "diff: protected less disabled" \
        "" \
        [format "%-10s %-26s   %-26s   %s" "" "Psat (dBm)" "PAE at P1dB (%)" "Vce peak (V)"] \
        [table_line {corner protected disabled diff protected disabled diff protected disabled}]]
    set failures {}
    set notes {}
    foreach corner $corners {
        set runs {}
        foreach variant $::variants {
            if {[catch {read_run $folder $variant $corner} run options]} {
                if {[dict get $options -errorcode] ne "MEASURE"} {
                    return -options $options $run
                }
                lappend failures "FAILED $variant at $corner: $run"
                continue
            }
            dict set runs $variant [dict get $run figures]
            foreach row [dict get $run missed] {
                lappend notes "missed $variant at $corner: $row"
            }
        }
        if {[dict size $runs] < 2} {
            lappend lines [format "%-10s FAILED" $corner]
            continue
        }
        set protected [dict get $runs protected]
        set disabled [dict get $runs disabled]
        set cells [list $corner]
        foreach name {pout_sat_dbm pae_p1db_pct} {
            set with [dict get $protected $name]
            set without [dict get $disabled $name]
            lappend cells [format %.2f $with] [format %.2f $without] [format %+.2f [expr {$with - $without}]]
        }
        lappend cells [format %.3f [dict get $protected vce_peak_v]] [format %.3f [dict get $disabled vce_peak_v]]
        lappend lines [table_line $cells]
    }
    if {[llength $failures] || [llength $notes]} {
        lappend lines "" {*}$failures {*}$notes
    }
    dict create text [join $lines \n] failed [llength $failures]
}

# COMMAND LINE

proc protect_cost_main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr $::usage
        return 2
    }
    set corners [lassign $arguments folder out]
    file delete $out
    set failed 0
    set status [exit_status protect_cost $::usage {
        if {[llength [lsort -unique $corners]] != [llength $corners]} {
            usage_error "a corner is named twice in: $corners"
        }
        set result [summary $folder $corners]
        write_replacing $out "[dict get $result text]\n"
        puts [dict get $result text]
        set failed [dict get $result failed]
    }]
    if {$status} {
        file delete $out.part
        return $status
    }
    if {$failed} {
        puts stderr "protect_cost: $failed of [expr {2 * [llength $corners]}] runs FAILED (see $out)"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [protect_cost_main $argv]
}
