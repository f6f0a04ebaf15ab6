# WIDE-LINE SPACING OF THE DRAWN BLOCKS

set widespace_script [file join [file dirname $tests_folder] layout widespace.py]

proc widespace {gds cell args} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH, so the wide-line spacing check cannot run"
    }
    set out [scratch_file widespace.txt]
    set code 0
    set command [list klayout -b -r $::widespace_script -rd gds=$gds -rd cell=$cell]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    if {[catch {exec {*}$command >$out 2>@1} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run widespace.py: $message"
        }
        set code [lindex $status 2]
    }
    dict create code $code lines [split [string trim [read_file $out]] \n]
}

proc widespace_cases {} {
    set gds [scratch_file widespace_cases.gds]
    if {![file exists $gds]} {
        exec klayout -b -r [file join $::cases_folder widespace_cases.py] -rd out=$gds 2>@1
    }
    return $gds
}

# The places of a passed or failed run: {rule space x y} each, and the count on its last line.
proc widespace_places {result cell} {
    set lines [dict get $result lines]
    if {![regexp "^widespace: $cell: (\\d+) violations of 11 rules\$" [lindex $lines end] -> count]} {
        error "last line is not a summary: [lindex $lines end]"
    }
    set places {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp "^widespace: $cell: (\\S+) space (\\S+) um at \\((\\S+), (\\S+)\\), needs \\S+ um\$" \
                  $line -> rule space x y]} {
            error "line is not a place: $line"
        }
        lappend places [list $rule $space $x $y]
    }
    if {[llength $places] != $count} {
        error "summary counts $count, [llength $places] places printed"
    }
    set expected [expr {$count > 0}]
    if {[dict get $result code] != $expected} {
        error "exit [dict get $result code] with $count violations"
    }
    return $places
}

proc expect_places {cell expected} {
    set places [widespace_places [widespace [widespace_cases] $cell] $cell]
    if {$places ne $expected} {
        error "$cell: $places, expected $expected"
    }
}

proc expect_widespace_failure {result pattern} {
    if {[dict get $result code] == 0} {
        error "exited 0 where it must fail: [dict get $result lines]"
    }
    if {![string match -nocase *$pattern* [join [dict get $result lines] \n]]} {
        error "output does not mention '$pattern': [dict get $result lines]"
    }
}

check "widespace: wide Metal2 lines 0.235 um apart" {
    expect_places m2_near {{M2.e 0.235 2 0.5175}}
}
check "widespace: the same lines at 0.24 um" {
    expect_places m2_at_rule {}
}
check "widespace: 0.38 um lines are not wide" {
    expect_places m2_narrow {}
}
check "widespace: one wide line is enough" {
    expect_places m2_one_wide {{M2.e 0.23 2 0.515}}
}
check "widespace: a run of 1 um is not more than 1 um" {
    expect_places m2_short_run {}
}
check "widespace: the least space of a stepped line, closer part on the right" {
    expect_places m2_step_right {{M2.e 0.23 3 0.5175}}
}
check "widespace: the least space of a stepped line, closer part on the left" {
    expect_places m2_step_left {{M2.e 0.23 3 0.5175}}
}
check "widespace: Metal1 wider than 0.3 um" {
    expect_places m1_near {{M1.e 0.215 2 0.4275}}
}
check "widespace: beside a Metal4 plate over 10 um wide" {
    expect_places m4_plate {{M4.f 0.5 10 12.25}}
}
check "widespace: TopMetal2 tracks 4 um apart over 60 um" {
    expect_places tm2_tracks {{TM2.bR 4 30 10}}
}
check "widespace: TopMetal2 tracks side by side over 50 um only" {
    expect_places tm2_short_run {}
}
check "widespace: a cell with no metal fails" {
    expect_widespace_failure [widespace [widespace_cases] empty] "has no metal"
}
check "widespace: a missing cell fails" {
    expect_widespace_failure [widespace [widespace_cases] nocell] "holds no cell nocell"
}
check "widespace: a missing GDS fails" {
    expect_widespace_failure [widespace [scratch_file none.gds] m2_near] "no GDS"
}
check "widespace: a garbled GDS fails" {
    set gds [write_text [scratch_file garbled.gds] "not a layout\n"]
    expect_widespace_failure [widespace $gds m2_near] "cannot read"
}
check "widespace: a technology file without a value fails" {
    set tech [write_text [scratch_file tech.json] \
        {{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0}}}]
    expect_widespace_failure [widespace [widespace_cases] m2_near tech $tech] "no positive M1_f_cr"
}
check "widespace: a garbled technology file fails" {
    set tech [write_text [scratch_file garbled.json] "\{\"drc_rules\": \n"]
    expect_widespace_failure [widespace [widespace_cases] m2_near tech $tech] "cannot read the rule values"
}
