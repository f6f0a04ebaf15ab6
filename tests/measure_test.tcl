# INPUT ERRORS

set tiny [write_table [scratch_file tiny.txt] {frequency icp_re icp_im icn_re icn_im vop_re vop_im von_re von_im} \
    {{9e9 1 0 -1 0 1 0 -1 0} {10e9 1 0 -1 0 1 0 -1 0}}]

check "missing file fails for every subcommand" {
    foreach command {compress sparam network wakeup loopgain imbalance} {
        expect_failure [measure $command [scratch_file absent.txt]] "does not exist"
    }
    expect_failure [measure decay [scratch_file absent.txt] -t0 1e-9] "does not exist"
    expect_failure [measure mismatch [scratch_file absent.txt] -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9] "does not exist"
}

check "unknown subcommand and option fail" {
    expect_failure [measure nosuch $::tiny] "unknown subcommand"
    expect_failure [measure imbalance $::tiny -f1 10e9] "no option -f1"
    expect_failure [measure imbalance $::tiny -f0 ten] "not a number"
}

check "file without a header fails" {
    set path [write_lines [scratch_file headless.txt] {"1e9 1 2"}]
    expect_failure [measure imbalance $path] "no header"
}

check "complex vector written as one name fails" {
    set path [write_lines [scratch_file complex.txt] {" frequency  icp" " 1e10 1.0 0.5"}]
    expect_failure [measure imbalance $path] "3 fields where the header names 2"
}

check "second sweep block after a blank line fails" {
    set path [scratch_file blocks.txt]
    set channel [open $path w]
    puts $channel [string trimright [read_file $::tiny]]
    puts $channel ""
    puts $channel "1e9 1 0 -1 0 1 0 -1 0"
    close $channel
    expect_failure [measure imbalance $path] "blank line"
}

# COMPRESS

