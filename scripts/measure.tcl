set usage {usage: tclsh measure.tcl SUBCOMMAND FILE ?-option value ...?
  compress  FILE ?-f0 10e9? ?-rs 100? ?-rl 100? ?-psat 6? ?-slope 2? ?-onset 0.02? ?-settle DB?
  sparam    FILE ?-f0 10e9? ?-band 1e9,30e9? ?-flat 8e9,12e9?
  network   FILE ?-f0 10e9? ?-rl 100?
  wakeup    FILE ?-f0 10e9? ?-t0 10e-9? ?-tol 1?
  loopgain  FILE
  decay     FILE -t0 T ?-early 0.5e-9,1.5e-9? ?-late 1e-9?
  mismatch  FILE -pout T1,T2 -pd T1,T2 -ring T0 -hold T1,T2 ?-f0 10e9? ?-early 0.5e-9,1.5e-9? ?-late 1e-9?
  imbalance FILE ?-f0 10e9?}

set pi [expr {acos(-1.0)}]
set figures {}

# REPORTING

proc fail {message} {
    return -code error -errorcode MEASURE $message
}

proc usage_error {message} {
    return -code error -errorcode MEASURE_USAGE $message
}

proc figure {name value} {
    if {![finite $value]} {
        fail "$name came out as $value"
    }
    lappend ::figures $name $value
}

proc note {text} {
    puts stderr "# $text"
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc db10 {ratio} {
    if {$ratio <= 0} {
        fail "cannot take the dB of $ratio"
    }
    expr {10.0 * log10($ratio)}
}

proc db20 {ratio} {
    if {$ratio <= 0} {
        fail "cannot take the dB of $ratio"
    }
    expr {20.0 * log10($ratio)}
}

proc dbm {watts} {
    expr {[db10 $watts] + 30.0}
}

proc wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# COMPLEX NUMBERS

proc c+ {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc c- {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc cangle {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $::pi}
}

# TABLE INPUT

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# A figure that a log prints once as a line `name = value`.
proc log_figure {path name} {
    set matches [regexp -all -line -inline "^$name = (\\S+)\$" [read_text $path]]
    if {[llength $matches] != 2} {
        fail "$path prints $name [expr {[llength $matches] / 2}] times, where once is needed"
    }
    set value [lindex $matches 1]
    if {![finite $value]} {
        fail "$path prints $name = $value, which is not a number"
    }
    return $value
}

# Writes text to path through path.part, so that a failed write leaves no file at path.
proc write_replacing {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Reads a wrdata file written after wr_singlescale and wr_vecnames.
proc read_table {path} {
    set text [read_text $path]

    set lines [split $text \n]
    set header_number 0
    while {$header_number < [llength $lines] && [string trim [lindex $lines $header_number]] eq ""} {
        incr header_number
    }
    if {$header_number >= [llength $lines]} {
        fail "$path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines $header_number]]
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set numeric_names 0
    foreach name $names {
        if {[regexp $number $name]} {
            incr numeric_names
        }
    }
    if {$numeric_names == [llength $names]} {
        fail "$path has no header line (set wr_vecnames before wrdata)"
    }

    set width [llength $names]
    for {set column 0} {$column < $width} {incr column} {
        set data($column) {}
    }
    set rows 0
    set blank_at 0
    for {set index [expr {$header_number + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set line_number [expr {$index + 1}]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            if {!$blank_at} {
                set blank_at $line_number
            }
            continue
        }
        if {$blank_at} {
            fail "$path: data go on after the blank line $blank_at (a second sweep block?)"
        }
        if {[llength $fields] != $width} {
            fail "$path: line $line_number has [llength $fields] fields where the header names $width\
                (a complex vector writes two columns, so write its real and imag parts)"
        }
        set column 0
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path: line $line_number holds '$field', which is not a finite number"
            }
            lappend data($column) [expr {double($field)}]
            incr column
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$path has a header but no data"
    }

    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        lappend columns $data($column)
    }
    dict create path $path names $names columns $columns rows $rows
}

proc has_column {table name} {
    expr {[lsearch -exact [dict get $table names] $name] >= 0}
}

proc column {table name} {
    set positions [lsearch -all -exact [dict get $table names] $name]
    if {[llength $positions] == 0} {
        fail "[dict get $table path] has no column $name (it has: [join [dict get $table names] {, }])"
    }
    if {[llength $positions] > 1} {
        fail "[dict get $table path] names column $name more than once"
    }
    lindex [dict get $table columns] [lindex $positions 0]
}

proc time_column {table} {
    set times [column $table time]
    if {[llength $times] < 2} {
        fail "[dict get $table path] holds a single time point"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            fail "[dict get $table path]: time runs backwards at $t s"
        }
        set previous $t
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        fail "[dict get $table path] spans no time"
    }
    return $times
}

# The scale of an AC run is written as frequency, and a bench's own vector may be freq.
proc frequency_column {table} {
    set found {}
    foreach name {freq frequency} {
        if {[has_column $table $name]} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        fail "[dict get $table path] has no column freq or frequency"
    }
    if {[llength $found] > 1} {
        fail "[dict get $table path] has both freq and frequency columns"
    }
    set frequencies [column $table [lindex $found 0]]
    set previous {}
    foreach f $frequencies {
        if {$previous ne "" && $f <= $previous} {
            fail "[dict get $table path]: frequency does not rise at $f Hz"
        }
        set previous $f
    }
    return $frequencies
}

# Sample by sample the larger of two columns, as for the two sides of a pair.
proc larger_column {table first second} {
    lmap a [column $table $first] b [column $table $second] {expr {max($a, $b)}}
}

proc complex_column {table name} {
    set result {}
    foreach re [column $table ${name}_re] im [column $table ${name}_im] {
        lappend result [list $re $im]
    }
    return $result
}

proc grid_index {frequencies f0} {
    set best 0
    set index 0
    foreach f $frequencies {
        if {abs($f - $f0) < abs([lindex $frequencies $best] - $f0)} {
            set best $index
        }
        incr index
    }
    set nearest [lindex $frequencies $best]
    if {abs($nearest - $f0) > 1.0} {
        fail "f0 = $f0 Hz is not a point of the frequency grid (nearest $nearest Hz)"
    }
    return $best
}

# OPTIONS

proc parse_options {command arguments defaults} {
    if {[llength $arguments] % 2} {
        usage_error "$command: options come in pairs, got: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            usage_error "$command takes no option $key (it takes: -[join [dict keys $defaults] {, -}])"
        }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {$value eq ""} {
            usage_error "$command needs -$name"
        }
    }
    return $options
}

proc number_option {options name {positive 1}} {
    set value [dict get $options $name]
    if {![finite $value]} {
        usage_error "-$name $value is not a number"
    }
    if {$positive && $value <= 0} {
        usage_error "-$name must be positive, got $value"
    }
    expr {double($value)}
}

proc range_option {options name} {
    set value [dict get $options $name]
    set parts [split $value ,]
    if {[llength $parts] != 2 || ![finite [lindex $parts 0]] || ![finite [lindex $parts 1]]} {
        usage_error "-$name takes two numbers joined by a comma, got $value"
    }
    lassign $parts low high
    if {$low >= $high} {
        usage_error "-$name must rise, got $value"
    }
    list [expr {double($low)}] [expr {double($high)}]
}

# PIECEWISE-LINEAR RECORDS

# Index i of the piece from times(i) to times(i+1) that holds t.
proc locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc value_at {times values t} {
    set i [locate $times $t]
    set ta [lindex $times $i]
    set tb [lindex $times [expr {$i + 1}]]
    set va [lindex $values $i]
    set vb [lindex $values [expr {$i + 1}]]
    if {$tb <= $ta} {
        return $vb
    }
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

# Samples inside t1..t2, with the values at both ends interpolated.
proc clip {times values t1 t2} {
    set first [locate $times $t1]
    set clipped_times [list $t1]
    set clipped_values [list [value_at $times $values $t1]]
    set n [llength $times]
    for {set i [expr {$first + 1}]} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t >= $t2} {
            break
        }
        if {$t > $t1} {
            lappend clipped_times $t
            lappend clipped_values [lindex $values $i]
        }
    }
    lappend clipped_times $t2
    lappend clipped_values [value_at $times $values $t2]
    list $clipped_times $clipped_values
}

