# HELPERS

# Runs typical.tcl in a project folder of its own, where the tables and logs lie under build.
proc typical {folder args} {
    set here [pwd]
    cd $folder
    try {
        run_script typical.tcl {*}$args
    } finally {
        cd $here
    }
}

proc write_project_file {folder name text} {
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set table_text "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# A project whose compress sim printed rows psat and vce_soa_mismatch with these states, and
# whose sparam sim printed gain met and flatness missed, which gates nothing when the sim exits 0.
proc typical_project {name psat mismatch {pending "demo:spec:vce_soa_mismatch  the clamp holds part of the swing"}} {
    set folder [scratch_file $name]
    file delete -force $folder
    write_project_file $folder signoff/pending "# Open items\n$pending\nlayout_top  the top level is not drawn yet\n"
    foreach bench {compress sparam} {
        write_project_file $folder build/signoff/demo.sim.$bench/spec/table.md "$::table_text| $bench table |\n"
    }
    write_project_file $folder build/typical/compress.log [join [list \
        "compress tt: pout_sat_dbm=16.7, vce_peak_v=2.08" \
        "row psat, $psat: 16.7 dBm (at least 11) at tt" \
        "row vce_soa_mismatch, $mismatch: 2.08 V (at most 1.6) at tt" \
        "Not a sign-off." ""] \n]
    write_project_file $folder build/typical/sparam.log [join [list \
        "row gain, met on the schematic: 14.1 dB (at least 10) at tt" \
        "row flatness, missed on the schematic: 6.1 dB (at most 3) at tt" ""] \n]
    return $folder
}

proc expect_verdict {result code patterns} {
    if {[dict get $result code] != $code} {
        error "exited [dict get $result code], expected $code: [string trim [dict get $result stdout]] [dict get $result stderr]"
    }
    foreach pattern $patterns {
        if {[string first $pattern [dict get $result stdout]] < 0} {
            error "stdout does not say '$pattern': [string trim [dict get $result stdout]]"
        }
    }
}

# VERDICT

check "typical: met, pending and ungated rows pass, and the tables are printed" {
    set folder [typical_project typical_open "met on the schematic" "missed on the schematic"]
    expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=1 sparam=0] 0 {
        "| compress table |"
        "| sparam table |"
        "typical: vce_soa_mismatch missed on the schematic: 2.08 V (at most 1.6) at tt [open: demo:spec:vce_soa_mismatch]"
        "typical: flatness missed on the schematic: 6.1 dB (at most 3) at tt \[gates nothing\]"
        "typical: 2 rows met or measured, 1 gating nothing, 1 open, 0 failed"
    }
}

check "typical: a pending key with * or without a row lists it, and another name's or check's does not" {
    foreach key {demo:spec:vce_* de*:spec:*mismatch demo:spec} {
        set folder [typical_project typical_star "met" "missed" "$key  the clamp holds part of the swing"]
        expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=1] 0 {"1 open, 0 failed"}
    }
    foreach key {other:spec:vce_soa_mismatch demo:faults:vce_soa_mismatch demo:spec:vce_soa vce_soa_mismatch} {
        set folder [typical_project typical_other "met" "missed" "$key  the clamp holds part of the swing"]
        expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=1] 1 \
            {"typical: vce_soa_mismatch missed: 2.08 V" "0 open, 1 failed"}
    }
}

check "typical: a missed row off the list, a row not measured and a failed sim without a miss fail" {
    set folder [typical_project typical_missed "missed on the schematic" "met on the schematic"]
    expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=1] 1 \
        {"typical: psat missed on the schematic: 16.7 dBm" "1 rows met or measured, 0 gating nothing, 0 open, 1 failed"}
    expect_verdict [typical $folder signoff/demo.toml signoff/pending sparam=1] 1 \
        {"typical: flatness missed on the schematic: 6.1 dB (at most 3) at tt\n" "0 open, 1 failed"}
    set folder [typical_project typical_stopped "met" "not measured"]
    foreach status {0 1} {
        expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=$status] 1 \
            {"typical: vce_soa_mismatch not measured: 2.08 V"}
    }
    set folder [typical_project typical_status "met" "met"]
    expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=2] 1 \
        {"typical: compress signoff sim exited with 2 and printed no missed row"}
    expect_verdict [typical $folder signoff/demo.toml signoff/pending compress=0] 0 {"2 rows met or measured, 0 gating nothing, 0 open, 0 failed"}
}

check "typical: a missing table, log or pending list and a bad command line fail" {
    set folder [typical_project typical_missing "met" "met"]
    expect_failure [typical $folder signoff/demo.toml signoff/pending idle=0] "demo.sim.idle/spec/table.md does not exist"
    expect_failure [typical $folder signoff/other.toml signoff/pending compress=0] "other.sim.compress/spec/table.md does not exist"
    expect_failure [typical $folder signoff/demo.toml signoff/absent compress=0] "signoff/absent does not exist"
    file delete [file join $folder build/typical/compress.log]
    expect_failure [typical $folder signoff/demo.toml signoff/pending compress=0] "build/typical/compress.log does not exist"
    expect_failure [typical $folder signoff/demo.toml signoff/pending compress] "is not BENCH=STATUS"
    if {[dict get [typical $folder signoff/demo.toml signoff/pending] code] != 2} {
        error "a short command line must exit 2"
    }
}
