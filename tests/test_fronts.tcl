# test_fronts: tests of the fronts' search and reading (benches/compare/fronts.tcl)

package require tcltest 2
tcltest::configure -verbose {start pass fail skip error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases fronts]
source [file join $root benches compare fronts.tcl]

# 'ok' when the script raises an error matching the pattern
proc failsWith {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "error '$message' does not match '$pattern'"
    }
    return ok
}

# reading a sensitivity run
check read-divides "a run that divides gives its least input and core current" -body {
    fronts::readSensitivity [file join $cases run_divides.txt]
} -result {vin 70.1464 icore 1.29603}

check read-bracket "a failed bracket gives no figure" -body {
    fronts::readSensitivity [file join $cases run_bracket_failed.txt]
} -result {vin none icore none}

check read-no-current "no division at 200 mV gives the input but no current" -body {
    fronts::readSensitivity [file join $cases run_no_current.txt]
} -result {vin 301.25 icore none}

check read-crashed "a run that stopped without its figures fails" -body {
    failsWith {fronts::readSensitivity [file join $cases run_crashed.txt]} {neither vin_min_mv nor}
} -result ok

check read-garbled "a garbled figure fails" -body {
    failsWith {fronts::readSensitivity [file join $cases run_garbled_vin.txt]} {not a number}
} -result ok

check read-twice "a figure printed twice fails" -body {
    failsWith {fronts::readSensitivity [file join $cases run_twice.txt]} {twice}
} -result ok

check read-no-icore "a divided run without its current or a reason fails" -body {
    failsWith {fronts::readSensitivity [file join $cases run_no_icore.txt]} {no icore_ma}
} -result ok

check read-missing "a missing log fails" -body {
    failsWith {fronts::readSensitivity [file join $cases no_such_run.log]} {no run log}
} -result ok

# reading a pair-current run
check pairs-divides "the hold / sample ratio of a run that divides" -body {
    fronts::readPairs [file join $cases pairs_divides.txt]
} -result 0.375476

check pairs-stalled "no ratio when the divider does not divide" -body {
    fronts::readPairs [file join $cases pairs_stalled.txt]
} -result none

check pairs-garbled "a ratio that is not a number fails" -body {
    failsWith {fronts::readPairs [file join $cases pairs_garbled.txt]} {not a ratio}
} -result ok

check pairs-missing "a missing pair-current log fails" -body {
    failsWith {fronts::readPairs [file join $cases no_such_run.log]} {no run log}
} -result ok

# worst and least, unequal values in both orders
check worst-orders "the worst is the largest in either order" -body {
    list [fronts::worst {{40.1 tt} {85.2 ff_cold}}] [fronts::worst {{85.2 ff_cold} {40.1 tt}}]
} -result {{85.2 ff_cold} {85.2 ff_cold}}

check worst-none "no figure is worse than any figure, in either order" -body {
    list [fronts::worst {{none ss_hot} {300 tt}}] [fronts::worst {{300 tt} {none ss_hot}}]
} -result {{none ss_hot} {none ss_hot}}

check least-orders "the least is the smallest in either order" -body {
    list [fronts::least {{66.5 32} {85.2 26.5}}] [fronts::least {{85.2 26.5} {66.5 32}}]
} -result {{66.5 32} {66.5 32}}

check least-none "a figure beats no figure, in either order" -body {
    list [fronts::least {{none 38} {150 10}}] [fronts::least {{150 10} {none 38}}]
} -result {{150 10} {150 10}}

check worst-garbled "a value that is neither a number nor none fails" -body {
    failsWith {fronts::worst {{40 tt} {4O ss_hot}}} {neither a number nor none}
} -result ok

check worst-empty "no figure at all fails" -body {
    failsWith {fronts::worst {}} {no figure}
} -result ok

# direction of the search
check direction-signs "a worse low edge asks for a longer load, a worse high edge for a shorter one" -body {
    list [fronts::direction 66.5 36.0] [fronts::direction 36.0 66.5] [fronts::direction none 150] \
        [fronts::direction 33.9 none] [fronts::direction none none]
} -result {longer shorter longer shorter stop}

# the bisection against a known V: low edge 60 (20/l)^2, high edge 20 (l/20)^2, equal at l = 20.93 um
proc knownV {centre load} {
    set low [expr {60.0 * pow($centre / $load, 2)}]
    set high [expr {60.0 * pow($load / $centre, 2)}]
    return [list $low $high]
}

check bisect-known "the search ends within 5 % of the crossing" -body {
    set search [fronts::bisect 20.0 {knownV 20.93}]
    set chosen [fronts::least [dict get $search tried]]
    list [expr {abs([lindex $chosen 1] / 20.93 - 1) < 0.05}] [llength [dict get $search tried]] \
        [dict get $search edge]
} -result {1 5 0}