# Stepped tone with the given input power, gain and supply power per step. The detector
# dict may give per step the Vce peaks (vce_p, vce_n), vdet and the collector current peaks
# (ic_clamp_p, ic_clamp_n, ic_steer_p, ic_steer_n, in A), a mean added to each side's
# steering current (steer_mean_p, steer_mean_n, in A), the loop drive (loop, in V, with a
# 10 GHz ripple of a tenth of it), the output's drift over the plateau after its first
# third (drift, in dB/ns), and spikes as a list of {time level} on vce_p. Vce is a clipped
# tone on 1.6 V whose flat top is its peak. Each collector current is a clipped tone too,
# with its flat top at the peak and its floor at -0.2 of it, the n side half a period after
# the p side. With steer_wave sine, the steering currents are plain tones of the given peak,
# as a capacitive current with no mean.
proc compress_record {path pins_dbm gains_db pdcs_mw {rs 100} {rl 100} {detector {}}} {
    set omega [expr {2 * $::pi * 10e9}]
    set count [llength $pins_dbm]
    set currents {ic_clamp_p ic_clamp_n ic_steer_p ic_steer_n}
    set defaults {}
    foreach pin $pins_dbm gain $gains_db {
        dict lappend defaults vce_p [expr {2.0 + 0.01 * ($pin + 40)}]
        dict lappend defaults vce_n [expr {1.98 + 0.01 * ($pin + 40)}]
        dict lappend defaults vdet [expr {0.2 + 0.01 * ($pin + $gain + 40)}]
        dict lappend defaults ic_clamp_p [expr {1e-5 * ($pin + 45)}]
        dict lappend defaults ic_clamp_n [expr {0.8e-5 * ($pin + 45)}]
        dict lappend defaults ic_steer_p [expr {1e-3 + 2e-5 * ($pin + 40)}]
        dict lappend defaults ic_steer_n [expr {1.1e-3 + 2e-5 * ($pin + 40)}]
        dict lappend defaults steer_mean_p 0.0
        dict lappend defaults steer_mean_n 0.0
        dict lappend defaults loop 0.0
        dict lappend defaults drift 0.0
    }
    dict set defaults spikes {}
    dict set defaults steer_wave pulse
    set detector [dict merge $defaults $detector]
    foreach name [list vce_p vce_n vdet {*}$currents steer_mean_p steer_mean_n loop drift] {
        if {[llength [dict get $detector $name]] != $count} {
            error "detector $name needs $count values"
        }
    }

    set stride 15
    set corners {0.0 0.0 0.0 0.0 1.6 1.6 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.5e-9 0.0 0.0 0.0 1.6 1.6 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    set t 0.5e-9
    set index 0
    foreach pin $pins_dbm gain $gains_db pdc $pdcs_mw vce_p [dict get $detector vce_p] \
        vce_n [dict get $detector vce_n] vdet [dict get $detector vdet] \
        clamp_p [dict get $detector ic_clamp_p] clamp_n [dict get $detector ic_clamp_n] \
        steer_p [dict get $detector ic_steer_p] steer_n [dict get $detector ic_steer_n] \
        mean_p [dict get $detector steer_mean_p] mean_n [dict get $detector steer_mean_n] \
        loop [dict get $detector loop] drift [dict get $detector drift] {
        incr index
        set vamp [expr {sqrt(8.0 * $rs * 1e-3 * pow(10, $pin / 10.0))}]
        set amplitude [expr {sqrt(2.0 * $rl * 1e-3 * pow(10, ($pin + $gain) / 10.0))}]
        set levels [list $vamp $amplitude [expr {$pdc * 1e-3}] $vce_p $vce_n $vdet $clamp_p $clamp_n $steer_p $steer_n \
            $mean_p $mean_n $loop $drift]
        set t [expr {$t + 0.1e-9}]
        lappend corners $t {*}$levels
        set t [expr {$t + ($index == $count ? 5e-9 : 3e-9)}]
        lappend corners $t {*}$levels
    }
    set t_stop $t
    set steps {0.7e-12 1.3e-12 2.1e-12 0.9e-12}
    set rows {}
    set t 0.0
    set k 0
    set piece 0
    while {$t <= $t_stop} {
        while {[lindex $corners [expr {$stride * ($piece + 1)}]] < $t} {
            incr piece
        }
        set a [lrange $corners [expr {$stride * $piece}] [expr {$stride * $piece + $stride - 1}]]
        set b [lrange $corners [expr {$stride * ($piece + 1)}] [expr {$stride * ($piece + 1) + $stride - 1}]]
        set ta [lindex $a 0]
        set tb [lindex $b 0]
        set x [expr {$tb > $ta ? ($t - $ta) / ($tb - $ta) : 1.0}]
        lassign [lmap va [lrange $a 1 end] vb [lrange $b 1 end] {expr {$va + $x * ($vb - $va)}}] \
            vamp amplitude pdc peak_p peak_n level clamp_p clamp_n steer_p steer_n mean_p mean_n loop drift
        # bias still settling in the first third of each step, then the drift
        if {[lindex $a 1] == [lindex $b 1]} {
            set third [expr {($tb - $ta) / 3.0}]
            if {$t - $ta < $third} {
                set amplitude [expr {1.3 * $amplitude}]
                set pdc [expr {1.5 * $pdc}]
                set level [expr {0.8 * $level}]
            } else {
                set amplitude [expr {$amplitude * pow(10, $drift * 1e9 * ($t - $ta - $third) / 20.0)}]
            }
        }
        set vout [expr {$amplitude * (cos($omega * $t + 0.7) + 0.15 * cos(3 * $omega * $t + 0.2)) + 0.05}]
        set psup [expr {$pdc * (1.0 + 0.3 * cos(2 * $omega * $t + 0.4))}]
        set swing [expr {max(-0.6, min(1.0, 1.25 * sin($omega * $t + 0.7)))}]
        set vce_p [expr {1.6 + ($peak_p - 1.6) * $swing}]
        set vce_n [expr {1.6 - ($peak_n - 1.6) * max(-1.0, min(0.6, 1.25 * sin($omega * $t + 0.7)))}]
        foreach {spike_time spike_level} [concat {*}[dict get $detector spikes]] {
            if {abs($t - $spike_time) < 20e-12} {
                set vce_p [expr {max($vce_p, $spike_level)}]
            }
        }
        set vdet [expr {$level + 0.001 * cos(2 * $omega * $t + 0.3)}]
        set pulse_p [expr {max(-0.2, min(1.0, 1.25 * sin($omega * $t + 0.7)))}]
        set pulse_n [expr {max(-0.2, min(1.0, -1.25 * sin($omega * $t + 0.7)))}]
        if {[dict get $detector steer_wave] eq "sine"} {
            set wave_p [expr {sin($omega * $t + 0.7)}]
            set wave_n [expr {-$wave_p}]
        } else {
            set wave_p $pulse_p
            set wave_n $pulse_n
        }
        lappend rows [list $t $vout $vamp $psup $vce_p $vce_n $vdet [expr {$clamp_p * $pulse_p}] [expr {$clamp_n * $pulse_n}] \
            [expr {$mean_p + $steer_p * $wave_p}] [expr {$mean_n + $steer_n * $wave_n}] \
            [expr {$loop * (1.0 + 0.1 * sin($omega * $t + 0.7))}]]
        set t [expr {$t + [lindex $steps [expr {[incr k] % 4}]]}]
    }
    write_table $path [list time vout vamp psup vce_p vce_n vdet {*}$currents loop] $rows
}

set compress_main [compress_record [scratch_file compress_main.txt] \
    {-40 -30 -20 -10 -5 0 6} {20 20 20.3 19.5 18.5 16 12} {10 10 12 20 30 40 45}]

# Gain 18 dB falling 0.2 dB a dB above -12 dBm in, supply power rising 1.5 mW a dB.
proc rolloff_record {path pins_dbm {rs 100} {rl 100} {detector {}}} {
    set gains {}
    set pdcs {}
    foreach pin $pins_dbm {
        set excess [expr {max(0.0, $pin + 12.0)}]
        lappend gains [expr {18.0 - 0.2 * $excess}]
        lappend pdcs [expr {20.0 + 1.5 * $excess}]
    }
    compress_record $path $pins_dbm $gains $pdcs $rs $rl $detector
}

set rolloff_pins {-40 -30 -20 -12 -8 -4 0 3 6 8}
set compress_rolloff [rolloff_record [scratch_file compress_rolloff.txt] $rolloff_pins]

check "compress: known compression curve" {
    set figures [figures_of [measure compress $::compress_main]]
    expect_near $figures pout_sat_dbm 18.0 0.01
    expect_near $figures gain_ss_db 20.0 0.01
    expect_near $figures first_steps_delta_db 0.0 0.01
    expect_near $figures gain_expansion_db 0.3 0.01
    # crossing of 19 dB halfway from -10 to -5 dBm in, where pdc is 25 mW
    expect_near $figures p1db_out_dbm 11.5 0.01
    expect_near $figures pae_p1db_pct [expr {100 * (pow(10, 1.15) - pow(10, -0.75)) / 25.0}] 0.05
    expect_near $figures pdc_sat_mw 45.0 0.01
}

check "compress: steps are reported on stderr only" {
    set result [measure compress $::compress_main]
    if {[llength [regexp -all -inline {# step \d+:} [dict get $result stderr]]] != 7} {
        error "expected 7 step lines: [dict get $result stderr]"
    }
}

check "compress: closed-form rolloff with the drive past 6 dBm, two source and load resistances" {
    set path50 [rolloff_record [scratch_file compress_rolloff50.txt] $::rolloff_pins 50 50]
    foreach path [list $::compress_rolloff $path50] resistance {100 50} {
        set figures [figures_of [measure compress $path -rs $resistance -rl $resistance]]
        # 17 dB reached at -7 dBm in, a quarter of the way from -8 to -4 dBm, at 27.5 mW
        expect_near $figures p1db_out_dbm 10.0 0.01
        expect_near $figures pae_p1db_pct [expr {100 * (10.0 - pow(10, -0.7)) / 27.5}] 0.05
        expect_near $figures gain_ss_db 18.0 0.01
        expect_near $figures gain_expansion_db 0.0 0.01
        # 6 dBm step, not the 8 dBm step at the end (22 dBm, 50 mW)
        expect_near $figures pout_sat_dbm 20.4 0.01
        expect_near $figures pdc_sat_mw 47.0 0.01
    }
}

check "compress: -psat picks another step" {
    set figures [figures_of [measure compress $::compress_rolloff -psat 8]]
    expect_near $figures pout_sat_dbm 22.0 0.01
    expect_near $figures pdc_sat_mw 50.0 0.01
    set figures [figures_of [measure compress $::compress_rolloff -psat 0]]
    expect_near $figures pout_sat_dbm 15.6 0.01
    expect_near $figures pdc_sat_mw 38.0 0.01
    expect_near $figures p1db_out_dbm 10.0 0.01
}

check "compress: a Psat step 0.04 dB off is taken, 0.1 dB off fails" {
    set path [rolloff_record [scratch_file compress_near6.txt] {-40 -30 -20 -12 -8 -4 0 6.04 8}]
    set figures [figures_of [measure compress $path]]
    expect_near $figures pout_sat_dbm [expr {6.04 + 18 - 0.2 * 18.04}] 0.01
    set path [rolloff_record [scratch_file compress_no6.txt] {-40 -30 -20 -12 -8 -4 0 5.9 8}]
    expect_failure [measure compress $path] "no step at 6"
}

check "compress: gain that never falls 1 dB fails" {
    set path [compress_record [scratch_file compress_flat.txt] \
        {-30 -20 -10 -3 6} {15 15.05 15 14.5 14.2} {50 50 60 90 100} 50 50]
    expect_failure [measure compress $path -rs 50 -rl 50] "no P1dB"
    set path [compress_record [scratch_file compress_recovered.txt] \
        {-40 -30 -20 -10 6} {20 20 18.5 19.4 19.2} {10 10 20 30 40}]
    expect_failure [measure compress $path] "no P1dB"
}

check "compress: gain that dips below 1 dB and recovers" {
    set path [compress_record [scratch_file compress_dip.txt] \
        {-40 -30 -20 -15 -10} {20 20 18.8 19.2 17} {10 10 20 30 50}]
    set fraction [expr {0.2 / 2.2}]
    set pin [expr {-15 + 5 * $fraction}]
    set pdc [expr {30 + 20 * $fraction}]
    set figures [figures_of [measure compress $path -psat -10]]
    expect_near $figures p1db_out_dbm [expr {$pin + 19}] 0.01
    expect_near $figures pae_p1db_pct [expr {100 * (pow(10, ($pin + 19) / 10) - pow(10, $pin / 10)) / $pdc}] 0.05
    expect_near $figures gain_expansion_db 0.0 0.01
    expect_near $figures pout_sat_dbm 7.0 0.01
}

check "compress: wrong load resistance moves the output by 3 dB" {
    set figures [figures_of [measure compress $::compress_main -rl 50]]
    expect_near $figures pout_sat_dbm [expr {18.0 + 10 * log10(2)}] 0.01
}

check "compress: first two steps apart by 0.2 dB fail" {
    set path [compress_record [scratch_file compress_unsettled.txt] {-40 -30 -20} {20 20.2 19} {10 10 10}]
    expect_failure [measure compress $path] "first two steps"
}

# The main curve with the output drifting in some steps. P1dB lies between steps 4 and 5. The
# two halves of a 3 ns step's window are 7 and 8 periods long, with centres 0.75 ns apart, so
# a drift of 0.2/0.75 dB/ns reads 0.2 dB.
proc drift_record {name drifts} {
    compress_record [scratch_file $name.txt] {-40 -30 -20 -10 -5 0 6} {20 20 20.3 19.5 18.5 16 12} \
        {10 10 12 20 30 40 45} 100 100 [list drift [lmap drift $drifts {expr {$drift / 0.75}}]]
}

check "compress: settling of the steps next to P1dB, the larger with its sign, in either order" {
    expect_near [figures_of [measure compress $::compress_main]] p1db_settle_db 0.0 0.002
    set figures [figures_of [measure compress [drift_record drift_rising {0 0 0 0.2 0 0 0}]]]
    expect_near $figures p1db_settle_db 0.2 0.005
    set figures [figures_of [measure compress [drift_record drift_later {0 0 0 0.2 -0.4 0 0}]]]
    expect_near $figures p1db_settle_db -0.4 0.005
    set figures [figures_of [measure compress [drift_record drift_earlier {0 0 0 -0.4 0.2 0 0}]]]
    expect_near $figures p1db_settle_db -0.4 0.005
}

check "compress: -settle fails on a step next to P1dB, not on the others" {
    set path [drift_record drift_bracket {0 0 0 0 -0.4 0 0}]
    expect_failure [measure compress $path -settle 0.3] "before the protection has settled"
    expect_near [figures_of [measure compress $path -settle 0.5]] p1db_settle_db -0.4 0.005
    set path [drift_record drift_far {0 0 0.4 0 0 0 -0.4}]
    expect_near [figures_of [measure compress $path -settle 0.02]] p1db_settle_db 0.0 0.002
    expect_failure [measure compress $path -settle fast] "not a number"
    expect_failure [measure compress $path -settle -0.1] "must be positive"
}

proc cut_record {source target t_stop} {
    set lines [split [string trimright [read_file $source]] "\n"]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] < $t_stop} {
            lappend kept $line
        }
    }
    write_lines $target $kept
}

check "compress: a run cut short in its last step fails" {
    set path [cut_record $::compress_main [scratch_file compress_cut.txt] 18.0e-9]
    expect_failure [measure compress $path] "last step"
    # cut 2 ns into the 8 dBm step, after a whole 6 dBm step
    set path [cut_record $::compress_rolloff [scratch_file compress_cut_past.txt] 30.5e-9]
    expect_failure [measure compress $path] "last step"
}

check "compress: a single step fails" {
    set path [compress_record [scratch_file compress_single.txt] {-40} {20} {10}]
    expect_failure [measure compress $path] "at least 2"
}

check "compress: missing psup column fails" {
    set path [rename_column $::compress_main [scratch_file compress_nopsup.txt] psup pdd]
    expect_failure [measure compress $path] "no column psup"
}

check "compress: empty file and header alone fail" {
    set path [write_lines [scratch_file compress_empty.txt] {""}]
    expect_failure [measure compress $path] "is empty"
    set path [write_lines [scratch_file compress_header.txt] {"time  vout  vamp  psup  vce_p  vce_n  vdet  ic_clamp_p  ic_clamp_n  ic_steer_p  ic_steer_n"}]
    expect_failure [measure compress $path] "no data"
}

check "compress: garbled rows fail" {
    set path [damage_table $::compress_main [scratch_file compress_text.txt] 500 "1.0e-10 0.1 oops 0.01 1.6 1.6 0.4 1e-4 1e-4 1e-3 1e-3 0.0"]
    expect_failure [measure compress $path] "line 500 holds 'oops'"
    set path [damage_table $::compress_main [scratch_file compress_short.txt] 500 "1.0e-10 0.1 0.01"]
    expect_failure [measure compress $path] "3 fields"
}

# COMPRESS VCE AND DETECTOR

# Rolloff steps from -20 to 8 dBm in, with pout -2, 6, 10.8, 15.6, 20.4 and 22 dBm.
set detector_pins {-20 -12 -6 0 6 8}

proc detector_record {name detector {pins {}}} {
    if {$pins eq ""} {
        set pins $::detector_pins
    }
    rolloff_record [scratch_file $name.txt] $pins 100 100 $detector
}

set vce_rising {vce_p {2.0 2.2 3.1 2.6 2.4 2.5} vce_n {1.9 2.1 2.9 2.5 2.3 2.4}}
set vce_falling {vce_p {2.5 2.4 2.6 3.1 2.2 2.0} vce_n {2.4 2.3 2.5 2.9 2.1 1.9}}

check "compress: worst Vce in a middle step, in either order of the steps" {
    set figures [figures_of [measure compress [detector_record vce_rising $::vce_rising]]]
    expect_near $figures vce_peak_v 3.1 1e-6
    expect_near $figures vce_peak_dbm -6.0 0.01
    set figures [figures_of [measure compress [detector_record vce_falling $::vce_falling]]]
    expect_near $figures vce_peak_v 3.1 1e-6
    expect_near $figures vce_peak_dbm 0.0 0.01
}

check "compress: Vce spike in a ramp counts to the step it leads into" {
    # ramps into step 2 from 3.6 to 3.7 ns and into step 6 from 16.0 to 16.1 ns
    set path [detector_record vce_ramp_early [dict merge $::vce_falling {spikes {{3.65e-9 3.3}}}]]
    set figures [figures_of [measure compress $path]]
    expect_near $figures vce_peak_v 3.3 1e-6
    expect_near $figures vce_peak_dbm -12.0 0.01
    set path [detector_record vce_ramp_late [dict merge $::vce_rising {spikes {{16.05e-9 3.4}}}]]
    set figures [figures_of [measure compress $path]]
    expect_near $figures vce_peak_v 3.4 1e-6
    expect_near $figures vce_peak_dbm 8.0 0.01
}

check "compress: Vce peak on either side of the pair" {
    set low {2.0 2.1 2.2 2.3 2.4 2.5}
    set high {2.1 2.3 2.8 2.6 2.5 2.45}
    foreach name {vce_n_worst vce_p_worst} detector [list [list vce_p $low vce_n $high] [list vce_p $high vce_n $low]] {
        set figures [figures_of [measure compress [detector_record $name $detector]]]
        expect_near $figures vce_peak_v 2.8 1e-6
        expect_near $figures vce_peak_dbm -6.0 0.01
    }
}

check "compress: detector range of a known vdet curve" {
    set figures [figures_of [measure compress [detector_record vdet_known {vdet {0.10 0.18 0.25 0.31 0.35 0.36}}]]]
    expect_near $figures vdet_sat_v 0.35 1e-5
    expect_near $figures det_range_db 24.0 0.01
    # least slope between 20.4 and 22 dBm out, 10 mV over 1.6 dB
    expect_near $figures det_slope_mv_db 6.25 0.02
    expect_near $figures det_low_dbm -2.0 0.01
    expect_near $figures det_high_dbm 22.0 0.01
}

check "compress: vdet falling mid-sweep keeps the longer run, at either end" {
    set figures [figures_of [measure compress [detector_record vdet_dip_high {vdet {0.10 0.18 0.25 0.31 0.28 0.36}}]]]
    expect_near $figures det_range_db 17.6 0.01
    expect_near $figures det_slope_mv_db 10.0 0.02
    expect_near $figures det_low_dbm -2.0 0.01
    expect_near $figures det_high_dbm 15.6 0.01
    set figures [figures_of [measure compress [detector_record vdet_dip_low {vdet {0.10 0.08 0.25 0.31 0.35 0.36}}]]]
    expect_near $figures det_range_db 16.0 0.01
    expect_near $figures det_slope_mv_db 6.25 0.02
    expect_near $figures det_low_dbm 6.0 0.01
    expect_near $figures det_high_dbm 22.0 0.01
}

check "compress: of two runs as long, the one wider in dB" {
    # pout -2, 2, 6, 12.4, 20.4 and 22 dBm, runs over steps 1 to 2 (4 dB) and 4 to 5 (8 dB)
    set path [detector_record vdet_tie {vdet {0.10 0.20 0.15 0.14 0.30 0.29}} {-20 -16 -12 -4 6 8}]
    set figures [figures_of [measure compress $path]]
    expect_near $figures det_range_db 8.0 0.01
    expect_near $figures det_slope_mv_db 20.0 0.05
    expect_near $figures det_low_dbm 12.4 0.01
    expect_near $figures det_high_dbm 20.4 0.01
}

check "compress: a wide run of few steps beats a narrow run of many" {
    # pout -22, -12, -2 and 6 dBm, a dip, then 6.8 to 10.8 dBm in 0.8 dB steps and 20.4 dBm
    set pins {-40 -30 -20 -12 -11 -10 -9 -8 -7 -6 6}
    set vdet {0.10 0.15 0.20 0.25 0.24 0.26 0.28 0.30 0.32 0.34 0.40}
    set figures [figures_of [measure compress [detector_record vdet_dense_top [list vdet $vdet] $pins]]]
    expect_near $figures det_range_db 28.0 0.01
    expect_near $figures det_low_dbm -22.0 0.01
    expect_near $figures det_high_dbm 6.0 0.01
    expect_near $figures det_slope_mv_db 5.0 0.02
}

check "compress: vdet that never rises fails" {
    set path [detector_record vdet_falling {vdet {0.36 0.35 0.31 0.25 0.18 0.10}}]
    expect_failure [measure compress $path] "no two neighbouring steps"
    set path [detector_record vdet_flat {vdet {0.3 0.3 0.3 0.3 0.3 0.3}}]
    expect_failure [measure compress $path] "no two neighbouring steps"
}

check "compress: missing or garbled Vce and vdet input fail" {
    set path [rename_column $::compress_main [scratch_file compress_novcen.txt] vce_n vce_m]
    expect_failure [measure compress $path] "no column vce_n"
    set path [rename_column $::compress_main [scratch_file compress_novdet.txt] vdet vdetect]
    expect_failure [measure compress $path] "no column vdet"
    set lines [split [string trimright [read_file $::compress_main] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 499]]
    set path [damage_table $::compress_main [scratch_file compress_badvdet.txt] 500 [join [lreplace $fields end end 0.3.1] "  "]]
    expect_failure [measure compress $path] "line 500 holds '0.3.1'"
}

# DETECTOR SLOPE

# Pout -22 to 6 dBm in 4 dB steps, then 9.2, 12.4, 15.6, 20.4 and 22 dBm. vdet creeps up
# 0.1 mV/dB over the foot to 6 dBm and climbs 5 mV/dB above it.
set foot_pins {-40 -36 -32 -28 -24 -20 -16 -12 -8 -4 0 6 8}
set foot_pouts {-22 -18 -14 -10 -6 -2 2 6 9.2 12.4 15.6 20.4 22}

proc foot_level {pout} {
    if {$pout <= 6} {
        return [expr {0.1 + 1e-4 * ($pout + 22)}]
    }
    expr {0.1028 + 5e-3 * ($pout - 6)}
}

set foot_path [detector_record vdet_foot [list vdet [lmap pout $foot_pouts {foot_level $pout}]] $foot_pins]

check "compress: a flat foot of vdet is no detector range" {
    set figures [figures_of [measure compress $::foot_path]]
    # 44 dB if the foot counted
    expect_near $figures det_range_db 16.0 0.02
    expect_near $figures det_low_dbm 6.0 0.01
    expect_near $figures det_high_dbm 22.0 0.01
    expect_near $figures det_slope_mv_db 5.0 0.05
}

check "compress: -slope moves the threshold" {
    set figures [figures_of [measure compress $::foot_path -slope 0.05]]
    expect_near $figures det_range_db 44.0 0.02
    expect_near $figures det_low_dbm -22.0 0.01
    expect_near $figures det_slope_mv_db 0.1 0.005
    expect_failure [measure compress $::foot_path -slope 6] "no two neighbouring steps"
    expect_failure [measure compress $::foot_path -slope 0] "must be positive"
    expect_failure [measure compress $::foot_path -slope two] "not a number"
}

check "compress: foot record without vdet or with a garbled vdet fails" {
    set path [rename_column $::foot_path [scratch_file foot_novdet.txt] vdet vdet_p]
    expect_failure [measure compress $path] "no column vdet"
    set lines [split [string trimright [read_file $::foot_path] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 6999]]
    set path [damage_table $::foot_path [scratch_file foot_badvdet.txt] 7000 [join [lreplace $fields 6 6 0.1O2] "  "]]
    expect_failure [measure compress $path] "line 7000 holds '0.1O2'"
}

# measure.tcl in a child interpreter, to call its procs directly
proc measure_procs {} {
    set child [interp create]
    $child eval [list source [file join $::scripts_folder measure.tcl]]
    return $child
}

# Pout -35 to 15 dBm in 5 dB steps, vdet at 0.1 mV/dB up to -10 dBm and 5 mV/dB above.
proc foot_steps {} {
    set steps {}
    for {set pout -35} {$pout <= 15} {incr pout 5} {
        set vdet [expr {$pout <= -10 ? 0.1 + 1e-4 * ($pout + 35) : 0.1025 + 5e-3 * ($pout + 10)}]
        lappend steps [dict create pout [expr {pow(10, ($pout - 30) / 10.0)}] vdet $vdet]
    }
    return $steps
}

check "detector_range: the same run with the steps in any order" {
    set child [measure_procs]
    set steps [foot_steps]
    set shuffled [concat [lrange $steps 6 end] [lreverse [lrange $steps 0 5]]]
    set answers {}
    foreach order [list $steps [lreverse $steps] $shuffled] {
        set range [$child eval [list detector_range {path foot} $order]]
        lappend answers [lmap name {low high slope} {dict get $range $name}]
    }
    interp delete $child
    foreach answer $answers {
        lassign $answer low high slope
        # 50 dB if the foot counted
        if {abs($high - $low - 25.0) > 1e-9 || abs($low + 10.0) > 1e-9 || abs($slope - 5.0) > 1e-9} {
            error "range $low to $high dBm at $slope mV/dB, expected -10 to 15 dBm at 5 mV/dB"
        }
    }
}

check "detector_range: a step with no vdet or a garbled one fails" {
    set child [measure_procs]
    set steps [foot_steps]
    set missing [lreplace $steps 3 3 [dict remove [lindex $steps 3] vdet]]
    set garbled [lreplace $steps 8 8 [dict replace [lindex $steps 8] vdet 0.1O2]]
    foreach broken [list $missing $garbled] {
        if {![catch {$child eval [list detector_range {path foot} $broken]} message options]} {
            error "a broken step measured: $message"
        }
        if {[dict get $options -errorcode] ne "MEASURE" || ![string match "*no finite vdet*" $message]} {
            error "unexpected failure: $message"
        }
    }
    interp delete $child
}

# COMPRESS DEVICE CURRENTS

# Per step in A; the clamp peaks at step 3 on the p side, the steering devices at step 6 on the n side.
set clamp_high {0.1e-3 0.3e-3 1.2e-3 0.9e-3 0.7e-3 0.8e-3}
set clamp_low {0.05e-3 0.2e-3 0.6e-3 0.5e-3 0.4e-3 0.45e-3}
set steer_low {1.0e-3 1.1e-3 1.2e-3 1.3e-3 1.4e-3 1.5e-3}
set steer_high {1.1e-3 1.3e-3 1.6e-3 1.9e-3 2.1e-3 2.2e-3}

check "compress: clamp and steering current peaks on either side" {
    foreach name {currents_p currents_n} detector [list \
        [list ic_clamp_p $::clamp_high ic_clamp_n $::clamp_low ic_steer_p $::steer_low ic_steer_n $::steer_high] \
        [list ic_clamp_p $::clamp_low ic_clamp_n $::clamp_high ic_steer_p $::steer_high ic_steer_n $::steer_low]] {
        set result [measure compress [detector_record $name $detector]]
        set figures [figures_of $result]
        expect_near $figures ic_clamp_peak_ma 1.2 1e-6
        expect_near $figures ic_steer_peak_ma 2.2 1e-6
        expect_near $figures ic_emitter_peak_ma 2.2 1e-6
        if {![regexp {# step 3:[^\n]*, clamp peak 1.2 mA, steering peak 1.6 mA} [dict get $result stderr]]} {
            error "step 3 does not carry its current peaks: [dict get $result stderr]"
        }
    }
}

check "compress: emitter peak from the clamp when it carries more" {
    set clamp {0.1e-3 0.3e-3 3.5e-3 0.9e-3 0.7e-3 0.8e-3}
    set detector [list ic_clamp_p $clamp ic_clamp_n $::clamp_low ic_steer_p $::steer_low ic_steer_n $::steer_high]
    set figures [figures_of [measure compress [detector_record currents_clamp $detector]]]
    expect_near $figures ic_clamp_peak_ma 3.5 1e-6
    expect_near $figures ic_steer_peak_ma 2.2 1e-6
    expect_near $figures ic_emitter_peak_ma 3.5 1e-6
}

check "compress: missing, garbled or never positive device currents fail" {
    foreach name {ic_clamp_p ic_clamp_n ic_steer_p ic_steer_n} {
        set path [rename_column $::compress_main [scratch_file compress_no$name.txt] $name ${name}_a]
        expect_failure [measure compress $path] "no column $name"
    }
    set lines [split [string trimright [read_file $::compress_main] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 499]]
    set path [damage_table $::compress_main [scratch_file compress_badsteer.txt] 500 [join [lreplace $fields end end 1e-3.1] "  "]]
    expect_failure [measure compress $path] "line 500 holds '1e-3.1'"
    set zeros {0 0 0 0 0 0}
    set path [detector_record currents_none [list ic_steer_p $zeros ic_steer_n $zeros]]
    expect_failure [measure compress $path] "ic_steer_p and ic_steer_n never rise above zero"
}

# COMPRESS STEERING ONSET

# Mean of the clipped tone of compress_record, 1.25 sin clipped to -0.2 and 1, per A of its peak.
proc pulse_mean {} {
    set top [expr {asin(0.8)}]
    set floor [expr {asin(0.16)}]
    expr {(2.5 * (1 - cos($top)) + $::pi - 2 * $top - 2.5 * (1 - cos($floor)) - 0.2 * ($::pi - 2 * $floor)) / (2 * $::pi)}
}

# Steps at -20, -12, -6, 0, 6 and 8 dBm in with a rising Vce peak and 1 mA steering peaks a side.
set onset_vce {vce_p {2.0 2.1 2.2 2.35 2.5 2.6} vce_n {1.9 2.0 2.1 2.3 2.4 2.5}}
set onset_peaks {ic_steer_p {1e-3 1e-3 1e-3 1e-3 1e-3 1e-3} ic_steer_n {1e-3 1e-3 1e-3 1e-3 1e-3 1e-3}}

proc onset_record {name means} {
    detector_record $name [dict merge $::onset_vce $::onset_peaks $means]
}

check "compress: protection onset at a known step, and -onset moves it" {
    set path [onset_record onset_known {loop {0.01 0.01 0.01 0.04 0.1 0.3} steer_mean_p {0 0 0 0.5e-3 1.5e-3 2e-3}}]
    set figures [figures_of [measure compress $path]]
    expect_near $figures steer_rest_ma [pulse_mean] 1e-3
    expect_near $figures steer_mean_sat_ma [expr {[pulse_mean] + 1.5}] 2e-3
    expect_near $figures onset_found 1 0
    expect_near $figures onset_vce_v 2.35 1e-6
    expect_near $figures onset_dbm 0.0 0.01
    set figures [figures_of [measure compress $path -onset 0.2]]
    expect_near $figures onset_found 1 0
    expect_near $figures onset_vce_v 2.6 1e-6
    expect_near $figures onset_dbm 8.0 0.01
}

check "compress: a loop drive rise under the threshold is no onset" {
    set path [onset_record onset_small {loop {0.2 0.2 0.2 0.215 0.215 0.215} steer_mean_p {0 0 0 1e-3 2e-3 3e-3}}]
    set result [measure compress $path]
    set figures [figures_of $result]
    expect_near $figures onset_found 0 0
    foreach name {onset_vce_v onset_dbm} {
        if {[dict exists $figures $name]} {
            error "$name printed without an onset: $figures"
        }
    }
    if {![regexp {# no protection onset: the largest rise of the loop drive is 0.015\d* V} [dict get $result stderr]]} {
        error "no note of the largest rise: [dict get $result stderr]"
    }
    set figures [figures_of [measure compress $path -onset 0.01]]
    expect_near $figures onset_found 1 0
    expect_near $figures onset_dbm 0.0 0.01
}

check "compress: the first step past the threshold, whether a later one rises more or less" {
    foreach name {onset_then_more onset_then_less} loop {{0 0 0.05 0.05 0.3 0.3} {0 0 0.3 0.3 0.05 0.05}} {
        set figures [figures_of [measure compress [onset_record $name [list loop $loop]]]]
        expect_near $figures onset_found 1 0
        expect_near $figures onset_vce_v 2.2 1e-6
        expect_near $figures onset_dbm -6.0 0.01
    }
}

check "compress: a falling loop drive and a steering current with no loop are no onset" {
    set tone {2e-3 4e-3 8e-3 12e-3 16e-3 20e-3}
    set detector [dict merge $::onset_vce [list steer_wave sine ic_steer_p $tone ic_steer_n $tone loop {0.3 0.2 0.1 0.1 0.05 0.0}]]
    set figures [figures_of [measure compress [detector_record onset_falling $detector]]]
    expect_near $figures onset_found 0 0
    expect_near $figures steer_rest_ma 0.0 1e-3
    expect_near $figures steer_mean_sat_ma 0.0 1e-3
    expect_near $figures ic_steer_peak_ma 20.0 0.05
}

check "compress: a record without the loop drive fails" {
    set lines [split [string trimright [read_file $::compress_main]] "\n"]
    set trimmed {}
    foreach line $lines {
        lappend trimmed [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] "  "]
    }
    set path [write_lines [scratch_file compress_no_loop.txt] $trimmed]
    expect_failure [measure compress $path] "loop"
}

check "compress: -onset that is not a positive number fails" {
    expect_failure [measure compress $::compress_main -onset 0] "must be positive"
    expect_failure [measure compress $::compress_main -onset ten] "not a number"
}

# SPARAM

proc cx {magnitude degrees} {
    set radians [expr {$degrees * $::pi / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

proc gain_profile {points f} {
    foreach {fa ga} [lrange $points 0 end-2] {fb gb} [lrange $points 2 end] {
        if {$f <= $fb} {
            return [expr {$ga + ($gb - $ga) * ($f - $fa) / ($fb - $fa)}]
        }
    }
    return [lindex $points end]
}

# Four-port from its mixed-mode blocks: ports 1, 2 form differential port 1,
# ports 3, 4 port 2. Sdd has match r and reverse gain a (both real once the
# reference planes at 7 ps and 11 ps are taken out), so mu = (1 - r^2)/(r(1 - r^2 + ab) + ab).
proc sparam_record {path r a dd_points cc_points} {
    set rows {}
    for {set k 1} {$k <= 62} {incr k} {
        set f [expr {$k * 0.5e9}]
        set p1 [expr {360.0 * $f * 7e-12}]
        set p2 [expr {360.0 * $f * 11e-12}]
        if {$f < 1e9 || $f > 30e9} {
            set b 20.0
            set c 0.99
        } else {
            set b [expr {4.0 * pow(10, [gain_profile $dd_points [expr {$f / 1e9}]] / 20.0)}]
            set c [gain_profile $cc_points [expr {$f / 1e9}]]
        }
        set blocks(dd) [list [list [cx $r [expr {-2 * $p1}]] [cx $a [expr {-$p1 - $p2}]]] \
            [list [cx $b [expr {-$p1 - $p2}]] [cx $r [expr {-2 * $p2}]]]]
        set blocks(cc) [list [list {0 0} [cx $c [expr {-$p1 - $p2}]]] [list [cx $c [expr {-$p1 - $p2}]] {0 0}]]
        set blocks(dc) [list [list [cx 0.05 30] [cx 0.02 -60]] [list [cx 0.1 45] [cx 0.03 10]]]
        set blocks(cd) [list [list [cx 0.04 -20] [cx 0.01 80]] [list [cx 0.07 -120] [cx 0.02 5]]]
        set row [list $f]
        foreach p {0 1 2 3} {
            foreach q {0 1 2 3} {
                set i [expr {$p / 2}]
                set j [expr {$q / 2}]
                set sp [expr {$p % 2 ? -1 : 1}]
                set sq [expr {$q % 2 ? -1 : 1}]
                set re 0.0
                set im 0.0
                foreach {block weight} [list dd [expr {$sp * $sq}] dc $sp cd $sq cc 1] {
                    lassign [lindex $blocks($block) $i $j] er ei
                    set re [expr {$re + 0.5 * $weight * $er}]
                    set im [expr {$im + 0.5 * $weight * $ei}]
                }
                lappend row $re $im
            }
        }
        lappend rows $row
    }
    set names {frequency}
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend names s$i${j}_re s$i${j}_im
        }
    }
    write_table $path $names $rows
}

proc mu_expected {r a b} {
    expr {(1 - $r * $r) / ($r * (1 - $r * $r + $a * $b) + $a * $b)}
}

set sparam_falling [sparam_record [scratch_file sparam_falling.txt] 0.5 0.05 {1 1.5 10 0 30 -8} {1 0.8 30 0.5}]
set sparam_rising [sparam_record [scratch_file sparam_rising.txt] 0.5 0.2 {1 -3 10 0 30 2} {1 0.5 30 0.8}]

check "sparam: stable four-port, worst mu at the band start" {
    set figures [figures_of [measure sparam $::sparam_falling]]
    expect_near $figures gain_db [expr {20 * log10(4)}] 1e-4
    expect_near $figures sdd11_db [expr {20 * log10(0.5)}] 1e-4
    expect_near $figures mu_min [mu_expected 0.5 0.05 [expr {4 * pow(10, 1.5 / 20)}]] 1e-5
    expect_near $figures mu_min_hz 1e9 1
    expect_near $figures mu_cm_min [expr {1 / 0.64}] 1e-5
    expect_near $figures mu_cm_min_hz 1e9 1
    expect_near $figures gain_peak_db [expr {20 * log10(4) + 1.5}] 1e-4
    expect_near $figures gain_droop_db 2.3 1e-4
}

check "sparam: unstable four-port, worst mu at the band end" {
    set figures [figures_of [measure sparam $::sparam_rising]]
    expect_near $figures gain_db [expr {20 * log10(4)}] 1e-4
    set mu [mu_expected 0.5 0.2 [expr {4 * pow(10, 2.0 / 20)}]]
    if {$mu >= 1} {
        error "test case is not unstable"
    }
    expect_near $figures mu_min $mu 1e-5
    expect_near $figures mu_min_hz 30e9 1
    expect_near $figures mu_cm_min [expr {1 / 0.64}] 1e-5
    expect_near $figures mu_cm_min_hz 30e9 1
    expect_near $figures gain_peak_db [expr {20 * log10(4) + 2}] 1e-4
    expect_near $figures gain_droop_db [expr {2 + 3 - 3 * 7 / 9.0}] 1e-4
}

check "sparam: narrower band and other f0" {
    set figures [figures_of [measure sparam $::sparam_falling -f0 20e9 -band 5e9,25e9 -flat 15e9,20e9]]
    expect_near $figures gain_db [expr {20 * log10(4) - 4}] 1e-4
    expect_near $figures mu_min_hz 5e9 1
    expect_near $figures gain_peak_db [expr {20 * log10(4) + 1.5 - 1.5 * 4 / 9.0}] 1e-4
    expect_near $figures gain_droop_db [expr {1.5 - 1.5 * 4 / 9.0 + 4}] 1e-4
}

check "sparam: f0 off the grid fails" {
    expect_failure [measure sparam $::sparam_falling -f0 10.2e9] "not a point"
}

check "sparam: band beyond the record fails" {
    expect_failure [measure sparam $::sparam_falling -band 1e9,40e9] "short of the band"
}

check "sparam: missing column fails" {
    set path [rename_column $::sparam_falling [scratch_file sparam_nos34.txt] s34_im s34_imag]
    expect_failure [measure sparam $path] "no column s34_im"
}

check "sparam: garbled row fails" {
    set path [damage_table $::sparam_falling [scratch_file sparam_nan.txt] 12 \
        "6e9 [string repeat {0.1 } 31] nan"]
    expect_failure [measure sparam $path] "line 12"
}

# NETWORK

# Series 10 ohm and j35 ohm into the 100 ohm load: 55 W in, 50 W out.
set network_path [write_table [scratch_file network.txt] {frequency vc_re vc_im vl_re vl_im} [list \
    {9e9 50 -20 30 10} \
    [list 10e9 110 35 [expr {100 * cos(-0.7)}] [expr {100 * sin(-0.7)}]] \
    {11e9 20 60 10 40}]]

check "network: known divider at f0" {
    set figures [figures_of [measure network $::network_path]]
    expect_near $figures zcol_re_ohm 110 1e-6
    expect_near $figures zcol_im_ohm 35 1e-6
    expect_near $figures net_loss_db [expr {10 * log10(1.1)}] 1e-6
}

check "network: load resistance option" {
    set figures [figures_of [measure network $::network_path -rl 50]]
    expect_near $figures net_loss_db [expr {10 * log10(0.55)}] 1e-6
    set figures [figures_of [measure network $::network_path -f0 11e9]]
    expect_near $figures zcol_im_ohm 60 1e-6
}

check "network: missing, garbled and off-grid input fail" {
    set path [rename_column $::network_path [scratch_file network_novl.txt] vl_im vl_imag]
    expect_failure [measure network $path] "no column vl_im"
    set path [damage_table $::network_path [scratch_file network_bad.txt] 3 "10e9 110 35 100"]
    expect_failure [measure network $path] "4 fields"
    expect_failure [measure network $::network_path -f0 10.5e9] "not a point"
}

check "network: negative collector resistance fails" {
    set path [write_table [scratch_file network_active.txt] {frequency vc_re vc_im vl_re vl_im} {{10e9 -5 3 1 1}}]
    expect_failure [measure network $path] "real part"
}

# WAKEUP

proc ramp {t points} {
    foreach {ta ga} [lrange $points 0 end-2] {tb gb} [lrange $points 2 end] {
        if {$t <= $tb * 1e-9} {
            return [expr {$ga + ($gb - $ga) * ($t - $ta * 1e-9) / (($tb - $ta) * 1e-9)}]
        }
    }
    return [lindex $points end]
}

set wakeup_exponential [wakeup_record [scratch_file wakeup_exponential.txt] \
    {t {expr {$t < 5e-9 ? 0.0 : 1.0 - exp(-($t - 5e-9) / 3e-9)}}}]

check "wakeup: exponential settling" {
    # -1 dB at 3 ns ln(1/(1 - 10^(-1/20))), and half a period of window lag
    set expected [expr {3 * log(1 / (1 - pow(10, -1 / 20.0))) + 0.05}]
    set figures [figures_of [measure wakeup $::wakeup_exponential -t0 5e-9]]
    expect_near $figures wake_ns $expected 0.05
}

check "wakeup: wider tolerance settles sooner" {
    set expected [expr {3 * log(1 / (1 - pow(10, -3 / 20.0))) + 0.05}]
    set figures [figures_of [measure wakeup $::wakeup_exponential -t0 5e-9 -tol 3]]
    expect_near $figures wake_ns $expected 0.05
}

check "wakeup: overshoot counts from its last exit" {
    set path [wakeup_record [scratch_file wakeup_overshoot.txt] \
        {t {ramp $t {0 0 5 0 7 1 10 1 11 1.5 13 1.5 15 1 30 1}}}]
    set expected [expr {8 + 2 * (1.5 - pow(10, 1 / 20.0)) / 0.5 + 0.05}]
    set figures [figures_of [measure wakeup $path -t0 5e-9]]
    expect_near $figures wake_ns $expected 0.05
}

check "wakeup: overshoot of 3 dB over the reference after the release" {
    # amplitude ratio 1.4125 from 11 to 13 ns, read a period after it is reached
    set path [wakeup_record [scratch_file wakeup_overshoot_3db.txt] \
        {t {ramp $t {0 0 5 0 7 1 10 1 11 1.4125 13 1.4125 15 1 30 1}}}]
    set figures [figures_of [measure wakeup $path -t0 5e-9]]
    expect_near $figures wake_overshoot_db 3.0 0.05
    expect_near $figures wake_overshoot_ns 7.05 0.96
}

check "wakeup: monotonic rise reads no overshoot" {
    set figures [figures_of [measure wakeup $::wakeup_exponential -t0 5e-9]]
    if {!([dict get $figures wake_overshoot_db] <= 0)} {
        error "wake_overshoot_db = [dict get $figures wake_overshoot_db], expected at or below 0"
    }
    # still rising at the end of the record, 25 ns after t0
    expect_near $figures wake_overshoot_ns 24.9 0.1
}

check "wakeup: the larger of an early and a late overshoot, in either order" {
    # 1.3 (2.28 dB) from 6 to 8 ns or from 12.5 to 13.5 ns, and 1.2 (1.58 dB) in the other
    foreach name {early late} early {1.3 1.2} late {1.2 1.3} expected_ns {2.05 8.05} tolerance {0.96 0.46} {
        set points [list 0 0 5 0 6 $early 8 $early 9 1 12 1 12.5 $late 13.5 $late 14.5 1 30 1]
        set path [wakeup_record [scratch_file wakeup_overshoot_$name.txt] [list t "ramp \$t [list $points]"]]
        set figures [figures_of [measure wakeup $path -t0 5e-9]]
        expect_near $figures wake_overshoot_db [expr {20 * log10(1.3)}] 0.05
        expect_near $figures wake_overshoot_ns $expected_ns $tolerance
    }
}

check "wakeup: output that never settles fails" {
    set path [wakeup_record [scratch_file wakeup_low.txt] {t {expr {$t < 5e-9 ? 0.0 : 0.5}}}]
    expect_failure [measure wakeup $path -t0 5e-9] "never settles"
}

check "wakeup: settling in the last 20% fails" {
    set path [wakeup_record [scratch_file wakeup_late.txt] {t {ramp $t {0 0 5 0 27 1 30 1}}}]
    expect_failure [measure wakeup $path -t0 5e-9] "last 20%"
}

check "wakeup: output awake before t0 fails" {
    set path [wakeup_record [scratch_file wakeup_awake.txt] {t {expr {1.0}}}]
    expect_failure [measure wakeup $path -t0 5e-9] "no effect"
}

check "wakeup: missing, garbled and short input fail" {
    set path [rename_column $::wakeup_exponential [scratch_file wakeup_noref.txt] vref vdummy]
    expect_failure [measure wakeup $path -t0 5e-9] "no column vref"
    set path [damage_table $::wakeup_exponential [scratch_file wakeup_bad.txt] 100 "2e-10 0.01 -"]
    expect_failure [measure wakeup $path -t0 5e-9] "line 100"
    expect_failure [measure wakeup $::wakeup_exponential -t0 40e-9] "does not hold t0"
}

# DECAY

# Sine at 5 GHz on 0.9 V, amplitude a before 4 ns and b after, for each signal.
proc decay_record {path names amplitudes} {
    set omega [expr {2 * $::pi * 5e9}]
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 2e-12}]
        set row [list $t]
        foreach pair $amplitudes {
            lassign $pair a b
            lappend row [expr {0.9 + ($t < 4e-9 ? $a : $b) * sin($omega * $t + 0.4)}]
        }
        lappend rows $row
    }
    write_table $path [list time {*}$names] $rows
}

check "decay: sustained ringing is the worst, in either column" {
    foreach order {{damped sustained} {sustained damped}} {
        set amplitudes {}
        foreach name $order {
            lappend amplitudes [expr {$name eq "damped" ? {0.02 0.005} : {0.01 0.01}}]
        }
        set path [decay_record [scratch_file decay_[join $order _].txt] $order $amplitudes]
        set figures [figures_of [measure decay $path -t0 1e-9]]
        expect_near $figures decay_damped 0.25 1e-3
        expect_near $figures decay_sustained 1.0 1e-3
        expect_near $figures cm_decay 1.0 1e-3
    }
}

check "decay: worst of two damped signals, in either order" {
    foreach pairs {{{0.04 0.01} {0.05 0.03}} {{0.05 0.03} {0.04 0.01}}} expected {{0.25 0.6} {0.6 0.25}} {
        set path [decay_record [scratch_file decay_pair.txt] {vcm_a vcm_b} $pairs]
        set figures [figures_of [measure decay $path -t0 1e-9]]
        expect_near $figures decay_vcm_a [lindex $expected 0] 1e-3
        expect_near $figures decay_vcm_b [lindex $expected 1] 1e-3
        expect_near $figures cm_decay 0.6 1e-3
    }
}

check "decay: quiet signal, short record and missing input fail" {
    set path [decay_record [scratch_file decay_flat.txt] {moving still} {{0.01 0.001} {0 0}}]
    expect_failure [measure decay $path -t0 1e-9] "does not move"
    set path [decay_record [scratch_file decay_ok.txt] {vcm} {{0.01 0.001}}]
    expect_failure [measure decay $path -t0 6.5e-9] "too short"
    expect_failure [measure decay $path] "needs -t0"
    set bad [rename_column $path [scratch_file decay_notime.txt] time t]
    expect_failure [measure decay $bad -t0 1e-9] "no column time"
    set bad [damage_table $path [scratch_file decay_bad.txt] 40 "7.8e-11 0.9 0.1"]
    expect_failure [measure decay $bad -t0 1e-9] "3 fields"
}

# MISMATCH

# Two macros, each into a complex load and released at 0.8 ns. xlow gives v peak 1 V and
# i peak 10 mA lagging 60 degrees, so Re(V I*)/2 is 2.5 mW; xhigh gives 1.5 V and 15 mA
# lagging 30 degrees, 9.743 mW. Before the release each macro gives its own tone scaled by
# its leak, {low high}, in voltage and current, with the current's sign leak_sign.
# Vce is a clipped tone with a triangular spike on each side, given as {time level}.
# vdet and loop are 0.5 V before the drive step at 4 ns and then follow the given commands
# of s = t - 4 ns. The collector currents are clipped tones with their flat tops at the
# clamp and steer peaks {p n} and their floors at -0.2 of them.
proc mismatch_record {path args} {
    set options [dict merge {
        sign 1 leak {0.01 0.02} leak_sign 1 spike_p {2.5e-9 2.8} spike_n {5.2e-9 3.0}
        vdet {s {expr {0.42 + 0.02 * exp(-$s / 0.3e-9)}}}
        loop {s {expr {0.3 + 0.1 * exp(-$s / 0.8e-9)}}}
        clamp {1.2e-3 0.8e-3} steer {2.0e-3 3.0e-3}
    } $args]
    set omega [expr {2 * $::pi * 10e9}]
    set lag_low [expr {60 * $::pi / 180}]
    set lag_high [expr {30 * $::pi / 180}]
    lassign [dict get $options leak] leak_low leak_high
    lassign [dict get $options clamp] clamp_p clamp_n
    lassign [dict get $options steer] steer_p steer_n
    set steps {0.7e-12 1.3e-12 2.1e-12 0.9e-12}
    set rows {}
    set t 0.0
    set k 0
    while {$t <= 9e-9} {
        set awake [expr {$t >= 0.8e-9}]
        set scale_low [expr {$awake ? 1.0 : $leak_low}]
        set scale_high [expr {$awake ? 1.0 : $leak_high}]
        set current_sign [expr {[dict get $options sign] * ($awake ? 1 : [dict get $options leak_sign])}]
        set vout [expr {$scale_low * cos($omega * $t + 0.4)}]
        set iout [expr {$current_sign * $scale_low * 0.01 * cos($omega * $t + 0.4 - $lag_low)}]
        set vout_high [expr {$scale_high * 1.5 * cos($omega * $t + 1.1)}]
        set iout_high [expr {$current_sign * $scale_high * 0.015 * cos($omega * $t + 1.1 - $lag_high)}]
        set swing [expr {max(-0.6, min(1.0, 1.25 * sin($omega * $t)))}]
        set vce_p [expr {1.6 + 0.8 * $swing}]
        set vce_n [expr {1.6 - 0.8 * max(-1.0, min(0.6, 1.25 * sin($omega * $t)))}]
        foreach side {p n} {
            lassign [dict get $options spike_$side] spike_time spike_level
            set vce_$side [expr {max([set vce_$side], $spike_level - 1e9 * abs($t - $spike_time))}]
        }
        foreach name {vdet loop} {
            set $name [expr {$t < 4e-9 ? 0.5 : [apply [dict get $options $name] [expr {$t - 4e-9}]]}]
        }
        set pulse_p [expr {max(-0.2, min(1.0, 1.25 * sin($omega * $t)))}]
        set pulse_n [expr {max(-0.2, min(1.0, -1.25 * sin($omega * $t)))}]
        lappend rows [list $t $vce_p $vce_n $vout $iout $vout_high $iout_high $vdet $loop \
            [expr {$clamp_p * $pulse_p}] [expr {$clamp_n * $pulse_n}] [expr {$steer_p * $pulse_p}] [expr {$steer_n * $pulse_n}]]
        set t [expr {$t + [lindex $steps [expr {[incr k] % 4}]]}]
    }
    write_table $path {time vce_p vce_n vout iout vout_high iout_high vdet loop ic_clamp_p ic_clamp_n ic_steer_p ic_steer_n} $rows
}

set pout_low_dbm [expr {10 * log10(2.5)}]
set pout_high_dbm [expr {10 * log10(0.5 * 1.5 * 15 * cos($pi / 6))}]

# Ratio of the rms deviations of offset + a exp(-s/tau) from its mean over the late window,
# late over early, in closed form, and that mean.
proc exponential_ringdown {offset a tau early_begin early_end late_begin late_end} {
    set mean [expr {$offset + $a * $tau * (exp(-$late_begin / $tau) - exp(-$late_end / $tau)) / ($late_end - $late_begin)}]
    set rms {}
    foreach {s1 s2} [list $early_begin $early_end $late_begin $late_end] {
        set deviation [expr {$offset - $mean}]
        set linear [expr {$a * $tau * (exp(-$s1 / $tau) - exp(-$s2 / $tau))}]
        set square [expr {$a * $a * $tau / 2 * (exp(-2 * $s1 / $tau) - exp(-2 * $s2 / $tau))}]
        lappend rms [expr {sqrt(($square + 2 * $deviation * $linear + $deviation * $deviation * ($s2 - $s1)) / ($s2 - $s1))}]
    }
    list [expr {[lindex $rms 1] / [lindex $rms 0]}] $mean
}

# Simpson's rule on 20000 pieces for a lambda of s, given any leading arguments.
proc simpson {s1 s2 function args} {
    set n 20000
    set h [expr {($s2 - $s1) / $n}]
    set sum [expr {[apply $function {*}$args $s1] + [apply $function {*}$args $s2]}]
    for {set k 1} {$k < $n} {incr k} {
        set sum [expr {$sum + ($k % 2 ? 4 : 2) * [apply $function {*}$args [expr {$s1 + $k * $h}]]}]
    }
    expr {$sum * $h / 3.0}
}

# As exponential_ringdown for any signal of s, by quadrature of the signal itself.
proc quadrature_ringdown {signal early_begin early_end late_begin late_end} {
    set mean [expr {[simpson $late_begin $late_end $signal] / ($late_end - $late_begin)}]
    set square {{signal mean s} {expr {([apply $signal $s] - $mean) ** 2}}}
    set rms {}
    foreach {s1 s2} [list $early_begin $early_end $late_begin $late_end] {
        lappend rms [expr {sqrt([simpson $s1 $s2 $square $signal $mean] / ($s2 - $s1))}]
    }
    list [expr {[lindex $rms 1] / [lindex $rms 0]}] $mean
}

# Mean of offset + a exp(-s/tau) sin(2 pi f s) over the period centred on s, in closed form:
# the ring times sinh(z p/2)/(z p/2) with z = -1/tau + j 2 pi f.
proc period_mean_of_ring {offset a tau f period} {
    set x [expr {-$period / (2 * $tau)}]
    set y [expr {acos(-1) * $f * $period}]
    set re [expr {sinh($x) * cos($y)}]
    set im [expr {cosh($x) * sin($y)}]
    set d [expr {$x * $x + $y * $y}]
    set kr [expr {($re * $x + $im * $y) / $d}]
    set ki [expr {($im * $x - $re * $y) / $d}]
    list s [format {expr {%s + %s * exp(-$s / %s) * (%s * sin(2 * acos(-1) * %s * $s) + %s * cos(2 * acos(-1) * %s * $s))}} \
        $offset $a $tau $kr $f $ki $f]
}

set mismatch_path [mismatch_record [scratch_file mismatch.txt]]
set mismatch_windows {-pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9}

check "mismatch: known complex load, Vce peak and ringdown" {
    set figures [figures_of [measure mismatch $::mismatch_path -pout 1e-9,3.05e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9]]
    expect_near $figures pout_dbm $::pout_low_dbm 0.01
    expect_near $figures pout_high_dbm $::pout_high_dbm 0.01
    expect_near $figures vce_peak_v 3.0 0.002
    expect_near $figures vce_peak_ns 5.2 0.002
    lassign [exponential_ringdown 0.3 0.1 0.8e-9 0.5e-9 1.5e-9 3.95e-9 4.95e-9] ratio mean
    expect_near $figures ringdown $ratio [expr {1e-3 * $ratio}]
    expect_near $figures loop_final_v $mean 1e-6
    lassign [exponential_ringdown 0.42 0.02 0.3e-9 0.5e-9 1.5e-9 4e-9 5e-9] ratio mean
    expect_near $figures vdet_final_v $mean 1e-6
}

check "mismatch: other early and late windows" {
    set figures [figures_of [measure mismatch $::mismatch_path -pout 5e-9,9e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9 -early 0.2e-9,0.6e-9 -late 2e-9]]
    expect_near $figures pout_dbm $::pout_low_dbm 0.01
    expect_near $figures pout_high_dbm $::pout_high_dbm 0.01
    lassign [exponential_ringdown 0.3 0.1 0.8e-9 0.2e-9 0.6e-9 2.95e-9 4.95e-9] ratio mean
    expect_near $figures ringdown $ratio [expr {1e-3 * $ratio}]
    expect_near $figures loop_final_v $mean 1e-6
    lassign [exponential_ringdown 0.42 0.02 0.3e-9 0.2e-9 0.6e-9 3e-9 5e-9] ratio mean
    expect_near $figures vdet_final_v $mean 1e-6
}

check "mismatch: Vce peak on either side of the pair" {
    set path [mismatch_record [scratch_file mismatch_vcep.txt] spike_p {5.2e-9 2.8} spike_n {2.5e-9 3.0}]
    set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
    expect_near $figures vce_peak_v 3.0 0.002
    expect_near $figures vce_peak_ns 2.5 0.002
    set path [mismatch_record [scratch_file mismatch_vcen.txt] spike_p {2.5e-9 3.0} spike_n {5.2e-9 2.8}]
    set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
    expect_near $figures vce_peak_v 3.0 0.002
    expect_near $figures vce_peak_ns 2.5 0.002
}

# Without spikes inside it, the hold reads the flat top of the clipped tone, 2.4 V on either side.
check "mismatch: Vce in the hold, with the record's peak outside it" {
    set figures [figures_of [measure mismatch $::mismatch_path {*}$::mismatch_windows]]
    expect_near $figures vce_peak_v 3.0 0.002
    expect_near $figures vce_hold_v 2.4 1e-6
    # the spike of 2.8 V at 2.5 ns inside, that of 3.0 V at 5.2 ns outside
    set figures [figures_of [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 2e-9,4e-9]]
    expect_near $figures vce_peak_v 3.0 0.002
    expect_near $figures vce_hold_v 2.8 0.002
}

check "mismatch: Vce in the hold on either side of the pair, in either order" {
    # spikes 1 V/ns steep at 6.5 and 7.5 ns, so the hold from 7 ns sees the second alone
    foreach name {vce_hold_n vce_hold_p} spikes {{{6.5e-9 2.7} {7.5e-9 2.9}} {{6.5e-9 2.9} {7.5e-9 2.7}}} late {2.9 2.7} {
        lassign $spikes spike_p spike_n
        set path [mismatch_record [scratch_file mismatch_$name.txt] spike_p $spike_p spike_n $spike_n]
        set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
        expect_near $figures vce_hold_v 2.9 0.002
        set figures [figures_of [measure mismatch $path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 7e-9,8e-9]]
        expect_near $figures vce_hold_v $late 0.002
    }
}

check "mismatch: a hold outside the record or none fails" {
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 8e-9,10e-9] \
        "hold window 8e-9 to 1e-8 s lies outside the record"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold -1e-9,1e-9] \
        "hold window"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9] "needs -hold"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9] \
        "-hold takes two numbers"
}

