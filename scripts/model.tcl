set model_usage {usage: tclsh model.tcl SUBCOMMAND ?FILE? ?-option value ...?
  bench                         fit, run and check the model's Psat at the corner that signoff sets
  wake-bench                    fit and run the model's wake-up at the corner that signoff sets
  input FILE ?-f0 10e9?
  amam  FILE ?-f0 10e9?
  clamp FILE ?-f0 10e9? ?-window 2e-9?
  wake  FILE ?-t0 10e-9?}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The 6 dBm point of the compress bench, the open-circuit differential amplitude from 100 ohm.
set sat_drive_v 1.7846

# STEPPED DRIVE

# Amplitudes of the named columns, then the means of the mean columns, at each step of the
# level column, read over the whole periods in the last half of the step.
proc step_amplitudes {path level_name names f0 {means {}}} {
    set table [read_table $path]
    set times [time_column $table]
    set levels [column $table $level_name]
    foreach name [concat $names $means] {
        set values($name) [column $table $name]
    }
    set period [expr {1.0 / $f0}]
    set omega [expr {2.0 * $::pi * $f0}]

    set rows {}
    set first 0
    set count [llength $times]
    for {set i 1} {$i <= $count} {incr i} {
        set level [lindex $levels $first]
        if {$i < $count && abs([lindex $levels $i] - $level) <= 1e-6 * max(abs($level), 1e-3)} {
            continue
        }
        set t_end [lindex $times [expr {$i - 1}]]
        set periods [expr {int(floor(0.5 * ($t_end - [lindex $times $first]) * $f0 + 1e-6))}]
        set first $i
        if {$periods < 2} {
            continue
        }
        set t_start [expr {$t_end - $periods * $period}]
        set row [list $level]
        foreach name $names {
            lappend row [cabs [fundamental $times $values($name) $omega $t_start $t_end]]
        }
        foreach name $means {
            lappend row [window_mean $times $values($name) $t_start $t_end]
        }
        lappend rows $row
    }
    if {[llength $rows] < 4} {
        fail "$path holds [llength $rows] drive steps, and the table needs 4 at least"
    }
    set previous_level 0.0
    set previous_base 0.0
    foreach row $rows {
        lassign $row level base output
        if {$level <= $previous_level} {
            fail "$path: the step at $level does not rise above the step before"
        }
        if {$output ne "" && $output <= 0} {
            fail "$path: no output at the step $level"
        }
        if {$base <= $previous_base} {
            fail "$path: the base amplitude $base V does not rise above the step before"
        }
        set previous_level $level
        set previous_base $base
    }
    return $rows
}

# INPUT NETWORK

# Base amplitude against the drive, the open-circuit differential amplitude of 100 ohm, at the
# steps up to 6 dBm. The 6 dBm step must be there: it sets the top of the input table, and
# steps past it belong to the AM-AM table only.
proc fit_input {path arguments} {
    set options [parse_options input $arguments {f0 10e9}]
    set rows {}
    foreach row [step_amplitudes $path drive vbase [number_option $options f0]] {
        if {[lindex $row 0] <= 1.001 * $::sat_drive_v} {
            lappend rows $row
        }
    }
    set last [lindex $rows end 0]
    if {$last eq "" || abs($last - $::sat_drive_v) > 1e-3 * $::sat_drive_v} {
        fail "the steps of $path up to 6 dBm end at a drive of $last V, not at 6 dBm ($::sat_drive_v V)"
    }
    return $rows
}

# AM-AM

# Base and output amplitudes and the mean vdet at each drive step.
proc fit_amam {path arguments} {
    set options [parse_options amam $arguments {f0 10e9}]
    step_amplitudes $path drive {vbase vout} [number_option $options f0] vdet
}

# CLAMP