# Trapezoid on v(t) exp(-j omega t) over one piece. Over whole periods this is
# exact for a sampled tone on a uniform grid, where integrating the linear
# interpolant exactly would lose about (omega h)^2/24 of the amplitude.
proc piece_fourier {ta tb va vb omega} {
    set half [expr {0.5 * ($tb - $ta)}]
    set pa [expr {$omega * $ta}]
    set pb [expr {$omega * $tb}]
    list [expr {$half * ($va * cos($pa) + $vb * cos($pb))}] \
        [expr {-$half * ($va * sin($pa) + $vb * sin($pb))}]
}

# Fundamental phasor (peak) over t1..t2, which must hold whole periods.
proc fundamental {times values omega t1 t2} {
    lassign [clip $times $values $t1 $t2] ts vs
    lassign [lindex [running_fourier $ts $vs $omega] end] re im
    set k [expr {2.0 / ($t2 - $t1)}]
    list [expr {$re * $k}] [expr {$im * $k}]
}

# Harmonic of the given order against the fundamental, in dBc, over whole periods t1..t2.
proc harmonic_dbc {times values omega order t1 t2} {
    set first [cabs [fundamental $times $values $omega $t1 $t2]]
    if {$first == 0} {
        fail "no fundamental from $t1 to $t2 s to refer harmonic $order to"
    }
    set harmonic [cabs [fundamental $times $values [expr {$order * $omega}] $t1 $t2]]
    db20 [expr {$harmonic / $first}]
}

proc window_mean {times values t1 t2} {
    lassign [clip $times $values $t1 $t2] ts vs
    set sum 0.0
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i - 1}]
        set sum [expr {$sum + 0.5 * ([lindex $vs $j] + [lindex $vs $i]) * ([lindex $ts $i] - [lindex $ts $j])}]
    }
    expr {$sum / ($t2 - $t1)}
}

# Rms deviation from a level, exact for the piecewise-linear record.
proc window_rms {times values t1 t2 level} {
    lassign [clip $times $values $t1 $t2] ts vs
    set sum 0.0
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i - 1}]
        set a [expr {[lindex $vs $j] - $level}]
        set b [expr {[lindex $vs $i] - $level}]
        set sum [expr {$sum + ($a * $a + $a * $b + $b * $b) / 3.0 * ([lindex $ts $i] - [lindex $ts $j])}]
    }
    expr {sqrt($sum / ($t2 - $t1))}
}

# Mean over the period centred on each sample, exact for the piecewise-linear record. It runs
# from half a period after the record's start to half a period before its end.
proc period_mean {times values period} {
    set n [llength $times]
    set integral [list 0.0]
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i - 1}]
        lappend integral [expr {[lindex $integral $j] + 0.5 * ([lindex $values $j] + [lindex $values $i]) \
            * ([lindex $times $i] - [lindex $times $j])}]
    }
    set half [expr {0.5 * $period}]
    set t_first [expr {[lindex $times 0] + $half}]
    set t_last [expr {[lindex $times end] - $half}]
    if {$t_last <= $t_first} {
        fail "the record is shorter than one period of [format %.4g $period] s"
    }
    set points [list $t_first]
    foreach t $times {
        if {$t > $t_first && $t < $t_last} {
            lappend points $t
        }
    }
    lappend points $t_last
    set means {}
    set low 0
    set high 0
    foreach t $points {
        set bounds {}
        foreach edge [list [expr {$t - $half}] [expr {$t + $half}]] pointer {low high} {
            while {[set $pointer] < $n - 2 && [lindex $times [expr {[set $pointer] + 1}]] <= $edge} {
                incr $pointer
            }
            set k [set $pointer]
            set ta [lindex $times $k]
            set tb [lindex $times [expr {$k + 1}]]
            set va [lindex $values $k]
            set vb [lindex $values [expr {$k + 1}]]
            set v [expr {$tb > $ta ? $va + ($vb - $va) * ($edge - $ta) / ($tb - $ta) : $va}]
            lappend bounds [expr {[lindex $integral $k] + 0.5 * ($va + $v) * ($edge - $ta)}]
        }
        lappend means [expr {([lindex $bounds 1] - [lindex $bounds 0]) / $period}]
    }
    list $points $means
}

# Largest value inside t1..t2 and its time, exact for the piecewise-linear record.
proc window_peak {times values t1 t2} {
    lassign [clip $times $values $t1 $t2] ts vs
    set peak [lindex $vs 0]
    set peak_time [lindex $ts 0]
    foreach t $ts v $vs {
        if {$v > $peak} {
            set peak $v
            set peak_time $t
        }
    }
    list $peak $peak_time
}

# Running integral of v(t) exp(-j omega t) at every sample.
proc running_fourier {times values omega} {
    set re 0.0
    set im 0.0
    set result [list {0.0 0.0}]
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i - 1}]
        lassign [piece_fourier [lindex $times $j] [lindex $times $i] [lindex $values $j] [lindex $values $i] $omega] pre pim
        set re [expr {$re + $pre}]
        set im [expr {$im + $pim}]
        lappend result [list $re $im]
    }
    return $result
}

proc running_fourier_at {times values running omega t} {
    set i [locate $times $t]
    set ta [lindex $times $i]
    set partial [piece_fourier $ta $t [lindex $values $i] [value_at $times $values $t] $omega]
    c+ [lindex $running $i] $partial
}

# DEVICE CURRENTS

