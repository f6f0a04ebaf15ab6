# HELPERS

proc protect_cost {args} {
    run_script protect_cost.tcl {*}$args
}

set met_rows {
    "row psat, met on the schematic: 15.0 dBm (at least 11) at tt"
    "row pae_p1db, met on the schematic: 11.9 % (at least 9) at tt"
    "row vce_soa, met on the schematic: 1.37 V (at most 1.6) at tt"
}

# One run as make protect-cost leaves it: the sim's log closed by its exit status, and the
# post log of the corner's own condition.
proc write_run {folder variant corner psat pae vce {rows {}} {status 0}} {
    if {$rows eq ""} {
        set rows $::met_rows
    }
    write_text [file join $folder $variant $corner.log] \
        [join [list "compress $corner: pout_sat_dbm=$psat" {*}$rows "Not a sign-off." "signoff sim exit status $status" ""] \n]
    write_text [file join $folder $variant $corner spec compress $corner post.log] \
        "# step 1 of 23\npout_sat_dbm = $psat\ngain_ss_db = 14.1\npae_p1db_pct = $pae\nvce_peak_v = $vce\n"
}

# Rows at the -40 C, 1.575 V condition that the compress sim runs beside tt and slow_cold.
proc write_cold_condition {folder variant corner psat pae vce} {
    write_text [file join $folder $variant $corner spec compress ${corner}_temp_-40_vdd_1.575 post.log] \
        "pout_sat_dbm = $psat\npae_p1db_pct = $pae\nvce_peak_v = $vce\n"
}

proc known_runs {name} {
    set folder [scratch_file $name]
    file delete -force $folder
    write_run $folder protected tt 14.50 12.50 1.372
    write_run $folder disabled tt 15.25 11.00 1.9214
    write_run $folder protected fast_cold 13.1 10.0 1.401
    write_run $folder disabled fast_cold 13.0 10.6 2.0
    return $folder
}

proc expect_summary {result code lines} {
    if {[dict get $result code] != $code} {
        error "exited [dict get $result code], expected $code: [dict get $result stdout] [dict get $result stderr]"
    }
    foreach line $lines {
        if {[string first $line\n [dict get $result stdout]] < 0} {
            error "stdout has no line '$line':\n[dict get $result stdout]"
        }
    }
}

proc expect_failed_run {result summary pattern} {
    expect_summary $result 1 {}
    foreach text [list [dict get $result stdout] [read_file $summary]] {
        if {![string match *FAILED*$pattern* $text]} {
            error "the summary does not list a FAILED run with '$pattern':\n$text"
        }
    }
    if {![string match "*runs FAILED*" [dict get $result stderr]]} {
        error "stderr does not report the failed runs: [dict get $result stderr]"
    }
}

# KNOWN ANSWER

check "protect_cost: known figures and their differences, protected less disabled" {
    set folder [known_runs protect_known]
    set summary [file join $folder summary.txt]
    set result [protect_cost $folder $summary tt fast_cold]
    expect_summary $result 0 {
        "diff: protected less disabled"
        "           Psat (dBm)                   PAE at P1dB (%)              Vce peak (V)"
        "corner     protected  disabled   diff   protected  disabled   diff   protected  disabled"
        "tt             14.50     15.25  -0.75       12.50     11.00  +1.50       1.372     1.921"
        "fast_cold      13.10     13.00  +0.10       10.00     10.60  -0.60       1.401     2.000"
    }
    if {[read_file $summary] ne [dict get $result stdout]} {
        error "the summary file differs from what was printed"
    }
}

check "protect_cost: exchanging the two runs turns every difference round" {
    set folder [scratch_file protect_swapped]
    file delete -force $folder
    write_run $folder protected tt 15.25 11.00 1.9214
    write_run $folder disabled tt 14.50 12.50 1.372
    expect_summary [protect_cost $folder [file join $folder summary.txt] tt] 0 {
        "tt             15.25     14.50  +0.75       11.00     12.50  -1.50       1.921     1.372"
    }
}

# CONDITIONS

check "protect_cost: the corner's own condition is read, whichever way the cold one differs" {
    foreach offset {2.0 -2.0} {
        set folder [known_runs protect_condition]
        foreach variant {protected disabled} {
            write_cold_condition $folder $variant tt [expr {15.0 + $offset}] [expr {11.0 + $offset}] [expr {1.5 + $offset / 10}]
        }
        expect_summary [protect_cost $folder [file join $folder summary.txt] tt] 0 {
            "tt             14.50     15.25  -0.75       12.50     11.00  +1.50       1.372     1.921"
        }
    }
}

