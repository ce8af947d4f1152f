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

proc wrap {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    } elseif {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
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

# phase of the next Q crossing after each I crossing
# Positive means that Q lags I by more than 90 degrees.
set errors {}
foreach iTime [lrange $iWindow 0 end-1] {
    set qTime {}
    foreach candidate $qCrossings {
        if {$candidate > $iTime} {
            set qTime $candidate
            break
        }
    }
    if {$qTime eq {}} {
        fail [format "no rising crossing of Q after the I crossing at %.6g s" $iTime]
    }
    lappend errors [wrap [expr {($qTime - $iTime) / $iPeriod * 360.0 - 90.0}]]
}

# mean error, unwrapped against the first period
# Errors near +-180 degrees (I and Q swapped) would cancel in a plain mean; each is taken within 180
# degrees of the first before averaging, and the mean is wrapped into (-180, 180].
set reference [lindex $errors 0]
set sum 0.0
foreach error $errors {
    set sum [expr {$sum + $reference + [wrap [expr {$error - $reference}]]}]
}
set phaseError [wrap [expr {$sum / [llength $errors]}]]

puts [format "phase_err_deg = %.4f" $phaseError]
puts [format "f_lo_ghz = %.6f" [expr {1e-9 / $iPeriod}]]