# Peak collector current per emitter of the clamp and of the steering devices, either side,
# over the whole record. Current into the collector counts positive, so a kind whose peak
# never rises above zero is taken as a bench writing the opposite sign.
proc current_figures {table} {
    set times [time_column $table]
    set peaks {}
    foreach kind {clamp steer} {
        set current [larger_column $table ic_${kind}_p ic_${kind}_n]
        lassign [window_peak $times $current [lindex $times 0] [lindex $times end]] peak peak_time
        if {$peak <= 0} {
            fail "[dict get $table path]: ic_${kind}_p and ic_${kind}_n never rise above zero\
                (current into the collector is positive)"
        }
        note [format "ic_%s peak %.4g mA at %.3f ns" $kind [expr {$peak * 1e3}] [expr {$peak_time * 1e9}]]
        lappend peaks $peak
    }
    lassign $peaks clamp steer
    figure ic_clamp_peak_ma [expr {1e3 * $clamp}]
    figure ic_steer_peak_ma [expr {1e3 * $steer}]
    figure ic_emitter_peak_ma [expr {1e3 * max($clamp, $steer)}]
}

# COMPRESS

# Figures of every drive step, over the whole periods in the last half of its plateau.
# With detector set, each step also carries its Vce peak, read from the end of the
# plateau before it so that the ramp into the step counts, and its mean vdet. With
# currents set, it carries the clamp and steering current peaks over that same span, the
# mean steering current of the larger side over the step's whole periods, in which the
# devices' capacitive current averages to zero, and the mean of the loop drive over them.
proc compress_steps {table f0 rs rl {detector 0} {currents 0}} {
    set path [dict get $table path]
    set times [time_column $table]
    set vout [column $table vout]
    set vamp [column $table vamp]
    set psup [column $table psup]
    set period [expr {1.0 / $f0}]
    set omega [expr {2.0 * $::pi * $f0}]
    if {$detector} {
        set vce [larger_column $table vce_p vce_n]
        set vdet [column $table vdet]
    }
    if {$currents} {
        set clamp [larger_column $table ic_clamp_p ic_clamp_n]
        set steer [larger_column $table ic_steer_p ic_steer_n]
        set steer_p [column $table ic_steer_p]
        set steer_n [column $table ic_steer_n]
        set loop [column $table loop]
    }

    # plateaus of the drive
    set largest 0.0
    foreach a $vamp {
        set largest [expr {max($largest, abs($a))}]
    }
    if {$largest == 0} {
        fail "$path: vamp is zero throughout"
    }
    set plateaus {}
    set n [llength $times]
    set start 0
    for {set i 1} {$i <= $n} {incr i} {
        set level [lindex $vamp $start]
        if {$i < $n && abs([lindex $vamp $i] - $level) <= max(1e-5 * abs($level), 1e-9 * $largest)} {
            continue
        }
        set t_begin [lindex $times $start]
        set t_end [lindex $times [expr {$i - 1}]]
        set periods [expr {($t_end - $t_begin) * $f0}]
        if {$level == 0 && $periods >= 1} {
            note "vamp is zero from [format %.4g [expr {$t_begin * 1e9}]] to [format %.4g [expr {$t_end * 1e9}]] ns, which is not a step"
        } elseif {$level < 0 && $periods >= 1} {
            fail "$path: vamp is negative ($level V) at [expr {$t_begin * 1e9}] ns"
        } elseif {$periods >= 4} {
            lappend plateaus [list $t_begin $t_end $level]
        } elseif {$periods >= 1} {
            fail "$path: vamp holds $level V for only [format %.2f $periods] periods from\
                [format %.4g [expr {$t_begin * 1e9}]] ns, and a step needs 4 at least"
        }
        set start $i
    }
    if {[llength $plateaus] < 2} {
        fail "$path holds [llength $plateaus] drive steps, and at least 2 are needed"
    }

    # A run that stopped early ends on a cut step, so the last step must be the longest.
    # The check stands when the drive goes on past the Psat step, so every step plan must end on its longest step.
    lassign [lindex $plateaus end] t_begin t_end
    set last_length [expr {$t_end - $t_begin}]
    foreach plateau [lrange $plateaus 0 end-1] {
        lassign $plateau t_begin t_end
        if {$t_end - $t_begin >= $last_length} {
            fail "$path: the last step lasts [format %.3g [expr {$last_length * 1e9}]] ns, no longer than\
                the step at [format %.4g [expr {$t_begin * 1e9}]] ns, so the run may have stopped early"
        }
    }

    # figures of each step
    set steps {}
    set number 0
    set previous_level 0.0
    set previous_end {}
    foreach plateau $plateaus {
        lassign $plateau t_begin t_end level
        incr number
        if {$level <= $previous_level} {
            fail "$path: step $number ($level V) does not rise above the step before ($previous_level V)"
        }
        set previous_level $level
        set whole [expr {int(floor(0.5 * ($t_end - $t_begin) * $f0 + 1e-6))}]
        set t1 [expr {$t_end - $whole * $period}]
        set v1 [fundamental $times $vout $omega $t1 $t_end]
        set pout [expr {pow([cabs $v1], 2) / (2.0 * $rl)}]
        set pin [expr {$level * $level / (8.0 * $rs)}]
        set pdc [window_mean $times $psup $t1 $t_end]
        if {$pout <= 0} {
            fail "$path: vout has no fundamental in step $number"
        }
        if {$pdc <= 0} {
            fail "$path: psup averages $pdc W in step $number, and it must be positive"
        }
        set gain_db [expr {[dbm $pout] - [dbm $pin]}]
        set pae [expr {($pout - $pin) / $pdc}]

        # output change from the first to the second half of the window
        set t_split [expr {$t1 + ($whole / 2) * $period}]
        set early [cabs [fundamental $times $vout $omega $t1 $t_split]]
        set late [cabs [fundamental $times $vout $omega $t_split $t_end]]
        if {$early <= 0 || $late <= 0} {
            fail "$path: vout has no fundamental in one half of the window of step $number"
        }
        set settle_db [db20 [expr {$late / $early}]]

        set text [format "step %d: %.3f to %.3f ns, vamp %.5g V, pin %.2f dBm, pout %.2f dBm, gain %.3f dB, pdc %.3f mW, pae %.2f %%, settle %.3f dB" \
            $number [expr {$t1 * 1e9}] [expr {$t_end * 1e9}] $level [dbm $pin] [dbm $pout] $gain_db [expr {$pdc * 1e3}] [expr {$pae * 100}] $settle_db]
        set step [dict create number $number t1 $t1 t2 $t_end level $level pin $pin pout $pout pdc $pdc \
            gain_db $gain_db pae $pae settle_db $settle_db]
        set t_from [expr {$previous_end eq "" ? $t_begin : $previous_end}]
        if {$detector} {
            lassign [window_peak $times $vce $t_from $t_end] vce_peak vce_peak_time
            set vdet_mean [window_mean $times $vdet $t1 $t_end]
            append text [format ", vce peak %.4f V at %.3f ns, vdet %.5g V" $vce_peak [expr {$vce_peak_time * 1e9}] $vdet_mean]
            dict set step vce_peak $vce_peak
            dict set step vce_peak_time $vce_peak_time
            dict set step vdet $vdet_mean
        }
        if {$currents} {
            set clamp_peak [lindex [window_peak $times $clamp $t_from $t_end] 0]
            set steer_peak [lindex [window_peak $times $steer $t_from $t_end] 0]
            # mean of each side, then the larger
            set steer_mean [expr {max([window_mean $times $steer_p $t1 $t_end], [window_mean $times $steer_n $t1 $t_end])}]
            append text [format ", clamp peak %.4g mA, steering peak %.4g mA, steering mean %.4g mA" \
                [expr {$clamp_peak * 1e3}] [expr {$steer_peak * 1e3}] [expr {$steer_mean * 1e3}]]
            dict set step ic_clamp_peak $clamp_peak
            dict set step ic_steer_peak $steer_peak
            dict set step ic_steer_mean $steer_mean
            dict set step loop [window_mean $times $loop $t1 $t_end]
        }
        set previous_end $t_end
        note $text
        lappend steps $step
    }
    return $steps
}

