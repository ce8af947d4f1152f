# make_iq_cases: synthetic I/Q records for the phase measurement

# Each record is differential I and Q in the ngspice wrdata layout (wr_singlescale, wr_vecnames).
# The waveform is a CML-like trapezoid with linear edges a quarter period long, so linear interpolation
# between samples finds its zero crossings exactly and each record has an exact answer.

# Records go beside this script, or into the folder given as the one argument.
set generator "tests/cases/make_iq_cases.tcl"
set directory [file dirname [info script]]
if {$argc == 1} {
    set directory [lindex $argv 0]
}
set amplitude 0.4
set samplesPerPeriod 16

# trapezoid with its rising zero crossing at whole cycles and its falling one at the duty cycle
proc trapezoid {phase amplitude duty} {
    set p [expr {$phase - floor($phase)}]
    if {$p >= (1.0 + $duty) / 2.0} {
        set p [expr {$p - 1.0}]
    }
    set edge [expr {min($p, $duty - $p) / 0.125}]
    return [expr {$amplitude * max(-1.0, min(1.0, $edge))}]
}

# One signal: frequency in GHz, lag in degrees behind I's reference, and optional changes:
#   duty    share of the period spent above zero (0.5 unless given)
#   jitter  degrees added on even cycles and taken off on odd ones, switched on the flat top
#   stall   cycles after which the signal stays high
#   settle  {cycles lag}: the lag used before that many cycles of the reference
#   offset  volts added to the whole signal, which moves its crossings but not its fundamental
#   drift   degrees per cycle of the reference added to the lag, so that the lag moves steadily
#   dutydrift  share of the period added to the duty cycle per cycle of the reference
proc signal {time spec} {
    global amplitude
    set frequency [dict get $spec frequency]
    set lag [dict get $spec lag]
    set reference [expr {$frequency * 1e9 * $time - 0.3}]
    if {[dict exists $spec settle]} {
        lassign [dict get $spec settle] settleCycles settleLag
        if {$reference < $settleCycles + 0.5} {
            set lag $settleLag
        }
    }
    if {[dict exists $spec drift]} {
        set lag [expr {$lag + [dict get $spec drift] * $reference}]
    }
    set phase [expr {$reference - $lag / 360.0}]
    if {[dict exists $spec stall] && $phase > [dict get $spec stall] + 0.25} {
        return $amplitude
    }
    if {[dict exists $spec jitter]} {
        set cycle [expr {int(floor($phase - 0.25))}]
        set sign [expr {$cycle % 2 == 0 ? 1.0 : -1.0}]
        set phase [expr {$phase + $sign * [dict get $spec jitter] / 360.0}]
    }
    set duty 0.5
    if {[dict exists $spec duty]} {
        set duty [dict get $spec duty]
    }
    if {[dict exists $spec dutydrift]} {
        set duty [expr {$duty + [dict get $spec dutydrift] * $reference}]
    }
    set offset 0.0
    if {[dict exists $spec offset]} {
        set offset [dict get $spec offset]
    }
    return [expr {[trapezoid $phase $amplitude $duty] + $offset}]
}

# times of the trapezoid's corners, for a signal with no settle, stall or jitter
# With a sample at every corner the straight line between samples is the trapezoid itself, so its
# fundamental, its crossings and its duty cycle all have exact answers.
proc cornerTimes {spec stop} {
    set frequency [expr {[dict get $spec frequency] * 1e9}]
    set lag [dict get $spec lag]
    set duty 0.5
    if {[dict exists $spec duty]} {
        set duty [dict get $spec duty]
    }
    set times {}
    set cycles [expr {int(ceil($stop * $frequency)) + 2}]
    for {set cycle -1} {$cycle <= $cycles} {incr cycle} {
        foreach corner [list -0.125 0.125 [expr {$duty - 0.125}] [expr {$duty + 0.125}]] {
            set time [expr {($cycle + $corner + $lag / 360.0 + 0.3) / $frequency}]
            if {$time > 0.0 && $time < $stop} {
                lappend times $time
            }
        }
    }
    return $times
}