check "mismatch: current out of the load fails" {
    set path [mismatch_record [scratch_file mismatch_reversed.txt] sign -1]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "must be positive"
}

check "mismatch: loop that does not move after the step fails, a still vdet does not" {
    set path [mismatch_record [scratch_file mismatch_still.txt] loop {s {expr {0.3}}}]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "loop does not move"
    set path [mismatch_record [scratch_file mismatch_still_vdet.txt] vdet {s {expr {0.3}}}]
    set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
    expect_near $figures vdet_final_v 0.3 1e-9
    lassign [exponential_ringdown 0.3 0.1 0.8e-9 0.5e-9 1.5e-9 3.95e-9 4.95e-9] ratio mean
    expect_near $figures ringdown $ratio [expr {1e-3 * $ratio}]
}

check "mismatch: ringing loop with a known decay" {
    set signal {s {expr {0.6 + 0.05 * exp(-$s / 1.2e-9) * sin(2 * acos(-1) * 2.5e9 * $s)}}}
    set path [mismatch_record [scratch_file mismatch_ringing.txt] loop $signal]
    set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
    set mean_signal [period_mean_of_ring 0.6 0.05 1.2e-9 2.5e9 0.1e-9]
    lassign [quadrature_ringdown $mean_signal 0.5e-9 1.5e-9 3.95e-9 4.95e-9] ratio mean
    expect_near $figures ringdown $ratio [expr {1e-3 * $ratio}]
    expect_near $figures loop_final_v $mean 1e-6
}

