# Pinqo model fit

# Procedures of benches/model.tcl, sourced by it and by tests/test_model.tcl. Each raises an error on an
# input that it cannot use.

namespace eval pinqo_fit {}

# points printed by benches/model_tank.sp: {band vtune fvco flo swing divides} each, swing the mean of I and Q
proc pinqo_fit::readPoints {fileName count} {
    if {[catch {open $fileName r} channel]} {
        error "cannot read $fileName: $channel"
    }
    set text [read $channel]
    close $channel
    set results {}
    set done -1
    foreach line [split $text "\n"] {
        if {[string match "model point *" $line]} {
            if {![regexp {^model point (\d+) band ([0-3]) vtune (\S+) fvco (\S+) flo (\S+) swing_i (\S+) swing_q (\S+) divides ([01]) cm (\S+)$} \
                    $line -> index band vtune fvco flo swingI swingQ divides cm]} {
                error "$fileName: unreadable point line: $line"
            }
            foreach value [list $vtune $fvco $flo $swingI $swingQ $cm] {
                if {![string is double -strict $value]} {
                    error "$fileName: unreadable point line: $line"
                }
            }
            if {$index != [llength $results]} {
                error "$fileName: point $index out of order"
            }
            lappend results [list $band $vtune $fvco $flo [expr {($swingI + $swingQ) / 2.0}] $divides]
        } elseif {[regexp {^model points done (\d+)$} $line -> done]} {
        }
    }
    if {[llength $results] != $count || $done != $count} {
        error "$fileName: $count points asked, [llength $results] printed, done line [expr {$done < 0 ? "missing" : $done}]"
    }
    return $results
}

