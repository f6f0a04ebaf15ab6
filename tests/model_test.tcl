proc model_fit {args} {
    run_script model.tcl {*}$args
}

# STEPPED RECORDS

# Sine steps of 3 ns on a 2 ps grid: the level column holds each step's level, and each named
# column a tone of the given amplitude per step.
proc step_record {path level_name levels names amplitudes} {
    set omega [expr {2 * $::pi * 10e9}]
    set rows {}
    set t 0.0
    set index 0
    foreach level $levels {
        for {set k 0} {$k < 1500} {incr k} {
            set row [list $t $level]
            set phase [expr {$omega * $t}]
            foreach name $names {
                lappend row [expr {[lindex [dict get $amplitudes $name] $index] * sin($phase + 0.7 * [lsearch $names $name])}]
            }
            lappend rows $row
            set t [expr {$t + 2e-12}]
        }
        incr index
    }
    write_table $path [list time $level_name {*}$names] $rows
}

# INPUT NETWORK

set drives {0.089443 0.56435 1.126 1.7846}

check "model input: known base amplitudes up to 6 dBm" {
    set path [step_record [scratch_file input.dat] drive $::drives vbase {vbase {0.07 0.45 0.7 0.85}}]
    set figures [figures_of [model_fit input $path]]
    foreach index {0 1 2 3} drive $::drives base {0.07 0.45 0.7 0.85} {
        expect_near $figures drive_v_$index $drive 1e-9
        expect_near $figures base_v_$index $base 1e-4
    }
}

check "model input: a sweep short of 6 dBm, a falling base and missing input fail" {
    set path [step_record [scratch_file input.dat] drive {0.089443 0.56435 1.126 1.4176} vbase {vbase {0.07 0.45 0.7 0.8}}]
    expect_failure [model_fit input $path] "not at 6 dBm"
    set path [step_record [scratch_file input.dat] drive $::drives vbase {vbase {0.07 0.45 0.4 0.85}}]
    expect_failure [model_fit input $path] "does not rise"
    set path [step_record [scratch_file input.dat] drive {0.089443 0.56435 1.7846} vbase {vbase {0.07 0.45 0.85}}]
    expect_failure [model_fit input $path] "needs 4"
    set path [step_record [scratch_file input.dat] amp $::drives vbase {vbase {0.07 0.45 0.7 0.85}}]
    expect_failure [model_fit input $path] "no column drive"
    expect_failure [model_fit input [scratch_file absent.dat]] "does not exist"
    expect_failure [model_fit nosuch $path] "usage"
}

# AM-AM

set shares {0.1 0.2 0.4 0.8}

check "model amam: known steps" {
    set path [step_record [scratch_file amam.dat] share $::shares {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}}]
    set figures [figures_of [model_fit amam $path]]
    foreach index {0 1 2 3} base {0.1 0.2 0.4 0.8} output {0.4 0.8 1.4 1.8} {
        expect_near $figures share_$index [lindex $::shares $index] 1e-9
        expect_near $figures base_v_$index $base 1e-4
        expect_near $figures out_v_$index $output 1e-4
    }
}

check "model amam: falling base, silent output, garbled rows and missing input fail" {
    set path [step_record [scratch_file amam.dat] share $::shares {vbase vout} {vbase {0.1 0.2 0.15 0.8} vout {0.4 0.8 1.4 1.8}}]
    expect_failure [model_fit amam $path] "does not rise"
    set path [step_record [scratch_file amam.dat] share $::shares {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 0.0 1.8}}]
    expect_failure [model_fit amam $path] "no output"
    set path [step_record [scratch_file amam.dat] share {0.4 0.2 0.1 0.8} {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}}]
    expect_failure [model_fit amam $path] "does not rise"
    set path [step_record [scratch_file amam.dat] share $::shares {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}}]
    set garbled [damage_table $path [scratch_file amam_garbled.dat] 40 "4e-11 0.1 x 0"]
    expect_failure [model_fit amam $garbled] "not a finite number"
    set path [step_record [scratch_file amam.dat] share $::shares {vbase} {vbase {0.1 0.2 0.4 0.8}}]
    expect_failure [model_fit amam $path] "no column vout"
    expect_failure [model_fit amam [scratch_file absent.dat]] "does not exist"
}

# WAKE-UP

# Core current of 10 mA that steps at t0 + delay and then relaxes from its excess, or rises
# as 1 - exp(-(t - t0 - delay) / tau) when rise is set.
proc wake_record {path t0 delay excess tau {stop 200e-9} {rise 0}} {
    set rows {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 50e-12}]} {
        set awake [expr {$t - $t0 - $delay}]
        if {$awake < 0} {
            set share 0.0
        } elseif {$rise} {
            set share [expr {1.0 - exp(-$awake / $tau)}]
        } else {
            set share [expr {1.0 + $excess * exp(-$awake / $tau)}]
        }
        lappend rows [list $t [expr {10e-3 * $share}]]
    }
    write_table $path {time icore} $rows
}

check "model wake: step with overshoot" {
    set path [wake_record [scratch_file wake.dat] 10e-9 9e-9 0.3 5e-9]
    set figures [figures_of [model_fit wake $path]]
    expect_near $figures delay_ns 9.0 0.06
    expect_near $figures excess 0.3 0.003
    expect_near $figures tau_ns 5.0 0.05
}

check "model wake: slow rise with no overshoot" {
    set path [wake_record [scratch_file wake.dat] 10e-9 2e-9 0 10e-9 200e-9 1]
    set figures [figures_of [model_fit wake $path]]
    # the half crossing is the extreme: 2 ns + 10 ns ln 2
    expect_near $figures delay_ns [expr {2.0 + 10.0 * log(2.0)}] 0.06
    expect_near $figures excess -0.5 0.003
    expect_near $figures tau_ns 10.0 0.1
}

check "model wake: other release time" {
    set path [wake_record [scratch_file wake.dat] 30e-9 4e-9 0.6 3e-9]
    set figures [figures_of [model_fit wake $path -t0 30e-9]]
    expect_near $figures delay_ns 4.0 0.06
    expect_near $figures tau_ns 3.0 0.05
}

check "model wake: unsettled record, falling current and missing input fail" {
    set path [wake_record [scratch_file wake.dat] 10e-9 9e-9 0.3 80e-9]
    expect_failure [model_fit wake $path] "too short"
    set path [wake_record [scratch_file wake.dat] 10e-9 9e-9 0.3 5e-9]
    set falling [scratch_file wake_falling.dat]
    set lines [split [string trimright [read_file $path] \n] \n]
    set channel [open $falling w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line t current
        puts $channel "$t [expr {-$current}]"
    }
    close $channel
    expect_failure [model_fit wake $falling] "does not rise"
    expect_failure [model_fit wake $path -t0 300e-9] "does not hold t0"
    expect_failure [model_fit wake [scratch_file absent.dat]] "does not exist"
    set path [write_table [scratch_file wake_columns.dat] {time ibias} {{0 0} {1e-9 1}}]
    expect_failure [model_fit wake $path] "no column icore"
}
