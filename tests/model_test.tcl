proc model_fit {args} {
    run_script model.tcl {*}$args
}

# STEPPED RECORDS

# Sine steps of 3 ns on a 2 ps grid: the level column holds each step's level, and each named
# column a tone of the given amplitude per step. Each column of means holds its value for the
# step in the second half of the step and 0 in the first, under a 10 GHz ripple of 20 mV.
proc step_record {path level_name levels names amplitudes {means {}}} {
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
            dict for {name values} $means {
                set mean [expr {$k < 750 ? 0.0 : [lindex $values $index]}]
                lappend row [expr {$mean + 0.02 * sin($phase + 1.9)}]
            }
            lappend rows $row
            set t [expr {$t + 2e-12}]
        }
        incr index
    }
    write_table $path [list time $level_name {*}$names {*}[dict keys $means]] $rows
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

check "model input: steps past 6 dBm stay out of the input table" {
    set path [step_record [scratch_file input.dat] drive {0.089443 0.56435 1.126 1.7846 2.0024} vbase {vbase {0.07 0.45 0.7 0.85 0.9}}]
    set figures [figures_of [model_fit input $path]]
    expect_near $figures drive_v_3 1.7846 1e-9
    expect_near $figures base_v_3 0.85 1e-4
    if {[dict exists $figures drive_v_4]} {
        error "the 7 dBm step entered the input table"
    }
    set path [step_record [scratch_file input.dat] drive {0.089443 0.56435 1.126 1.4176 2.0024} vbase {vbase {0.07 0.45 0.7 0.8 0.9}}]
    expect_failure [model_fit input $path] "not at 6 dBm"
}

# AM-AM

set amam_drives {0.1 0.2 0.4 0.8}
set detector {vdet {0.046 0.12 0.3 0.41}}

check "model amam: known steps" {
    set path [step_record [scratch_file amam.dat] drive $::amam_drives {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}} $::detector]
    set figures [figures_of [model_fit amam $path]]
    foreach index {0 1 2 3} base {0.1 0.2 0.4 0.8} output {0.4 0.8 1.4 1.8} vdet [dict get $::detector vdet] {
        expect_near $figures drive_v_$index [lindex $::amam_drives $index] 1e-9
        expect_near $figures base_v_$index $base 1e-4
        expect_near $figures out_v_$index $output 1e-4
        expect_near $figures vdet_v_$index $vdet 1e-6
    }
}

check "model amam: falling base, silent output, garbled rows and missing input fail" {
    set path [step_record [scratch_file amam.dat] drive $::amam_drives {vbase vout} {vbase {0.1 0.2 0.15 0.8} vout {0.4 0.8 1.4 1.8}} $::detector]
    expect_failure [model_fit amam $path] "does not rise"
    set path [step_record [scratch_file amam.dat] drive $::amam_drives {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 0.0 1.8}} $::detector]
    expect_failure [model_fit amam $path] "no output"
    set path [step_record [scratch_file amam.dat] drive {0.4 0.2 0.1 0.8} {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}} $::detector]
    expect_failure [model_fit amam $path] "does not rise"
    set path [step_record [scratch_file amam.dat] drive $::amam_drives {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}} $::detector]
    set garbled [damage_table $path [scratch_file amam_garbled.dat] 40 "4e-11 0.1 x 0 0.046"]
    expect_failure [model_fit amam $garbled] "not a finite number"
    set path [step_record [scratch_file amam.dat] drive $::amam_drives {vbase} {vbase {0.1 0.2 0.4 0.8}} $::detector]
    expect_failure [model_fit amam $path] "no column vout"
    expect_failure [model_fit amam [scratch_file absent.dat]] "does not exist"
}

check "model amam: a record without vdet fails" {
    set path [step_record [scratch_file amam.dat] drive $::amam_drives {vbase vout} {vbase {0.1 0.2 0.4 0.8} vout {0.4 0.8 1.4 1.8}}]
    expect_failure [model_fit amam $path] "no column vdet"
}

# CLAMP

# Tone at vout on a 2 ps grid and vdet under a 10 GHz ripple of 20 mV, each ramped linearly
# from 0 at t = 0 to its final value at its own settling time and held there.
proc clamp_record {path amplitude level out_settle vdet_settle {stop 10e-9}} {
    set omega [expr {2 * $::pi * 10e9}]
    set rows {}
    for {set k 0} {$k * 2e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 2e-12}]
        set output [expr {$amplitude * min($t / $out_settle, 1.0) * sin($omega * $t + 0.4)}]
        set vdet [expr {$level * min($t / $vdet_settle, 1.0) + 0.02 * sin($omega * $t + 1.1)}]
        lappend rows [list $t $output $vdet]
    }
    write_table $path {time vout vdet} $rows
}