# uniform or uneven sample times with every corner of both signals added
proc exactTimes {iSpec qSpec periods pattern} {
    set times [sampleTimes [dict get $iSpec frequency] $periods $pattern]
    set stop [lindex $times end]
    set all [lsort -real [concat $times [cornerTimes $iSpec $stop] [cornerTimes $qSpec $stop]]]
    set step [expr {1.0 / ([dict get $iSpec frequency] * 1e9)}]
    set merged [list [lindex $all 0]]
    foreach time [lrange $all 1 end] {
        if {$time - [lindex $merged end] > 1e-6 * $step} {
            lappend merged $time
        }
    }
    return $merged
}

# sample times: uniform, or cycling through a fixed pattern of uneven steps
proc sampleTimes {frequency periods pattern} {
    global samplesPerPeriod
    set step [expr {1.0 / ($frequency * 1e9) / $samplesPerPeriod}]
    set count [expr {$periods * $samplesPerPeriod}]
    set times {}
    set time 0.0
    for {set k 0} {$k < $count} {incr k} {
        lappend times $time
        set factor [lindex $pattern [expr {$k % [llength $pattern]}]]
        set time [expr {$time + $factor * $step}]
    }
    return $times
}

# Write a record. A damage is {line text}: that line of the file is replaced by the text. With corners
# set to 1, a sample is added at every corner of both trapezoids.
proc writeCase {name periods iSpec qSpec {pattern {1.0}} {damage {}} {corners 0}} {
    global directory generator
    set lines [list "# generated by $generator; do not edit"]
    lappend lines [format " %-15s %-15s %-15s" time vi vq]
    if {$corners} {
        set times [exactTimes $iSpec $qSpec $periods $pattern]
    } else {
        set times [sampleTimes [dict get $iSpec frequency] $periods $pattern]
    }
    foreach time $times {
        lappend lines [format "% .8e % .8e % .8e " $time [signal $time $iSpec] [signal $time $qSpec]]
    }
    if {[llength $damage] == 2} {
        lassign $damage lineNumber text
        lset lines [expr {$lineNumber - 1}] $text
    }
    set channel [open [file join $directory $name] w]
    puts $channel [join $lines "\n"]
    close $channel
    puts "make_iq_cases: $name, [expr {[llength $lines] - 2}] rows"
}

# Records hold 45 periods: 45 rising crossings of I, enough for the last 20 periods and the 20 before them.

# quadrature with a known error
set i2 {frequency 2.0 lag 0}
writeCase iq_lag92.txt 45 $i2 {frequency 2.0 lag 92}
writeCase iq_lag88.txt 45 $i2 {frequency 2.0 lag 88}

# I and Q swapped: Q lags I by 270 degrees, by 268 and by 272
writeCase iq_swapped.txt 45 {frequency 2.0 lag 90} {frequency 2.0 lag 0 jitter 1.0}
writeCase iq_swapped_lag92.txt 45 {frequency 2.0 lag 92} $i2
writeCase iq_swapped_lag88.txt 45 {frequency 2.0 lag 88} $i2

# Q high for 40 % of the period: its falling edges are 36 degrees early, so only rising edges read +2
writeCase iq_duty.txt 45 $i2 {frequency 2.0 lag 92 duty 0.4}

# uneven time steps at 2.1 GHz
writeCase iq_nonuniform.txt 45 {frequency 2.1 lag 0} {frequency 2.1 lag 92} {0.35 1.65 0.9 1.1 0.6 1.4}

# a lag that settles before the last 20 periods: I's crossings 0 to 6 see 120 degrees, so the earlier
# window (crossings 4 to 23) holds three at +30 and seventeen at +2, a mean of 6.2, and the drift is -4.2
writeCase iq_settling.txt 45 $i2 {frequency 2.0 lag 92 settle {6 120}}

# too few crossings: a short record, one long enough for one window but not two, then I or Q stalled after
# 10 cycles
writeCase iq_short.txt 15 $i2 {frequency 2.0 lag 92}
writeCase iq_one_window.txt 30 $i2 {frequency 2.0 lag 92}
writeCase iq_i_stalled.txt 45 {frequency 2.0 lag 0 stall 10} {frequency 2.0 lag 92}
writeCase iq_q_stalled.txt 45 $i2 {frequency 2.0 lag 92 stall 10}

