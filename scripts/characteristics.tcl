source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage {usage: tclsh characteristics.tcl RUN OUT -label TEXT}
set corners {tt slow_cold slow_hot fast_hot fast_cold}
set mismatch_corners {tt slow_cold fast_cold}

# The step notes of measure.tcl are not wanted here.
proc note {text} {}

# RUN DATA

proc bench_folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        fail "$folder does not exist"
    }
    return $folder
}

# Fields of a CSV line, where a quoted field can hold commas.
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c ne "\""} {
                append field $c
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        return {}
    }
    lappend fields $field
}

proc read_values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[csv_fields [lindex $lines 0]] ne {row where value unit netlist}} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            fail "$path: line $number does not hold 5 fields: $line"
        }
        lassign $fields row where value
        lappend values [list $row $where $value "$path: line $number"]
    }
    return $values
}

# Every figure of a row, as where and value pairs in the order of values.csv.
proc row_figures {values row} {
    set figures {}
    foreach entry $values {
        lassign $entry name where value place
        if {$name ne $row} {
            continue
        }
        if {![finite $value]} {
            fail "$place holds '$value' where a number belongs"
        }
        lappend figures $where $value
    }
    if {[llength $figures] == 0} {
        fail "values.csv has no row $row"
    }
    return $figures
}

proc corner_figures {values row} {
    set figures [row_figures $values $row]
    lmap corner $::corners {
        set found [lmap {where value} $figures {
            if {$where ne $corner} {
                continue
            }
            set value
        }]
        if {[llength $found] != 1} {
            fail "values.csv holds row $row at $corner [llength $found] times, where once is needed"
        }
        lindex $found 0
    }
}

# Temperature, supply or load phase of a deck, which may repeat a setting but not change it.
proc deck_setting {path name} {
    set patterns [dict create temp {^\.temp\s+(\S+)} vdd {^\.param\s+vdd\s*=\s*(\S+)} phase {^\.param\s+phase\s*=\s*(\S+)}]
    set found [regexp -all -line -inline [dict get $patterns $name] [read_text $path]]
    set settings [lsort -unique [lmap {whole value} $found {set value}]]
    if {[llength $settings] == 0} {
        fail "$path sets no $name"
    }
    if {[llength $settings] > 1 || ![finite [lindex $settings 0]]} {
        fail "$path sets $name to [join $settings { and }]"
    }
    lindex $settings 0
}

# NETLISTS

# A block that runs as its extracted layout has the extractor's header line in cells.spice.
proc block_netlist {folder block} {
    set path [file join $folder cells.spice]
    set text [read_text $path]
    if {![regexp -line "^\\.subckt\\s+$block\\s" $text]} {
        fail "$path holds no subcircuit $block"
    }
    expr {[regexp -line "^\\* $block, extracted by " $text] ? "extracted layout" : "schematic"}
}

proc netlist {folders} {
    set kinds {}
    foreach block {keepa_core keepa_bias} {
        set seen {}
        foreach folder $folders {
            dict lappend seen [block_netlist $folder $block] [file tail $folder]
        }
        if {[dict size $seen] != 1} {
            fail "$block runs as [join [lmap {kind where} $seen {string cat "$kind at [join $where {, }]"}] { and as }]"
        }
        lappend kinds [lindex [dict keys $seen] 0]
    }
    if {[lindex $kinds 0] eq [lindex $kinds 1]} {
        return [lindex $kinds 0]
    }
    return "keepa_core [lindex $kinds 0], keepa_bias [lindex $kinds 1]"
}

proc source_of {run bench {corners {}}} {
    if {$corners eq ""} {
        set corners $::corners
    }
    set folders [lmap corner $corners {bench_folder $run $bench $corner}]
    return "$bench, [netlist $folders]"
}

# FIGURES

# Second and third harmonic of vout in dBc over the periods that give Psat, and the
# available input of the first and last steps in dBm.
proc saturation_harmonics {path} {
    set f0 10e9
    set table [read_table $path]
    set steps [compress_steps $table $f0 100 100]
    set step [saturation_step $table $steps 6]
    set times [time_column $table]
    set vout [column $table vout]
    set omega [expr {2.0 * $::pi * $f0}]
    set harmonics [lmap order {2 3} {
        harmonic_dbc $times $vout $omega $order [dict get $step t1] [dict get $step t2]
    }]
    list {*}$harmonics [dbm [dict get [lindex $steps 0] pin]] [dbm [dict get [lindex $steps end] pin]]
}