check "mismatch: loop ripple at f0 is averaged out of the ring-down" {
    set signal {s {expr {0.3 + 0.1 * exp(-$s / 0.8e-9) + 0.02 * sin(2 * acos(-1) * 10e9 * $s)}}}
    set path [mismatch_record [scratch_file mismatch_ripple.txt] loop $signal]
    set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
    lassign [exponential_ringdown 0.3 0.1 0.8e-9 0.5e-9 1.5e-9 3.95e-9 4.95e-9] ratio mean
    expect_near $figures ringdown $ratio [expr {0.02 * $ratio}]
    expect_near $figures loop_final_v $mean 1e-4
}

check "mismatch: isolation is that of the worse macro, in either order" {
    foreach leak {{0.01 0.02} {0.02 0.01}} {
        set path [mismatch_record [scratch_file mismatch_leak.txt] leak $leak]
        set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
        lassign $leak leak_low leak_high
        expect_near $figures pout_dbm $::pout_low_dbm 0.01
        expect_near $figures pout_high_dbm $::pout_high_dbm 0.01
        expect_near $figures pout_pd_dbm [expr {$::pout_low_dbm + 20 * log10($leak_low)}] 0.01
        expect_near $figures pout_high_pd_dbm [expr {$::pout_high_dbm + 20 * log10($leak_high)}] 0.01
        # 40 dB for the leak of 0.01, 33.98 dB for 0.02
        expect_near $figures isolation_db [expr {-20 * log10(0.02)}] 0.01
    }
}