# I and Q periods 1 % apart, then 0.2 % apart, each way round
writeCase iq_q_fast.txt 45 $i2 {frequency 2.02 lag 90}
writeCase iq_i_fast.txt 45 {frequency 2.02 lag 0} {frequency 2.0 lag 90}
writeCase iq_q_near.txt 45 $i2 {frequency 2.004 lag 90}
writeCase iq_i_near.txt 45 {frequency 2.004 lag 0} {frequency 2.0 lag 90}

# garbled records
writeCase iq_garbled_columns.txt 45 $i2 {frequency 2.0 lag 92} {1.0} {57 " 1.71875000e-09  3.00000000e-01 "}
writeCase iq_garbled_number.txt 45 $i2 {frequency 2.0 lag 92} {1.0} {120 " 3.68750000e-09  4.00000000e-01 -2.5000000e-0l "}
writeCase iq_garbled_nan.txt 45 $i2 {frequency 2.0 lag 92} {1.0} {150 " 4.59375000e-09 -nan  4.00000000e-01 "}
writeCase iq_time_back.txt 45 $i2 {frequency 2.0 lag 92} {1.0} {200 " 1.00000000e-09  4.00000000e-01  4.00000000e-01 "}

# samples at every corner: exact answers for the fundamental as well as the edges
# Each trapezoid is symmetric about the middle of its high part, so its fundamental peaks there: a duty
# error d moves the falling edge by d and the fundamental by d/2 of a period; an offset moves the rising
# and falling edges by equal and opposite amounts and leaves the fundamental where it was.
writeCase iq_exact_lag92.txt 45 $i2 {frequency 2.0 lag 92} {1.0} {} 1
writeCase iq_exact_lag88.txt 45 $i2 {frequency 2.0 lag 88} {1.0} {} 1

# Q lagging 92 degrees and high 48 %: rising +2, falling -5.2, fundamental -1.6
writeCase iq_q_duty48_lag92.txt 45 $i2 {frequency 2.0 lag 92 duty 0.48} {1.0} {} 1

# I high 49 %, Q lagging 88 degrees: rising -2, falling +1.6, fundamental -0.2
writeCase iq_i_duty49_lag88.txt 45 {frequency 2.0 lag 0 duty 0.49} {frequency 2.0 lag 88} {1.0} {} 1

# Q lagging 92 degrees, 40 mV above zero: rising -2.5, falling +6.5, fundamental +2, Q high 52.5 %
writeCase iq_q_offset_lag92.txt 45 $i2 {frequency 2.0 lag 92 offset 0.04} {1.0} {} 1

# I 40 mV below zero, Q lagging 88 degrees: rising -6.5, falling +2.5, fundamental -2, I high 47.5 %
writeCase iq_i_offset_lag88.txt 45 {frequency 2.0 lag 0 offset -0.04} {frequency 2.0 lag 88} {1.0} {} 1

# strongly uneven steps at 2.1 GHz, Q lagging 92 degrees and high 47 %: rising +2, falling -8.8,
# fundamental -3.4
writeCase iq_exact_uneven.txt 45 {frequency 2.1 lag 0} {frequency 2.1 lag 92 duty 0.47} {0.2 1.8 0.5 1.5 0.3 1.7} {} 1

# a lag moving steadily by 0.01 degree per cycle, up and down: the last window's error is the lag at its
# mean crossing 33.5 less 90, plus lag times 0.01/360 from Q's slightly longer period (+2.3376 and
# -2.3374), and the earlier window's, ten crossings before, lies 0.2 degree away
writeCase iq_drift_up.txt 45 $i2 {frequency 2.0 lag 92 drift 0.01}
writeCase iq_drift_down.txt 45 $i2 {frequency 2.0 lag 88 drift -0.01}

# Q's duty cycle falling by 0.05 % a cycle: its falling edges move, its rising edges do not, so the rising
# edges' drift is 0
writeCase iq_duty_drift.txt 45 $i2 {frequency 2.0 lag 92 dutydrift -0.0005}
