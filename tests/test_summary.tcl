# Figure tables from summary.tcl

# Write one run folder of a signoff sim out folder
proc run_folder {out bench run log {post ""}} {
    set dir [file join $out spec $bench $run]
    file mkdir $dir
    write_file [file join $dir run.log] $log
    if {$post ne ""} {
        write_file [file join $dir post.log] $post
    }
}

# Run summary.tcl and return its status and output
proc summary {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set command [list [info nameofexecutable] [file join $root tools summary.tcl] {*}$args 2> $errors]
    set status [catch {exec {*}$command} out]
    dict create status $status out $out
}

proc check {title result status patterns} {
    set ok [expr {[dict get $result status] == $status}]
    set detail "exit [dict get $result status], expected $status"
    foreach pattern $patterns {
        if {![regexp -line -- $pattern [dict get $result out]]} {
            set ok 0
            set detail "no line like $pattern"
        }
    }
    record $ok $title $detail
}

# Check figure rows, corner order and the meas lines left out
set out [folder summary-good]
run_folder $out gm ss_cold_bcs "gm_us = 180.5\nf0                  =  1.0e+07\nv(out) = 1.3\n" "settle_us = 12\n"
run_folder $out gm ff_cold_wcs "gm_us = 221.25\nnoise\n" "settle_us = 8\n"
run_folder $out gm ss_cold "gm_us = 190\n" "settle_us = 10\n"
set result [summary -corners {ss_cold ss_cold_bcs ff_cold_wcs} $out]
check "summary: columns in corner order" $result 0 {^\| Figure \| ss_cold \| ss_cold_bcs \| ff_cold_wcs \|$}
check "summary: figures of run and post logs" $result 0 {^\| gm_us \| 190 \| 180.5 \| 221.25 \|$ ^\| settle_us \| 10 \| 12 \| 8 \|$}
record [expr {![regexp {f0|v\(out\)} [dict get $result out]]}] "summary: meas and print lines left out" ""

# Check a figure that one run lacks fails
set out [folder summary-missing]
run_folder $out gm tt "gm_us = 200\nvcm = 0.92\n"
run_folder $out gm ss_cold "gm_us = 190\n"
check "summary: missing figure" [summary -corners {tt ss_cold} $out] 1 {^\| vcm \| 0.92 \| missing \|$}

# Check a run that signoff reported as failed is marked and fails
set out [folder summary-failed]
run_folder $out gm tt "gm_us = 200\n"
run_folder $out gm ss_cold "gm_us = 190\n"
write_file $out.log "gm ss_cold: the post of bench gm exited with 1: broken; see $out/spec/gm/ss_cold/post.log\n"
check "summary: failed run" [summary -corners {tt ss_cold} $out] 1 {^\| Figure \| tt \| ss_cold \(failed\) \|$}

# Refuse a run without figures and a folder without runs
set out [folder summary-empty]
run_folder $out gm tt "gm_us = 200\n"
run_folder $out gm ss_cold "Error: no such vector\n"
check "summary: run without figures" [summary $out] 1 {}
check "summary: folder without runs" [summary [folder summary-none]] 1 {}
