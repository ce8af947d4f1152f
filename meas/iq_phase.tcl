# iq_phase: I/Q phase error from a wrdata record

set usage "usage: tclsh meas/iq_phase.tcl FILE ?PERIODS?"
set periodTolerance 0.005

proc fail {message} {
    puts stderr "iq_phase: error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "iq_phase: $message"
}

# rising zero crossings by linear interpolation
proc risingCrossings {times values} {
    set crossings {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previousValue < 0 && $value >= 0} {
            lappend crossings [expr {$previousTime - $previousValue * ($time - $previousTime) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $crossings
}

# falling zero crossings, the mirror of the rising ones
proc fallingCrossings {times values} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [risingCrossings $times $negated]
}

proc wrap {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    } elseif {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# phase of the next Q crossing after each I crossing, in degrees of the period, less 90
# Positive means that Q lags I by more than 90 degrees.
proc edgeErrors {edge iTimes qCrossings period} {
    set errors {}
    foreach iTime $iTimes {
        set qTime {}
        foreach candidate $qCrossings {
            if {$candidate > $iTime} {
                set qTime $candidate
                break
            }
        }
        if {$qTime eq {}} {
            fail [format "no %s crossing of Q after the I crossing at %.6g s" $edge $iTime]
        }
        lappend errors [wrap [expr {($qTime - $iTime) / $period * 360.0 - 90.0}]]
    }
    return $errors
}

# mean error, unwrapped against the first period
# Errors near +-180 degrees (I and Q swapped) would cancel in a plain mean; each is taken within 180
# degrees of the first before averaging, and the mean is wrapped into (-180, 180].
proc meanError {errors} {
    set reference [lindex $errors 0]
    set sum 0.0
    foreach error $errors {
        set sum [expr {$sum + $reference + [wrap [expr {$error - $reference}]]}]
    }
    return [wrap [expr {$sum / [llength $errors]}]]
}

# the samples of one signal inside a window, the ends interpolated, as a list of time and value pairs
proc windowPoints {times values start stop} {
    set points {}
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {}} {
            foreach edge [list $start $stop] {
                if {$previousTime < $edge && $time > $edge} {
                    lappend points [list $edge [expr {$previousValue + ($value - $previousValue) * ($edge - $previousTime) / ($time - $previousTime)}]]
                }
            }
        }
        if {$time >= $start && $time <= $stop} {
            lappend points [list $time $value]
        }
        set previousTime $time
        set previousValue $value
    }
    return $points
}

# share of the window above zero, in %, from the straight line between samples
proc dutyCycle {times values start stop} {
    set high 0.0
    set points [windowPoints $times $values $start $stop]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first timeA valueA
        lassign $second timeB valueB
        set length [expr {$timeB - $timeA}]
        if {$valueA >= 0 && $valueB >= 0} {
            set high [expr {$high + $length}]
        } elseif {$valueA >= 0 || $valueB >= 0} {
            set above [expr {$length * max($valueA, $valueB) / abs($valueB - $valueA)}]
            set high [expr {$high + $above}]
        }
    }
    return [expr {100.0 * $high / ($stop - $start)}]
}