check "mismatch: power-down output of nothing or of the wrong sign fails" {
    foreach leak {{0 0.02} {0.01 0}} macro {xlow xhigh} {
        set path [mismatch_record [scratch_file mismatch_noleak.txt] leak $leak]
        expect_failure [measure mismatch $path {*}$::mismatch_windows] "$macro delivers 0 W to its load in power-down"
    }
    set path [mismatch_record [scratch_file mismatch_leak_reversed.txt] leak_sign -1]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "in power-down"
}

check "mismatch: power-down window outside the record, short or after -pout fails" {
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd -1e-9,0.5e-9 -ring 4e-9 -hold 6e-9,8e-9] "outside the record"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.4e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9] "4 are needed"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.5e-9,1.5e-9 -ring 4e-9 -hold 6e-9,8e-9] "-pd must end before -pout"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -ring 4e-9 -hold 6e-9,8e-9] "needs -pd"
}

check "mismatch: clamp and steering current peaks, either side, either kind the larger" {
    foreach clamp {{1.2e-3 0.8e-3} {0.8e-3 1.2e-3} {4.0e-3 1.0e-3}} steer {{2.0e-3 3.0e-3} {3.0e-3 2.0e-3} {2.0e-3 3.0e-3}} \
        expected {{1.2 3.0 3.0} {1.2 3.0 3.0} {4.0 3.0 4.0}} {
        set path [mismatch_record [scratch_file mismatch_currents.txt] clamp $clamp steer $steer]
        set figures [figures_of [measure mismatch $path {*}$::mismatch_windows]]
        lassign $expected clamp_ma steer_ma emitter_ma
        expect_near $figures ic_clamp_peak_ma $clamp_ma 1e-6
        expect_near $figures ic_steer_peak_ma $steer_ma 1e-6
        expect_near $figures ic_emitter_peak_ma $emitter_ma 1e-6
    }
}

