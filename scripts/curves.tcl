source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage {usage: tclsh curves.tcl SUBCOMMAND FILE OUT ?-option value ...?
  compress  FILE OUT ?-f0 10e9? ?-rs 100? ?-rl 100?
  sparam    FILE OUT
  wakeup    FILE OUT ?-f0 10e9? ?-t0 10e-9?
  detector  FILE OUT ?-f0 10e9? ?-rs 100? ?-rl 100?
  detector-spread REFERENCE OTHER ... OUT}

# The step notes of measure.tcl repeat what the tables hold.
proc note {text} {}

# OUTPUT

proc write_curve {out source names rows} {
    set part $out.part
    set channel [open $part w]
    puts $channel "# [join $names {  }]"
    puts $channel "# from $source"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.7g $value]
        }
        puts $channel [join $fields "  "]
    }
    close $channel
    file rename -force $part $out
}

# COMPRESS

proc curve_compress {path out arguments} {
    set options [parse_options compress $arguments {f0 10e9 rs 100 rl 100}]
    set f0 [number_option $options f0]
    set rs [number_option $options rs]
    set rl [number_option $options rl]
    set omega [expr {2.0 * $::pi * $f0}]
    set table [read_table $path]
    set times [time_column $table]
    set vout [column $table vout]

    set rows {}
    foreach step [compress_steps $table $f0 $rs $rl] {
        dict with step {
            set h2 [harmonic_dbc $times $vout $omega 2 $t1 $t2]
            set h3 [harmonic_dbc $times $vout $omega 3 $t1 $t2]
            lappend rows [list $number [dbm $pin] [dbm $pout] $gain_db [expr {100.0 * $pae}] [expr {1e3 * $pdc}] $h2 $h3]
        }
    }
    write_curve $out $path {step pin_dbm pout_dbm gain_db pae_pct pdc_mw h2_dbc h3_dbc} $rows
}

# DETECTOR

proc curve_detector {path out arguments} {
    set options [parse_options detector $arguments {f0 10e9 rs 100 rl 100}]
    set f0 [number_option $options f0]
    set rs [number_option $options rs]
    set rl [number_option $options rl]
    set table [read_table $path]

    set rows {}
    foreach step [compress_steps $table $f0 $rs $rl 1] {
        dict with step {
            lappend rows [list $number [dbm $pin] [dbm $pout] $vdet]
        }
    }
    write_curve $out $path {step pin_dbm pout_dbm vdet_v} $rows
}

# A table written by write_curve, in the form that read_table returns.
proc read_curve_table {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^#\s+(\S.*)$} [lindex $lines 0] -> header]} {
        fail "$path does not begin with a line of column names"
    }
    set names [regexp -all -inline {\S+} $header]
    set width [llength $names]
    set columns [lrepeat $width {}]
    set rows 0
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path: line $number has [llength $fields] fields where the header names $width"
        }
        for {set column 0} {$column < $width} {incr column} {
            set field [lindex $fields $column]
            if {![finite $field]} {
                fail "$path: line $number holds '$field', which is not a number"
            }
            lset columns $column [list {*}[lindex $columns $column] [expr {double($field)}]]
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$path holds no rows"
    }
    dict create path $path names $names columns $columns rows $rows
}

# Pout along vdet over the detector range, as measure.tcl takes it.
proc detector_run {path} {
    set table [read_curve_table $path]
    set pouts [column $table pout_dbm]
    set levels [column $table vdet_v]
    set steps [lmap pout $pouts level $levels {
        dict create pout [expr {pow(10.0, ($pout - 30.0) / 10.0)}] pout_dbm $pout vdet $level
    }]
    set run [dict get [detector_range $table $steps] steps]
    list [lmap step $run {dict get $step pout_dbm}] [lmap step $run {dict get $step vdet}]
}