# Psat is read at the step nearest -psat within 0.05 dB, because the bench writes vamp
# with 5 digits and its 6 dBm step comes out at 5.9999 dBm.
proc saturation_step {table steps psat_in} {
    set sat_step {}
    set nearest {}
    foreach step $steps {
        set offset [expr {abs([dbm [dict get $step pin]] - $psat_in)}]
        if {$offset <= 0.05 && ($nearest eq "" || $offset < $nearest)} {
            set sat_step $step
            set nearest $offset
        }
    }
    if {$sat_step eq ""} {
        fail "[dict get $table path] holds no step at $psat_in dBm available input (within 0.05 dB), so Psat cannot be read"
    }
    return $sat_step
}

# Longest run of steps, taken in order of rising pout, over which vdet climbs by at least
# slope mV per dB of pout from each step to the next. Of two runs with as many steps, the
# one spanning more dB of pout is taken. Returns its steps, the least slope inside it and
# the pout at its ends in dBm.
proc detector_range {table steps {slope 2.0}} {
    set path [dict get $table path]
    foreach step $steps {
        foreach name {pout vdet} {
            if {![dict exists $step $name] || ![finite [dict get $step $name]]} {
                fail "$path: a step has no finite $name ([dict get $step])"
            }
        }
    }
    set keyed [lmap step $steps {list [dbm [dict get $step pout]] $step}]
    set sorted [lsort -real -index 0 $keyed]

    set best {}
    set best_span {}
    set first 0
    set count [llength $sorted]
    for {set k 1} {$k <= $count} {incr k} {
        if {$k < $count} {
            lassign [lindex $sorted [expr {$k - 1}]] pa a
            lassign [lindex $sorted $k] pb b
            set rise [expr {$pb - $pa}]
            if {$rise > 0 && 1e3 * ([dict get $b vdet] - [dict get $a vdet]) >= $slope * $rise} {
                continue
            }
        }
        set last [expr {$k - 1}]
        if {$last > $first} {
            set span [expr {[lindex $sorted $last 0] - [lindex $sorted $first 0]}]
            set length [expr {$last - $first}]
            set best_length [expr {$best eq "" ? 0 : [lindex $best 1] - [lindex $best 0]}]
            if {$best eq "" || $span > $best_span || ($span == $best_span && $length > $best_length)} {
                set best [list $first $last]
                set best_span $span
            }
        }
        set first $k
    }
    if {$best eq ""} {
        fail "$path: vdet and pout rise together by $slope mV/dB or more between no two neighbouring steps,\
            so the detector has no range"
    }

    lassign $best first last
    set run [lrange $sorted $first $last]
    set least {}
    foreach a [lrange $run 0 end-1] b [lrange $run 1 end] {
        set ratio [expr {1e3 * ([dict get [lindex $b 1] vdet] - [dict get [lindex $a 1] vdet]) / ([lindex $b 0] - [lindex $a 0])}]
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
    }
    dict create steps [lmap pair $run {lindex $pair 1}] slope $least \
        low [lindex $run 0 0] high [lindex $run end 0]
}

