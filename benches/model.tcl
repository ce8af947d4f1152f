# model: fit model/pinqo_lo.sv to the transistors and check it at other points

# The sign-off runs this once for each corner, in the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_DIR set. The transistor runs (benches/model_tank.sp) simulate the whole chain, the divider
# core as extracted in the same run. With --sweep the fitted model also runs VTUNE 0.2 to 1.6 V in 10 mV
# steps in every band and writes model_sweep.txt into the run folder.

set usage "usage: tclsh benches/model.tcl ?--sweep?"

proc fail {message} {
    puts "model: error: $message"
    exit 1
}

proc progress {message} {
    puts "model: $message"
    flush stdout
}

source [file join [file dirname [info script]] .. model pinqo_fit.tcl]

# inductor of the tank (cells/pinqo_ind.spice); only L*C matters to the frequency, so the fit's
# capacitances are those that go with this L
set inductance 2.0e-9

# fit and check points: VTUNE in every band
set fitVtunes {0.2 0.5 0.8 1.1 1.3 1.6}
set checkVtunes {0.35 0.95 1.45}
set bands {0 1 2 3}

# the fit point whose I and Q give the model's phase error: band 1, VTUNE 1.1 V (near 2.0 GHz at tt)
set recordBand 1
set recordVtune 1.1

# arguments and environment
set sweep 0
if {$argc == 1 && [lindex $argv 0] eq "--sweep"} {
    set sweep 1
} elseif {$argc != 0} {
    puts $usage
    exit 2
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run through signoff"
    }
}
set root [pwd]
set runDir $::env(SIGNOFF_DIR)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
foreach file [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) benches/model_tank.sp benches/model_tb.sv \
        model/pinqo_lo.sv model/pinqo_fit.tcl meas/iq_phase.tcl] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