check "protect_cost: corners follow the command line" {
    set folder [known_runs protect_order]
    set text [dict get [protect_cost $folder [file join $folder summary.txt] fast_cold tt] stdout]
    set first [string first "\nfast_cold " $text]
    set second [string first "\ntt " $text]
    if {$first < 0 || $second < 0 || $first > $second} {
        error "fast_cold does not come before tt:\n$text"
    }
}

# MISSED ROWS

check "protect_cost: a missed row is listed and the run still counts" {
    set folder [known_runs protect_missed]
    set rows [list {*}[lrange $::met_rows 0 1] "row vce_soa, missed on the schematic: 1.92 V (at most 1.6) at tt"]
    write_run $folder disabled tt 15.25 11.00 1.9214 $rows 1
    expect_summary [protect_cost $folder [file join $folder summary.txt] tt] 0 {
        "tt             14.50     15.25  -0.75       12.50     11.00  +1.50       1.372     1.921"
        "missed disabled at tt: row vce_soa missed on the schematic: 1.92 V (at most 1.6) at tt"
    }
}

# FAILED RUNS

check "protect_cost: a run that stopped or was not judged is FAILED and fails" {
    set cases {
        {{} 2 "exited with 2 and printed no missed row"}
        {{"row psat, met: 15.0 dBm (at least 11) at tt" "row vce_soa, not measured: (at most 1.6) at tt"} 1
            "row vce_soa not measured"}
        {{"row psat, failed on the schematic: ngspice stopped at tt"} 0 "row psat failed on the schematic"}
        {{"compress tt: no rows"} 0 "prints no row"}
    }
    foreach case $cases {
        lassign $case rows status pattern
        set folder [known_runs protect_stopped]
        if {$rows eq ""} {
            set rows $::met_rows
        }
        write_run $folder disabled tt 15.25 11.00 1.9214 $rows $status
        set summary [file join $folder summary.txt]
        set result [protect_cost $folder $summary tt fast_cold]
        expect_failed_run $result $summary "disabled at tt: *$pattern"
        expect_summary $result 1 {
            "tt         FAILED"
            "fast_cold      13.10     13.00  +0.10       10.00     10.60  -0.60       1.401     2.000"
        }
    }
}

check "protect_cost: a missing or garbled log is FAILED" {
    set folder [known_runs protect_log]
    set summary [file join $folder summary.txt]
    file delete [file join $folder protected tt.log]
    expect_failed_run [protect_cost $folder $summary tt] $summary "protected at tt: *tt.log does not exist"

    set folder [known_runs protect_log]
    set log [file join $folder protected tt.log]
    write_text $log [string map {"signoff sim exit status 0" ""} [read_file $log]]
    expect_failed_run [protect_cost $folder $summary tt] $summary "does not end with the exit status of signoff sim"
}

check "protect_cost: a missing, garbled or doubled figure is FAILED" {
    set post [file join protected tt spec compress tt post.log]
    set cases [list \
        "" "prints pae_p1db_pct 0 times" \
        "pae_p1db_pct = 12.50\npae_p1db_pct = 12.50\n" "prints pae_p1db_pct 2 times" \
        "pae_p1db_pct = 12.5.0\n" "prints pae_p1db_pct = 12.5.0, which is not a number" \
        "pae_p1db_pct = nan\n" "prints pae_p1db_pct = nan,"]
    foreach {line pattern} $cases {
        set folder [known_runs protect_figure]
        set path [file join $folder $post]
        write_text $path [string map [list "pae_p1db_pct = 12.50\n" $line] [read_file $path]]
        set summary [file join $folder summary.txt]
        expect_failed_run [protect_cost $folder $summary tt] $summary "protected at tt: *$pattern"
    }
    set folder [known_runs protect_figure]
    file delete [file join $folder $post]
    expect_failed_run [protect_cost $folder $summary tt] $summary "protected at tt: *post.log does not exist"
}

check "protect_cost: a short command line or a corner named twice exits 2 and writes nothing" {
    set folder [known_runs protect_usage]
    set summary [file join $folder summary.txt]
    foreach arguments [list [list $folder $summary] [list $folder $summary tt fast_cold tt]] {
        set result [protect_cost {*}$arguments]
        if {[dict get $result code] != 2 || ![string match *usage:* [dict get $result stderr]]} {
            error "exited [dict get $result code] with '[dict get $result stderr]', expected 2 and the usage"
        }
        if {[file exists $summary]} {
            error "$summary was written by a bad command line"
        }
    }
}
