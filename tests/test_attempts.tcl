source study/attempts/records.tcl

# every record against a fresh run of its deck, each deck once under each bench at both corners
test attempts_records_hold {
    set paths [records::all study/attempts]
    if {[llength $paths] == 0} {
        error "no records in study/attempts"
    }
    set decks [dict create]
    set benches [dict create]
    foreach path $paths {
        set record [records::parse $path]
        set row [dict get $record row]
        dict lappend decks $row [dict get $record deck]
        dict set benches [dict get [records::row $row] bench] $row
    }
    dict for {row used} $decks {
        if {[llength $used] != 3 || [llength [lsort -unique $used]] != 3} {
            error "row $row stands on [llength [lsort -unique $used]] different decks in [llength $used] records, not three"
        }
    }
    foreach bench {modes vgnd} {
        if {![dict exists $benches $bench]} {
            error "no records under the $bench bench"
        }
    }
    set start [clock seconds]
    records::verify $paths
    puts "  [llength $paths] records of [llength [lsort -unique [concat {*}[dict values $decks]]]] decks\
        under [dict size $benches] benches in [expr {[clock seconds] - $start}] s"
}

test attempts_record_checks_hold {
    set record [records::check tests/cases/attempt_good.toml]
    equal 1.0999 [dict get $record ss_115C_1v60 leak_active_over_sleep]
    equal {0.096 0.159} [list [dict get $record v1_v] [dict get $record v2_v]]
}

test attempts_garbled_record {
    refuses "*attempt_garbled.toml:4: garbled line 'v2_v 0.159'*" {records::check tests/cases/attempt_garbled.toml}
}

test attempts_record_without_deck {
    refuses "*no deck study/attempts/decks/no_such_deck.sp*" {records::check tests/cases/attempt_missing_deck.toml}
}

test attempts_record_of_other_levels {
    refuses "*V1 is 0.15 V where benches/levels.sp sets 0.096 V*" {
        records::check tests/cases/attempt_other_levels.toml
    }
}

test attempts_record_of_a_typical_row {
    refuses "*row leak_active_sleep is not a row of ss_115C_1v60 alone*" {
        records::check tests/cases/attempt_tt_row.toml
    }
}

# 1.0999 misses the row's min of 1.1 and 1.1 meets it
test attempts_claim_just_past_the_limit {
    refuses "*meets_row is false with leak_active_over_sleep 1.1 against a min of 1.1*" {
        records::check tests/cases/attempt_wrong_claim.toml
    }
}

test attempts_vgnd_record_checks_hold {
    set record [records::check tests/cases/attempt_vgnd_good.toml]
    equal {0.59 0.1999} [list [dict get $record tt_085C_1v80 span_v] [dict get $record ss_115C_1v60 span_v]]
}

# 0.1999 V misses the row's min of 0.2 V and 0.2 V meets it, so both claims below are wrong
test attempts_vgnd_records_refused {
    foreach {case pattern} {
        wrong_claim {*meets_row is false with span_v 0.2 against a min of 0.2*}
        claims_meeting {*meets_row is true with span_v 0.1999 against a min of 0.2*}
        garbled {*attempt_vgnd_garbled.toml:14: garbled value '0.19.99' of span_v*}
        missing_figure {*no span_v at tt_085C_1v80*}
        modes_command {*the command is not 'tclsh study/attempts/run.tcl vgnd study/attempts/decks/footer_width.sp'*}
    } {
        if {[catch {refuses $pattern [list records::check tests/cases/attempt_vgnd_$case.toml]} message]} {
            error "attempt_vgnd_$case.toml: $message"
        }
    }
}

# ioff_spread is a figure of the footer bench, and latch is a bench that runs no attempts
test attempts_other_bench {
    refuses "*row ioff_spread of * is a figure of the footer bench, and attempts run under the modes and vgnd benches alone*" {
        records::check tests/cases/attempt_other_bench.toml
    }
    refuses "*attempts run under the modes and vgnd benches, not 'latch'*" {
        attempts::deck latch tests/cases/attempt_deck_wrapper.sp tt_085C_1v80
    }
    refuses "*not 'latch'*" {attempts::parse latch "span_v = 0.5"}
    refuses "*not 'nobench'*" {attempts::main {nobench tests/cases/attempt_deck_wrapper.sp}}
}

test attempts_record_of_one_corner {
    refuses "*no leak_active_over_sleep at ss_115C_1v60*" {records::check tests/cases/attempt_one_corner.toml}
}

