# HELPERS

proc curves {args} {
    run_script curves.tcl {*}$args
}

proc characteristics {args} {
    run_script characteristics.tcl {*}$args
}

# Rows of a curve table as dicts keyed by the names of its first line.
proc read_curve {path} {
    set lines [split [string trim [read_file $path]] \n]
    set names [lrange [lindex $lines 0] 1 end]
    set rows {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set row {}
        foreach name $names value $line {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc expect_value {row name expected tolerance} {
    set value [dict get $row $name]
    if {!(abs($value - $expected) <= $tolerance)} {
        error "$name = $value, expected $expected within $tolerance in: $row"
    }
}

proc expect_no_file {path} {
    if {[file exists $path]} {
        error "$path was written by a run that failed"
    }
}

# COMPRESS CURVE

# Drive steps of 3 ns (the last 5 ns) on an uneven grid: time, step index, drive amplitude,
# output amplitude and the phase of the 10 GHz tone at each sample.
proc drive_samples {pins_dbm gains_db} {
    set omega [expr {2 * $::pi * 10e9}]
    set count [llength $pins_dbm]
    set t_stop [expr {3e-9 * ($count - 1) + 5e-9}]
    set steps {0.7e-12 1.3e-12 2.1e-12 0.9e-12}
    set samples {}
    set t 0.0
    set k 0
    while {$t <= $t_stop} {
        set index [expr {min(int($t / 3e-9), $count - 1)}]
        set pin [lindex $pins_dbm $index]
        set vamp [expr {sqrt(800.0 * 1e-3 * pow(10, $pin / 10.0))}]
        set amplitude [expr {sqrt(200.0 * 1e-3 * pow(10, ($pin + [lindex $gains_db $index]) / 10.0))}]
        lappend samples [list $t $index $vamp $amplitude [expr {$omega * $t + 0.7}]]
        set t [expr {$t + [lindex $steps [expr {[incr k] % 4}]]}]
    }
    return $samples
}

# The output's second and third harmonics at fixed levels against its fundamental.
proc harmonic_record {path pins_dbm gains_db pdcs_mw h2_dbc h3_dbc} {
    set k2 [expr {pow(10, $h2_dbc / 20.0)}]
    set k3 [expr {pow(10, $h3_dbc / 20.0)}]
    set rows {}
    foreach sample [drive_samples $pins_dbm $gains_db] {
        lassign $sample t index vamp amplitude phase
        set vout [expr {$amplitude * (cos($phase) + $k2 * cos(2 * $phase + 1.1) + $k3 * cos(3 * $phase - 0.4))}]
        set psup [expr {[lindex $pdcs_mw $index] * 1e-3 * (1.0 + 0.2 * cos(2 * $phase))}]
        lappend rows [list $t $vout $vamp $psup]
    }
    write_table $path {time vout vamp psup} $rows
}

set harmonic_compress [harmonic_record [scratch_file harmonic_compress.txt] \
    {-30 -20 0 6} {20 20 16 12} {10 10 40 50} -40 -20]

check "curves compress: steps and harmonics of a known record" {
    set out [scratch_file compress_curve.dat]
    set result [curves compress $::harmonic_compress $out]
    if {[dict get $result code] != 0} {
        error "curves failed: [dict get $result stderr]"
    }
    set rows [read_curve $out]
    if {[llength $rows] != 4} {
        error "expected 4 steps, got [llength $rows]"
    }
    foreach row $rows pin {-30 -20 0 6} gain {20 20 16 12} pdc {10 10 40 50} {
        expect_value $row pin_dbm $pin 0.001
        expect_value $row pout_dbm [expr {$pin + $gain}] 0.01
        expect_value $row gain_db $gain 0.01
        expect_value $row pdc_mw $pdc 0.01
        set pae [expr {100 * (pow(10, ($pin + $gain) / 10.0) - pow(10, $pin / 10.0)) / $pdc}]
        expect_value $row pae_pct $pae [expr {0.001 * $pae}]
        expect_value $row h2_dbc -40.0 0.05
        expect_value $row h3_dbc -20.0 0.05
    }
}

check "curves compress: missing, garbled and short input fail" {
    set out [scratch_file compress_bad.dat]
    expect_failure [curves compress [scratch_file absent.txt] $out] "does not exist"
    expect_no_file $out
    set path [rename_column $::harmonic_compress [scratch_file harmonic_nopsup.txt] psup pdd]
    expect_failure [curves compress $path $out] "no column psup"
    expect_no_file $out
    set path [damage_table $::harmonic_compress [scratch_file harmonic_text.txt] 300 "2.0e-10 0.1 x 0.01"]
    expect_failure [curves compress $path $out] "line 300"
    expect_no_file $out
    set path [harmonic_record [scratch_file harmonic_single.txt] {-30} {20} {10} -40 -20]
    expect_failure [curves compress $path $out] "at least 2"
    expect_no_file $out
}

# DETECTOR CURVE

# Drive steps as in drive_samples with a known vdet in each. vdet holds the level of the step
# before for the first 1.2 ns of a step, which the last half leaves out, and carries a 1 mV
# ripple at 20 GHz, which whole periods average out.
proc detector_record {path pins_dbm gains_db levels} {
    set rows {}
    foreach sample [drive_samples $pins_dbm $gains_db] {
        lassign $sample t index vamp amplitude phase
        if {$t - 3e-9 * $index < 1.2e-9} {
            set level [expr {$index > 0 ? [lindex $levels [expr {$index - 1}]] : 0.0}]
        } else {
            set level [lindex $levels $index]
        }
        lappend rows [list $t [expr {$amplitude * cos($phase)}] $vamp 0.05 \
            [expr {1.2 + 0.5 * $amplitude * cos($phase)}] [expr {1.2 - 0.5 * $amplitude * cos($phase)}] \
            [expr {$level + 1e-3 * cos(2 * $phase)}]]
    }
    write_table $path {time vout vamp psup vce_p vce_n vdet} $rows
}

set detector_compress [detector_record [scratch_file detector_compress.txt] \
    {-30 -20 0 6} {20 20 16 12} {0.05 0.21 0.43 0.40}]

check "curves detector: vdet and pout of each step in order" {
    set out [scratch_file detector_curve.dat]
    set result [curves detector $::detector_compress $out]
    if {[dict get $result code] != 0} {
        error "curves failed: [dict get $result stderr]"
    }
    set rows [read_curve $out]
    if {[llength $rows] != 4} {
        error "expected 4 steps, got [llength $rows]"
    }
    foreach row $rows step {1 2 3 4} pin {-30 -20 0 6} gain {20 20 16 12} level {0.05 0.21 0.43 0.40} {
        expect_value $row step $step 0
        expect_value $row pin_dbm $pin 0.001
        expect_value $row pout_dbm [expr {$pin + $gain}] 0.01
        expect_value $row vdet_v $level 2e-5
    }
}

check "curves detector: a record without vdet or a garbled one fails" {
    set out [scratch_file detector_bad.dat]
    set path [rename_column $::detector_compress [scratch_file detector_novdet.txt] vdet vdet2]
    expect_failure [curves detector $path $out] "no column vdet"
    expect_no_file $out
    set path [damage_table $::detector_compress [scratch_file detector_text.txt] 300 "2.0e-10 0.1 0.5 0.05 1.2 1.2 x"]
    expect_failure [curves detector $path $out] "line 300"
    expect_no_file $out
    expect_failure [curves detector [scratch_file absent.txt] $out] "does not exist"
    expect_no_file $out
}

# DETECTOR SPREAD

proc detector_table {path pouts levels} {
    set text "# step  pin_dbm  pout_dbm  vdet_v\n# from a test\n"
    set step 0
    foreach pout $pouts level $levels {
        incr step
        append text "$step  [expr {$pout - 15}]  $pout  $level\n"
    }
    write_text $path $text
    return $path
}

# The reference rises up to 15 dBm and then falls. early needs 2 dB more than the reference
# for the same vdet everywhere. late needs less, and rises from 0.12 V only, which leaves
# the reference's 0.10 V level out.
set spread_reference [detector_table [scratch_file spread_reference.dat] {-20 -10 0 10 15 16} {0.10 0.20 0.30 0.40 0.45 0.44}]
set spread_early [detector_table [scratch_file spread_early.dat] {-18 -8 2 12 17} {0.10 0.20 0.30 0.40 0.45}]
set spread_late [detector_table [scratch_file spread_late.dat] {-25 -15 -5 5 11 12} {0.12 0.22 0.32 0.42 0.47 0.46}]

check "curves detector-spread: offsets at the reference levels where every curve rises" {
    set out [scratch_file spread.dat]
    set result [curves detector-spread $::spread_reference $::spread_early $::spread_late $out]
    if {[dict get $result code] != 0} {
        error "curves failed: [dict get $result stderr]"
    }
    set rows [read_curve $out]
    if {[llength $rows] != 4} {
        error "expected the 4 levels from 0.20 to 0.45 V, got [llength $rows]"
    }
    # At 0.45 V late lies 0.6 of the way from 5 to 11 dBm.
    foreach row $rows level {0.20 0.30 0.40 0.45} pout {-10 0 10 15} late {-7 -7 -7 -6.4} {
        expect_value $row vdet_v $level 1e-9
        expect_value $row pout_dbm $pout 1e-9
        expect_value $row offset_2_db 2.0 1e-6
        expect_value $row offset_3_db $late 1e-6
    }

    set result [curves detector-spread $::spread_reference $::spread_late $::spread_early $out]
    if {[dict get $result code] != 0} {
        error "curves failed with the tables swapped: [dict get $result stderr]"
    }
    set rows [read_curve $out]
    expect_value [lindex $rows 3] offset_2_db -6.4 1e-6
    expect_value [lindex $rows 3] offset_3_db 2.0 1e-6
}

check "curves detector-spread: missing, garbled, disjoint and single tables fail" {
    set out [scratch_file spread_bad.dat]
    set path [scratch_file spread_novdet.dat]
    write_text $path [string map {vdet_v vdet} [read_file $::spread_early]]
    expect_failure [curves detector-spread $::spread_reference $path $out] "no column vdet_v"
    expect_no_file $out
    set path [damage_table $::spread_early [scratch_file spread_text.dat] 4 "2  -23  -8  O.20"]
    expect_failure [curves detector-spread $::spread_reference $path $out] "line 4"
    expect_no_file $out
    expect_failure [curves detector-spread $::spread_reference [scratch_file absent.dat] $out] "does not exist"
    expect_no_file $out
    set path [detector_table [scratch_file spread_high.dat] {-20 -10 0} {0.50 0.60 0.70}]
    expect_failure [curves detector-spread $::spread_reference $path $out] "no vdet level"
    expect_no_file $out
    set path [detector_table [scratch_file spread_falling.dat] {-20 -10 0} {0.30 0.20 0.10}]
    expect_failure [curves detector-spread $::spread_reference $path $out] "rise together"
    expect_no_file $out
    set result [curves detector-spread $::spread_reference $out]
    if {[dict get $result code] != 2} {
        error "a single table exited [dict get $result code]"
    }
    expect_no_file $out
}

# SPARAM CURVE

# Four-port record of a unilateral differential pair: Sdd12 = 0, Scc11 = Scc22 = 0.1 and no
# mode conversion, so mu = 1/|Sdd22| and each Sdd term comes back on its own.
proc unilateral_record {path points} {
    set k [expr {sqrt(0.5)}]
    set m [list [list $k -$k 0 0] [list 0 0 $k -$k] [list $k $k 0 0] [list 0 0 $k $k]]
    set names frequency
    for {set p 1} {$p <= 4} {incr p} {
        for {set q 1} {$q <= 4} {incr q} {
            lappend names s$p${q}_re s$p${q}_im
        }
    }
    set rows {}
    foreach {f s11 s21 s22} $points {
        set modes [list [list $s11 {0 0} {0 0} {0 0}] [list $s21 $s22 {0 0} {0 0}] \
            [list {0 0} {0 0} {0.1 0} {0 0}] [list {0 0} {0 0} {0 0} {0.1 0}]]
        set row [list $f]
        for {set p 0} {$p < 4} {incr p} {
            for {set q 0} {$q < 4} {incr q} {
                set re 0.0
                set im 0.0
                for {set a 0} {$a < 4} {incr a} {
                    for {set b 0} {$b < 4} {incr b} {
                        set weight [expr {[lindex $m $a $p] * [lindex $m $b $q]}]
                        lassign [lindex $modes $a $b] mre mim
                        set re [expr {$re + $weight * $mre}]
                        set im [expr {$im + $weight * $mim}]
                    }
                }
                lappend row $re $im
            }
        }
        lappend rows $row
    }
    write_table $path $names $rows
}

set unilateral [unilateral_record [scratch_file unilateral.txt] \
    {5e9 {0.1 0.1} {2.0 -1.0} {0.0 0.5} 10e9 {0.0 -0.2} {-3.0 0.0} {0.3 -0.4}}]

check "curves sparam: unilateral pair" {
    set out [scratch_file sparam_curve.dat]
    set result [curves sparam $::unilateral $out]
    if {[dict get $result code] != 0} {
        error "curves failed: [dict get $result stderr]"
    }
    lassign [read_curve $out] low high
    expect_value $low freq_ghz 5.0 1e-6
    expect_value $low sdd21_db [expr {10 * log10(5.0)}] 0.001
    expect_value $low sdd11_db [expr {10 * log10(0.02)}] 0.001
    expect_value $low sdd22_db [expr {20 * log10(0.5)}] 0.001
    expect_value $low mu 2.0 0.001
    expect_value $high freq_ghz 10.0 1e-6
    expect_value $high sdd21_db [expr {20 * log10(3.0)}] 0.001
    expect_value $high sdd11_db [expr {20 * log10(0.2)}] 0.001
    expect_value $high sdd22_db [expr {20 * log10(0.5)}] 0.001
    expect_value $high mu 2.0 0.001
}

check "curves sparam: missing and garbled input fail" {
    set out [scratch_file sparam_bad.dat]
    set path [rename_column $::unilateral [scratch_file unilateral_nos43.txt] s43_im s43_imag]
    expect_failure [curves sparam $path $out] "no column s43_im"
    expect_no_file $out
    set path [damage_table $::unilateral [scratch_file unilateral_short.txt] 3 "1e10 0.5"]
    expect_failure [curves sparam $path $out] "line 3"
    expect_no_file $out
    expect_failure [curves sparam $::unilateral $out -band 1e9,30e9] "no option -band"
}

# WAKEUP CURVE

# Reference tone of 10 mV; the output is silent up to t0 = 5 ns, at -40 dB of the
# reference from 5 to 12 ns, equal to it from 12 to 20 ns and 6 dB above it after.
proc gated_record {path silent_until} {
    wakeup_record $path [list t [format {expr {$t < %s ? 0.0 : $t < 12e-9 ? 0.01 : $t < 20e-9 ? 1.0 : 2.0}} $silent_until]]
}

set gated [gated_record [scratch_file gated.txt] 5e-9]

check "curves wakeup: envelope of a gated tone" {
    set out [scratch_file wakeup_curve.dat]
    set result [curves wakeup $::gated $out -t0 5e-9]
    if {[dict get $result code] != 0} {
        error "curves failed: [dict get $result stderr]"
    }
    set rows [read_curve $out]
    set found {}
    foreach row $rows {
        set after [dict get $row after_release_ns]
        if {$after < 0} {
            error "a point of the silent output came out: $row"
        }
        foreach {at level} {3.5 -40.0 10.0 0.0 20.0 6.0206} {
            if {abs($after - $at) < 1e-6} {
                expect_value $row relative_db $level 0.01
                expect_value $row ref_mv 10.0 0.01
                expect_value $row dut_mv [expr {10.0 * pow(10, $level / 20.0)}] 0.01
                lappend found $at
            }
        }
    }
    if {[llength $found] != 3} {
        error "stamps 3.5, 10 and 20 ns after the release not all found: $found"
    }
}

check "curves wakeup: silent output after the release and missing input fail" {
    set out [scratch_file wakeup_bad.dat]
    set path [gated_record [scratch_file gated_late.txt] 8e-9]
    expect_failure [curves wakeup $path $out -t0 5e-9] "no tone"
    expect_no_file $out
    set path [rename_column $::gated [scratch_file gated_noref.txt] vref vother]
    expect_failure [curves wakeup $path $out -t0 5e-9] "no column vref"
    expect_no_file $out
}

check "curves: unknown subcommand and missing arguments fail" {
    set result [curves nosuch $::gated [scratch_file nosuch.dat]]
    if {[dict get $result code] != 2} {
        error "unknown subcommand exited [dict get $result code]"
    }
    set result [curves wakeup $::gated]
    if {[dict get $result code] != 2} {
        error "missing output path exited [dict get $result code]"
    }
}

# CHARACTERISTICS TABLE

proc cells_text {core bias} {
    set text "* The cells of bench test\n"
    foreach block {keepa_core keepa_bias} kind [list $core $bias] {
        if {$kind eq "extracted"} {
            append text "* $block, extracted by Magic\n"
        } else {
            append text "* $block\n"
        }
        append text ".subckt $block a b vdd vss\nr1 a b 1k\n.ends $block\n"
    }
    return $text
}

# Synthetic run with the compress record above at every corner. Figures
# differ between corners so that min, typ and max each come from another corner.
proc fake_run {folder record} {
    set corners {tt slow_cold slow_hot fast_hot fast_cold}
    set figures {
        gain {14.0 15.0 11.0 13.0 17.0}
        psat {17.0 16.5 15.5 17.8 17.9}
        pae_p1db {34.0 31.0 28.0 34.5 35.0}
        wakeup {18.0 23.0 24.0 15.0 13.0}
        mu {1.04 1.05 1.03 1.06 1.02}
        p1db {16.9 16.0 15.0 17.5 17.7}
        pdc {150 140 120 160 170}
        iq {10.8 10.0 9.5 11.5 12.0}
        ipd {0.08 0.09 0.10 0.07 0.06}
        model_psat {0.16 -0.04 -0.29 0.08 0.24}
        model_wakeup {19.3 25.0 25.2 15.7 14.4}
        psat_model {17.16 16.46 15.21 17.88 18.14}
        vce_peak_v {1.40 1.45 1.38 1.52 1.56}
        vdet_sat_v {0.422 0.451 0.398 0.430 0.452}
        det_range_db {43.4 40.1 38.0 45.2 41.6}
        det_slope_mv_db {0.017 0.031 0.012 0.044 0.039}
    }
    set values "row,where,value,unit,netlist\n"
    foreach row {gain psat pae_p1db wakeup mu model_psat model_wakeup} {
        foreach corner $corners value [dict get $figures $row] {
            append values "$row,$corner,$value,,schematic\n"
        }
    }
    append values "imbalance_gain,\"tt, 3sigma of 4 samples\",-0.8,,schematic\n"
    append values "imbalance_gain,\"tt, 3sigma of 4 samples\",0.6,,schematic\n"
    append values "imbalance_phase,\"tt, 3sigma of 4 samples\",-2.0,,schematic\n"
    append values "imbalance_phase,\"tt, 3sigma of 4 samples\",5.0,,schematic\n"
    write_text [file join $folder spec values.csv] $values

    set cells [cells_text extracted extracted]
    set index 0
    foreach corner $corners {
        set compress [file join $folder spec compress $corner]
        file mkdir $compress
        file copy -force $record [file join $compress compress.dat]
        set log [format "# step 1: notes\np1db_out_dbm = %s\npdc_sat_mw = %s\n" \
            [lindex [dict get $figures p1db] $index] [lindex [dict get $figures pdc] $index]]
        foreach name {vce_peak_v vdet_sat_v det_range_db det_slope_mv_db} {
            append log "$name = [lindex [dict get $figures $name] $index]\n"
        }
        write_text [file join $compress post.log] $log
        write_text [file join $folder spec idle $corner run.log] \
            "iq_awake = 1.0e-02 from= 1e-7\niq_ma = [lindex [dict get $figures iq] $index]\n"
        write_text [file join $folder spec idle ${corner}_temp_105_vdd_1.575 run.log] \
            "ipd_ua = [lindex [dict get $figures ipd] $index]\n"
        write_text [file join $folder spec idle ${corner}_temp_105_vdd_1.575 run.sp] \
            "* idle\n.temp 105\n.param vdd=1.575\n.include cells.spice\n.param vdd=1.575\n"
        write_text [file join $folder spec model $corner command.log] [format \
            "psat_circuit_dbm = %s\npsat_model_dbm = %s\npsat_error_db = %s\n" \
            [lindex [dict get $figures psat] $index] [lindex [dict get $figures psat_model] $index] \
            [lindex [dict get $figures model_psat] $index]]
        write_text [file join $folder spec model_wake $corner command.log] \
            "model_wake_ns = [lindex [dict get $figures model_wakeup] $index]\n"
        foreach bench [list compress sparam wakeup model model_wake idle/$corner idle/${corner}_temp_105_vdd_1.575] {
            set place [expr {[string match idle/* $bench] ? $bench : "$bench/$corner"}]
            write_text [file join $folder spec $place cells.spice] $cells
        }
        incr index
    }
    for {set sample 1} {$sample <= 4} {incr sample} {
        write_text [file join $folder spec imbalance tt_sample_$sample cells.spice] $cells
    }

    # mismatch at two load phases, the worst of each figure at one phase or the other
    set mismatch {
        tt {0 {1.50 15.6 0.05 31.0 2.10} 180 {1.55 16.2 0.02 28.0 2.40}}
        slow_cold {0 {1.58 14.1 0.03 26.5 1.70} 180 {1.49 14.8 0.09 33.0 1.90}}
        fast_cold {0 {1.46 16.9 0.01 40.0 2.80} 180 {1.53 16.5 0.04 42.0 2.50}}
    }
    dict for {corner phases} $mismatch {
        foreach {phase figures} $phases {
            set place [file join $folder spec mismatch ${corner}_phase_$phase.0_temp_-40.0_vdd_1.575]
            write_text [file join $place run.sp] ".temp -40.0\n.param vdd=1.575\n.param phase=$phase.0\n.include cells.spice\n"
            write_text [file join $place post.log] [format "# load at f0\nvce_peak_v = %s\nvce_peak_ns = 10.9\npout_dbm = %s\nvdet_final_v = 0.51\nringdown = %s\nisolation_db = %s\nic_emitter_peak_ma = %s\n" \
                {*}$figures]
            write_text [file join $place cells.spice] $cells
        }
    }
    return $folder
}

# Cells of the table row whose first column is the given characteristic.
proc table_row {path characteristic} {
    foreach line [split [read_file $path] \n] {
        if {[string match "$characteristic  *" $line]} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    error "no row $characteristic in $path"
}

proc expect_row {path characteristic expected} {
    set row [table_row $path $characteristic]
    if {$row ne $expected} {
        error "row $characteristic reads {$row}, expected {$expected}"
    }
}

set fake_folder [fake_run [scratch_file fake_run] $harmonic_compress]

check "characteristics: table of a synthetic run" {
    set out [scratch_file datasheet/characteristics.rst]
    set result [characteristics $::fake_folder $out -label "signoff run test.toml, commit 1234567"]
    if {[dict get $result code] != 0} {
        error "characteristics failed: [dict get $result stderr]"
    }
    if {![string match ".. Generated by scripts/characteristics.tcl from signoff run test.toml, commit 1234567.*" [read_file $out]]} {
        error "the table does not begin with its generator and run"
    }
    set source "extracted layout"
    expect_row $out "Small-signal gain" [list "Small-signal gain" Sdd21 11.0 14.0 17.0 dB "sparam, $source"]
    expect_row $out "Saturated output power" [list "Saturated output power" "6 dBm available input" 15.5 17.0 17.9 dBm "compress, $source"]
    expect_row $out "Output power at 1 dB compression" [list "Output power at 1 dB compression" 15.0 16.9 17.7 dBm "compress, $source"]
    expect_row $out "Second harmonic" [list "Second harmonic" "6 dBm available input" -40.0 -40.0 -40.0 dBc "compress, $source"]
    expect_row $out "Third harmonic" [list "Third harmonic" "6 dBm available input" -20.0 -20.0 -20.0 dBc "compress, $source"]
    expect_row $out "DC power at Psat" [list "DC power at Psat" "6 dBm available input" 120 150 170 mW "compress, $source"]
    expect_row $out "Cascode Vce peak" [list "Cascode Vce peak" "-30 to 6 dBm available input, worst step" 1.380 1.400 1.560 V "compress, $source"]
    expect_row $out "Detector output at Psat" [list "Detector output at Psat" "6 dBm available input" 0.398 0.422 0.452 V "compress, $source"]
    expect_row $out "Detector range" [list "Detector range" "widest run of output power with vdet rising by 2 mV/dB or more" 38.0 43.4 45.2 dB "compress, $source"]
    expect_row $out "Detector slope" [list "Detector slope" "least over the detector range" 0.012 0.017 0.044 mV/dB "compress, $source"]
    set load "-40 C, 1.575 V, 3:1 load, worst phase"
    expect_row $out "Cascode Vce peak, mismatched load" [list "Cascode Vce peak, mismatched load" $load 1.530 1.550 1.580 V "mismatch, $source"]
    expect_row $out "Output power, mismatched load" [list "Output power, mismatched load" "6 dBm available input, $load" 14.1 15.6 16.5 dBm "mismatch, $source"]
    expect_row $out "Loop ringdown, mismatched load" [list "Loop ringdown, mismatched load" $load 0.040 0.050 0.090 "mismatch, $source"]
    # the least isolation and the largest current, each worst at phase 0 at one corner and 180 at another
    expect_row $out "Isolation, mismatched load" [list "Isolation, mismatched load" "pd high, 6 and 10 dBm available input, $load" \
        26.5 28.0 40.0 dB "mismatch, $source"]
    expect_row $out "Clamp and steering current" [list "Clamp and steering current" "peak an emitter over the record, $load" \
        1.90 2.40 2.80 mA "mismatch, $source"]
    if {[string first "The load phases run were 0, 180 deg" [read_file $out]] < 0} {
        error "the table does not name the load phases run"
    }
    expect_row $out "Quiescent current" [list "Quiescent current" "no drive" 9.50 10.80 12.00 mA "idle, $source"]
    # 1.575 V times 0.06, 0.08 and 0.10 uA
    expect_row $out "DC power in power-down" [list "DC power in power-down" "105 C, 1.575 V, no drive" 0.095 0.126 0.158 uW "idle, $source"]
    expect_row $out "Wake-up time" [list "Wake-up time" "pd release to within 1 dB" 13.0 18.0 24.0 ns "wakeup, $source"]
    expect_row $out "Stability factor mu" [list "Stability factor mu" "least from 1 to 30 GHz" 1.020 1.040 1.060 "sparam, $source"]
    expect_row $out "Collector current gain imbalance" [list "Collector current gain imbalance" "tt, mean and 3 sigma of 4 samples" -0.80 -0.10 0.60 dB "imbalance, $source"]
    expect_row $out "Collector current phase imbalance" [list "Collector current phase imbalance" "tt, mean and 3 sigma of 4 samples" -2.0 1.5 5.0 deg "imbalance, $source"]
    expect_row $out "Model Psat less transistor Psat" [list "Model Psat less transistor Psat" "6 dBm available input" -0.29 0.16 0.24 dB "model, $source"]
    expect_row $out "Model wake-up time" [list "Model wake-up time" "pd release to within 1 dB" 14.4 19.3 25.2 ns "model_wake, $source"]
    expect_row $out slow_hot [list slow_hot 15.50 15.21 -0.29 24.0 25.2]
    expect_row $out fast_cold [list fast_cold 17.90 18.14 +0.24 13.0 14.4]
}

check "characteristics: schematic blocks are named as such" {
    set folder [scratch_file fake_schematic]
    file delete -force $folder
    file copy $::fake_folder $folder
    foreach corner {tt slow_cold slow_hot fast_hot fast_cold} {
        write_text [file join $folder spec sparam $corner cells.spice] [cells_text schematic schematic]
        write_text [file join $folder spec wakeup $corner cells.spice] [cells_text extracted schematic]
    }
    set out [scratch_file schematic.rst]
    set result [characteristics $folder $out -label "uncommitted run"]
    if {[dict get $result code] != 0} {
        error "characteristics failed: [dict get $result stderr]"
    }
    expect_row $out "Small-signal gain" [list "Small-signal gain" Sdd21 11.0 14.0 17.0 dB "sparam, schematic"]
    expect_row $out "Wake-up time" [list "Wake-up time" "pd release to within 1 dB" 13.0 18.0 24.0 ns \
        "wakeup, keepa_core extracted layout, keepa_bias schematic"]
    expect_row $out "Saturated output power" [list "Saturated output power" "6 dBm available input" 15.5 17.0 17.9 dBm \
        "compress, extracted layout"]
    write_text [file join $folder spec sparam slow_hot cells.spice] [cells_text extracted extracted]
    expect_failure [characteristics $folder $out -label "uncommitted run"] "keepa_core runs as"
    expect_no_file $out
}

check "characteristics: a run without the mismatch bench says so" {
    set folder [scratch_file fake_no_mismatch]
    file delete -force $folder
    file copy $::fake_folder $folder
    file delete -force [file join $folder spec mismatch]
    set out [scratch_file no_mismatch.rst]
    set result [characteristics $folder $out -label "uncommitted run"]
    if {[dict get $result code] != 0} {
        error "characteristics failed: [dict get $result stderr]"
    }
    set text [read_file $out]
    if {[string first "The run holds no mismatch bench" $text] < 0} {
        error "the table does not say that the run holds no mismatch bench"
    }
    if {[string first "mismatched load" $text] >= 0} {
        error "the table holds mismatch rows for a run without the bench"
    }
    expect_row $out "Cascode Vce peak" [list "Cascode Vce peak" "-30 to 6 dBm available input, worst step" 1.380 1.400 1.560 V \
        "compress, extracted layout"]
}

check "characteristics: a single load phase is named in the condition" {
    set folder [scratch_file fake_one_phase]
    file delete -force $folder
    file copy $::fake_folder $folder
    foreach folder_180 [glob -directory [file join $folder spec mismatch] *_phase_180.0_*] {
        file delete -force $folder_180
    }
    set out [scratch_file one_phase.rst]
    set result [characteristics $folder $out -label "uncommitted run"]
    if {[dict get $result code] != 0} {
        error "characteristics failed: [dict get $result stderr]"
    }
    expect_row $out "Cascode Vce peak, mismatched load" [list "Cascode Vce peak, mismatched load" \
        "-40 C, 1.575 V, 3:1 load at 0 deg" 1.460 1.500 1.580 V "mismatch, extracted layout"]
}

# Copy of the synthetic run with one change made by a script in the copy's folder.
proc damaged_run {name change} {
    set folder [scratch_file $name]
    file delete -force $folder
    file copy $::fake_folder $folder
    apply [list {folder} $change] $folder
    return $folder
}

check "characteristics: missing or garbled run data fail" {
    set out [scratch_file damaged.rst]
    expect_failure [characteristics [scratch_file no_run] $out -label x] "values.csv does not exist"
    expect_no_file $out
    set cases {
        {file delete -force [file join $folder spec idle slow_hot_temp_105_vdd_1.575]}
            "0 folders slow_hot_temp_*_vdd_*"
        {file delete [file join $folder spec compress fast_cold compress.dat]}
            "compress.dat does not exist"
        {write_text [file join $folder spec compress tt post.log] "p1db_out_dbm = 16.9\n"}
            "prints pdc_sat_mw 0 times"
        {write_text [file join $folder spec idle tt run.log] "iq_ma = nan\n"}
            "not a number"
        {write_text [file join $folder spec values.csv] [string map {17.9 x17.9} [read_file [file join $folder spec values.csv]]]}
            "where a number belongs"
        {write_text [file join $folder spec values.csv] [string map {psat,slow_hot,15.5,,schematic\n {}} [read_file [file join $folder spec values.csv]]]}
            "row psat at slow_hot 0 times"
        {write_text [file join $folder spec idle fast_hot_temp_105_vdd_1.575 run.sp] ".temp 105\n.param vdd=1.5\n.param vdd=1.575\n"}
            "sets vdd to 1.5 and 1.575"
        {write_text [file join $folder spec compress tt compress.dat] [string map {vamp vdrive} [read_file [file join $folder spec compress tt compress.dat]]]}
            "no column vamp"
        {write_text [file join $folder spec model slow_cold command.log] "psat_circuit_dbm = 16.5\npsat_model_dbm = 16.46\n"}
            "prints psat_error_db 0 times"
        {file delete -force [file join $folder spec model_wake fast_hot]}
            "model_wake/fast_hot does not exist"
        {write_text [file join $folder spec model_wake tt command.log] "model_wake_ns = nan\n"}
            "model_wake_ns = nan, which is not a number"
        {write_text [file join $folder spec compress slow_hot post.log] "p1db_out_dbm = 15\npdc_sat_mw = 120\nvce_peak_v = 1.38\nvdet_sat_v = 0.398\ndet_slope_mv_db = 0.012\n"}
            "prints det_range_db 0 times"
        {harmonic_record [file join $folder spec compress slow_cold compress.dat] {-31 -20 0 6} {20 20 16 12} {10 10 40 50} -40 -20}
            "compress at slow_cold sweeps -31 to 6 dBm available input"
        {foreach place [glob -directory [file join $folder spec mismatch] fast_cold_*] {file delete -force $place}}
            "holds no folder fast_cold_*"
        {write_text [file join $folder spec mismatch slow_cold_phase_180.0_temp_-40.0_vdd_1.575 post.log] "vce_peak_v = 1.49\npout_dbm = 14.8\n"}
            "prints ringdown 0 times"
        {write_text [file join $folder spec mismatch tt_phase_0.0_temp_-40.0_vdd_1.575 post.log] "vce_peak_v = 1.50\npout_dbm = nan\nringdown = 0.05\n"}
            "pout_dbm = nan, which is not a number"
        {write_text [file join $folder spec mismatch fast_cold_phase_180.0_temp_-40.0_vdd_1.575 run.sp] ".temp 27\n.param vdd=1.575\n.param phase=180.0\n"}
            "runs at 27 C, 1.575 V, unlike the -40 C, 1.575 V"
        {write_text [file join $folder spec mismatch fast_cold_phase_180.0_temp_-40.0_vdd_1.575 run.sp] ".temp -40.0\n.param vdd=1.575\n.param phase=90.0\n"}
            "phases 0, 90 at fast_cold, unlike 0, 180"
        {write_text [file join $folder spec mismatch tt_phase_180.0_temp_-40.0_vdd_1.575 run.sp] ".temp -40.0\n.param vdd=1.575\n"}
            "sets no phase"
        {write_text [file join $folder spec mismatch slow_cold_phase_0.0_temp_-40.0_vdd_1.575 cells.spice] [cells_text schematic extracted]}
            "keepa_core runs as"
    }
    set index 0
    foreach {change pattern} $cases {
        set folder [damaged_run damaged_$index $change]
        expect_failure [characteristics $folder $out -label x] $pattern
        expect_no_file $out
        incr index
    }
    expect_failure [characteristics $::fake_folder $out] "needs -label"
}