# phase of the fundamental in radians, by the exact integral of x(t) exp(-j w t) over the window
# The record is taken as straight between samples, so an uneven time grid is integrated as written.
# A segment of length h starting at t with slope s adds exp(-j w t) (x I0 + s I1), where I0 and I1 are
# the integrals of exp(-j w u) and u exp(-j w u) over 0 to h; short segments use their series.
proc fundamentalPhase {times values start stop frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set points [windowPoints $times $values $start $stop]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first timeA valueA
        lassign $second timeB valueB
        set h [expr {$timeB - $timeA}]
        if {$h <= 0} {
            continue
        }
        set slope [expr {($valueB - $valueA) / $h}]
        set theta [expr {$omega * $h}]
        if {$theta < 1e-2} {
            set t2 [expr {$theta * $theta}]
            set i0Real [expr {$h * (1.0 - $t2 / 6.0)}]
            set i0Imaginary [expr {-$h * $theta * (0.5 - $t2 / 24.0)}]
            set i1Real [expr {$h * $h * (0.5 - $t2 / 8.0)}]
            set i1Imaginary [expr {-$h * $h * $theta * (1.0 / 3.0 - $t2 / 30.0)}]
        } else {
            set i0Real [expr {sin($theta) / $omega}]
            set i0Imaginary [expr {-(1.0 - cos($theta)) / $omega}]
            set i1Real [expr {(cos($theta) + $theta * sin($theta) - 1.0) / ($omega * $omega)}]
            set i1Imaginary [expr {-(sin($theta) - $theta * cos($theta)) / ($omega * $omega)}]
        }
        set segmentReal [expr {$valueA * $i0Real + $slope * $i1Real}]
        set segmentImaginary [expr {$valueA * $i0Imaginary + $slope * $i1Imaginary}]
        set angle [expr {-$omega * ($timeA - $start)}]
        set real [expr {$real + cos($angle) * $segmentReal - sin($angle) * $segmentImaginary}]
        set imaginary [expr {$imaginary + sin($angle) * $segmentReal + cos($angle) * $segmentImaginary}]
    }
    if {$real == 0.0 && $imaginary == 0.0} {
        fail "the fundamental of a signal is zero over the window"
    }
    return [expr {atan2($imaginary, $real)}]
}

# arguments
if {$argc < 1 || $argc > 2} {
    puts stderr $usage
    exit 2
}
set fileName [lindex $argv 0]
set periods 20
if {$argc == 2} {
    set periods [lindex $argv 1]
    if {![string is integer -strict $periods] || $periods < 1} {
        puts stderr "iq_phase: error: PERIODS must be a positive integer, not '$periods'"
        puts stderr $usage
        exit 2
    }
}

# read the record
# The ngspice wrdata layout with wr_singlescale and wr_vecnames: a header line of three names, time
# first, then rows of time, I and Q. Lines beginning with # before the header are skipped, because
# generated test records carry their origin there; ngspice writes none.
if {[catch {open $fileName r} channel]} {
    fail "cannot read $fileName: $channel"
}
if {[catch {read $channel} text]} {
    close $channel
    fail "cannot read $fileName: $text"
}
close $channel

set times {}
set iValues {}
set qValues {}
set headerSeen 0
set lineNumber 0
foreach line [split $text "\n"] {
    incr lineNumber
    set trimmed [string trim $line]
    if {$trimmed eq ""} {
        continue
    }
    if {!$headerSeen} {
        if {[string index $trimmed 0] eq "#"} {
            continue
        }
        set names [regexp -inline -all {\S+} $trimmed]
        if {[llength $names] != 3 || [lindex $names 0] ne "time"} {
            fail "$fileName line $lineNumber: expected a header 'time I Q', found '$trimmed'"
        }
        set headerSeen 1
        continue
    }
    set fields [regexp -inline -all {\S+} $trimmed]
    if {[llength $fields] != 3} {
        fail "$fileName line $lineNumber: expected 3 columns, found [llength $fields]"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
            fail "$fileName line $lineNumber: '$field' is not a number"
        }
    }
    lassign $fields time iValue qValue
    if {[llength $times] > 0 && $time < [lindex $times end]} {
        fail "$fileName line $lineNumber: time goes back"
    }
    lappend times $time
    lappend iValues $iValue
    lappend qValues $qValue
}
if {!$headerSeen} {
    fail "$fileName: no header line"
}
progress "read [llength $times] rows from $fileName"

# crossings in the last PERIODS periods
set iCrossings [risingCrossings $times $iValues]
set qCrossings [risingCrossings $times $qValues]
progress "[llength $iCrossings] rising crossings of I, [llength $qCrossings] of Q"
foreach name {I Q} crossings [list $iCrossings $qCrossings] {
    if {[llength $crossings] < $periods + 1} {
        fail "too few rising crossings of $name: [llength $crossings], need [expr {$periods + 1}] for $periods periods"
    }
}
set iWindow [lrange $iCrossings end-$periods end]
set qWindow [lrange $qCrossings end-$periods end]