# Pout in dBm at a vdet level inside a rising run, linear in vdet between steps.
proc pout_at_level {run level} {
    lassign $run pouts levels
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set va [lindex $levels [expr {$k - 1}]]
        set vb [lindex $levels $k]
        if {$level <= $vb} {
            set pa [lindex $pouts [expr {$k - 1}]]
            set pb [lindex $pouts $k]
            return [expr {$pa + ($pb - $pa) * ($level - $va) / ($vb - $va)}]
        }
    }
    lindex $pouts end
}

# At each step of the reference inside the rising run of every table, the pout that each
# other table needs for the same vdet, less that of the reference.
proc curve_detector_spread {paths out} {
    if {[llength $paths] < 2} {
        usage_error "detector-spread needs a reference table and at least one other ahead of OUT"
    }
    set runs [lmap path $paths {detector_run $path}]
    lassign [lindex $runs 0] reference_pouts reference_levels
    set others [lrange $runs 1 end]

    set rows {}
    foreach pout $reference_pouts level $reference_levels {
        set row [list $level $pout]
        foreach run $others {
            set levels [lindex $run 1]
            if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
                break
            }
            lappend row [expr {[pout_at_level $run $level] - $pout}]
        }
        if {[llength $row] == [llength $runs] + 1} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        fail "no vdet level of [lindex $paths 0] lies in the rising range of every table"
    }
    set names {vdet_v pout_dbm}
    for {set k 2} {$k <= [llength $paths]} {incr k} {
        lappend names offset_${k}_db
    }
    write_curve $out [join $paths {, }] $names $rows
}

# SPARAM

proc curve_sparam {path out arguments} {
    parse_options sparam $arguments {}
    set table [read_table $path]
    set frequencies [frequency_column $table]

    set rows {}
    foreach f $frequencies s [four_port_matrices $table] {
        set sdd [dict get [mixed_mode $s] dd]
        lappend rows [list [expr {$f * 1e-9}] [db20 [cabs [lindex $sdd 1 0]]] [db20 [cabs [lindex $sdd 0 0]]] \
            [db20 [cabs [lindex $sdd 1 1]]] [stability_mu $sdd $f]]
    }
    write_curve $out $path {freq_ghz sdd21_db sdd11_db sdd22_db mu} $rows
}

# WAKEUP

# An output in power-down can hold no tone at all, which has no level in dB, so such
# points are left out before the release and fail the curve after it.
proc curve_wakeup {path out arguments} {
    set options [parse_options wakeup $arguments {f0 10e9 t0 10e-9}]
    set f0 [number_option $options f0]
    set t0 [number_option $options t0 0]
    set table [read_table $path]

    set rows {}
    foreach envelope [wakeup_envelopes $table $f0] {
        lassign $envelope t dut ref
        if {$dut <= 0} {
            if {$t > $t0} {
                fail "$path: vdut holds no tone at [format %.3f [expr {($t - $t0) * 1e9}]] ns after the release"
            }
            continue
        }
        lappend rows [list [expr {($t - $t0) * 1e9}] [expr {$dut * 1e3}] [expr {$ref * 1e3}] [db20 [expr {$dut / $ref}]]]
    }
    write_curve $out $path {after_release_ns dut_mv ref_mv relative_db} $rows
}

# COMMAND LINE

proc curves_main {arguments} {
    set commands {compress sparam wakeup detector detector-spread}
    if {[llength $arguments] < 3} {
        puts stderr $::usage
        return 2
    }
    set command [lindex $arguments 0]
    if {$command ni $commands} {
        puts stderr "curves: unknown subcommand $command"
        puts stderr $::usage
        return 2
    }
    if {$command eq "detector-spread"} {
        set paths [lrange $arguments 1 end-1]
        set out [lindex $arguments end]
        set work {curve_detector_spread $paths $out}
    } else {
        set arguments [lassign $arguments command path out]
        set work {curve_$command $path $out $arguments}
    }
    file delete $out
    set status [exit_status "curves $command" $::usage $work]
    if {$status} {
        file delete $out.part
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [curves_main $argv]
}