# a fresh figure may lie 1e-4 of the record's value away from it
test attempts_figure_just_past_the_tolerance {
    set record [records::parse tests/cases/attempt_good.toml]
    set fresh [dict create tt_085C_1v80 {leak_active_over_sleep 1.3} ss_115C_1v60 {leak_active_over_sleep 1.0999}]
    records::compare case $record $fresh
    dict set fresh ss_115C_1v60 leak_active_over_sleep [expr {1.0999 * (1 + 0.9e-4)}]
    records::compare case $record $fresh
    dict set fresh ss_115C_1v60 leak_active_over_sleep [expr {1.0999 * (1 + 1.1e-4)}]
    refuses "*leak_active_over_sleep at ss_115C_1v60 is 1.1000*, and the record says 1.0999*" {
        records::compare case $record $fresh
    }
    dict set fresh ss_115C_1v60 {}
    refuses "*leak_active_over_sleep is not printed at ss_115C_1v60*" {records::compare case $record $fresh}
}

test attempts_levels_set_twice {
    set records::levels tests/cases/attempt_levels_twice.sp
    try {
        refuses "*sets v2_level 2 times where exactly one is needed*" {records::levels}
    } finally {
        set records::levels benches/levels.sp
    }
}

# the extracted foot_x4 steps aside for the deck's own, which wraps foot_x2, under either bench
test attempts_deck_wraps_a_cell {
    set common {
        {^\.subckt foot_x4 } 1 {^\.subckt foot_x4_extracted } 1 {^\.ends foot_x4_extracted} 1
        {^\.subckt foot_x2 } 1 {^\.subckt inv_x1 } 1 {^\.subckt load_block } 1 {^\.temp 115$} 1
        {^\.param vdd=1\.60$} 1 {^\.end$} 1
    }
    foreach {bench own} {
        modes {{^vfooter vvss vvss_footer 0$} 1 {^xfooter vg vdd 0 vvss foot_x4$} 0 {^\* from .*/benches/modes\.sp$} 1}
        vgnd {{^vfooter vvss vvss_footer 0$} 0 {^xfooter vg vdd 0 vvss foot_x4$} 1 {^\* from .*/benches/vgnd\.sp$} 1}
    } {
        set text [attempts::deck $bench tests/cases/attempt_deck_wrapper.sp ss_115C_1v60]
        foreach {pattern count} [concat $common $own] {
            equal "$bench $pattern $count" "$bench $pattern [regexp -all -line $pattern $text]"
        }
    }
}

test attempts_deck_defines_twice {
    refuses "*subcircuit chain7 is defined twice*" {
        attempts::deck vgnd tests/cases/attempt_deck_twice.sp tt_085C_1v80
    }
    refuses "*subcircuit chain7 is defined twice*" {
        attempts::deck vgnd tests/cases/attempt_deck_with_bench.sp tt_085C_1v80
    }
}

test attempts_deck_sets_a_corner {
    refuses "*'.temp 27' would override the corner that the runner sets*" {
        attempts::deck modes tests/cases/attempt_deck_corner.sp tt_085C_1v80
    }
    refuses "*corner 'nokit' is not written as*" {attempts::deck modes tests/cases/attempt_deck_wrapper.sp nokit}
}

test attempts_deck_missing_include {
    refuses "*.include */cells/no_such_cell.sp names no file*" {
        attempts::deck modes tests/cases/attempt_deck_missing_include.sp tt_085C_1v80
    }
}

test attempts_bench_output {
    set lines {}
    foreach mode {snore dream sleep active} {
        foreach name $attempts::mode_figures {
            lappend lines "${mode}_$name = 1"
        }
    }
    foreach name [dict get $attempts::figures modes] {
        lappend lines "$name = 0"
    }
    set output [join $lines "\n"]
    equal 0 [dict exists [attempts::parse modes $output] leak_dream_over_snore]
    equal 1.05 [dict get [attempts::parse modes "$output\nleak_dream_over_snore = 1.05"] leak_dream_over_snore]
    refuses "*figure snore_leak_pa not printed*" {
        attempts::parse modes [string map {"snore_leak_pa = 1" ""} $output]
    }
    refuses "*figure leak_dream_over_snore is 'nan', not a number*" {
        attempts::parse modes "$output\nleak_dream_over_snore = nan"
    }
    refuses "*ngspice reported: Error: measure awake_s*" {
        attempts::parse modes "$output\nError: measure awake_s failed"
    }
}

# the lines that benches/vgnd.sp echoes
test attempts_vgnd_bench_output {
    set output "rising_steps = 0\nspan_v = 0.0621\nvvss_at_0v_v = 0.0633\ngmin_shift_mv = 0.0002"
    set figures [attempts::parse vgnd $output]
    equal {0.0621 0.0633} [list [dict get $figures span_v] [dict get $figures vvss_at_0v_v]]
    refuses "*figure span_v not printed*" {attempts::parse vgnd [string map {"span_v = 0.0621" ""} $output]}
    refuses "*figure span_v is '0.06.21', not a number*" {
        attempts::parse vgnd [string map {"span_v = 0.0621" "span_v = 0.06.21"} $output]
    }
    refuses "*figure vg_error_mv not printed*" {attempts::parse modes $output}
}
