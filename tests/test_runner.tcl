# the runner itself, run again on files of its own in a folder under build/tests

proc runner_tree {name files} {
    set folder build/tests/runner_$name
    file delete -force $folder
    file mkdir $folder/tests
    file copy tests/run.tcl $folder/tests/run.tcl
    dict for {file text} $files {
        set f [open $folder/tests/$file w]
        puts $f $text
        close $f
    }
    return $folder
}

# exit status and output; make's MAKEFLAGS is dropped, so that the worker count is the runner's default
proc runner_run {folder args} {
    set status [catch {exec env -u MAKEFLAGS tclsh $folder/tests/run.tcl {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner did not exit: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc runner_holds {output pattern} {
    if {![string match $pattern $output]} {
        error "no '$pattern' in:\n$output"
    }
}

proc runner_read {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc runner_last_line {output} {
    return [lindex [split $output "\n"] end]
}

test runner_filter_matching_nothing_fails {
    set folder [runner_tree nothing {test_one.tcl {test one {equal 1 1}}}]
    # exec would read a word that starts with < as a redirection, so the filter goes through sh
    foreach filter {no_test_has_this_name <no_test} {
        set status [catch {exec env -u MAKEFLAGS FILTER=$filter sh -c {tclsh "$1" "$FILTER"} sh \
            $folder/tests/run.tcl 2>@1} output]
        regsub {\nchild process exited abnormally$} $output {} output
        equal 1 $status
        runner_holds $output "*0 passed, 0 failed\nFAIL no test matches '$filter'"
    }
}

test runner_without_test_files_fails {
    set folder [runner_tree empty {}]
    lassign [runner_run $folder] status output
    equal 1 $status
    runner_holds $output "*0 passed, 0 failed\nFAIL no test files in tests/"
}

test runner_counts_a_passing_file {
    set folder [runner_tree one {test_one.tcl {test one {equal 1 1}}}]
    lassign [runner_run $folder] status output
    equal 0 $status
    equal "1 passed, 0 failed" [runner_last_line $output]
    runner_holds $output "*pass one\ntests/test_one.tcl: 1 passed, 0 failed in *"
    runner_holds [runner_read $folder/build/tests/durations.txt] "*\ntests/test_one.tcl *"
}

test runner_filter_runs_matching_tests_only {
    set folder [runner_tree filter {test_one.tcl {
        test alpha_one {equal 1 1}
        test beta_one {equal 1 1}
    }}]
    lassign [runner_run $folder alpha_*] status output
    equal 0 $status
    equal "1 passed, 0 failed" [runner_last_line $output]
    if {[string match "*beta_one*" $output]} {
        error "a test outside the filter ran:\n$output"
    }
    if {[file exists $folder/build/tests/durations.txt]} {
        error "a filtered run wrote the durations"
    }
}

test runner_failing_test_fails {
    set folder [runner_tree failing {
        test_one.tcl {test one {equal 1 1}}
        test_two.tcl {test two {equal 1 2}}
    }]
    lassign [runner_run $folder -j 2] status output
    equal 1 $status
    equal "1 passed, 1 failed" [runner_last_line $output]
    runner_holds $output "*FAIL two: expected '1', got '2'\ntests/test_two.tcl: 0 passed, 1 failed in *"
}

# a test that exits, a file that cannot be read to its end, and a file killed by a signal
test runner_crashing_files_fail {
    set folder [runner_tree crashing {
        test_exit.tcl {
            test before_exit {equal 1 1}
            test exit {exit 3}
            test after_exit {equal 1 1}
        }
        test_brace.tcl "test brace {equal 1 1}\nproc half \{"
        test_killed.tcl {test killed {exec kill -KILL [pid]}}
        test_zz.tcl {test last {equal 1 1}}
    }]
    lassign [runner_run $folder -j 2] status output
    equal 1 $status
    equal "3 passed, 3 failed" [runner_last_line $output]
    runner_holds $output "*FAIL tests/test_brace.tcl: missing close-brace\n*"
    runner_holds $output "*pass before_exit\nFAIL tests/test_exit.tcl: exited with status 3\n*"
    runner_holds $output "*FAIL tests/test_killed.tcl: was killed by SIGKILL\n*"
}

test runner_file_without_tests_fails {
    set folder [runner_tree no_tests {
        test_one.tcl {test one {equal 1 1}}
        test_procs.tcl {proc helper {} {return 1}}
    }]
    lassign [runner_run $folder] status output
    equal 1 $status
    equal "1 passed, 1 failed" [runner_last_line $output]
    runner_holds $output "*FAIL tests/test_procs.tcl: holds no test\n*"
}

# a pass line that no test printed, and a record line run into by a partial line
test runner_garbled_output_fails {
    set folder [runner_tree garbled {
        test_ghost.tcl {
            test real {equal 1 1}
            puts "pass ghost"
        }
        test_partial.tcl {
            test real {equal 1 1}
            puts -nonewline "partial"
        }
    }]
    lassign [runner_run $folder] status output
    equal 1 $status
    equal "3 passed, 2 failed" [runner_last_line $output]
    runner_holds $output "*FAIL tests/test_ghost.tcl: its record says 1 passed and 0 failed,\
        but it printed 2 pass and 0 FAIL lines\n*"
    runner_holds $output "*FAIL tests/test_partial.tcl: ended without its record line\n*"
}

test runner_stops_a_file_printing_without_end {
    set folder [runner_tree runaway {test_loud.tcl {test loud {while 1 {puts loud}}}}]
    lassign [runner_run $folder] status output
    equal 1 $status
    equal "0 passed, 1 failed" [runner_last_line $output]
    runner_holds $output "*FAIL tests/test_loud.tcl: printed more than 100000 lines and was stopped\n*"
    equal 100 [llength [lsearch -all -exact [split $output "\n"] loud]]
}

# test_b finishes first, because test_a waits for it, and test_a's lines still come first and whole
test runner_output_in_file_order {
    set folder [runner_tree order {
        test_a.tcl {
            test a_first {puts "  a one"; equal 1 1}
            test a_waits {
                for {set i 0} {$i < 2000 && ![file exists b_done]} {incr i} {
                    after 10
                }
                puts "  a two"
                equal 1 [file exists b_done]
            }
        }
        test_b.tcl {
            test b_only {
                puts "  b one"
                close [open b_done w]
            }
        }
    }]
    lassign [runner_run $folder -j 2] status output
    equal 0 $status
    set lines [split $output "\n"]
    equal "tests/run.tcl: 2 files, 2 workers" [lindex $lines 0]
    set lines [lrange $lines 1 end]
    equal {{  a one} {pass a_first} {  a two} {pass a_waits}} [lrange $lines 0 3]
    equal {tests/test_a.tcl: 2 passed, 0 failed in} [lrange [lindex $lines 4] 0 end-2]
    equal {{  b one} {pass b_only}} [lrange $lines 5 6]
}

# the slowest by the table first, and a file not in it before them
test runner_starts_the_slowest_first {
    set start {
        set f [open started a]
        puts $f [file tail [info script]]
        close $f
    }
    set folder [runner_tree slowest [dict create \
        test_a.tcl "$start\ntest a {equal 1 1}" \
        test_b.tcl "$start\ntest b {equal 1 1}" \
        test_c.tcl "$start\ntest c {equal 1 1}" \
        durations.txt "# seconds\ntests/test_a.tcl 1.5\ntests/test_b.tcl 12.0"]]
    lassign [runner_run $folder -j 1] status output
    equal 0 $status
    equal {test_c.tcl test_b.tcl test_a.tcl} [split [string trim [runner_read $folder/started]] "\n"]
    runner_holds $output "*pass a\n*pass b\n*pass c\n*"
}

test runner_workers_from_make {
    set folder [runner_tree workers {test_one.tcl {test one {equal 1 1}}}]
    foreach {flags workers} {
        "" 1
        " -j3 --jobserver-auth=fifo:/tmp/none" 3
        "s -j2" 2
        " -j" 0
    } {
        set status [catch {exec env MAKEFLAGS=$flags tclsh $folder/tests/run.tcl 2>@1} output]
        equal 0 $status
        if {$workers == 0} {
            set workers [exec nproc]
        }
        equal "tests/run.tcl: 1 files, $workers workers" [lindex [split $output "\n"] 0]
    }
    lassign [runner_run $folder -j 4] status output
    runner_holds $output "tests/run.tcl: 1 files, 4 workers\n*"
    lassign [runner_run $folder -j0] status output
    equal 2 $status
    runner_holds $output "usage: *"
}
