source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage {usage: tclsh curves.tcl SUBCOMMAND FILE OUT ?-option value ...?
  compress  FILE OUT ?-f0 10e9? ?-rs 100? ?-rl 100?
  sparam    FILE OUT
  wakeup    FILE OUT ?-f0 10e9? ?-t0 10e-9?}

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
    set commands {compress sparam wakeup}
    if {[llength $arguments] < 3} {
        puts stderr $::usage
        return 2
    }
    set arguments [lassign $arguments command path out]
    if {$command ni $commands} {
        puts stderr "curves: unknown subcommand $command"
        puts stderr $::usage
        return 2
    }
    file delete $out
    set status [exit_status "curves $command" $::usage {curve_$command $path $out $arguments}]
    if {$status} {
        file delete $out.part
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [curves_main $argv]
}