check "model clamp: known settled amplitude and vdet" {
    set path [clamp_record [scratch_file clamp.dat] 3.12 0.412 4e-9 5e-9]
    set figures [figures_of [model_fit clamp $path]]
    expect_near $figures clamp_out_v 3.12 1e-4
    expect_near $figures clamp_vdet_v 0.412 1e-6
    # a 1 ns window reads the same
    set figures [figures_of [model_fit clamp $path -window 1e-9]]
    expect_near $figures clamp_out_v 3.12 1e-4
    expect_near $figures clamp_vdet_v 0.412 1e-6
}

check "model clamp: unsettled output or vdet, short records and missing input fail" {
    set path [clamp_record [scratch_file clamp.dat] 3.12 0.412 9e-9 4e-9]
    expect_failure [model_fit clamp $path] "output amplitude moves"
    set path [clamp_record [scratch_file clamp.dat] 3.12 0.412 4e-9 9e-9]
    expect_failure [model_fit clamp $path] "vdet moves"
    set path [clamp_record [scratch_file clamp.dat] 3.12 0.412 1e-9 1e-9 3e-9]
    expect_failure [model_fit clamp $path] "no two windows"
    set path [clamp_record [scratch_file clamp.dat] 3.12 -0.05 4e-9 4e-9]
    expect_failure [model_fit clamp $path] "vdet is"
    set path [clamp_record [scratch_file clamp.dat] 0.0 0.412 4e-9 4e-9]
    expect_failure [model_fit clamp $path] "no output"
    set path [clamp_record [scratch_file clamp.dat] 3.12 0.412 4e-9 4e-9]
    expect_failure [model_fit clamp [rename_column $path [scratch_file clamp_columns.dat] vdet vd]] "no column vdet"
    expect_failure [model_fit clamp $path -window 1e-11] "no whole period"
    expect_failure [model_fit clamp [scratch_file absent.dat]] "does not exist"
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

# ENVELOPE MODEL

set model_folder [file join [file dirname $tests_folder] model]

# One of the model's testbenches, compiled once into the scratch folder, run with plusargs.
proc model_testbench {name args} {
    set program [scratch_file $name.vvp]
    if {![file exists $program]} {
        set sources [expr {$name eq "wake_tb" ? {keepa_wake wake_tb} : [list keepa_levels keepa_wake keepa $name]}]
        exec iverilog -g2012 -o $program {*}[lmap source $sources {file join $::model_folder $source.sv}] 2>@1
    }
    set out [scratch_file vvp.txt]
    set code 0
    if {[catch {exec vvp -n $program {*}$args >$out 2>@1} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run $name: $message"
        }
        set code [lindex $status 2]
    }
    dict create code $code stdout [read_file $out] stderr ""
}

# Figures of a testbench run, which also prints the \$finish line.
proc model_figures {result} {
    if {[dict get $result code] != 0} {
        error "the model stopped: [string trim [dict get $result stdout]]"
    }
    set figures {}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc expect_fatal {result pattern} {
    if {[dict get $result code] == 0} {
        error "the model ran where it must stop: [string trim [dict get $result stdout]]"
    }
    if {![string match "*FATAL*$pattern*" [dict get $result stdout]]} {
        error "no \$fatal mentioning '$pattern': [string trim [dict get $result stdout]]"
    }
}

# Input transfer of unit gain, and an AM-AM table that passes the clamp line's 4 V and 0.5 V
# between its last two rows.
set fit_lines {
    "input 0.1 0.1"
    "input 2 2"
    "amam 0.1 1.0 0.05"
    "amam 1.0 3.0 0.3"
    "amam 2.0 5.0 0.6"
    "clamp 4.0 0.5"
    "end"
}

# Bias step to 1.5 at 10 ns after release, relaxing with 4 ns: within 1 dB after 10 + 4 ln(0.5 / 0.12202) ns.
set wake_lines {
    "wake 10 0.5 4"
    "end"
}

proc fit_file {name lines} {
    write_lines [scratch_file $name] $lines
}

# Row of an AM-AM record at an available power, as figures.
proc record_row {path available_dbm} {
    foreach line [split [read_file $path] \n] {
        if {[string match #* $line] || [llength $line] != 5} {
            continue
        }
        if {abs([lindex $line 0] - $available_dbm) < 1e-6} {
            return [dict create base_v [lindex $line 1] output_dbm [lindex $line 2] gain_db [lindex $line 3] \
                vdet_v [lindex $line 4]]
        }
    }
    error "no row at $available_dbm dBm in $path"
}

check "model: the clamp line caps the output and vdet above the table, and only there" {
    set record [scratch_file model_amam.txt]
    model_figures [model_testbench amam_tb +keepa_fit=[fit_file fit.txt $::fit_lines] +record=$record]

    # 6 dBm puts 1.7846 V on the bases, where the table reads 4.569 V and 0.535 V
    set row [record_row $record 6.0]
    expect_near $row base_v 1.78462 1e-5
    expect_near $row output_dbm [expr {10 * log10(4.0 * 4.0 / 0.2)}] 0.0006
    expect_near $row vdet_v 0.5 1e-5

    # 0 dBm puts 0.894 V on the bases, below the clamp
    set row [record_row $record 0.0]
    set share [expr {(sqrt(0.8) - 0.1) / 0.9}]
    set output [expr {1.0 + 2.0 * $share}]
    expect_near $row output_dbm [expr {10 * log10($output * $output / 0.2)}] 0.0006
    expect_near $row vdet_v [expr {0.05 + 0.25 * $share}] 1e-5

    # below the first row the output falls linearly to the origin and vdet holds its rest level
    set row [record_row $record -30.0]
    expect_near $row gain_db 26.021 0.0006
    expect_near $row vdet_v 0.05 1e-5
}

check "model: the bench's testbench prints Psat and vdet at the clamp" {
    set figures [model_figures [model_testbench psat_tb +keepa_fit=[fit_file fit.txt $::fit_lines]]]
    expect_near $figures psat_model_dbm [expr {10 * log10(4.0 * 4.0 / 0.2)}] 1e-4
    expect_near $figures vdet_sat_model_v 0.5 1e-6
    expect_near $figures base_sat_model_v 1.78462 1e-5
    set lines [lreplace $::fit_lines 5 5 "clamp 5.0 0.7"]
    set figures [model_figures [model_testbench psat_tb +keepa_fit=[fit_file fit.txt $lines]]]
    set output [expr {3.0 + 2.0 * 0.78462}]
    expect_near $figures psat_model_dbm [expr {10 * log10($output * $output / 0.2)}] 1e-3
    expect_near $figures vdet_sat_model_v [expr {0.3 + 0.3 * 0.78462}] 1e-5
}

check "model: missing, non-positive, surplus and short fit lines stop the model" {
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [lreplace $::fit_lines 5 5]]] "clamp lines"
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [lreplace $::fit_lines 5 5 "clamp 0 0.5"]]] "must be positive"
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [lreplace $::fit_lines 5 5 "clamp 4.0 -0.1"]]] "must be positive"
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [linsert $::fit_lines 5 "clamp 4.0 0.5"]]] "surplus line clamp"
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [lreplace $::fit_lines 5 5 "clamp 4.0"]]] "short clamp line"
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [lreplace $::fit_lines 3 3 "amam 1.0 3.0"]]] "short amam line"
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [lreplace $::fit_lines 4 4 "amam 2.0 5.0"]]] "short amam line"
    expect_fatal [model_testbench psat_tb +keepa_fit=[scratch_file absent.txt]] "cannot open"
}