check bisect-beyond "a crossing above the bracket is reached by the extra steps" -body {
    set search [fronts::bisect 20.0 {knownV 100.0}]
    set chosen [fronts::least [dict get $search tried]]
    list [expr {abs([lindex $chosen 1] / 100.0 - 1) < 0.1}] [llength [dict get $search tried]] \
        [dict get $search edge]
} -result {1 9 0}

check bisect-below "a crossing below the bracket is reached by the extra steps" -body {
    set search [fronts::bisect 20.0 {knownV 4.0}]
    set chosen [fronts::least [dict get $search tried]]
    list [expr {abs([lindex $chosen 1] / 4.0 - 1) < 0.1}] [dict get $search edge]
} -result {1 0}

check bisect-edge "a crossing beyond the extra steps is flagged as at the edge" -body {
    set search [fronts::bisect 20.0 {knownV 1000.0}]
    list [llength [dict get $search tried]] [dict get $search edge] [lsort -unique [dict get $search moves]]
} -result {9 1 longer}

# no division at the high edge above 25 um: the search must move shorter there
proc stallsAbove {load} {
    if {$load > 25.0} {
        return [list [expr {1000.0 / $load}] none]
    }
    return [knownV 30.0 $load]
}
check bisect-none "a length that does not divide at 4.6 GHz sends the search shorter" -body {
    set search [fronts::bisect 20.0 stallsAbove]
    set chosen [fronts::least [dict get $search tried]]
    expr {[lindex $chosen 1] <= 25.0 && [lindex $chosen 1] > 22.0}
} -result 1

# no division at either edge above 30 um, and the crossing at 40 um beyond it: 20 and 28.28 um divide,
# 33.63 and 30.84 um do not, 29.53 um does
proc deadAbove {load} {
    if {$load > 30.0} {
        return {none none}
    }
    return [knownV 40.0 $load]
}
check bisect-back "a length that divides at neither edge after a step sends the search back" -body {
    set search [fronts::bisect 20.0 deadAbove]
    set chosen [fronts::least [dict get $search tried]]
    list [dict get $search moves] [expr {[lindex $chosen 1] <= 30.0 && [lindex $chosen 1] > 27.0}]
} -result {{longer longer shorter shorter longer} 1}

check bisect-none-first "no division at the first length sends the search shorter" -body {
    set search [fronts::bisect 20.0 {apply {{load} {expr {$load > 15.0 ? {none none} : [knownV 12.0 $load]}}}}]
    set chosen [fronts::least [dict get $search tried]]
    list [lindex [dict get $search moves] 0] [expr {abs([lindex $chosen 1] / 12.0 - 1) < 0.05}]
} -result {shorter 1}

check bisect-never "a search where no length divides ends after its count with no figure, at the edge" -body {
    set search [fronts::bisect 20.0 {apply {{load} {list none none}}}]
    list [llength [dict get $search tried]] [lindex [fronts::least [dict get $search tried]] 0] \
        [lsort -unique [dict get $search moves]] [dict get $search edge]
} -result {9 none shorter 1}

# the local check: worst input 100 + 200 |ln(l / best)| at both edges, least at the given length
proc bowl {best load} {
    set value [expr {100.0 + 200.0 * abs(log($load / $best))}]
    return [list $value $value]
}

check descend-up "the local check walks up to a better length and stops past it" -body {
    set tried [fronts::descend {{234.9 10.40} {313.4 7.35}} {bowl 14.0} 1.15 4]
    list [lrange [lmap pair $tried {lindex $pair 1}] 2 end] [lindex [fronts::least $tried] 1]
} -result {{11.96 9.04 13.75 15.81} 13.75}

check descend-down "the local check walks down to a better length" -body {
    set tried [fronts::descend {{234.9 10.40}} {bowl 7.0} 1.15 4]
    lindex [fronts::least $tried] 1
} -result 6.83

check descend-stay "a choice better than both neighbours stays, after two lengths" -body {
    set tried [fronts::descend {{100.0 10.40}} {bowl 10.4} 1.15 4]
    list [llength $tried] [lindex [fronts::least $tried] 1]
} -result {3 10.40}

check descend-bounded "the local check stops after its count" -body {
    set tried [fronts::descend {{600.0 10.40}} {bowl 100.0} 1.15 4]
    llength $tried
} -result 7

check descend-none "no length that divided: nothing to check" -body {
    fronts::descend {{none 10.40}} {bowl 10.4} 1.15 4
} -result {{none 10.40}}