check "mismatch: clamp current that never flows into the collector fails" {
    set path [mismatch_record [scratch_file mismatch_noclamp.txt] clamp {0 0}]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "ic_clamp_p and ic_clamp_n never rise above zero"
}

check "mismatch: missing input, windows outside the record and short windows fail" {
    foreach {old new} {iout iload vout_high vout2 iout_high iout2 loop vloop vdet vdet2 ic_clamp_n ic_clamp ic_steer_p ic_steer} {
        set path [rename_column $::mismatch_path [scratch_file mismatch_no$old.txt] $old $new]
        expect_failure [measure mismatch $path {*}$::mismatch_windows] "no column $old"
    }
    expect_failure [measure mismatch $::mismatch_path -pout 8e-9,10e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9] "outside the record"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,1.35e-9 -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9] "4 are needed"
    expect_failure [measure mismatch $::mismatch_path -pout 1e-9,3e-9 -pd 0.2e-9,0.75e-9 -ring 7.5e-9 -hold 6e-9,8e-9] "too short"
    expect_failure [measure mismatch $::mismatch_path -pd 0.2e-9,0.75e-9 -ring 4e-9 -hold 6e-9,8e-9] "needs -pout"
    set path [damage_table $::mismatch_path [scratch_file mismatch_bad.txt] 300 "2e-10 1.6 1.6 0.5 x 0.5 0.5 0.5 0.3 1e-4 1e-4 1e-3 1e-3"]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "line 300 holds 'x'"
    set path [damage_table $::mismatch_path [scratch_file mismatch_badloop.txt] 300 "2e-10 1.6 1.6 0.5 0.005 0.5 0.005 0.5 O.5 1e-4 1e-4 1e-3 1e-3"]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "line 300 holds 'O.5'"
    set path [damage_table $::mismatch_path [scratch_file mismatch_badsteer.txt] 300 "2e-10 1.6 1.6 0.5 0.005 0.5 0.005 0.5 0.5 1e-4 1e-4 1e-3 1e-3e"]
    expect_failure [measure mismatch $path {*}$::mismatch_windows] "line 300 holds '1e-3e'"
}