check "model: the block fits hold no wake line, which has a file of its own" {
    expect_fatal [model_testbench psat_tb +keepa_fit=[fit_file fit.txt [linsert $::fit_lines 2 "wake 10 0.5 4"]]] \
        "unknown or surplus line wake"
}

# WAKE-UP MODEL

check "model wake: known wake-up after a step with overshoot and after a slow rise" {
    set figures [model_figures [model_testbench wake_tb +keepa_wake=[fit_file wake.txt $::wake_lines]]]
    expect_near $figures model_wake_ns [expr {10.0 + 4.0 * log(0.5 / (10 ** 0.05 - 1.0))}] 0.011
    set figures [model_figures [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {"wake 2 -0.5 10" end}]]]
    expect_near $figures model_wake_ns [expr {2.0 + 10.0 * log(0.5 / (1.0 - 10 ** -0.05))}] 0.011
}

check "model wake: missing, short, surplus and non-positive wake lines stop the model" {
    expect_fatal [model_testbench wake_tb +keepa_wake=[scratch_file absent.txt]] "cannot open"
    expect_fatal [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {end}]] "lacks the wake line"
    expect_fatal [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {"wake 10 0.5" end}]] "short wake line"
    expect_fatal [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {"wake 10 0.5 4" "wake 10 0.5 4" end}]] \
        "surplus line wake"
    expect_fatal [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {"wake 10 0.5 4" "amam 0.1 1.0 0.05" end}]] \
        "unknown or surplus line amam"
    expect_fatal [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {"wake 10 0.5 0" end}]] "time constant of 0"
    expect_fatal [model_testbench wake_tb +keepa_wake=[fit_file wake.txt {"wake 10 0.5 4"}]] "without the line end"
}

check "model: keyed pulses read both fits, and a release without the wake fit stops the model" {
    set record [scratch_file model_pulses.txt]
    set figures [model_figures [model_testbench pulses_tb +keepa_fit=[fit_file fit.txt $::fit_lines] \
        +keepa_wake=[fit_file wake.txt $::wake_lines] +record=$record]]
    expect_near $figures pulses_missed 0 0
    set first [lindex [lsearch -all -inline -not -glob [split [read_file $record] \n] #*] 0]
    # 15.64 ns, on the 100 ps grid of the samples and of the envelope's updates
    expect_near [dict create wake_ns [lindex $first 4]] wake_ns 15.65 0.051
    expect_fatal [model_testbench pulses_tb +keepa_fit=[fit_file fit.txt $::fit_lines] \
        +keepa_wake=[scratch_file absent.txt] +record=$record] "cannot open"
}
