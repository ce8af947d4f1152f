# test_model: tests of the model fit and of the model in Icarus

package require tcltest 2
tcltest::configure -verbose {start pass fail skip error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases]
source [file join $root model pinqo_fit.tcl]
cd $root

set pi [expr {acos(-1.0)}]
set inductance 2.0e-9

# 'ok' when value is within tolerance of expected, else what was found
proc near {label value expected tolerance} {
    if {![string is double -strict $value]} {
        return "$label = $value, not a number"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$label = $value, expected $expected +- $tolerance"
}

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

# tank points {band vtune fvco flo swing divides} from known capacitances; codes maps band to bank cells
proc knownTank {cFixed cUnit cVaractor centre width {codes {0 1 2 3}}} {
    set points {}
    foreach band {0 1 2 3} {
        foreach vtune {0.2 0.5 0.8 1.1 1.3 1.6} {
            set step [expr {(1.0 + tanh(($vtune - $centre) / $width)) / 2.0}]
            set capacitance [expr {$cFixed + [lindex $codes $band] * $cUnit + $step * $cVaractor}]
            set fvco [expr {1.0 / (2.0 * $::pi * sqrt($::inductance * $capacitance))}]
            lappend points [list $band $vtune $fvco [expr {$fvco / 2.0}] 0.65 1]
        }
    }
    return $points
}

# tank fit: known answers
check tank-known "the fit recovers known tank capacitances and step" -body {
    set fit [pinqo_fit::tank [knownTank 650e-15 80e-15 280e-15 1.36 0.37] $inductance]
    set results {}
    lappend results [near C_FIXED [dict get $fit C_FIXED] 650e-15 2e-15]
    lappend results [near C_UNIT [dict get $fit C_UNIT] 80e-15 0.5e-15]
    lappend results [near C_VARACTOR [dict get $fit C_VARACTOR] 280e-15 3e-15]
    lappend results [near V_CENTRE [dict get $fit V_CENTRE] 1.36 0.005]
    lappend results [near V_WIDTH [dict get $fit V_WIDTH] 0.37 0.01]
    lappend results [near rms [dict get $fit rms] 0.0 1e-4]
    lsort -unique $results
} -result ok

check tank-known-other "the fit recovers a second, different tank" -body {
    set fit [pinqo_fit::tank [knownTank 500e-15 120e-15 150e-15 0.9 0.2] $inductance]
    set results {}
    lappend results [near C_FIXED [dict get $fit C_FIXED] 500e-15 2e-15]
    lappend results [near C_UNIT [dict get $fit C_UNIT] 120e-15 0.5e-15]
    lappend results [near C_VARACTOR [dict get $fit C_VARACTOR] 150e-15 3e-15]
    lappend results [near V_CENTRE [dict get $fit V_CENTRE] 0.9 0.005]
    lappend results [near V_WIDTH [dict get $fit V_WIDTH] 0.2 0.01]
    lsort -unique $results
} -result ok

check tank-swapped-bits "a bank stepping 0 2 1 3 cells cannot be fitted with binary weights" -body {
    set fit [pinqo_fit::tank [knownTank 650e-15 80e-15 280e-15 1.36 0.37 {0 2 1 3}] $inductance]
    expr {[dict get $fit rms] > 0.03 ? "ok" : "rms [dict get $fit rms] is small"}
} -result ok

check tank-few-points "a fit of four points fails" -body {
    failsWith {pinqo_fit::tank [lrange [knownTank 650e-15 80e-15 280e-15 1.36 0.37] 0 3] $inductance} {at least 5}
} -result ok

check tank-one-band "a fit of one band fails" -body {
    failsWith {pinqo_fit::tank [lrange [knownTank 650e-15 80e-15 280e-15 1.36 0.37] 0 5] $inductance} {two bands}
} -result ok

check tank-dead-point "a point with no frequency fails" -body {
    set points [knownTank 650e-15 80e-15 280e-15 1.36 0.37]
    lset points 3 2 -1
    failsWith {pinqo_fit::tank $points $inductance} {no frequency}
} -result ok

# swing fit: known lines of either slope
proc swingPoints {atTwo slope} {
    set points {}
    foreach flo {1.7e9 1.85e9 2.0e9 2.1e9 2.2e9} {
        lappend points [list 0 0.5 [expr {2 * $flo}] $flo [expr {$atTwo + $slope * ($flo - 2.0e9)}] 1]
    }
    return $points
}
check swing-falling "a swing falling with frequency is recovered" -body {
    lassign [pinqo_fit::swing [swingPoints 0.66 -1.6e-10]] atTwo slope
    list [near swing $atTwo 0.66 1e-6] [near slope $slope -1.6e-10 1e-13]
} -result {ok ok}
check swing-rising "a swing rising with frequency is recovered" -body {
    lassign [pinqo_fit::swing [swingPoints 0.60 0.8e-10]] atTwo slope
    list [near swing $atTwo 0.60 1e-6] [near slope $slope 0.8e-10 1e-13]
} -result {ok ok}
check swing-one-frequency "a swing fit at one frequency fails" -body {
    set points {{0 0.2 4e9 2e9 0.6 1} {1 0.2 4e9 2e9 0.7 1}}
    failsWith {pinqo_fit::swing $points} {no spread}
} -result ok

# errors and the worst of them, in both orders
check errors-sign "model 1 % high and 1 % low read +1 and -1" -body {
    set transistors {{0 0.2 4e9 2.0e9 0.6 1} {1 0.5 3.8e9 1.9e9 0.6 1}}
    set model {{0 0.2 2.02e9 0.6 0} {1 0.5 1.881e9 0.66 0}}
    set errors [pinqo_fit::errors $transistors $model]
    list [near error0 [lindex $errors 0 0] 1.0 1e-9] [near error1 [lindex $errors 1 0] -1.0 1e-9] \
        [near swing1 [lindex $errors 1 1] 10.0 1e-9]
} -result {ok ok ok}
check errors-point-mismatch "points that do not match fail" -body {
    failsWith {pinqo_fit::errors {{0 0.2 4e9 2e9 0.6 1}} {{1 0.2 2e9 0.6 0}}} {met by model point}
} -result ok
check errors-count "unequal point counts fail" -body {
    failsWith {pinqo_fit::errors {{0 0.2 4e9 2e9 0.6 1}} {}} {against 0 model points}
} -result ok
check worst-negative-last "the worst is the largest magnitude, negative last" -body {
    pinqo_fit::worstOf {0.5 0.2 -0.8}
} -result -0.8
check worst-negative-first "the worst is the largest magnitude, negative first" -body {
    pinqo_fit::worstOf {-0.8 0.2 0.5}
} -result -0.8
check worst-positive "a positive worst keeps its sign" -body {
    pinqo_fit::worstOf {-0.5 0.8}
} -result 0.8
check worst-empty "no values fail" -body {
    failsWith {pinqo_fit::worstOf {}} {no values}
} -result ok

# transistor point records
proc caseFile {name} {
    return [file join $::cases $name]
}
check points-good "a record of three points is read" -body {
    set points [pinqo_fit::readPoints [caseFile model_points_good.txt] 3]
    list [llength $points] [lindex $points 1 0] [near vtune [lindex $points 1 1] 0.95 1e-12] \
        [near fvco [lindex $points 2 2] 3.8e9 1.0] [near swing [lindex $points 0 4] 0.65 1e-12]
} -result {3 0 ok ok ok}
check points-garbled-number "a garbled number fails" -body {
    failsWith {pinqo_fit::readPoints [caseFile model_points_garbled.txt] 3} {unreadable point line}
} -result ok
check points-no-done "a record cut short fails" -body {
    failsWith {pinqo_fit::readPoints [caseFile model_points_cut.txt] 3} {done line missing}
} -result ok
check points-count "a record of fewer points than asked fails" -body {
    failsWith {pinqo_fit::readPoints [caseFile model_points_good.txt] 4} {4 points asked, 3 printed}
} -result ok
check points-missing "a missing record fails" -body {
    failsWith {pinqo_fit::readPoints [caseFile model_points_none.txt] 3} {cannot read}
} -result ok

# the model in Icarus with known parameters
set folder [file join $root build test_model]
file delete -force $folder
file mkdir $folder
proc modelRun {name parameters points} {
    set directory [file join $::folder $name]
    file mkdir $directory
    pinqo_fit::writeParameters [file join $directory pinqo_lo_params.svh] "test parameters" $parameters
    return [pinqo_fit::runModel $directory $name $points $::root]
}
set plain [dict create L_TANK 2.0e-9 C_FIXED 1.0e-12 C_UNIT 100e-15 C_VARACTOR 200e-15 V_CENTRE 1.0 V_WIDTH 0.2 \
    IQ_ERROR_DEG 2.0 SWING 0.6 SWING_SLOPE 0.0]
proc expectedLo {capacitance} {
    return [expr {1.0 / (2.0 * $::pi * sqrt(2.0e-9 * $capacitance)) / 2.0}]
}
check model-bands "the model's LO frequency in each band, binary weighted, at the step's centre" -body {
    set results [modelRun bands $plain {{0 1.0} {1 1.0} {2 1.0} {3 1.0}}]
    set checks {}
    foreach result $results code {0 1 2 3} {
        set expected [expectedLo [expr {1.1e-12 + $code * 100e-15}]]
        lappend checks [near "f_LO band $code" [lindex $result 2] $expected [expr {1e-5 * $expected}]]
    }
    lsort -unique $checks
} -result ok
check model-varactor "the varactor step's ends and its direction" -body {
    set results [modelRun varactor $plain {{0 0.2} {0 1.6}}]
    set low [expectedLo [expr {1.0e-12 + 200e-15 * (1 + tanh(-4.0)) / 2}]]
    set high [expectedLo [expr {1.0e-12 + 200e-15 * (1 + tanh(3.0)) / 2}]]
    list [near "f_LO at 0.2 V" [lindex $results 0 2] $low [expr {1e-5 * $low}]] \
        [near "f_LO at 1.6 V" [lindex $results 1 2] $high [expr {1e-5 * $high}]]
} -result {ok ok}
check model-iq-lag "Q lagging by 92 degrees reads +2, and the swing is the parameter's" -body {
    set result [lindex [modelRun lag $plain {{1 0.5}}] 0]
    list [near iq [lindex $result 4] 2.0 0.01] [near swing [lindex $result 3] 0.6 0.001]
} -result {ok ok}
check model-iq-lead "Q lagging by 88 degrees reads -2" -body {
    set result [lindex [modelRun lead [dict replace $plain IQ_ERROR_DEG -2.0] {{1 0.5}}] 0]
    near iq [lindex $result 4] -2.0 0.01
} -result ok
check model-swing-slope "the swing follows its slope" -body {
    set parameters [dict replace $plain SWING_SLOPE -1.0e-10]
    set result [lindex [modelRun slope $parameters {{0 0.2}}] 0]
    set expected [expr {0.6 - 1.0e-10 * ([lindex $result 2] - 2.0e9)}]
    near swing [lindex $result 3] $expected 0.001
} -result ok
check model-no-parameter "a parameter file without C_UNIT fails" -body {
    failsWith {modelRun missing [dict remove $plain C_UNIT] {{0 0.2}}} {no value for the model parameter C_UNIT}
} -result ok

# summary
summary test_model