# two windows for the drift: the last PERIODS periods and the PERIODS before them
set twoWindows [expr {2 * $periods + 1}]
foreach name {I Q} crossings [list $iCrossings $qCrossings] {
    if {[llength $crossings] < $twoWindows} {
        fail "too few rising crossings of $name for two windows: [llength $crossings], need $twoWindows for twice $periods periods"
    }
}
set iEarlier [lrange $iCrossings end-[expr {2 * $periods}] end-$periods]

# LO period from I, checked against Q
# A divider that divides gives I and Q one period. Mean periods that differ by more than 0.5 % fail the
# run instead of giving a phase, because the phase then drifts through the window.
set iPeriod [expr {([lindex $iWindow end] - [lindex $iWindow 0]) / $periods}]
set qPeriod [expr {([lindex $qWindow end] - [lindex $qWindow 0]) / $periods}]
if {$iPeriod <= 0} {
    fail "the period of I is not positive"
}
set periodMismatch [expr {abs($qPeriod - $iPeriod) / $iPeriod}]
progress [format "period of I %.6g s, of Q %.6g s" $iPeriod $qPeriod]
if {$periodMismatch > $periodTolerance} {
    fail [format "I and Q periods differ by %.3f %% (limit %.1f %%)" [expr {100 * $periodMismatch}] [expr {100 * $periodTolerance}]]
}

# rising-edge error, the rows' figure
set phaseError [meanError [edgeErrors rising [lrange $iWindow 0 end-1] $qCrossings $iPeriod]]

# drift: the same error over the earlier window, each window on its own mean period of I
set earlierPeriod [expr {([lindex $iEarlier end] - [lindex $iEarlier 0]) / $periods}]
set earlierError [meanError [edgeErrors rising [lrange $iEarlier 0 end-1] $qCrossings $earlierPeriod]]
set phaseDrift [wrap [expr {$phaseError - $earlierError}]]

# falling-edge error over the same periods
# Each I falling crossing inside the window of I's rising crossings, against the next falling one of Q.
set iFalling {}
foreach crossing [fallingCrossings $times $iValues] {
    if {$crossing > [lindex $iWindow 0] && $crossing < [lindex $iWindow end]} {
        lappend iFalling $crossing
    }
}
if {[llength $iFalling] != $periods} {
    fail "[llength $iFalling] falling crossings of I in the window of $periods periods"
}
set fallingError [meanError [edgeErrors falling $iFalling [fallingCrossings $times $qValues] $iPeriod]]

# fundamental's error over the same periods of I, both signals in one window
# Q lags I by the phase of I's fundamental less that of Q's.
set windowStart [lindex $iWindow 0]
set windowStop [lindex $iWindow end]
set iPhase [fundamentalPhase $times $iValues $windowStart $windowStop [expr {1.0 / $iPeriod}]]
set qPhase [fundamentalPhase $times $qValues $windowStart $windowStop [expr {1.0 / $iPeriod}]]
set fundamentalError [wrap [expr {($iPhase - $qPhase) * 180.0 / acos(-1.0) - 90.0}]]

# duty cycles, each over its own last periods from rising crossing to rising crossing
set iDuty [dutyCycle $times $iValues [lindex $iWindow 0] [lindex $iWindow end]]
set qDuty [dutyCycle $times $qValues [lindex $qWindow 0] [lindex $qWindow end]]

puts [format "phase_err_deg = %.4f" $phaseError]
puts [format "phase_drift_deg = %.4f" $phaseDrift]
puts [format "f_lo_ghz = %.6f" [expr {1e-9 / $iPeriod}]]
puts [format "phase_err_fall_deg = %.4f" $fallingError]
puts [format "phase_err_fund_deg = %.4f" $fundamentalError]
puts [format "duty_i_pct = %.4f" $iDuty]
puts [format "duty_q_pct = %.4f" $qDuty]