foreach tool {ngspice iverilog vvp tclsh} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# write a deck of the transistor runs for a list of points
proc writeDeck {name points recordIndex} {
    global root runDir
    set channel [open benches/model_tank.sp r]
    set template [read $channel]
    close $channel
    set bandList {}
    set vtuneList {}
    foreach point $points {
        lappend bandList [lindex $point 0]
        lappend vtuneList [lindex $point 1]
    }
    set deck [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @ROOT@ $root @BANDS@ [join $bandList " "] @VTUNES@ [join $vtuneList " "] \
        @RECORD@ $recordIndex @RECORDFILE@ [file join $runDir iq_$name.txt]] $template]
    set channel [open [file join $runDir $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# the transistor runs: bands 0 and 1 in one deck, bands 2 and 3 in another, side by side, one thread each
# Each deck holds the fit and check points of its bands, so both take about as long.
set decks {low high}
set deckBands(low) {0 1}
set deckBands(high) {2 3}
foreach deck $decks {
    set deckPoints($deck) {}
    set recordIndex($deck) -1
    foreach band $deckBands($deck) {
        set bandPoints {}
        foreach vtune $fitVtunes {
            lappend bandPoints [list $band $vtune fit]
        }
        foreach vtune $checkVtunes {
            lappend bandPoints [list $band $vtune check]
        }

        # in rising VTUNE, so that each run starts near the common mode of the one before
        foreach point [lsort -real -index 1 $bandPoints] {
            if {$band == $recordBand && [lindex $point 1] == $recordVtune} {
                set recordIndex($deck) [llength $deckPoints($deck)]
            }
            lappend deckPoints($deck) $point
        }
    }
    writeDeck $deck $deckPoints($deck) $recordIndex($deck)
}
progress "transistor runs: [expr {[llength $bands] * [llength $fitVtunes]}] fit points and\
    [expr {[llength $bands] * [llength $checkVtunes]}] check points at corner $corner"

# Each run's output goes to its log as it comes, so that neither pipe fills while the other is read.
proc copyOutput {name pipe log} {
    global running
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        close $log
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            set ::failed($name) $message
        }
        incr running -1
    }
}
set running 0
foreach deck $decks {
    set log [open [file join $runDir $deck.log] w]
    set pipe [open "|ngspice -b [list [file join $runDir $deck.sp]] 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list copyOutput $deck $pipe $log]
    incr running
}
while {$running > 0} {
    vwait running
}
foreach deck $decks {
    if {[info exists failed($deck)]} {
        fail "ngspice failed on $deck.sp: $failed($deck) (see $deck.log)"
    }
}

# results, fit and check points apart, each in its decks' order
set fitResults {}
set checkResults {}
foreach deck $decks {
    if {[catch {pinqo_fit::readPoints [file join $runDir $deck.log] [llength $deckPoints($deck)]} deckResults]} {
        fail $deckResults
    }
    foreach point $deckPoints($deck) result $deckResults {
        if {[lindex $point 2] eq "fit"} {
            lappend fitResults $result
        } else {
            lappend checkResults $result
        }
    }
}
set fitPoints [lmap result $fitResults {lrange $result 0 1}]
set checkPoints [lmap result $checkResults {lrange $result 0 1}]
foreach result [concat $fitResults $checkResults] {
    lassign $result band vtune fvco flo swing divides
    if {$fvco <= 0 || $divides != 1} {
        fail "band $band VTUNE $vtune: the transistors do not oscillate and divide (f_VCO $fvco, divides $divides)"
    }
}
progress "transistor runs done"

# fit the tank and the swing
if {[catch {pinqo_fit::tank $fitResults $inductance} tankFit]} {
    fail $tankFit
}
if {[catch {pinqo_fit::swing $fitResults} swingFit]} {
    fail $swingFit
}
dict with tankFit {}
progress [format "fit: C_0 %.2f fF, C_unit %.2f fF, C_varactor %.2f fF, centre %.4f V, width %.4f V, rms %.3f %% in C" \
    [expr {$C_FIXED * 1e15}] [expr {$C_UNIT * 1e15}] [expr {$C_VARACTOR * 1e15}] $V_CENTRE $V_WIDTH [expr {100.0 * $rms}]]
if {$V_CENTRE <= 0.6 || $V_CENTRE >= 2.2} {
    progress "note: the step's centre $V_CENTRE V lies on the fit's search edge"
}

# phase error of the transistors at the record point (meas/iq_phase.tcl), over its last 10 LO periods:
# the 16 ns run holds about 32, and the script also needs the 10 before them for its drift figure
if {[catch {exec tclsh meas/iq_phase.tcl [file join $runDir iq_low.txt] 10 2>@1} phaseText]} {
    fail "meas/iq_phase.tcl failed: $phaseText"
}
if {![regexp -line {^phase_err_deg = (\S+)$} $phaseText -> iqError] || ![string is double -strict $iqError]} {
    fail "meas/iq_phase.tcl printed no phase_err_deg"
}

# parameter file for the model testbench
set parameters [dict merge $tankFit [dict create L_TANK $inductance IQ_ERROR_DEG $iqError \
    SWING [lindex $swingFit 0] SWING_SLOPE [lindex $swingFit 1]]]
pinqo_fit::writeParameters [file join $runDir pinqo_lo_params.svh] \
    "written by benches/model.tcl, fitted at corner $corner" $parameters

# run the model in Icarus at every fit and check point
proc runModel {name points} {
    if {[catch {pinqo_fit::runModel $::runDir $name $points} results]} {
        fail $results
    }
    return $results
}
set modelFit [runModel fit $fitPoints]
set modelCheck [runModel check $checkPoints]

# compare: LO frequency and swing, transistors against the model
proc compare {transistors model label} {
    if {[catch {pinqo_fit::errors $transistors $model} errors]} {
        fail $errors
    }
    foreach transistor $transistors modelled $model pair $errors {
        lassign $transistor band vtune fvco flo swing
        lassign $modelled modelBand modelVtune modelFlo modelSwing
        puts [format "model: %s band %d VTUNE %.2f V: f_LO %.4f GHz transistors, %.4f GHz model (%+.3f %%),\
            swing %.1f mV and %.1f mV" $label $band $vtune [expr {$flo * 1e-9}] [expr {$modelFlo * 1e-9}] \
            [lindex $pair 0] [expr {$swing * 1e3}] [expr {$modelSwing * 1e3}]]
    }
    return [list [pinqo_fit::worstOf [lmap pair $errors {lindex $pair 0}]] \
        [pinqo_fit::worstOf [lmap pair $errors {lindex $pair 1}]]]
}
lassign [compare $fitResults $modelFit fit] fitError fitSwingError
lassign [compare $checkResults $modelCheck check] checkError checkSwingError

# swings and phase over the check points
set transistorSwing 0.0
set modelSwing 0.0
foreach transistor $checkResults modelled $modelCheck {
    set transistorSwing [expr {$transistorSwing + [lindex $transistor 4] / [llength $checkResults]}]
    set modelSwing [expr {$modelSwing + [lindex $modelled 3] / [llength $checkResults]}]
}
set modelIq [lindex $modelCheck 0 4]

# figures
puts [format "freq_err_pct = %.4f" [expr {abs($checkError)}]]
puts [format "fit_err_pct = %.4f" [expr {abs($fitError)}]]
puts [format "swing_transistors_mv = %.2f" [expr {$transistorSwing * 1e3}]]
puts [format "swing_model_mv = %.2f" [expr {$modelSwing * 1e3}]]
puts [format "swing_err_pct = %.3f" [expr {abs($checkSwingError)}]]
puts [format "iq_transistors_deg = %.4f" $iqError]
puts [format "iq_model_deg = %.4f" $modelIq]
puts [format "c_unit_ff = %.3f" [expr {$C_UNIT * 1e15}]]
puts [format "v_centre_v = %.4f" $V_CENTRE]

# sweep of the fitted model, 10 mV steps
if {$sweep} {
    set sweepPoints {}
    foreach band $bands {
        for {set k 0} {$k <= 140} {incr k} {
            lappend sweepPoints [list $band [format %.2f [expr {0.2 + 0.01 * $k}]]]
        }
    }
    set swept [runModel sweep $sweepPoints]
    set channel [open [file join $runDir model_sweep.txt] w]
    puts $channel "band vtune_v flo_hz swing_v"
    foreach result $swept {
        puts $channel [join [lrange $result 0 3] " "]
    }
    close $channel
    set channel [open [file join $runDir transistor_points.txt] w]
    puts $channel "kind band vtune_v fvco_hz flo_hz swing_v"
    foreach result $fitResults {
        puts $channel "fit [join [lrange $result 0 4] " "]"
    }
    foreach result $checkResults {
        puts $channel "check [join [lrange $result 0 4] " "]"
    }
    close $channel
    progress "sweep: [llength $swept] model points in model_sweep.txt"
}