# Settled output amplitude and mean vdet at the top drive of the AM-AM sweep, read over the
# whole periods of the last window. The window before it must agree within 1 % of the output
# and 5 mV of vdet, or the record is too short.
proc fit_clamp {path arguments} {
    set options [parse_options clamp $arguments {f0 10e9 window 2e-9}]
    set f0 [number_option $options f0]
    set periods [expr {int(floor([number_option $options window] * $f0 + 1e-6))}]
    if {$periods < 1} {
        usage_error "clamp: the window holds no whole period at [dict get $options f0] Hz"
    }
    set table [read_table $path]
    set times [time_column $table]
    set output [column $table vout]
    set detector [column $table vdet]
    set omega [expr {2.0 * $::pi * $f0}]
    set span [expr {$periods / $f0}]
    set t_end [lindex $times end]
    if {$t_end - 2.0 * $span < [lindex $times 0]} {
        fail "$path runs for [format %.4g [expr {($t_end - [lindex $times 0]) * 1e9}]] ns, which holds\
            no two windows of $periods periods"
    }

    set readings {}
    foreach t_start [list [expr {$t_end - 2.0 * $span}] [expr {$t_end - $span}]] {
        lappend readings [list \
            [cabs [fundamental $times $output $omega $t_start [expr {$t_start + $span}]]] \
            [window_mean $times $detector $t_start [expr {$t_start + $span}]]]
    }
    lassign $readings before last
    lassign $last amplitude vdet
    if {$amplitude <= 0} {
        fail "$path: no output in the last $periods periods"
    }
    if {abs($amplitude - [lindex $before 0]) > 0.01 * $amplitude} {
        fail "$path: the output amplitude moves from [format %.4g [lindex $before 0]] V to\
            [format %.4g $amplitude] V over the last two windows, so the record is too short"
    }
    if {abs($vdet - [lindex $before 1]) > 0.005} {
        fail "$path: vdet moves from [format %.4g [lindex $before 1]] V to [format %.4g $vdet] V\
            over the last two windows, so the record is too short"
    }
    if {$vdet <= 0} {
        fail "$path: vdet is [format %.4g $vdet] V at the top drive"
    }
    dict create out $amplitude vdet $vdet
}

# WAKE-UP

# Core current after power-down release at t0, as a share of its final value. The model's
# bias share is 0 for a delay, then relaxes to 1 from its extreme e0 + 1 with the time
# constant: share = 1 + e0 exp(-(t - t0 - delay) / tau). The delay ends at the extreme after
# the share first crosses one half, and tau is read from the fall of |share - 1| from a half
# to a tenth of |e0|.
proc fit_wake {path arguments} {
    set options [parse_options wake $arguments {t0 10e-9}]
    set t0 [number_option $options t0 0]
    set table [read_table $path]
    set times [time_column $table]
    set current [column $table icore]
    set t_stop [lindex $times end]
    if {$t0 <= [lindex $times 0] || $t0 >= $t_stop} {
        fail "$path runs from [lindex $times 0] to $t_stop s, which does not hold t0 = $t0 s"
    }

    set settled_from [expr {$t0 + 0.9 * ($t_stop - $t0)}]
    set start [window_mean $times $current [lindex $times 0] $t0]
    set final [window_mean $times $current $settled_from $t_stop]
    set before [window_mean $times $current [expr {$t0 + 0.8 * ($t_stop - $t0)}] $settled_from]
    if {$final - $start <= 0} {
        fail "$path: the core current does not rise after release ([format %.4g $start] A to [format %.4g $final] A)"
    }
    if {abs($final - $before) > 0.002 * ($final - $start)} {
        fail "$path: the core current still moves by [format %.2f [expr {100.0 * ($final - $before) / ($final - $start)}]] %\
            over the last fifth of the record, so the record is too short"
    }
    set shares {}
    foreach value $current {
        lappend shares [expr {($value - $start) / ($final - $start)}]
    }

    # half crossing, then the extreme
    set half {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] > $t0 && [lindex $shares [expr {$i - 1}]] < 0.5 && [lindex $shares $i] >= 0.5} {
            set half $i
            break
        }
    }
    if {$half eq ""} {
        fail "$path: the core current never crosses half its final value after t0"
    }
    set extreme $half
    for {set i $half} {$i < $count} {incr i} {
        if {abs([lindex $shares $i] - 1.0) > abs([lindex $shares $extreme] - 1.0)} {
            set extreme $i
        }
    }
    set excess [expr {[lindex $shares $extreme] - 1.0}]
    if {abs($excess) < 0.02} {
        fail "$path: the step has no excess to read a time constant from"
    }

    # relaxation
    set crossings {}
    foreach level {0.5 0.1} {
        set target [expr {$level * abs($excess)}]
        for {set i [expr {$extreme + 1}]} {$i < $count} {incr i} {
            set a [expr {abs([lindex $shares [expr {$i - 1}]] - 1.0)}]
            set b [expr {abs([lindex $shares $i] - 1.0)}]
            if {$a > $target && $b <= $target} {
                set ta [lindex $times [expr {$i - 1}]]
                lappend crossings [expr {$ta + ([lindex $times $i] - $ta) * ($a - $target) / ($a - $b)}]
                break
            }
        }
    }
    if {[llength $crossings] < 2} {
        fail "$path: the core current does not relax to a tenth of its excess within the record"
    }
    lassign $crossings t_half t_tenth
    dict create \
        delay [expr {[lindex $times $extreme] - $t0}] \
        excess $excess \
        tau [expr {($t_tenth - $t_half) / log(5.0)}]
}