# solve a 3x3 system by elimination with pivoting; empty when singular
proc pinqo_fit::solve3 {matrix vector} {
    set a $matrix
    set b $vector
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            return {}
        }
        if {$pivot != $column} {
            set swap [lindex $a $column]
            lset a $column [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $column]
            lset b $column [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set k $column} {$k < 3} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $column $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $column]}]
        }
    }
    set x {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# C_0, C_unit and C_varactor for one centre and width, by least squares in relative capacitance
# Each point's capacitance is matched in relative terms, so every point weighs alike in frequency.
# data: {code vtune capacitance} each. Returns the three capacitances and the sum of squared relative errors.
proc pinqo_fit::capacitances {data centre width} {
    set m {{0 0 0} {0 0 0} {0 0 0}}
    set v {0 0 0}
    foreach point $data {
        lassign $point code vtune capacitance
        set step [expr {(1.0 + tanh(($vtune - $centre) / $width)) / 2.0}]
        set row [list [expr {1.0 / $capacitance}] [expr {$code / $capacitance}] [expr {$step / $capacitance}]]
        for {set j 0} {$j < 3} {incr j} {
            for {set k 0} {$k < 3} {incr k} {
                lset m $j $k [expr {[lindex $m $j $k] + [lindex $row $j] * [lindex $row $k]}]
            }
            lset v $j [expr {[lindex $v $j] + [lindex $row $j]}]
        }
    }
    set x [solve3 $m $v]
    if {$x eq {}} {
        return {}
    }
    set sum 0.0
    foreach point $data {
        lassign $point code vtune capacitance
        set step [expr {(1.0 + tanh(($vtune - $centre) / $width)) / 2.0}]
        set model [expr {[lindex $x 0] + $code * [lindex $x 1] + $step * [lindex $x 2]}]
        set sum [expr {$sum + pow($model / $capacitance - 1.0, 2)}]
    }
    return [concat $x $sum]
}

# the tank's fit from {band vtune fvco ...} points: a grid over the step's centre (0.6 to 2.2 V) and width
# (0.05 to 1.5 V), then a finer grid around the best. Returns a dict of C_FIXED C_UNIT C_VARACTOR V_CENTRE
# V_WIDTH and rms (relative, in C).
proc pinqo_fit::tank {points inductance} {
    if {[llength $points] < 5} {
        error "the tank fit needs at least 5 points, not [llength $points]"
    }
    set codes {}
    set data {}
    foreach point $points {
        lassign $point band vtune fvco
        if {![string is double -strict $fvco] || $fvco <= 0} {
            error "the tank fit has a point with no frequency: $point"
        }
        lappend data [list $band $vtune [expr {1.0 / ($inductance * pow(2.0 * acos(-1.0) * $fvco, 2))}]]
        lappend codes $band
    }
    if {[llength [lsort -unique $codes]] < 2} {
        error "the tank fit needs points in two bands at least"
    }

    set centres {}
    for {set k 0} {$k <= 80} {incr k} {
        lappend centres [expr {0.6 + 0.02 * $k}]
    }
    set widths {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend widths [expr {0.05 * pow(30.0, $k / 40.0)}]
    }
    set best [gridSearch $data $centres $widths {}]
    if {$best eq {}} {
        error "the tank fit found no solution"
    }
    set centres {}
    set widths {}
    for {set k -20} {$k <= 20} {incr k} {
        lappend centres [expr {[lindex $best 0] + 0.001 * $k}]
        lappend widths [expr {[lindex $best 1] * pow(1.09, $k / 20.0)}]
    }
    set best [gridSearch $data $centres $widths $best]
    lassign $best centre width cFixed cUnit cVaractor squares
    set fit [dict create C_FIXED $cFixed C_UNIT $cUnit C_VARACTOR $cVaractor V_CENTRE $centre V_WIDTH $width \
        rms [expr {sqrt($squares / [llength $data])}]]
    foreach name {C_FIXED C_UNIT C_VARACTOR} {
        if {!([dict get $fit $name] > 0)} {
            error "the tank fit gives $name = [dict get $fit $name], not a physical value"
        }
    }
    return $fit
}

proc pinqo_fit::gridSearch {data centres widths best} {
    foreach centre $centres {
        foreach width $widths {
            set fit [capacitances $data $centre $width]
            if {$fit eq {}} {
                continue
            }
            if {$best eq {} || [lindex $fit 3] < [lindex $best 5]} {
                set best [concat $centre $width $fit]
            }
        }
    }
    return $best
}

# swing against LO frequency from {band vtune fvco flo swing ...} points: a straight line about 2 GHz.
# Returns {swing at 2 GHz (V), slope (V/Hz)}.
proc pinqo_fit::swing {points} {
    set n 0
    set sumF 0.0
    set sumS 0.0
    set sumFF 0.0
    set sumFS 0.0
    foreach point $points {
        lassign $point band vtune fvco flo swing
        if {![string is double -strict $flo] || ![string is double -strict $swing] || $flo <= 0} {
            error "the swing fit has an unusable point: $point"
        }
        set offset [expr {$flo - 2.0e9}]
        incr n
        set sumF [expr {$sumF + $offset}]
        set sumS [expr {$sumS + $swing}]
        set sumFF [expr {$sumFF + $offset * $offset}]
        set sumFS [expr {$sumFS + $offset * $swing}]
    }
    set denominator [expr {$n * $sumFF - $sumF * $sumF}]
    if {$n < 2 || $denominator <= 1e-6 * $n * $sumFF} {
        error "the swing fit has no spread of frequency"
    }
    set slope [expr {($n * $sumFS - $sumF * $sumS) / $denominator}]
    return [list [expr {($sumS - $slope * $sumF) / $n}] $slope]
}

# the model's parameter file for benches/model_tb.sv
proc pinqo_fit::writeParameters {fileName title parameters} {
    set channel [open $fileName w]
    puts $channel "// $title"
    foreach name {L_TANK C_FIXED C_UNIT C_VARACTOR V_CENTRE V_WIDTH IQ_ERROR_DEG SWING SWING_SLOPE} {
        if {![dict exists $parameters $name]} {
            close $channel
            error "no value for the model parameter $name"
        }
        puts $channel [format "localparam real %s = %.9e;" $name [dict get $parameters $name]]
    }
    close $channel
}

# run model/pinqo_lo.sv in Icarus at {band vtune} points, with the parameter file in folder; returns
# {band vtune flo swing iq_error_deg} each
proc pinqo_fit::runModel {folder name points {root .}} {
    set pointsFile [file join $folder $name.points]
    set channel [open $pointsFile w]
    set index 0
    foreach point $points {
        puts $channel "$index [lindex $point 0] [lindex $point 1]"
        incr index
    }
    close $channel
    set binary [file join $folder model_tb.vvp]
    if {![file exists $binary]} {
        if {[catch {exec iverilog -g2012 -I $folder -o $binary [file join $root model/pinqo_lo.sv] \
                [file join $root benches/model_tb.sv] 2>@1} message]} {
            error "iverilog failed: $message"
        }
    }
    if {[catch {exec vvp -n $binary +points=$pointsFile 2>@1} text]} {
        error "vvp failed on $name: $text"
    }
    set results {}
    foreach line [split $text "\n"] {
        if {[regexp {^model check (\d+) band (\d) vtune (\S+) flo (\S+) swing (\S+) iq_error_deg (\S+)} \
                $line -> index band vtune flo swing iq]} {
            if {![string is double -strict $flo] || $flo <= 0} {
                error "the model gives no LO frequency: $line"
            }
            lappend results [list $band $vtune $flo $swing $iq]
        } elseif {[string match "model_tb: error*" $line]} {
            error $line
        }
    }
    if {[llength $results] != [llength $points]} {
        error "the model ran [llength $results] of [llength $points] $name points"
    }
    return $results
}

# errors in % of the model against the transistors at the same points: {f_LO error, swing error} each
# transistors: {band vtune fvco flo swing ...}; model: {band vtune flo swing ...}
proc pinqo_fit::errors {transistors model} {
    if {[llength $transistors] != [llength $model] || [llength $model] == 0} {
        error "[llength $transistors] transistor points against [llength $model] model points"
    }
    set errors {}
    foreach transistor $transistors modelled $model {
        lassign $transistor band vtune fvco flo swing
        lassign $modelled modelBand modelVtune modelFlo modelSwing
        if {$band != $modelBand || abs($vtune - $modelVtune) > 1e-9} {
            error "point band $band VTUNE $vtune met by model point band $modelBand VTUNE $modelVtune"
        }
        if {!($flo > 0) || !($swing > 0)} {
            error "transistor point band $band VTUNE $vtune has no LO frequency or swing"
        }
        lappend errors [list [expr {100.0 * ($modelFlo / $flo - 1.0)}] [expr {100.0 * ($modelSwing / $swing - 1.0)}]]
    }
    return $errors
}

# the value of largest magnitude, with its sign
proc pinqo_fit::worstOf {values} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