proc measure_compress {path arguments} {
    set options [parse_options compress $arguments {f0 10e9 rs 100 rl 100 psat 6 slope 2 onset 0.02 settle none}]
    set f0 [number_option $options f0]
    set rs [number_option $options rs]
    set rl [number_option $options rl]
    set psat_in [number_option $options psat 0]
    set slope [number_option $options slope]
    set onset_v [number_option $options onset]
    set settle_limit [expr {[dict get $options settle] eq "none" ? "" : [number_option $options settle]}]
    set table [read_table $path]
    set steps [compress_steps $table $f0 $rs $rl 1 1]

    # compression figures
    set gain_ss [dict get [lindex $steps 0] gain_db]
    set delta [expr {[dict get [lindex $steps 1] gain_db] - $gain_ss}]
    if {abs($delta) > 0.1} {
        fail "$path: the first two steps differ by [format %.3f $delta] dB in gain, more than 0.1 dB,\
            so the small-signal gain is not settled"
    }
    set highest $gain_ss
    foreach step $steps {
        set highest [expr {max($highest, [dict get $step gain_db])}]
    }
    set target [expr {$gain_ss - 1.0}]
    set last 0
    set index 0
    foreach step $steps {
        if {[dict get $step gain_db] >= $target} {
            set last $index
        }
        incr index
    }
    set above [lindex $steps $last]
    if {$last == [llength $steps] - 1} {
        fail "$path: the gain is still within 1 dB of its small-signal [format %.2f $gain_ss] dB at the last step\
            ([format %.2f [dbm [dict get $above pin]]] dBm available), so the record holds no P1dB"
    }
    set below [lindex $steps [expr {$last + 1}]]
    set fraction [expr {([dict get $above gain_db] - $target) / ([dict get $above gain_db] - [dict get $below gain_db])}]
    foreach name {pout pin} {
        set a [dbm [dict get $above $name]]
        set b [dbm [dict get $below $name]]
        set p1db_$name [expr {$a + $fraction * ($b - $a)}]
    }
    set a [dict get $above pdc]
    set p1db_pdc [expr {$a + $fraction * ([dict get $below pdc] - $a)}]
    set pae_p1db [expr {(pow(10.0, $p1db_pout / 10.0) - pow(10.0, $p1db_pin / 10.0)) * 1e-3 / $p1db_pdc}]

    # settling of the two steps that P1dB lies between, the larger change kept with its sign
    set p1db_settle [dict get $above settle_db]
    if {abs([dict get $below settle_db]) > abs($p1db_settle)} {
        set p1db_settle [dict get $below settle_db]
    }
    if {$settle_limit ne "" && abs($p1db_settle) > $settle_limit} {
        fail [format "%s: the output moves by %.3f dB within the window of a step next to P1dB, more than the -settle %.3g dB,\
            so P1dB is read before the protection has settled" $path $p1db_settle $settle_limit]
    }

    set sat_step [saturation_step $table $steps $psat_in]

    # worst Vce, the first step to reach it
    set worst [lindex $steps 0]
    foreach step $steps {
        if {[dict get $step vce_peak] > [dict get $worst vce_peak]} {
            set worst $step
        }
    }

    set detector [detector_range $table $steps $slope]

    # protection onset
    # The first step in drive order whose mean loop drive rises past -onset over the first
    # step's. The steering current can't mark it, because the devices at rest already take
    # current on the crests of cb at full drive.
    set rest [dict get [lindex $steps 0] loop]
    set onset {}
    set largest_rise {}
    foreach step $steps {
        set rise [expr {[dict get $step loop] - $rest}]
        if {$largest_rise eq "" || $rise > $largest_rise} {
            set largest_rise $rise
            set largest_step $step
        }
        if {$onset eq "" && $rise > $onset_v} {
            set onset $step
        }
    }
    if {$onset eq ""} {
        note [format "no protection onset: the largest rise of the loop drive is %.4g V, at step %d (%.2f dBm available),\
            within the -onset %.4g V" $largest_rise [dict get $largest_step number] [dbm [dict get $largest_step pin]] $onset_v]
    }

    figure pout_sat_dbm [dbm [dict get $sat_step pout]]
    figure gain_ss_db $gain_ss
    figure first_steps_delta_db $delta
    figure gain_expansion_db [expr {$highest - $gain_ss}]
    figure p1db_out_dbm $p1db_pout
    figure pae_p1db_pct [expr {100.0 * $pae_p1db}]
    figure p1db_settle_db $p1db_settle
    figure pdc_sat_mw [expr {1e3 * [dict get $sat_step pdc]}]
    figure vce_peak_v [dict get $worst vce_peak]
    figure vce_peak_dbm [dbm [dict get $worst pin]]
    figure vdet_sat_v [dict get $sat_step vdet]
    figure det_range_db [expr {[dict get $detector high] - [dict get $detector low]}]
    figure det_slope_mv_db [dict get $detector slope]
    figure det_low_dbm [dict get $detector low]
    figure det_high_dbm [dict get $detector high]
    figure steer_rest_ma [expr {1e3 * [dict get [lindex $steps 0] ic_steer_mean]}]
    figure steer_mean_sat_ma [expr {1e3 * [dict get $sat_step ic_steer_mean]}]
    if {$onset eq ""} {
        figure onset_found 0
    } else {
        figure onset_found 1
        figure onset_vce_v [dict get $onset vce_peak]
        figure onset_dbm [dbm [dict get $onset pin]]
    }
    current_figures $table
}

# SPARAM

# Mixed-mode ports after Bockelman and Eisenstadt: differential port 1 is (1, 2), port 2 is (3, 4).
proc mixed_mode {s} {
    set k [expr {sqrt(0.5)}]
    set m [list [list $k -$k 0 0] [list 0 0 $k -$k] [list $k $k 0 0] [list 0 0 $k $k]]
    set result {}
    for {set a 0} {$a < 4} {incr a} {
        set row {}
        for {set b 0} {$b < 4} {incr b} {
            set sum {0.0 0.0}
            for {set p 0} {$p < 4} {incr p} {
                set mp [lindex $m $a $p]
                if {$mp == 0} {
                    continue
                }
                for {set q 0} {$q < 4} {incr q} {
                    set mq [lindex $m $b $q]
                    if {$mq == 0} {
                        continue
                    }
                    set sum [c+ $sum [cscale [lindex $s $p $q] [expr {$mp * $mq}]]]
                }
            }
            lappend row $sum
        }
        lappend result $row
    }
    dict create \
        dd [list [lrange [lindex $result 0] 0 1] [lrange [lindex $result 1] 0 1]] \
        dc [list [lrange [lindex $result 0] 2 3] [lrange [lindex $result 1] 2 3]] \
        cd [list [lrange [lindex $result 2] 0 1] [lrange [lindex $result 3] 0 1]] \
        cc [list [lrange [lindex $result 2] 2 3] [lrange [lindex $result 3] 2 3]]
}

# Edwards-Sinsky stability factor of a two-port.
proc stability_mu {s frequency} {
    set s11 [lindex $s 0 0]
    set s12 [lindex $s 0 1]
    set s21 [lindex $s 1 0]
    set s22 [lindex $s 1 1]
    set delta [c- [c* $s11 $s22] [c* $s12 $s21]]
    set denominator [expr {[cabs [c- $s22 [c* $delta [conj $s11]]]] + [cabs [c* $s12 $s21]]}]
    if {$denominator == 0} {
        fail "mu is unbounded at $frequency Hz (no transmission and no output match term)"
    }
    expr {(1.0 - pow([cabs $s11], 2)) / $denominator}
}

# Single-ended S matrix at every point of a four-port record, as rows of complex numbers.
proc four_port_matrices {table} {
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            set element($i$j) [complex_column $table s$i$j]
        }
    }
    set matrices {}
    for {set index 0} {$index < [dict get $table rows]} {incr index} {
        set s {}
        for {set i 1} {$i <= 4} {incr i} {
            set row {}
            for {set j 1} {$j <= 4} {incr j} {
                lappend row [lindex $element($i$j) $index]
            }
            lappend s $row
        }
        lappend matrices $s
    }
    return $matrices
}

proc measure_sparam {path arguments} {
    set options [parse_options sparam $arguments {f0 10e9 band 1e9,30e9 flat 8e9,12e9}]
    set f0 [number_option $options f0]
    lassign [range_option $options band] band_low band_high
    lassign [range_option $options flat] flat_low flat_high
    set table [read_table $path]
    set frequencies [frequency_column $table]
    set matrices [four_port_matrices $table]
    foreach {name low high} [list band $band_low $band_high flat $flat_low $flat_high] {
        if {[lindex $frequencies 0] > $low + 1.0 || [lindex $frequencies end] < $high - 1.0} {
            fail "$path covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, short of the $name $low to $high Hz"
        }
    }
    set at_f0 [grid_index $frequencies $f0]

    set mu_min {}
    set mu_cm_min {}
    set peak {}
    set flat_least {}
    set in_band 0
    set index 0
    foreach f $frequencies s $matrices {
        set modes [mixed_mode $s]
        set sdd [dict get $modes dd]
        set gain [db20 [cabs [lindex $sdd 1 0]]]
        if {$index == $at_f0} {
            figure gain_db $gain
            figure sdd11_db [db20 [cabs [lindex $sdd 0 0]]]
        }
        if {$f >= $band_low - 1.0 && $f <= $band_high + 1.0} {
            incr in_band
            set mu [stability_mu $sdd $f]
            set mu_cm [stability_mu [dict get $modes cc] $f]
            if {$mu_min eq "" || $mu < $mu_min} {
                set mu_min $mu
                set mu_min_hz $f
            }
            if {$mu_cm_min eq "" || $mu_cm < $mu_cm_min} {
                set mu_cm_min $mu_cm
                set mu_cm_min_hz $f
            }
            if {$peak eq "" || $gain > $peak} {
                set peak $gain
            }
        }
        if {$f >= $flat_low - 1.0 && $f <= $flat_high + 1.0} {
            if {$flat_least eq "" || $gain < $flat_least} {
                set flat_least $gain
            }
        }
        incr index
    }
    if {$in_band < 2} {
        fail "$path holds $in_band points in the band $band_low to $band_high Hz"
    }
    if {$flat_least eq ""} {
        fail "$path holds no point in the flat band $flat_low to $flat_high Hz"
    }

    figure mu_min $mu_min
    figure mu_min_hz $mu_min_hz
    figure mu_cm_min $mu_cm_min
    figure mu_cm_min_hz $mu_cm_min_hz
    figure gain_peak_db $peak
    figure gain_droop_db [expr {$peak - $flat_least}]
}

