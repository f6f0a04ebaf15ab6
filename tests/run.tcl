set tests_folder [file dirname [file normalize [info script]]]
set scripts_folder [file join [file dirname $tests_folder] scripts]
set cases_folder [file join $tests_folder cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-tests-[pid]]
file mkdir $scratch
set pi [expr {acos(-1.0)}]
set passed 0
set failed 0

# HARNESS

proc check {name body} {
    if {[catch {apply [list {} $body]} message]} {
        incr ::failed
        puts "FAIL $name: $message"
    } else {
        incr ::passed
        puts "ok   $name"
    }
}

proc measure {args} {
    run_script measure.tcl {*}$args
}

proc run_script {name args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::scripts_folder $name] {*}$args >$out 2>$err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run $name: $message"
        }
        set code [lindex $status 2]
    }
    dict create code $code stdout [read_file $out] stderr [read_file $err]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc scratch_file {name} {
    file join $::scratch $name
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.10e $value]
        }
        puts $channel [join $fields "  "]
    }
    close $channel
    return $path
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy of a table with one line replaced, counting the header as line 1.
proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc damage_table {source target line_number text} {
    set lines [split [string trimright [read_file $source] \n] \n]
    lset lines [expr {$line_number - 1}] $text
    write_lines $target $lines
}

# Copy of a table with one column renamed in the header.
proc rename_column {source target old new} {
    set lines [split [string trimright [read_file $source] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set position [lsearch -exact $header $old]
    if {$position < 0} {
        error "no column $old in $source"
    }
    lset header $position $new
    lset lines 0 [join $header "  "]
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return $target
}

# Tone of 10 mV through a given envelope, beside a reference held at 10 mV.
proc wakeup_record {path envelope} {
    set omega [expr {2 * $::pi * 10e9}]
    set steps {2.3e-12 3.7e-12 3.1e-12}
    set rows {}
    set t 0.0
    set k 0
    while {$t <= 30e-9} {
        set gain [apply $envelope $t]
        lappend rows [list $t [expr {0.01 * $gain * sin($omega * $t + 0.8)}] [expr {0.01 * sin($omega * $t + 0.3)}]]
        set t [expr {$t + [lindex $steps [expr {[incr k] % 3}]]}]
    }
    write_table $path {time vdut vref} $rows
}

# ASSERTIONS

proc figures_of {result} {
    if {[dict get $result code] != 0} {
        error "measure exited [dict get $result code]: [string trim [dict get $result stderr]]"
    }
    set figures {}
    foreach line [split [dict get $result stdout] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "stdout line is not a figure: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc expect_near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        error "no figure $name in: $figures"
    }
    set value [dict get $figures $name]
    if {!(abs($value - $expected) <= $tolerance)} {
        error "$name = $value, expected $expected within $tolerance"
    }
}

proc expect_failure {result pattern} {
    if {[dict get $result code] == 0} {
        error "exited 0 where it must fail: [string trim [dict get $result stdout]]"
    }
    if {[string first " = " [dict get $result stdout]] >= 0} {
        error "measure failed but printed figures: [string trim [dict get $result stdout]]"
    }
    if {![string match -nocase *$pattern* [dict get $result stderr]]} {
        error "stderr does not mention '$pattern': [string trim [dict get $result stderr]]"
    }
}

# RUN

foreach test_file [lsort [glob -directory $tests_folder *_test.tcl]] {
    if {[catch {source $test_file} message]} {
        incr failed
        puts "FAIL [file tail $test_file]: $message"
    }
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
