# test_iq_phase: tests of the I/Q phase measurement

package require tcltest 2
tcltest::configure -verbose {start pass fail skip error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
set measure [file join $root meas iq_phase.tcl]
set cases [file join $root tests cases]
set generator [file join $cases make_iq_cases.tcl]

# run the measurement and keep its exit code and both streams
proc runMeasure {args} {
    set outputFile [tcltest::makeFile {} measure.out]
    set errorFile [tcltest::makeFile {} measure.err]
    set exitCode 0
    if {[catch {exec [info nameofexecutable] $::measure {*}$args > $outputFile 2> $errorFile} message options]} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set exitCode [lindex $errorCode 2]
        } else {
            error "cannot run the measurement: $message"
        }
    }
    set channel [open $outputFile]
    set output [read $channel]
    close $channel
    set channel [open $errorFile]
    set errors [string trim [read $channel]]
    close $channel
    return [dict create exit $exitCode stdout $output stderr $errors]
}

proc caseFile {name} {
    return [file join $::cases $name]
}

# the figures printed as 'name = number', in order
proc figures {result} {
    set found {}
    foreach line [split [dict get $result stdout] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

proc figure {result name} {
    if {[dict get $result exit] != 0} {
        return "exit [dict get $result exit]: [dict get $result stderr]"
    }
    set values [figures $result]
    if {![dict exists $values $name]} {
        return "no figure $name"
    }
    return [dict get $values $name]
}

# 'ok' when the figure is within the tolerance of the expected value, else what was found
proc near {result name expected tolerance} {
    set value [figure $result $name]
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name = $value, expected $expected +- $tolerance"
}

# 'ok' when every figure of a list of name, expected value and tolerance is near, else the misses
proc nearEach {result checks} {
    set misses {}
    foreach {name expected tolerance} $checks {
        set verdict [near $result $name $expected $tolerance]
        if {$verdict ne "ok"} {
            lappend misses $verdict
        }
    }
    expr {[llength $misses] == 0 ? "ok" : $misses}
}

# 'ok' when the run failed with no figures and one error line matching the pattern
proc failsWith {result pattern} {
    if {[dict get $result exit] == 0} {
        return "passed with [figures $result]"
    }
    if {[llength [figures $result]] > 0} {
        return "failed but printed figures [figures $result]"
    }
    set messages [lsearch -all -inline [split [dict get $result stderr] "\n"] "iq_phase: error: *"]
    if {[llength $messages] != 1} {
        return "expected one error line, found: [dict get $result stderr]"
    }
    if {![regexp -- $pattern [lindex $messages 0]]} {
        return "message '[lindex $messages 0]' does not match '$pattern'"
    }
    return ok
}

# known skews
check lag92-phase "Q lagging I by 92 degrees reads +2" -body {
    near [runMeasure [caseFile iq_lag92.txt]] phase_err_deg 2.0 0.05
} -result ok

check lag92-frequency "f_lo of the 2.0 GHz record" -body {
    near [runMeasure [caseFile iq_lag92.txt]] f_lo_ghz 2.0 0.002
} -result ok

check lag88-phase "Q lagging I by 88 degrees reads -2" -body {
    near [runMeasure [caseFile iq_lag88.txt]] phase_err_deg -2.0 0.05
} -result ok

check figure-lines "stdout holds exactly the seven figure lines, the rows' two first" -body {
    set result [runMeasure [caseFile iq_lag92.txt]]
    set lines [split [string trim [dict get $result stdout]] "\n"]
    list [llength $lines] [dict keys [figures $result]]
} -result {7 {phase_err_deg phase_drift_deg f_lo_ghz phase_err_fall_deg phase_err_fund_deg duty_i_pct duty_q_pct}}

check duty-rising-edges "Q with 40 % duty still reads +2 from rising edges" -body {
    near [runMeasure [caseFile iq_duty.txt]] phase_err_deg 2.0 0.05
} -result ok

# I and Q swapped
# Q then lags I by 270 degrees, an error of 180, which the wrap into (-180, 180] prints as +180. Either sign
# is the same phase, so rounding to -179.99... is accepted. The record alternates +-1 degree per period,
# so the per-period errors straddle +-180 and a plain mean would read near 0.
check swapped-phase "I and Q swapped read 180" -body {
    set value [figure [runMeasure [caseFile iq_swapped.txt]] phase_err_deg]
    expr {[string is double -strict $value] && abs(abs($value) - 180.0) <= 0.05 ? "ok" : $value}
} -result ok

check swapped-lag92 "swapped, Q lagging I by 268 degrees, reads +178" -body {
    near [runMeasure [caseFile iq_swapped_lag92.txt]] phase_err_deg 178.0 0.05
} -result ok

check swapped-lag88 "swapped, Q lagging I by 272 degrees, reads -178" -body {
    near [runMeasure [caseFile iq_swapped_lag88.txt]] phase_err_deg -178.0 0.05
} -result ok

# uneven steps and the window
check nonuniform-phase "uneven time steps at 2.1 GHz read +2" -body {
    near [runMeasure [caseFile iq_nonuniform.txt]] phase_err_deg 2.0 0.05
} -result ok

check nonuniform-frequency "f_lo with uneven time steps" -body {
    near [runMeasure [caseFile iq_nonuniform.txt]] f_lo_ghz 2.1 0.002
} -result ok

check settling-window "only the last 20 periods count" -body {
    near [runMeasure [caseFile iq_settling.txt]] phase_err_deg 2.0 0.05
} -result ok

check periods-argument "PERIODS 7 measures a 15-period record, two windows of 7" -body {
    nearEach [runMeasure [caseFile iq_short.txt] 7] {phase_err_deg 2.0 0.05 phase_drift_deg 0.0 0.005}
} -result ok

# too few crossings, of either signal
check short-record "a 15-period record fails at the default 20" -body {
    failsWith [runMeasure [caseFile iq_short.txt]] {too few rising crossings of I: 15, need 21}
} -result ok

check one-window "a 30-period record fails: too short for two windows of 20" -body {
    failsWith [runMeasure [caseFile iq_one_window.txt]] {too few rising crossings of I for two windows: 30, need 41}
} -result ok

check one-window-periods "PERIODS 15 fails on a 30-period record, PERIODS 14 measures it" -body {
    list [failsWith [runMeasure [caseFile iq_one_window.txt] 15] {two windows: 30, need 31}] \
        [near [runMeasure [caseFile iq_one_window.txt] 14] phase_err_deg 2.0 0.05]
} -result {ok ok}

check i-stalled "I stalled after 10 cycles fails on I" -body {
    failsWith [runMeasure [caseFile iq_i_stalled.txt]] {too few rising crossings of I: 11}
} -result ok

check q-stalled "Q stalled after 10 cycles fails on Q" -body {
    failsWith [runMeasure [caseFile iq_q_stalled.txt]] {too few rising crossings of Q: 11}
} -result ok

# unequal periods, each way round
check q-fast "Q 1 % faster than I fails" -body {
    failsWith [runMeasure [caseFile iq_q_fast.txt]] {I and Q periods differ by 0\.99}
} -result ok

check i-fast "I 1 % faster than Q fails" -body {
    failsWith [runMeasure [caseFile iq_i_fast.txt]] {I and Q periods differ by 1\.00}
} -result ok

check q-near "Q 0.2 % faster: f_lo is I's 2.000 GHz" -body {
    near [runMeasure [caseFile iq_q_near.txt]] f_lo_ghz 2.000 0.0005
} -result ok

check i-near "I 0.2 % faster: f_lo is I's 2.004 GHz" -body {
    near [runMeasure [caseFile iq_i_near.txt]] f_lo_ghz 2.004 0.0005
} -result ok

# missing and garbled input
check missing-file "a missing file fails" -body {
    set name [caseFile iq_missing.txt]
    list [file exists $name] [failsWith [runMeasure $name] {cannot read .*iq_missing\.txt}]
} -result {0 ok}

check garbled-columns "a short row fails and names its line" -body {
    failsWith [runMeasure [caseFile iq_garbled_columns.txt]] {line 57: expected 3 columns, found 2}
} -result ok

check garbled-number "a row with a non-number fails and names its line" -body {
    failsWith [runMeasure [caseFile iq_garbled_number.txt]] {line 120: '-2\.5000000e-0l' is not a number}
} -result ok

check garbled-nan "a row with nan fails and names its line" -body {
    failsWith [runMeasure [caseFile iq_garbled_nan.txt]] {line 150: '-nan' is not a number}
} -result ok

check time-back "time going back fails and names its line" -body {
    failsWith [runMeasure [caseFile iq_time_back.txt]] {line 200: time goes back}
} -result ok

check no-header "a record without a header fails on line 1" -body {
    set name [tcltest::makeFile " 0.0 -0.4 0.4\n 1.0e-11 0.4 -0.4" noheader.txt]
    failsWith [runMeasure $name] {line 1: expected a header}
} -result ok

# arguments
check usage "no file is a usage error" -body {
    set result [runMeasure]
    list [dict get $result exit] [string match "usage:*" [dict get $result stderr]]
} -result {2 1}

check bad-periods "PERIODS must be a positive integer" -body {
    set zero [runMeasure [caseFile iq_lag92.txt] 0]
    set text [runMeasure [caseFile iq_lag92.txt] many]
    list [dict get $zero exit] [dict get $text exit]
} -result {2 2}

# falling edges, fundamental and duty cycles
# The records with samples at every corner have exact answers (tests/cases/make_iq_cases.tcl), so their
# tolerances are 0.01 degree and 0.01 %. The plain records are sampled 16 times a period, and the straight
# line between samples cuts the trapezoid's corners, which moves the fundamental by up to 0.03 degree.
check lag92-falling "Q lagging I by 92 degrees reads +2 on falling edges" -body {
    near [runMeasure [caseFile iq_lag92.txt]] phase_err_fall_deg 2.0 0.01
} -result ok

check lag88-falling "Q lagging I by 88 degrees reads -2 on falling edges" -body {
    near [runMeasure [caseFile iq_lag88.txt]] phase_err_fall_deg -2.0 0.01
} -result ok

check duty-falling "Q high 40 %, lagging 92 degrees: falling edges 36 degrees early read -34" -body {
    near [runMeasure [caseFile iq_duty.txt]] phase_err_fall_deg -34.0 0.05
} -result ok

check duty-fundamental "Q high 40 %, lagging 92 degrees: the fundamental 18 degrees early reads -16" -body {
    near [runMeasure [caseFile iq_duty.txt]] phase_err_fund_deg -16.0 0.05
} -result ok

check duty-cycles "Q high 40 %, I high 50 %" -body {
    nearEach [runMeasure [caseFile iq_duty.txt]] {duty_i_pct 50.0 0.05 duty_q_pct 40.0 0.05}
} -result ok

check swapped-falling-fundamental "I and Q swapped read 180 on falling edges and the fundamental" -body {
    set result [runMeasure [caseFile iq_swapped.txt]]
    set values {}
    foreach name {phase_err_fall_deg phase_err_fund_deg} {
        set value [figure $result $name]
        lappend values [expr {[string is double -strict $value] && abs(abs($value) - 180.0) <= 0.05 ? "ok" : $value}]
    }
    set values
} -result {ok ok}

check exact-lag92 "exact trapezoids, Q lagging 92 degrees: +2 on every figure, 50 % each" -body {
    nearEach [runMeasure [caseFile iq_exact_lag92.txt]] {
        phase_err_deg 2.0 0.01 phase_err_fall_deg 2.0 0.01 phase_err_fund_deg 2.0 0.01
        duty_i_pct 50.0 0.01 duty_q_pct 50.0 0.01
    }
} -result ok

check exact-lag88 "exact trapezoids, Q lagging 88 degrees: -2 on every figure" -body {
    nearEach [runMeasure [caseFile iq_exact_lag88.txt]] {
        phase_err_deg -2.0 0.01 phase_err_fall_deg -2.0 0.01 phase_err_fund_deg -2.0 0.01
    }
} -result ok

check q-duty48-edges "Q high 48 %, lagging 92 degrees: rising +2, falling -5.2" -body {
    nearEach [runMeasure [caseFile iq_q_duty48_lag92.txt]] {phase_err_deg 2.0 0.01 phase_err_fall_deg -5.2 0.01}
} -result ok

check q-duty48-fundamental "Q high 48 %, lagging 92 degrees: fundamental -1.6" -body {
    near [runMeasure [caseFile iq_q_duty48_lag92.txt]] phase_err_fund_deg -1.6 0.01
} -result ok

check q-duty48-cycles "Q high 48 %, I high 50 %" -body {
    nearEach [runMeasure [caseFile iq_q_duty48_lag92.txt]] {duty_i_pct 50.0 0.01 duty_q_pct 48.0 0.01}
} -result ok

check i-duty49-edges "I high 49 %, Q lagging 88 degrees: rising -2, falling +1.6" -body {
    nearEach [runMeasure [caseFile iq_i_duty49_lag88.txt]] {phase_err_deg -2.0 0.01 phase_err_fall_deg 1.6 0.01}
} -result ok

check i-duty49-fundamental "I high 49 %, Q lagging 88 degrees: fundamental -0.2" -body {
    near [runMeasure [caseFile iq_i_duty49_lag88.txt]] phase_err_fund_deg -0.2 0.01
} -result ok

check i-duty49-cycles "I high 49 %, Q high 50 %" -body {
    nearEach [runMeasure [caseFile iq_i_duty49_lag88.txt]] {duty_i_pct 49.0 0.01 duty_q_pct 50.0 0.01}
} -result ok

check q-offset-edges "Q 40 mV high, lagging 92 degrees: rising -2.5, falling +6.5" -body {
    nearEach [runMeasure [caseFile iq_q_offset_lag92.txt]] {phase_err_deg -2.5 0.01 phase_err_fall_deg 6.5 0.01}
} -result ok

check q-offset-fundamental "an offset of Q leaves the fundamental at +2" -body {
    near [runMeasure [caseFile iq_q_offset_lag92.txt]] phase_err_fund_deg 2.0 0.01
} -result ok

check q-offset-cycles "Q 40 mV high is high 52.5 %" -body {
    nearEach [runMeasure [caseFile iq_q_offset_lag92.txt]] {duty_i_pct 50.0 0.01 duty_q_pct 52.5 0.01}
} -result ok

check i-offset-edges "I 40 mV low, Q lagging 88 degrees: rising -6.5, falling +2.5" -body {
    nearEach [runMeasure [caseFile iq_i_offset_lag88.txt]] {phase_err_deg -6.5 0.01 phase_err_fall_deg 2.5 0.01}
} -result ok

check i-offset-fundamental "an offset of I leaves the fundamental at -2" -body {
    near [runMeasure [caseFile iq_i_offset_lag88.txt]] phase_err_fund_deg -2.0 0.01
} -result ok

check i-offset-cycles "I 40 mV low is high 47.5 %" -body {
    nearEach [runMeasure [caseFile iq_i_offset_lag88.txt]] {duty_i_pct 47.5 0.01 duty_q_pct 50.0 0.01}
} -result ok

# A sum over samples that ignores the uneven steps reads about -3.13 here.
check uneven-fundamental "strongly uneven steps at 2.1 GHz, Q high 47 %: fundamental -3.4" -body {
    near [runMeasure [caseFile iq_exact_uneven.txt]] phase_err_fund_deg -3.4 0.01
} -result ok

check uneven-edges-cycles "strongly uneven steps: rising +2, falling -8.8, Q high 47 %" -body {
    nearEach [runMeasure [caseFile iq_exact_uneven.txt]] {
        phase_err_deg 2.0 0.01 phase_err_fall_deg -8.8 0.01 duty_i_pct 50.0 0.01 duty_q_pct 47.0 0.01
    }
} -result ok

# drift: the rising-edge error over the last 20 periods less that over the 20 before them
check settled-drift "a steady lag of 92 degrees drifts by 0" -body {
    near [runMeasure [caseFile iq_lag92.txt]] phase_drift_deg 0.0 0.001
} -result ok

check drift-up "a lag rising 0.01 degree a cycle: drift +0.2, error +2.3376" -body {
    nearEach [runMeasure [caseFile iq_drift_up.txt]] {phase_drift_deg 0.2 0.002 phase_err_deg 2.3376 0.001}
} -result ok

check drift-down "a lag falling 0.01 degree a cycle: drift -0.2, error -2.3374" -body {
    nearEach [runMeasure [caseFile iq_drift_down.txt]] {phase_drift_deg -0.2 0.002 phase_err_deg -2.3374 0.001}
} -result ok

check drift-step "a lag of 120 degrees up to crossing 6 of 45: the earlier window reads 6.2, drift -4.2" -body {
    nearEach [runMeasure [caseFile iq_settling.txt]] {phase_drift_deg -4.2 0.002 phase_err_deg 2.0 0.001}
} -result ok

check drift-rising-edges "Q's falling edges drifting leave the rising edges' drift at 0" -body {
    set result [runMeasure [caseFile iq_duty_drift.txt]]
    list [near $result phase_drift_deg 0.0 0.001] [expr {[figure $result phase_err_fall_deg] < -4.0}]
} -result {ok 1}

# committed records match their generator
check cases-current "the committed records are what the generator writes" -body {
    set directory [file join [tcltest::temporaryDirectory] generated_cases]
    file delete -force $directory
    file mkdir $directory
    exec [info nameofexecutable] $generator $directory
    set differences {}
    foreach path [lsort [glob -directory $directory *.txt]] {
        set name [file tail $path]
        set channel [open $path]
        set generated [read $channel]
        close $channel
        if {![file exists [caseFile $name]]} {
            lappend differences "$name not committed"
            continue
        }
        set channel [open [caseFile $name]]
        set committed [read $channel]
        close $channel
        if {$generated ne $committed} {
            lappend differences "$name differs"
        }
    }
    file delete -force $directory
    expr {[llength $differences] == 0 ? "ok" : $differences}
} -result ok

# summary
summary test_iq_phase