# NETWORK

proc measure_network {path arguments} {
    set options [parse_options network $arguments {f0 10e9 rl 100}]
    set f0 [number_option $options f0]
    set rl [number_option $options rl]
    set table [read_table $path]
    set frequencies [frequency_column $table]
    set vc [complex_column $table vc]
    set vl [complex_column $table vl]
    set index [grid_index $frequencies $f0]

    # 1 A drive, so vc is the collector impedance
    set zcol [lindex $vc $index]
    set pin [expr {[lindex $zcol 0] / 2.0}]
    set pload [expr {pow([cabs [lindex $vl $index]], 2) / (2.0 * $rl)}]
    if {$pin <= 0} {
        fail "$path: the collector impedance has a real part of [lindex $zcol 0] ohm at f0, so no power enters"
    }
    if {$pload <= 0} {
        fail "$path: no voltage reaches the load at f0"
    }

    figure zcol_re_ohm [lindex $zcol 0]
    figure zcol_im_ohm [lindex $zcol 1]
    figure net_loss_db [db10 [expr {$pin / $pload}]]
}

# WAKEUP

# Tone amplitudes of vdut and vref over the period before each stamp, every quarter period.
proc wakeup_envelopes {table f0} {
    set path [dict get $table path]
    set times [time_column $table]
    set dut [column $table vdut]
    set ref [column $table vref]
    set period [expr {1.0 / $f0}]
    set omega [expr {2.0 * $::pi * $f0}]
    set t_start [lindex $times 0]
    set t_stop [lindex $times end]

    set running_dut [running_fourier $times $dut $omega]
    set running_ref [running_fourier $times $ref $omega]
    set scale [expr {2.0 / $period}]
    set envelopes {}
    for {set k 0} {1} {incr k} {
        set t [expr {$t_start + $period * (1.0 + 0.25 * $k)}]
        if {$t > $t_stop} {
            break
        }
        set t_back [expr {$t - $period}]
        set envelope_dut [expr {$scale * [cabs [c- [running_fourier_at $times $dut $running_dut $omega $t] \
            [running_fourier_at $times $dut $running_dut $omega $t_back]]]}]
        set envelope_ref [expr {$scale * [cabs [c- [running_fourier_at $times $ref $running_ref $omega $t] \
            [running_fourier_at $times $ref $running_ref $omega $t_back]]]}]
        if {$envelope_ref <= 0} {
            fail "$path: the reference output has no tone at [expr {$t * 1e9}] ns"
        }
        lappend envelopes [list $t $envelope_dut $envelope_ref]
    }
    return $envelopes
}

proc measure_wakeup {path arguments} {
    set options [parse_options wakeup $arguments {f0 10e9 t0 10e-9 tol 1}]
    set f0 [number_option $options f0]
    set t0 [number_option $options t0 0]
    set tolerance [number_option $options tol]
    set table [read_table $path]
    set times [time_column $table]
    set period [expr {1.0 / $f0}]
    set t_start [lindex $times 0]
    set t_stop [lindex $times end]
    if {$t0 <= $t_start + $period || $t0 >= $t_stop - 4 * $period} {
        fail "$path runs from $t_start to $t_stop s, which does not hold t0 = $t0 s with a period before it and 4 after"
    }

    set stamps {}
    set ratios {}
    set overshoot {}
    set overshoot_time {}
    foreach envelope [wakeup_envelopes $table $f0] {
        lassign $envelope t envelope_dut envelope_ref
        if {$envelope_dut <= 0} {
            set ratio Inf
        } else {
            set level [expr {20.0 * log10($envelope_dut / $envelope_ref)}]
            set ratio [expr {abs($level)}]
            # highest level after the release, signed, at the stamp ending its period
            if {$t > $t0 && ($overshoot eq "" || $level > $overshoot)} {
                set overshoot $level
                set overshoot_time $t
            }
        }
        lappend stamps $t
        lappend ratios $ratio
    }

    # last excursion beyond the tolerance
    set outside -1
    set index 0
    foreach ratio $ratios {
        if {$ratio > $tolerance} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        fail "$path: the output stays within $tolerance dB of the reference for the whole record,\
            so the power-down shows no effect"
    }
    if {$outside == [llength $ratios] - 1} {
        fail "$path: the output never settles within $tolerance dB of the reference"
    }
    set ta [lindex $stamps $outside]
    set tb [lindex $stamps [expr {$outside + 1}]]
    set ra [lindex $ratios $outside]
    set rb [lindex $ratios [expr {$outside + 1}]]
    if {$ra eq "Inf"} {
        set settle $tb
    } else {
        set settle [expr {$ta + ($tb - $ta) * ($ra - $tolerance) / ($ra - $rb)}]
    }
    if {$settle <= $t0} {
        fail "$path: the output is within $tolerance dB of the reference from before t0 = $t0 s,\
            so the power-down shows no effect"
    }
    if {$settle > $t_start + 0.8 * ($t_stop - $t_start)} {
        fail "$path: the output settles at [format %.3f [expr {$settle * 1e9}]] ns, within the last 20% of the record"
    }

    if {$overshoot eq ""} {
        fail "$path: the output has no tone at any stamp after t0 = $t0 s"
    }

    figure wake_ns [expr {($settle - $t0) * 1e9}]
    figure wake_overshoot_db $overshoot
    figure wake_overshoot_ns [expr {($overshoot_time - $t0) * 1e9}]
}

# LOOPGAIN