# IMBALANCE

proc imbalance_record {path icp icn vop von} {
    set row [list 10e9]
    foreach value [list $icp $icn $vop $von] {
        lappend row {*}[cx {*}$value]
    }
    write_table $path {frequency icp_re icp_im icn_re icn_im vop_re vop_im von_re von_im} \
        [list {9e9 1 0 1 0 1 0 1 0} $row {11e9 2 0 1 0 3 0 1 0}]
}

check "imbalance: known pair and its mirror" {
    set path [imbalance_record [scratch_file imbalance.txt] {1.1 10} {1.0 -175} {0.5 -80} {0.5 97}]
    set figures [figures_of [measure imbalance $path]]
    expect_near $figures gain_imbalance_db [expr {20 * log10(1.1)}] 1e-6
    expect_near $figures phase_imbalance_deg 5.0 1e-6
    expect_near $figures load_gain_imbalance_db 0.0 1e-6
    expect_near $figures load_phase_imbalance_deg 3.0 1e-6
    set path [imbalance_record [scratch_file imbalance_mirror.txt] {1.0 -175} {1.1 10} {0.5 97} {0.5 -80}]
    set figures [figures_of [measure imbalance $path]]
    expect_near $figures gain_imbalance_db [expr {-20 * log10(1.1)}] 1e-6
    expect_near $figures phase_imbalance_deg -5.0 1e-6
    expect_near $figures load_phase_imbalance_deg -3.0 1e-6
}

check "imbalance: phase wraps into (-180, 180]" {
    set path [imbalance_record [scratch_file imbalance_wrap.txt] {1 -170} {1 15} {1 0} {1 0}]
    set figures [figures_of [measure imbalance $path]]
    expect_near $figures phase_imbalance_deg -5.0 1e-6
    expect_near $figures load_phase_imbalance_deg 180.0 1e-6
}

check "imbalance: missing, garbled and off-grid input fail" {
    set path [imbalance_record [scratch_file imbalance_base.txt] {1 0} {1 180} {1 0} {1 180}]
    set bad [rename_column $path [scratch_file imbalance_novon.txt] von_re von_real]
    expect_failure [measure imbalance $bad] "no column von_re"
    set bad [damage_table $path [scratch_file imbalance_bad.txt] 3 "1e10 1 0 1 0 1 0 1 0x1"]
    expect_failure [measure imbalance $bad] "line 3"
    expect_failure [measure imbalance $path -f0 12e9] "not a point"
}