check search-record "a search record reads back as worst and length, no figure as none" -setup {
    set path [file join [tcltest::temporaryDirectory] fronts_search.txt]
    set channel [open $path w]
    puts $channel "# scl_T10: loadlength (um), worst input (mV) over the corners at 3.4 and at 4.6 GHz"
    puts $channel "10.40 37.617 (ss_hot) 234.852 (ss_hot)"
    puts $channel "6.18 184.47 (ss_hot) none (tt)"
    puts $channel "# steps: shorter, shorter"
    close $channel
} -body {
    list [fronts::readSearch $path] [fronts::searchEdge $path]
} -cleanup {
    file delete $path
} -result {{{234.852 10.40} {none 6.18}} 1}

check search-garbled "a garbled search record fails" -setup {
    set path [file join [tcltest::temporaryDirectory] fronts_search.txt]
    set channel [open $path w]
    puts $channel "10.40 37.617 (ss_hot) 234,852 (ss_hot)"
    close $channel
} -body {
    failsWith {fronts::readSearch $path} {garbled line}
} -cleanup {
    file delete $path
} -result ok

# run folders by corner and parameters, as signoff sim names them
check folder-find "a folder is found by corner and numbers, ss_cold apart from ss_hot" -setup {
    set dir [file join [tcltest::temporaryDirectory] fronts_runs]
    file delete -force $dir
    foreach name {ss_cold_fin_3400000000.0_loadlength_32.0 ss_hot_fin_3400000000.0_loadlength_32.0
                  ss_hot_fin_4600000000.0_loadlength_32.0 ss_hot_fin_3400000000.0_loadlength_38.0} {
        file mkdir [file join $dir spec bench $name]
    }
} -body {
    file tail [fronts::runFolder $dir bench ss_hot {fin 3.4e9 loadlength 32}]
} -cleanup {
    file delete -force $dir
} -result ss_hot_fin_3400000000.0_loadlength_32.0

check folder-missing "a run folder that is not there fails" -setup {
    set dir [file join [tcltest::temporaryDirectory] fronts_runs]
    file delete -force $dir
    file mkdir [file join $dir spec bench ss_hot_fin_3400000000.0_loadlength_32.0]
} -body {
    failsWith {fronts::runFolder $dir bench ss_hot {fin 3.4e9 loadlength 33}} {0 run folders}
} -cleanup {
    file delete -force $dir
} -result ok

# configurations
check parse-ctrl "a control-pair configuration gives I_M and I_X" -body {
    dict get [fronts::parse ctrl_T14_ix6] params
} -result {im 8 ix 6}

check parse-bad "an unknown configuration or one with no I_M fails" -body {
    list [failsWith {fronts::parse ctrl_T6_ix6} {no I_M}] [failsWith {fronts::parse nokit_T10} {not a configuration}]
} -result {ok ok}

# result files and the front marks
check result-good "a result file reads back" -body {
    set result [fronts::readResult [file join $cases result_good.txt]]
    list [dict get $result worst] [dict get $result worst_at] [lindex [dict get $result icore_4p2] 0]
} -result {55.2 {ff_cold 3.4} 1.38}

check result-missing-key "a result without its worst input fails" -body {
    failsWith {fronts::readResult [file join $cases result_no_worst.txt]} {has no worst}
} -result ok

check result-garbled "a garbled result line fails" -body {
    failsWith {fronts::readResult [file join $cases result_garbled.txt]} {garbled line}
} -result ok

proc fakeResult {config topology tail worst} {
    dict create config $config topology $topology tail $tail params {} loadlength 20 evaluations 5 edge 0 \
        worst $worst worst_at {tt 3.4} band {} icore_4p2 {1.0 1.0 1.0 1.0} hold_sample {}
}
check front-orders "the front is the least worst input at a tail, in either order" -body {
    set a [fakeResult ctrl_T14_ix4 ctrl 14 61.0]
    set b [fakeResult ctrl_T14_ix6 ctrl 14 55.2]
    set c [fakeResult scl_T14 scl 14 70.0]
    set forward [lmap line [fronts::summarise [list $a $b $c]] {list [lindex $line 0] [lindex $line end]}]
    set backward [lmap line [fronts::summarise [list $c $b $a]] {list [lindex $line 0] [lindex $line end]}]
    list [lsort $forward] [lsort $backward]
} -result {{{ctrl_T14_ix4 0} {ctrl_T14_ix6 1} {scl_T14 1}} {{ctrl_T14_ix4 0} {ctrl_T14_ix6 1} {scl_T14 1}}}

check front-none "a configuration that never divides is no front where another divides" -body {
    set a [fakeResult ctrl_T25_ix15 ctrl 25 none]
    set b [fakeResult ctrl_T25_ix8 ctrl 25 90.0]
    set forward [lmap line [fronts::summarise [list $a $b]] {lindex $line end}]
    set backward [lmap line [fronts::summarise [list $b $a]] {lindex $line end}]
    list $forward $backward
} -result {{0 1} {1 0}}

summary test_fronts