# FIT FILES

proc write_fit {path input rows clamp} {
    set channel [open $path w]
    foreach row $input {
        puts $channel [format "input %.8g %.8g" {*}$row]
    }
    foreach row $rows {
        lassign $row share base output vdet
        puts $channel [format "amam %.8g %.8g %.8g" $base $output $vdet]
    }
    puts $channel [format "clamp %.8g %.8g" [dict get $clamp out] [dict get $clamp vdet]]
    puts $channel end
    close $channel
}

proc write_wake {path wake} {
    set channel [open $path w]
    puts $channel [format "wake %.6g %.6g %.6g" [expr {[dict get $wake delay] * 1e9}] [dict get $wake excess] \
        [expr {[dict get $wake tau] * 1e9}]]
    puts $channel end
    close $channel
}

# BENCH

proc run_ngspice {deck data} {
    file delete -force $data
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck >$log 2>@1}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice stopped with an error on $deck (see [file join [pwd] $log])"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|timestep too small|aborted|no such command} $line]} {
            fail "$deck: $line"
        }
    }
    if {![file isfile $data]} {
        fail "$deck wrote no $data"
    }
}

# Compiles a testbench of the model with its sources, runs it with the plusargs, and returns
# the figures that it must print.
proc run_model {root testbench sources plusargs names} {
    set paths [lmap name [concat $sources $testbench] {file join $root model $name.sv}]
    if {[catch {exec iverilog -g2012 -o $testbench.vvp {*}$paths 2>@1} message]} {
        fail "iverilog: $message"
    }
    set status [catch {exec vvp -n $testbench.vvp {*}$plusargs 2>@1} text]
    set channel [open $testbench.log w]
    puts $channel $text
    close $channel
    if {$status} {
        fail "the model run $testbench failed: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name] || ![finite [dict get $figures $name]]} {
            fail "the model run $testbench printed no $name (see $testbench.log)"
        }
    }
    return $figures
}

proc saturation_figures {path} {
    set table [read_table $path]
    set times [time_column $table]
    set omega [expr {2.0 * $::pi * 10e9}]
    set t_end [lindex $times end]
    set t_start [expr {$t_end - 20 / 10e9}]
    if {$t_start < 10e-9} {
        fail "$path ends at [expr {$t_end * 1e9}] ns, before the output has settled"
    }
    set output [cabs [fundamental $times [column $table vout] $omega $t_start $t_end]]
    set base [cabs [fundamental $times [column $table vbase] $omega $t_start $t_end]]
    set vdet [window_mean $times [column $table vdet] $t_start $t_end]
    dict create psat_circuit_dbm [dbm [expr {$output * $output / 200.0}]] base_sat_circuit_v $base \
        vdet_sat_circuit_v $vdet
}