proc powerdown_folder {run corner} {
    set pattern ${corner}_temp_*_vdd_*
    set folders [glob -nocomplain -types d -directory [file join $run spec idle] $pattern]
    if {[llength $folders] != 1} {
        fail "[file join $run spec idle] holds [llength $folders] folders $pattern, where one is needed"
    }
    lindex $folders 0
}

proc spread {values format {corners {}}} {
    if {$corners eq ""} {
        set corners $::corners
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set typical [lindex $values [lsearch -exact $corners tt]]
    list [format $format $low] [format $format $typical] [format $format $high]
}

proc characteristics {run} {
    set values [read_values $run]
    set rows {}

    # SMALL SIGNAL
    lappend rows [list "Small-signal gain" "Sdd21" {*}[spread [corner_figures $values gain] %.1f] dB \
        [source_of $run sparam]]
    lappend rows [list "Stability factor mu" "least from 1 to 30 GHz" {*}[spread [corner_figures $values mu] %.3f] "" \
        [source_of $run sparam]]

    # LARGE SIGNAL
    set compress_source [source_of $run compress]
    set p1db {}
    set pdc {}
    set h2 {}
    set h3 {}
    set vce {}
    set vdet_sat {}
    set det_range {}
    set det_slope {}
    set sweep ""
    foreach corner $::corners {
        set folder [bench_folder $run compress $corner]
        set log [file join $folder post.log]
        lappend p1db [log_figure $log p1db_out_dbm]
        lappend pdc [log_figure $log pdc_sat_mw]
        lappend vce [log_figure $log vce_peak_v]
        lappend vdet_sat [log_figure $log vdet_sat_v]
        lappend det_range [log_figure $log det_range_db]
        lappend det_slope [log_figure $log det_slope_mv_db]
        lassign [saturation_harmonics [file join $folder compress.dat]] second third first_pin last_pin
        lappend h2 $second
        lappend h3 $third
        set corner_sweep [format "%.0f to %.0f dBm available input" $first_pin $last_pin]
        if {$sweep ne "" && $corner_sweep ne $sweep} {
            fail "compress at $corner sweeps $corner_sweep, unlike the $sweep of the other corners"
        }
        set sweep $corner_sweep
    }
    lappend rows [list "Saturated output power" "6 dBm available input" {*}[spread [corner_figures $values psat] %.1f] dBm \
        $compress_source]
    lappend rows [list "Output power at 1 dB compression" "" {*}[spread $p1db %.1f] dBm $compress_source]
    # A cell holding a bare % reads as a transition in RST, so it is escaped.
    lappend rows [list "Power-added efficiency at P1dB" "" {*}[spread [corner_figures $values pae_p1db] %.1f] {\%} \
        $compress_source]
    lappend rows [list "Second harmonic" "6 dBm available input" {*}[spread $h2 %.1f] dBc $compress_source]
    lappend rows [list "Third harmonic" "6 dBm available input" {*}[spread $h3 %.1f] dBc $compress_source]
    lappend rows [list "DC power at Psat" "6 dBm available input" {*}[spread $pdc %.0f] mW $compress_source]
    lappend rows [list "Cascode Vce peak" "$sweep, worst step" {*}[spread $vce %.3f] V $compress_source]

    # DETECTOR
    lappend rows [list "Detector output at Psat" "6 dBm available input" {*}[spread $vdet_sat %.3f] V $compress_source]
    lappend rows [list "Detector range" "widest run of output power with vdet rising by 2 mV/dB or more" {*}[spread $det_range %.1f] dB \
        $compress_source]
    lappend rows [list "Detector slope" "least over the detector range" {*}[spread $det_slope %.3f] mV/dB \
        $compress_source]

    # SUPPLY AND POWER-DOWN
    set iq {}
    set pd_power {}
    set pd_folders {}
    set pd_condition ""
    foreach corner $::corners {
        lappend iq [log_figure [file join [bench_folder $run idle $corner] run.log] iq_ma]
        set folder [powerdown_folder $run $corner]
        set deck [file join $folder run.sp]
        set vdd [deck_setting $deck vdd]
        set condition "[deck_setting $deck temp] C, $vdd V"
        if {$pd_condition ne "" && $condition ne $pd_condition} {
            fail "$folder runs at $condition, unlike the $pd_condition of the other corners"
        }
        set pd_condition $condition
        lappend pd_power [expr {[log_figure [file join $folder run.log] ipd_ua] * $vdd}]
        lappend pd_folders [file tail $folder]
    }
    lappend rows [list "Quiescent current" "no drive" {*}[spread $iq %.2f] mA [source_of $run idle]]
    lappend rows [list "DC power in power-down" "$pd_condition, no drive" {*}[spread $pd_power %.3f] uW [source_of $run idle $pd_folders]]
    lappend rows [list "Wake-up time" "pd release to within 1 dB" {*}[spread [corner_figures $values wakeup] %.1f] ns \
        [source_of $run wakeup]]

    # MODEL
    lappend rows [list "Model Psat less transistor Psat" "6 dBm available input" \
        {*}[spread [corner_figures $values model_psat] %.2f] dB [source_of $run model]]
    lappend rows [list "Model wake-up time" "pd release to within 1 dB" \
        {*}[spread [corner_figures $values model_wakeup] %.1f] ns [source_of $run model_wake]]

    # IMBALANCE
    set samples [lmap folder [glob -nocomplain -types d -directory [file join $run spec imbalance] *] {file tail $folder}]
    if {[llength $samples] == 0} {
        fail "[file join $run spec imbalance] holds no sample folder"
    }
    foreach {row label unit format} {
        imbalance_gain "Collector current gain imbalance" dB %.2f
        imbalance_phase "Collector current phase imbalance" deg %.1f
    } {
        set figures [row_figures $values $row]
        if {[llength $figures] != 4 || [lindex $figures 0] ne [lindex $figures 2]} {
            fail "values.csv does not hold row $row as one pair of bounds"
        }
        lassign $figures where low - high
        if {$low > $high} {
            fail "values.csv holds row $row with its lower bound $low above its upper bound $high"
        }
        set mean [expr {0.5 * ($low + $high)}]
        if {[regexp {^(\S+), 3sigma of (\d+) samples$} $where -> corner count]} {
            set where "$corner, mean and 3 sigma of $count samples"
        }
        lappend rows [list $label $where [format $format $low] [format $format $mean] \
            [format $format $high] $unit [source_of $run imbalance $samples]]
    }
    return $rows
}

# Rows of the mismatch bench at its corners and the load phases run, or nothing for a run
# without the bench. Each figure is the worst over the phases, and every corner must hold the
# same phases at one temperature and supply.
proc mismatch_rows {run} {
    set bench [file join $run spec mismatch]
    if {![file isdirectory $bench]} {
        return {}
    }
    set condition ""
    set phases ""
    set tails {}
    set vce {}
    set pout {}
    set ringdown {}
    set isolation {}
    set current {}
    foreach corner $::mismatch_corners {
        set folders [lsort [glob -nocomplain -types d -directory $bench ${corner}_*]]
        if {[llength $folders] == 0} {
            fail "$bench holds no folder ${corner}_*"
        }
        set corner_phases {}
        set figures {vce_peak_v {} pout_dbm {} ringdown {} isolation_db {} ic_emitter_peak_ma {}}
        foreach folder $folders {
            set deck [file join $folder run.sp]
            set setting [format "%g C, %g V" [deck_setting $deck temp] [deck_setting $deck vdd]]
            if {$condition ne "" && $setting ne $condition} {
                fail "$folder runs at $setting, unlike the $condition of the other mismatch folders"
            }
            set condition $setting
            set phase [format %g [deck_setting $deck phase]]
            if {$phase in $corner_phases} {
                fail "$bench holds phase $phase at $corner twice"
            }
            lappend corner_phases $phase
            foreach name [dict keys $figures] {
                dict lappend figures $name [log_figure [file join $folder post.log] $name]
            }
            lappend tails [file tail $folder]
        }
        set corner_phases [lsort -real $corner_phases]
        if {$phases ne "" && $corner_phases ne $phases} {
            fail "mismatch runs phases [join $corner_phases {, }] at $corner, unlike [join $phases {, }] at the other corners"
        }
        set phases $corner_phases
        lappend vce [tcl::mathfunc::max {*}[dict get $figures vce_peak_v]]
        lappend pout [tcl::mathfunc::min {*}[dict get $figures pout_dbm]]
        lappend ringdown [tcl::mathfunc::max {*}[dict get $figures ringdown]]
        lappend isolation [tcl::mathfunc::min {*}[dict get $figures isolation_db]]
        lappend current [tcl::mathfunc::max {*}[dict get $figures ic_emitter_peak_ma]]
    }

    if {[llength $phases] == 1} {
        set condition "$condition, 3:1 load at $phases deg"
    } else {
        set condition "$condition, 3:1 load, worst phase"
    }
    set source [source_of $run mismatch $tails]
    set corners $::mismatch_corners
    set rows [list \
        [list "Cascode Vce peak, mismatched load" $condition {*}[spread $vce %.3f $corners] V $source] \
        [list "Output power, mismatched load" "6 dBm available input, $condition" {*}[spread $pout %.1f $corners] dBm \
            $source] \
        [list "Loop ringdown, mismatched load" $condition {*}[spread $ringdown %.3f $corners] "" $source] \
        [list "Isolation, mismatched load" "pd high, 6 and 10 dBm available input, $condition" \
            {*}[spread $isolation %.1f $corners] dB $source] \
        [list "Clamp and steering current" "peak an emitter over the record, $condition" \
            {*}[spread $current %.2f $corners] mA $source]]
    dict create rows $rows phases $phases
}

# Psat and wake-up of the model and the transistors at each corner, from the figures of the
# model's two benches and the wake-up row.
proc model_agreement {run} {
    set values [read_values $run]
    set rows {}
    foreach corner $::corners wake [corner_figures $values wakeup] {
        set log [file join [bench_folder $run model $corner] command.log]
        set wake_log [file join [bench_folder $run model_wake $corner] command.log]
        lappend rows [list $corner \
            [format %.2f [log_figure $log psat_circuit_dbm]] \
            [format %.2f [log_figure $log psat_model_dbm]] \
            [format %+.2f [log_figure $log psat_error_db]] \
            [format %.1f $wake] \
            [format %.1f [log_figure $wake_log model_wake_ns]]]
    }
    return $rows
}

# RST

proc simple_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    join $lines \n
}