# Loop gain by Tian's two-injection method (Tian, Kolar and Kearney, "Striving for
# Small-Signal Stability", IEEE Circuits and Devices Magazine, 2001). The loop is
# broken at one wire, between the driving side y and the driven side x:
#
#   vinj y x dc 0 ac 1      ; series source, + terminal on the driving side
#   iinj 0 x dc 0 ac 0      ; shunt source, pushes current into x
#
# Run 1 is the AC run as written. Run 2 follows `alter vinj acmag=0` and
# `alter iinj acmag=1`. The bench writes v1 = v(x) of run 1 and i2 = i(vinj) of
# run 2, which is the current flowing from y through vinj into x:
#
#   let v1_re = real(ac1.v(x))      let v1_im = imag(ac1.v(x))
#   let i2_re = real(ac2.i(vinj))   let i2_im = imag(ac2.i(vinj))
#   wrdata FILE v1_re v1_im i2_re i2_im
#
# With these the voltage and current return ratios of Middlebrook's double
# injection give 1/(1 + T) = 1 + i2 - v1. T is the return ratio, positive at DC
# for negative feedback, which is the negative of the loop gain as printed in
# Tian's paper. Both sources stay at 0 V and 0 A in DC, so the bias is that of
# the closed loop.
proc measure_loopgain {path arguments} {
    parse_options loopgain $arguments {}
    set table [read_table $path]
    set frequencies [frequency_column $table]
    set v1 [complex_column $table v1]
    set i2 [complex_column $table i2]
    if {[llength $frequencies] < 2} {
        fail "$path holds a single frequency"
    }
    if {[lindex $frequencies 0] <= 0} {
        fail "$path starts at [lindex $frequencies 0] Hz, and the sweep must start above 0"
    }

    # return ratio with its phase unwrapped from the lowest frequency
    set magnitudes {}
    set phases {}
    set previous {}
    foreach f $frequencies v $v1 i $i2 {
        set closed [c- [c+ {1.0 0.0} $i] $v]
        if {[cabs $closed] == 0} {
            fail "$path: the loop gain is unbounded at $f Hz"
        }
        set t [c- [c/ {1.0 0.0} $closed] {1.0 0.0}]
        set magnitude [cabs $t]
        if {$magnitude == 0} {
            fail "$path: the loop gain vanishes at $f Hz"
        }
        set phase [cangle $t]
        if {$previous ne ""} {
            set phase [expr {$previous + [wrap_degrees [expr {$phase - $previous}]]}]
        }
        set previous $phase
        lappend magnitudes [db20 $magnitude]
        lappend phases $phase
    }

    # A sign slip in the bench turns the loop into positive feedback and adds 180 degrees.
    set phase_low [lindex $phases 0]
    if {abs($phase_low) > 135.0} {
        fail "$path: the loop gain has a phase of [format %.1f $phase_low] degrees at the lowest frequency,\
            which is positive feedback (check the bench convention at measure_loopgain)"
    }

    # first fall through 0 dB
    set crossing -1
    for {set k 0} {$k < [llength $magnitudes] - 1} {incr k} {
        if {[lindex $magnitudes $k] >= 0 && [lindex $magnitudes [expr {$k + 1}]] < 0} {
            set crossing $k
            break
        }
    }
    if {$crossing < 0} {
        fail "$path: the loop gain never falls through 0 dB"
    }
    set ga [lindex $magnitudes $crossing]
    set gb [lindex $magnitudes [expr {$crossing + 1}]]
    set fraction [expr {$ga / ($ga - $gb)}]
    set la [expr {log10([lindex $frequencies $crossing])}]
    set lb [expr {log10([lindex $frequencies [expr {$crossing + 1}]])}]
    set pa [lindex $phases $crossing]
    set pb [lindex $phases [expr {$crossing + 1}]]

    figure phase_margin_deg [expr {180.0 + $pa + $fraction * ($pb - $pa)}]
    figure unity_gain_hz [expr {pow(10.0, $la + $fraction * ($lb - $la))}]
    figure dc_loop_gain_db [lindex $magnitudes 0]
}

# DECAY

proc decay_options {options} {
    lassign [range_option $options early] early_begin early_end
    set late [number_option $options late]
    if {$early_begin < 0} {
        usage_error "-early must start at or after t0"
    }
    list $early_begin $early_end $late
}

# Early window after a kick at t0 and the late window at the end of the record.
proc decay_windows {table t0 early_begin early_end late {times {}}} {
    if {[llength $times] == 0} {
        set times [time_column $table]
    }
    set t_start [lindex $times 0]
    set t_stop [lindex $times end]
    set e1 [expr {$t0 + $early_begin}]
    set e2 [expr {$t0 + $early_end}]
    set l1 [expr {$t_stop - $late}]
    if {$e1 < $t_start || $e2 > $l1} {
        fail "[dict get $table path] runs from $t_start to $t_stop s, too short for the early window $e1 to $e2 s\
            ahead of the last $late s"
    }
    list $e1 $e2 $l1 $t_stop
}

# Rms deviation from the final mean in the late window against that in the early window.
# Returns the ratio and the final mean.
proc decay_ratio {table name windows {times {}} {values {}}} {
    lassign $windows e1 e2 l1 t_stop
    if {[llength $times] == 0} {
        set times [time_column $table]
        set values [column $table $name]
    }
    set final [window_mean $times $values $l1 $t_stop]
    set early [window_rms $times $values $e1 $e2 $final]
    set tail [window_rms $times $values $l1 $t_stop $final]
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    # Rounding leaves a flat node a deviation near 1e-16 of its level, and wrdata keeps 10 digits.
    if {$early <= 1e-9 * $largest} {
        fail "[dict get $table path]: $name does not move in the early window, so its decay cannot be judged"
    }
    note [format "%s: early rms %.4g, late rms %.4g, final mean %.6g" $name $early $tail $final]
    list [expr {$tail / $early}] $final
}