# Moves to the run folder that signoff gives, with its header and netlist, the macro's top
# level without its includes, and the named decks. Returns the project's root.
proc enter_run_folder {decks} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set root [pwd]
    cd $::env(SIGNOFF_DIR)

    foreach {name source} [list header.spice $::env(SIGNOFF_HEADER) cells.spice $::env(SIGNOFF_NETLIST)] {
        if {[file normalize $source] ne [file normalize $name]} {
            file copy -force $source $name
        }
    }
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
    set ::env(PDK) ihp-sg13g2
    set channel [open [file join $root circuits keepa.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open top.spice w]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include} $line]} {
            puts $channel $line
        }
    }
    close $channel
    foreach deck $decks {
        file copy -force [file join $root benches model $deck.spice] $deck.spice
    }
    return $root
}

proc model_bench {} {
    set root [enter_run_folder {sweep saturation}]

    # block fits, all from one stepped drive of the macro
    run_ngspice sweep.spice sweep.dat
    set input [fit_input sweep.dat {}]
    set rows [fit_amam sweep.dat {}]
    set clamp [fit_clamp sweep.dat {}]
    write_fit keepa_fit.txt $input $rows $clamp

    # model against the transistors
    set model [run_model $root psat_tb {keepa_levels keepa_wake keepa} +keepa_fit=keepa_fit.txt \
        {psat_model_dbm base_sat_model_v vdet_sat_model_v}]
    run_ngspice saturation.spice saturation.dat
    set circuit [saturation_figures saturation.dat]
    cd $root

    figure psat_circuit_dbm [dict get $circuit psat_circuit_dbm]
    figure psat_model_dbm [dict get $model psat_model_dbm]
    figure psat_error_db [expr {[dict get $model psat_model_dbm] - [dict get $circuit psat_circuit_dbm]}]
    figure base_sat_circuit_v [dict get $circuit base_sat_circuit_v]
    figure base_sat_model_v [dict get $model base_sat_model_v]
    figure vdet_sat_circuit_v [dict get $circuit vdet_sat_circuit_v]
    figure vdet_sat_model_v [dict get $model vdet_sat_model_v]
    figure clamp_out_v [dict get $clamp out]
    figure clamp_vdet_v [dict get $clamp vdet]
}

proc wake_bench {} {
    set root [enter_run_folder {wake}]

    run_ngspice wake.spice wake.dat
    set wake [fit_wake wake.dat {}]
    write_wake keepa_wake.txt $wake
    set model [run_model $root wake_tb {keepa_wake} +keepa_wake=keepa_wake.txt model_wake_ns]
    cd $root

    figure model_wake_ns [dict get $model model_wake_ns]
    figure wake_delay_ns [expr {[dict get $wake delay] * 1e9}]
    figure wake_excess [dict get $wake excess]
    figure wake_tau_ns [expr {[dict get $wake tau] * 1e9}]
}

# COMMAND LINE

# Each cell of a fitted table as a figure NAME_ROW.
proc table_figures {rows names} {
    set index 0
    foreach row $rows {
        foreach name $names value $row {
            figure ${name}_$index $value
        }
        incr index
    }
}

proc model_main {arguments} {
    set commands {bench wake-bench input amam clamp wake}
    set arguments [lassign $arguments command]
    if {$command ni $commands || ($command ni {bench wake-bench} && [llength $arguments] < 1)} {
        puts stderr $::model_usage
        return 2
    }
    figures_status "model $command" $::model_usage {
        switch $command {
            bench {
                model_bench
            }
            wake-bench {
                wake_bench
            }
            input {
                table_figures [fit_input [lindex $arguments 0] [lrange $arguments 1 end]] {drive_v base_v}
            }
            amam {
                table_figures [fit_amam [lindex $arguments 0] [lrange $arguments 1 end]] {drive_v base_v out_v vdet_v}
            }
            clamp {
                set fit [fit_clamp [lindex $arguments 0] [lrange $arguments 1 end]]
                figure clamp_out_v [dict get $fit out]
                figure clamp_vdet_v [dict get $fit vdet]
            }
            wake {
                set fit [fit_wake [lindex $arguments 0] [lrange $arguments 1 end]]
                figure delay_ns [expr {[dict get $fit delay] * 1e9}]
                figure excess [dict get $fit excess]
                figure tau_ns [expr {[dict get $fit tau] * 1e9}]
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model_main $argv]
}