proc write_characteristics {run out label} {
    set rows [characteristics $run]
    set mismatch [mismatch_rows $run]
    if {[dict size $mismatch] == 0} {
        set mismatch_note "The run holds no mismatch bench, so the table has no rows into the 3:1 load."
    } else {
        set phases [dict get $mismatch phases]
        set mismatch_note [join [list \
            "The mismatched load rows are from the mismatch bench at [join [lrange $::mismatch_corners 0 end-1] {, }]\
                and [lindex $::mismatch_corners end], and typ is tt." \
            "The load phases run were [join $phases {, }] deg, and the worst phase at each corner gives the highest\
                Vce peak, ringdown and current and the lowest output power and isolation." \
            "The ringdown is the ringing of the loop node's mean over each 10 GHz period in the last nanosecond of the record,\
                against that 0.5 to 1.5 ns after the 1 dB drive step." \
            "The isolation is the output with pd high below the awake output into the same load."] \n]
        lappend rows {*}[dict get $mismatch rows]
    }
    set text [list \
        ".. Generated by scripts/characteristics.tcl from $label." \
        "" \
        "KEEPA characteristics" \
        "=====================" \
        "" \
        "The figures are at 10 GHz with 100 ohm differential source and load, from $label." \
        "Min and max are taken over the corners [join [lrange $::corners 0 end-1] {, }] and [lindex $::corners end], and typ is tt." \
        "The source names the testbench and whether keepa_core and keepa_bias ran in it as extracted layouts or as schematics." \
        "" \
        [simple_table {Characteristic Condition Min Typ Max Unit Source} $rows] \
        "" \
        $mismatch_note \
        "" \
        "Model agreement" \
        "---------------" \
        "" \
        "Psat in dBm and wake-up time in ns of the transistors and of the envelope model at each corner." \
        "The transistor wake-up time is the wakeup row, and the rest are the model benches' own figures." \
        "" \
        [simple_table {Corner "Psat, transistors" "Psat, model" Difference "Wake-up, transistors" "Wake-up, model"} \
            [model_agreement $run]] \
        ""]
    write_replacing $out [join $text \n]
}

# COMMAND LINE

proc characteristics_main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr $::usage
        return 2
    }
    set arguments [lassign $arguments run out]
    file delete $out
    set status [exit_status characteristics $::usage {
        set settings [parse_options characteristics $arguments {label {}}]
        write_characteristics $run $out [dict get $settings label]
    }]
    if {$status} {
        file delete $out.part
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [characteristics_main $argv]
}