proc measure_decay {path arguments} {
    set options [parse_options decay $arguments {t0 {} early 0.5e-9,1.5e-9 late 1e-9}]
    set t0 [number_option $options t0 0]
    lassign [decay_options $options] early_begin early_end late
    set table [read_table $path]
    set windows [decay_windows $table $t0 $early_begin $early_end $late]

    set signals {}
    foreach name [dict get $table names] {
        if {$name ne "time"} {
            lappend signals $name
        }
    }
    if {[llength $signals] == 0} {
        fail "$path holds no signal beside time"
    }

    set worst {}
    set used {}
    foreach name $signals {
        set label [regsub -all {[^A-Za-z0-9_]} $name _]
        if {$label in $used} {
            fail "$path: two signals map to the figure name decay_$label"
        }
        lappend used $label
        set ratio [lindex [decay_ratio $table $name $windows] 0]
        figure decay_$label $ratio
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    figure cm_decay $worst
}

# MISMATCH

# Power delivered to a load at f0 over the whole periods at the end of a window, and the
# load impedance. The sign is left to the caller.
proc delivered_power {table voltage_name current_name window_begin window_end f0} {
    set path [dict get $table path]
    set times [time_column $table]
    set t_start [lindex $times 0]
    set t_stop [lindex $times end]
    if {$window_begin < $t_start || $window_end > $t_stop} {
        fail "$path runs from $t_start to $t_stop s, so the power window $window_begin to $window_end s lies outside the record"
    }
    set whole [expr {int(floor(($window_end - $window_begin) * $f0 + 1e-6))}]
    if {$whole < 4} {
        fail "$path: the power window $window_begin to $window_end s holds $whole whole periods, and 4 are needed"
    }
    set omega [expr {2.0 * $::pi * $f0}]
    set t1 [expr {$window_end - $whole / $f0}]
    set voltage [fundamental $times [column $table $voltage_name] $omega $t1 $window_end]
    set current [fundamental $times [column $table $current_name] $omega $t1 $window_end]
    set delivered [expr {0.5 * [lindex [c* $voltage [conj $current]] 0]}]
    set load {}
    if {[cabs $current] > 0} {
        set load [c/ $voltage $current]
    }
    list $delivered $load $t1
}

proc measure_mismatch {path arguments} {
    set options [parse_options mismatch $arguments {pout {} pd {} ring {} hold {} f0 10e9 early 0.5e-9,1.5e-9 late 1e-9}]
    lassign [range_option $options pout] window_begin window_end
    lassign [range_option $options pd] pd_begin pd_end
    lassign [range_option $options hold] hold_begin hold_end
    set t0 [number_option $options ring 0]
    set f0 [number_option $options f0]
    lassign [decay_options $options] early_begin early_end late
    if {$pd_end > $window_begin} {
        usage_error "-pd must end before -pout begins"
    }
    set table [read_table $path]
    set times [time_column $table]
    set vce [larger_column $table vce_p vce_n]
    set t_start [lindex $times 0]
    set t_stop [lindex $times end]

    lassign [window_peak $times $vce $t_start $t_stop] vce_peak vce_peak_time

    # Vce peak while the loop holds
    if {$hold_begin < $t_start || $hold_end > $t_stop} {
        fail "$path runs from $t_start to $t_stop s, so the hold window $hold_begin to $hold_end s lies outside the record"
    }
    lassign [window_peak $times $vce $hold_begin $hold_end] vce_hold vce_hold_time
    note [format "vce peak in the hold %.4f V at %.3f ns" $vce_hold [expr {$vce_hold_time * 1e9}]]

    # delivered power of each macro, awake and powered down
    foreach macro {low high} suffix {{} _high} {
        lassign [delivered_power $table vout$suffix iout$suffix $window_begin $window_end $f0] delivered load t1
        if {$delivered <= 0} {
            fail "$path: the power delivered to the load of x$macro at f0 is [format %.4g $delivered] W, and it must be positive\
                (check the sign of iout$suffix, which must flow into the load)"
        }
        note [format "x%s load at f0: %.4g %+.4gj ohm over %.3f to %.3f ns" \
            $macro [lindex $load 0] [lindex $load 1] [expr {$t1 * 1e9}] [expr {$window_end * 1e9}]]
        set leak [lindex [delivered_power $table vout$suffix iout$suffix $pd_begin $pd_end $f0] 0]
        if {$leak <= 0} {
            fail "$path: x$macro delivers [format %.4g $leak] W to its load in power-down, from $pd_begin to $pd_end s,\
                and isolation needs a positive power (check the sign of iout$suffix and that -pd ends before the release)"
        }
        set pout_$macro [dbm $delivered]
        set pd_$macro [dbm $leak]
        set isolation_$macro [expr {[set pout_$macro] - [set pd_$macro]}]
        note [format "x%s isolation %.2f dB" $macro [set isolation_$macro]]
    }

    # ring-down of the loop after the step
    # The sense pulls the loop node on every crest, so the loop is read as its mean over one
    # period of f0. Its ripple at f0 would otherwise read as a ring that never decays.
    lassign [period_mean $times [column $table loop] [expr {1.0 / $f0}]] loop_times loop_values
    set windows [decay_windows $table $t0 $early_begin $early_end $late $loop_times]
    lassign [decay_ratio $table loop $windows $loop_times $loop_values] ringdown loop_final
    set vdet_final [window_mean $times [column $table vdet] [expr {$t_stop - $late}] $t_stop]

    figure vce_peak_v $vce_peak
    figure vce_peak_ns [expr {$vce_peak_time * 1e9}]
    figure vce_hold_v $vce_hold
    figure pout_dbm $pout_low
    figure pout_high_dbm $pout_high
    figure pout_pd_dbm $pd_low
    figure pout_high_pd_dbm $pd_high
    figure isolation_db [expr {min($isolation_low, $isolation_high)}]
    figure vdet_final_v $vdet_final
    figure loop_final_v $loop_final
    figure ringdown $ringdown
    current_figures $table
}

# IMBALANCE

proc measure_imbalance {path arguments} {
    set options [parse_options imbalance $arguments {f0 10e9}]
    set f0 [number_option $options f0]
    set table [read_table $path]
    set frequencies [frequency_column $table]
    set index [grid_index $frequencies $f0]
    foreach {prefix positive negative} {{} icp icn load_ vop von} {
        set p [lindex [complex_column $table $positive] $index]
        set n [lindex [complex_column $table $negative] $index]
        if {[cabs $p] == 0 || [cabs $n] == 0} {
            fail "$path: $positive or $negative is zero at f0"
        }
        set gain_$prefix [db20 [expr {[cabs $p] / [cabs $n]}]]
        set phase_$prefix [wrap_degrees [expr {[cangle $p] - [cangle $n] - 180.0}]]
    }
    figure gain_imbalance_db $gain_
    figure phase_imbalance_deg $phase_
    figure load_gain_imbalance_db $gain_load_
    figure load_phase_imbalance_deg $phase_load_
}

# COMMAND LINE

# Exit status of a command's work: 2 for a usage error and 1 for a failure, each reported on
# stderr under the label, 0 otherwise.
proc exit_status {label usage body} {
    if {![catch {uplevel 1 $body} message options]} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {$code eq "MEASURE_USAGE"} {
        puts stderr "$label: $message"
        puts stderr $usage
        return 2
    }
    if {$code eq "MEASURE"} {
        puts stderr "$label: $message"
    } else {
        puts stderr "$label: internal error: [dict get $options -errorinfo]"
    }
    return 1
}

# Exit status as above, and on success the figures on stdout.
proc figures_status {label usage body} {
    set status [uplevel 1 [list exit_status $label $usage $body]]
    if {$status == 0} {
        foreach {name value} $::figures {
            puts "$name = [format %.8g $value]"
        }
    }
    return $status
}

proc main {arguments} {
    set commands {compress sparam network wakeup loopgain decay mismatch imbalance}
    if {[llength $arguments] < 2} {
        puts stderr $::usage
        return 2
    }
    set arguments [lassign $arguments command path]
    if {$command ni $commands} {
        puts stderr "measure: unknown subcommand $command"
        puts stderr $::usage
        return 2
    }
    figures_status "measure $command" $::usage {measure_$command $path $arguments}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
