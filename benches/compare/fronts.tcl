# fronts: least worst in-band input against core current, control pair and conventional latch

# Usage, from the project's root (make sweep-fronts):
#   tclsh benches/compare/fronts.tcl list                 the sweep's configurations, one a line
#   tclsh benches/compare/fronts.tcl search CONFIG DIR    search CONFIG's load, check it, write DIR/CONFIG/result.txt
#   tclsh benches/compare/fronts.tcl refine CONFIG DIR    the local check of that choice, result.txt again
#   tclsh benches/compare/fronts.tcl product DIR          pinqo_div's own point (sensitivity_pinqo), DIR/product
#   tclsh benches/compare/fronts.tcl summary DIR          DIR/fronts.txt from every result, fronts marked
#
# A configuration is a topology at a tail size: ctrl_T<fingers>_ix<fingers> is Pinqo's (ctrl_div, I_M and
# I_X in 50 uA fingers, T = I_M + I_X a latch), scl_T<fingers> the conventional one (scl_div with its pairs
# scaled, sensitivity_scl_scaled). The load length is bisected on a log scale between half and twice a
# first guess that scales as 1/T: a length whose worst input over the four corners is larger at 3.4 GHz
# than at 4.6 GHz is too fast, and the next is longer. Five steps; if every step went the same way, four
# more beyond that end. Where a shorter load loses gain instead of gaining speed this rule misleads, so a
# local check follows: 1.15 times above and below the choice, then on the better way while it improves, at
# most four more. The least worst input over the band edges picks the length, which is then run at 3.8 and
# 4.2 GHz too. Every simulation is signoff sim of benches/sweep.toml with --schematic.

namespace eval fronts {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable edges {3.4e9 4.6e9}
    variable middle {3.8e9 4.2e9}
    variable steps 5
    variable moreSteps 4
    variable jobs 1
    # first guesses of the load length (um) at 13 fingers a latch, from trial runs at tt, ss_hot, ff_cold
    variable guess13 {ctrl 34.0 scl 8.0}
    # tails a latch (fingers), and Pinqo's I_X at each; the least I_X at 14 to 25 fingers was added when the
    # next one up came out best there
    variable tails {10 14 19 25}
    variable splits {10 {3 5 6} 14 {2 4 6 8} 19 {3 6 9 11} 25 {4 8 12 15}}
}

# the configurations, Pinqo's first
proc fronts::configs {} {
    variable tails
    variable splits
    set names {}
    foreach tail $tails {
        foreach ix [dict get $splits $tail] {
            lappend names ctrl_T${tail}_ix$ix
        }
    }
    foreach tail $tails {
        lappend names scl_T$tail
    }
    return $names
}

# a configuration's topology, bench and fixed parameters
proc fronts::parse {config} {
    if {[regexp {^ctrl_T([0-9]+)_ix([0-9]+)$} $config -> tail ix]} {
        if {$ix < 1 || $ix >= $tail} {
            error "fronts: $config has no I_M"
        }
        return [dict create topology ctrl bench sensitivity_ctrl tail $tail \
            params [list im [expr {$tail - $ix}] ix $ix]]
    }
    if {[regexp {^scl_T([0-9]+)$} $config -> tail]} {
        return [dict create topology scl bench sensitivity_scl_scaled tail $tail params [list fingers $tail]]
    }
    error "fronts: '$config' is not a configuration"
}

# a number, or none for a figure the run could not give
proc fronts::isNumber {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # not a number and infinity are no figures
    if {[catch {expr {$value == $value && abs($value) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# one sensitivity run's figures from its log: vin (mV) and icore (mA), each a number or none
# A run whose bracket check failed gives none; a log with neither figure nor that line is an error.
proc fronts::readSensitivity {log} {
    if {![file isfile $log]} {
        error "fronts: no run log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set vins [regexp -all -inline -line {^vin_min_mv = (.*)$} $text]
    set icores [regexp -all -inline -line {^icore_ma = (.*)$} $text]
    set failed [regexp -line {^sensitivity: bracket check failed} $text]
    if {[llength $vins] > 2 || [llength $icores] > 2} {
        error "fronts: $log prints a figure twice"
    }
    if {[llength $vins] == 2} {
        set vin [string trim [lindex $vins 1]]
        if {![isNumber $vin] || !($vin >= 0)} {
            error "fronts: $log has vin_min_mv '$vin', not a number"
        }
        if {$failed} {
            error "fronts: $log has vin_min_mv and a failed bracket"
        }
    } elseif {$failed} {
        set vin none
    } else {
        error "fronts: $log has neither vin_min_mv nor a failed bracket check"
    }
    set icore none
    if {[llength $icores] == 2} {
        set icore [string trim [lindex $icores 1]]
        if {![isNumber $icore] || !($icore > 0)} {
            error "fronts: $log has icore_ma '$icore', not a number"
        }
    } elseif {$vin ne "none" && ![regexp -line {^sensitivity: no division at 200 mV} $text]} {
        error "fronts: $log has no icore_ma and no reason for it"
    }
    return [dict create vin $vin icore $icore]
}

# one pair-current run's hold / sample ratio from its log, or none when it does not divide
proc fronts::readPairs {log} {
    if {![file isfile $log]} {
        error "fronts: no run log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set ratios [regexp -all -inline -line {^hold_sample = (.*)$} $text]
    if {[llength $ratios] == 2} {
        set ratio [string trim [lindex $ratios 1]]
        if {![isNumber $ratio] || !($ratio > 0 && $ratio <= 2)} {
            error "fronts: $log has hold_sample '$ratio', not a ratio"
        }
        return $ratio
    }
    if {[llength $ratios] == 0 && [regexp -line {^pair currents: the divider does not divide} $text]} {
        return none
    }
    error "fronts: $log has no single hold_sample and no reason for it"
}

# the worst of {value where} pairs: the largest value, none above every number
proc fronts::worst {pairs} {
    if {[llength $pairs] == 0} {
        error "fronts: no figure to take the worst of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[greater [lindex $pair 0] [lindex $best 0]]} {
            set best $pair
        }
    }
    return $best
}

# the least of {value where} pairs: the smallest value, none above every number
proc fronts::least {pairs} {
    if {[llength $pairs] == 0} {
        error "fronts: no figure to take the least of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[greater [lindex $best 0] [lindex $pair 0]]} {
            set best $pair
        }
    }
    return $best
}

# a above b, with none above every number
proc fronts::greater {a b} {
    foreach value [list $a $b] {
        if {$value ne "none" && ![isNumber $value]} {
            error "fronts: '$value' is neither a number nor none"
        }
    }
    if {$a eq "none"} {
        return [expr {$b ne "none"}]
    }
    if {$b eq "none"} {
        return 0
    }
    return [expr {$a > $b}]
}

# next step of the load search from the worst inputs at the low and high band edges
proc fronts::direction {low high} {
    if {$low eq "none" && $high eq "none"} {
        return stop
    }
    if {[greater $low $high]} {
        return longer
    }
    if {[greater $high $low]} {
        return shorter
    }
    return stop
}

# a run folder of DIR/spec/BENCH by its corner and parameters, compared as numbers
proc fronts::runFolder {dir bench corner params} {
    set found {}
    foreach folder [glob -nocomplain -directory [file join $dir spec $bench] -type d *] {
        set name [file tail $folder]
        if {[string first ${corner}_ $name] != 0} {
            continue
        }
        set fields [split [string range $name [string length ${corner}_] end] _]
        if {[llength $fields] % 2 != 0} {
            continue
        }
        set match 1
        foreach {key value} $params {
            set index [lsearch -exact $fields $key]
            if {$index < 0 || $index % 2 != 0 || ![isNumber [lindex $fields $index+1]] ||
                abs([lindex $fields $index+1] - $value) > 1e-9 * max(1.0, abs($value))} {
                set match 0
                break
            }
        }
        if {$match && [llength $fields] == [llength $params]} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        error "fronts: [llength $found] run folders for $bench $corner $params under $dir"
    }
    return [lindex $found 0]
}

# signoff sim of one bench at the corners and frequencies, other parameters fixed; its log beside DIR
proc fronts::simulate {dir bench corners fins params} {
    variable jobs
    set command [list signoff sim benches/sweep.toml $bench --schematic --samples 0 -j $jobs \
        --corner [join $corners ,] --at fin=[join $fins ,]]
    foreach {key value} $params {
        lappend command --at $key=$value
    }
    lappend command --out $dir
    # a run that fails its bracket makes signoff sim exit 1; every run is read below instead
    catch {exec {*}$command >& $dir.log}
}

# sensitivity figures of one evaluation: a dict corner,fin -> {vin icore}
proc fronts::evaluate {dir bench corners fins params} {
    simulate $dir $bench $corners $fins $params
    set figures {}
    foreach corner $corners {
        foreach fin $fins {
            set folder [runFolder $dir $bench $corner [concat [list fin $fin] $params]]
            dict set figures $corner,$fin [readSensitivity [file join $folder run.log]]
        }
    }
    return $figures
}

# worst input over the corners at one frequency: {value corner}
proc fronts::worstAt {figures fin} {
    variable corners
    set pairs {}
    foreach corner $corners {
        lappend pairs [list [dict get $figures $corner,$fin vin] $corner]
    }
    return [worst $pairs]
}

# a length to two decimals, as the runs' folders carry it
proc fronts::length {value} {
    return [format %.2f $value]
}

# the load search: PROBE LOAD returns the worst inputs {low high} at the band's two edges; a log-scale
# bisection from GUESS/2 to 2*GUESS, five steps, then four more beyond an end that every step went toward.
# A length that divides at neither edge sends the search toward the best length so far, or shorter while no
# length has divided: the first guess follows Pinqo's own split, and a smaller I_X wants a shorter load.
# Out: tried, a list of {worst load}; moves, the steps' directions; edge, 1 when every step went one way.
proc fronts::bisect {guess probe} {
    variable steps
    variable moreSteps
    set low [expr {$guess / 2.0}]
    set high [expr {$guess * 2.0}]
    set tried {}
    set moves {}
    foreach round {first more} {
        set limit [expr {$round eq "first" ? $steps : $moreSteps}]
        for {set step 0} {$step < $limit} {incr step} {
            set load [length [expr {sqrt($low * $high)}]]
            lassign [{*}$probe $load] worstLow worstHigh
            set next [direction $worstLow $worstHigh]
            # no division at either edge: toward the best length so far, or shorter while none has divided
            if {$next eq "stop"} {
                if {[llength $tried] > 0 && [lindex [least $tried] 0] ne "none"} {
                    set next [expr {[lindex [least $tried] 1] < $load ? "shorter" : "longer"}]
                } else {
                    set next shorter
                }
            }
            lappend tried [list [lindex [worst [list [list $worstLow low] [list $worstHigh high]]] 0] $load]
            lappend moves $next
            if {$next eq "longer"} {
                set low $load
            } elseif {$next eq "shorter"} {
                set high $load
            } else {
                break
            }
        }
        if {$round eq "more" || [llength [lsort -unique $moves]] != 1 || [lindex $moves 0] eq "stop"} {
            break
        }
        # beyond the bracket's end
        if {[lindex $moves 0] eq "longer"} {
            set low $high
            set high [expr {$high * 4.0}]
        } else {
            set high $low
            set low [expr {$low / 4.0}]
        }
    }
    set edge [expr {[llength [lsort -unique $moves]] == 1 && [lindex $moves 0] ne "stop"}]
    return [dict create tried $tried moves $moves edge $edge]
}

# one length at both band edges and the four corners, written to the search's record: {low high}
proc fronts::probeEdges {folder bench fixed record load} {
    variable corners
    variable edges
    set count [llength [glob -nocomplain -directory $folder -type d eval*]]
    incr count
    set params [concat $fixed [list loadlength $load]]
    set figures [evaluate [file join $folder eval$count] $bench $corners $edges $params]
    set worstLow [worstAt $figures [lindex $edges 0]]
    set worstHigh [worstAt $figures [lindex $edges 1]]
    puts $record "$load [lindex $worstLow 0] ([lindex $worstLow 1]) [lindex $worstHigh 0] ([lindex $worstHigh 1])"
    flush $record
    return [list [lindex $worstLow 0] [lindex $worstHigh 0]]
}

# the load search, the check at 3.8 and 4.2 GHz and the pair currents of one configuration
proc fronts::search {config dir} {
    variable corners
    variable edges
    variable middle
    variable guess13
    set setup [parse $config]
    set topology [dict get $setup topology]
    set bench [dict get $setup bench]
    set tail [dict get $setup tail]
    set fixed [dict get $setup params]
    set folder [file join $dir $config]
    file delete -force $folder
    file mkdir $folder
    set record [open [file join $folder search.txt] w]
    puts $record "# $config: loadlength (um), worst input (mV) over the corners at 3.4 and at 4.6 GHz"
    flush $record

    # bisect the length on a log scale
    set guess [expr {[dict get $guess13 $topology] * 13.0 / $tail}]
    set probe [list fronts::probeEdges $folder $bench $fixed $record]
    set search [bisect $guess $probe]
    set count [llength [dict get $search tried]]
    set edge [dict get $search edge]
    set chosen [least [dict get $search tried]]
    set load [lindex $chosen 1]
    puts $record "# steps: [join [dict get $search moves] {, }]"
    puts $record "# chosen loadlength $load, worst at the band edges [lindex $chosen 0] mV"
    close $record

    finish $config $dir $load
}

# the chosen length at 3.8 and 4.2 GHz (the edges from the search's runs), the pair currents, result.txt
# Runs already in the folder at this length are read, not run again.
proc fronts::finish {config dir load} {
    variable corners
    variable edges
    variable middle
    set setup [parse $config]
    set topology [dict get $setup topology]
    set bench [dict get $setup bench]
    set tail [dict get $setup tail]
    set fixed [dict get $setup params]
    set folder [file join $dir $config]
    set count [llength [glob -nocomplain -directory $folder -type d eval*]]
    set edge [searchEdge [file join $folder search.txt]]
    set params [concat $fixed [list loadlength $load]]
    set figures [evaluateOnce [file join $folder check] $bench $corners $middle $params]
    set pairs {}
    set table {}
    foreach corner $corners {
        set row {}
        foreach fin [lsort -real [concat $edges $middle]] {
            if {$fin in $middle} {
                set vin [dict get $figures $corner,$fin vin]
            } else {
                set vin [searchFigure $folder $bench $corner $fin $params $count]
            }
            lappend row $vin
            lappend pairs [list $vin "$corner [format %.1f [expr {$fin / 1e9}]]"]
        }
        lappend table $corner $row
    }
    set band [worst $pairs]
    set icores {}
    foreach corner $corners {
        lappend icores [dict get $figures $corner,4.2e9 icore]
    }

    # hold and sample pair currents of Pinqo's latch at the chosen size
    set ratios {}
    if {$topology eq "ctrl"} {
        set pairsDir [file join $folder pairs]
        if {![hasRuns $pairsDir pair_currents_ctrl $corners {4.2e9} $params]} {
            simulate $pairsDir pair_currents_ctrl $corners {4.2e9} $params
        }
        foreach corner $corners {
            set run [runFolder $pairsDir pair_currents_ctrl $corner [concat [list fin 4.2e9] $params]]
            lappend ratios [readPairs [file join $run run.log]]
        }
    }

    set result [open [file join $folder result.txt] w]
    puts $result "config $config"
    puts $result "topology $topology"
    puts $result "tail $tail"
    puts $result "params {$fixed}"
    puts $result "loadlength $load"
    puts $result "evaluations $count"
    puts $result "edge $edge"
    puts $result "worst [lindex $band 0]"
    puts $result "worst_at {[lindex $band 1]}"
    puts $result "band {$table}"
    puts $result "icore_4p2 {$icores}"
    puts $result "hold_sample {$ratios}"
    close $result
    puts "fronts: $config loadlength $load um, worst in band [lindex $band 0] mV ([lindex $band 1]),\
        core current at 4.2 GHz [join $icores {, }] mA, hold / sample [join $ratios {, }]"
}


# whether DIR holds one run of BENCH at every corner and frequency with these parameters
proc fronts::hasRuns {dir bench corners fins params} {
    foreach corner $corners {
        foreach fin $fins {
            if {[catch {runFolder $dir $bench $corner [concat [list fin $fin] $params]}]} {
                return 0
            }
        }
    }
    return 1
}

# evaluate, unless DIR already holds these runs
proc fronts::evaluateOnce {dir bench corners fins params} {
    if {![hasRuns $dir $bench $corners $fins $params]} {
        return [evaluate $dir $bench $corners $fins $params]
    }
    set figures {}
    foreach corner $corners {
        foreach fin $fins {
            set folder [runFolder $dir $bench $corner [concat [list fin $fin] $params]]
            dict set figures $corner,$fin [readSensitivity [file join $folder run.log]]
        }
    }
    return $figures
}

# the lengths tried so far and their worst inputs, {worst load}, from a search record; and its edge flag
proc fronts::readSearch {path} {
    if {![file isfile $path]} {
        error "fronts: no search record $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set tried {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) (\S+) \((\S+)\) (\S+) \((\S+)\)$} $line -> load low lowAt high highAt] ||
            ![isNumber $load] || ($low ne "none" && ![isNumber $low]) || ($high ne "none" && ![isNumber $high])} {
            error "fronts: $path has a garbled line '$line'"
        }
        lappend tried [list [lindex [worst [list [list $low low] [list $high high]]] 0] $load]
    }
    if {[llength $tried] == 0} {
        error "fronts: $path records no length"
    }
    return $tried
}

# the search's edge flag: 1 when every bisection step went one way
proc fronts::searchEdge {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^# steps: (.*)$} $text -> moves]} {
        error "fronts: $path records no steps"
    }
    set moves [split [string map {", " ,} $moves] ,]
    return [expr {[llength [lsort -unique $moves]] == 1 && [lindex $moves 0] ne "stop"}]
}

# a local check of the search's choice: PROBE the lengths FACTOR above and below the best so far, then go on
# the better way while each step improves, at most MORE steps. Out: tried with the new lengths appended.
proc fronts::descend {tried probe factor more} {
    set best [least $tried]
    if {[lindex $best 0] eq "none"} {
        return $tried
    }
    set start [lindex $best 1]
    set sides {}
    foreach side [list $factor [expr {1.0 / $factor}]] {
        set load [length [expr {$start * $side}]]
        lassign [{*}$probe $load] low high
        set pair [list [lindex [worst [list [list $low low] [list $high high]]] 0] $load]
        lappend tried $pair
        lappend sides [list {*}$pair $side]
    }
    set better [least $sides]
    if {![greater [lindex $best 0] [lindex $better 0]]} {
        return $tried
    }
    set side [lindex $better 2]
    set current $better
    for {set step 0} {$step < $more} {incr step} {
        set load [length [expr {[lindex $current 1] * $side}]]
        lassign [{*}$probe $load] low high
        set pair [list [lindex [worst [list [list $low low] [list $high high]]] 0] $load]
        lappend tried $pair
        if {![greater [lindex $current 0] [lindex $pair 0]]} {
            break
        }
        set current $pair
    }
    return $tried
}

# the local check of a finished search; a better length is finished again (make sweep-fronts, after search)
proc fronts::refine {config dir} {
    set setup [parse $config]
    set folder [file join $dir $config]
    set path [file join $folder search.txt]
    set tried [readSearch $path]
    set before [least $tried]
    set record [open $path a]
    puts $record "# local check: lengths 1.15 times above and below the choice, then on while better, at most 4 more"
    set probe [list fronts::probeEdges $folder [dict get $setup bench] [dict get $setup params] $record]
    set tried [descend $tried $probe 1.15 4]
    set after [least $tried]
    puts $record "# after the local check: loadlength [lindex $after 1], worst at the band edges [lindex $after 0] mV"
    close $record
    finish $config $dir [lindex $after 1]
}

# an edge figure of the chosen length from the search's own run folders
proc fronts::searchFigure {folder bench corner fin params count} {
    for {set n 1} {$n <= $count} {incr n} {
        set dir [file join $folder eval$n]
        if {[catch {runFolder $dir $bench $corner [concat [list fin $fin] $params]} run]} {
            continue
        }
        return [dict get [readSensitivity [file join $run run.log]] vin]
    }
    error "fronts: no run of $bench $corner $fin $params in $folder"
}

# pinqo_div's own point: sensitivity_pinqo at the four corners and frequencies
proc fronts::product {dir} {
    variable corners
    variable edges
    variable middle
    set folder [file join $dir product]
    file delete -force $folder
    file mkdir $folder
    set fins [lsort -real [concat $edges $middle]]
    set figures [evaluate [file join $folder runs] sensitivity_pinqo $corners $fins {}]
    set pairs {}
    set table {}
    set icores {}
    foreach corner $corners {
        set row {}
        foreach fin $fins {
            set vin [dict get $figures $corner,$fin vin]
            lappend row $vin
            lappend pairs [list $vin "$corner [format %.1f [expr {$fin / 1e9}]]"]
        }
        lappend table $corner $row
        lappend icores [dict get $figures $corner,4.2e9 icore]
    }
    set band [worst $pairs]
    set result [open [file join $folder result.txt] w]
    puts $result "config product"
    puts $result "topology pinqo_div"
    puts $result "tail 13"
    puts $result "params {im 7 ix 6}"
    puts $result "loadlength 26.5"
    puts $result "evaluations 1"
    puts $result "edge 0"
    puts $result "worst [lindex $band 0]"
    puts $result "worst_at {[lindex $band 1]}"
    puts $result "band {$table}"
    puts $result "icore_4p2 {$icores}"
    puts $result "hold_sample {}"
    close $result
    puts "fronts: pinqo_div worst in band [lindex $band 0] mV ([lindex $band 1]), core current at 4.2 GHz\
        [join $icores {, }] mA"
}

# a result file as a dict, every key present
proc fronts::readResult {path} {
    if {![file isfile $path]} {
        error "fronts: no result $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[catch {llength $line} size] || $size != 2} {
            error "fronts: $path has a garbled line '$line'"
        }
        dict set result [lindex $line 0] [lindex $line 1]
    }
    foreach key {config topology tail params loadlength evaluations edge worst worst_at band icore_4p2 hold_sample} {
        if {![dict exists $result $key]} {
            error "fronts: $path has no $key"
        }
    }
    foreach key {worst} {
        set value [dict get $result $key]
        if {$value ne "none" && ![isNumber $value]} {
            error "fronts: $path has $key '$value'"
        }
    }
    set tt [lindex [dict get $result icore_4p2] 0]
    if {$tt ne "none" && ![isNumber $tt]} {
        error "fronts: $path has a garbled core current '$tt'"
    }
    return $result
}

# the table of every configuration, each topology's least worst input at each tail marked as its front
proc fronts::summarise {results} {
    set best {}
    foreach result $results {
        set key [dict get $result topology],[dict get $result tail]
        set pair [list [dict get $result worst] [dict get $result config]]
        if {![dict exists $best $key] || [greater [lindex [dict get $best $key] 0] [lindex $pair 0]]} {
            dict set best $key $pair
        }
    }
    set lines {}
    foreach result $results {
        set key [dict get $result topology],[dict get $result tail]
        set params [dict get $result params]
        set im [expr {[dict exists $params im] ? [dict get $params im] : "-"}]
        set ix [expr {[dict exists $params ix] ? [dict get $params ix] : "-"}]
        set ratios [dict get $result hold_sample]
        set ratio [expr {[llength $ratios] ? [join $ratios ,] : "-"}]
        set front [expr {[lindex [dict get $best $key] 1] eq [dict get $result config]}]
        lappend lines [list [dict get $result config] [dict get $result topology] [dict get $result tail] \
            $im $ix [dict get $result loadlength] [dict get $result worst] \
            [join [dict get $result worst_at] :] [lindex [dict get $result icore_4p2] 0] \
            [join [dict get $result icore_4p2] ,] $ratio [dict get $result edge] $front]
    }
    return $lines
}

proc fronts::summary {dir} {
    set results {}
    foreach config [concat [configs] product] {
        lappend results [readResult [file join $dir $config result.txt]]
    }
    set out [open [file join $dir fronts.txt] w]
    set header "config topology tail im ix loadlength_um worst_mv worst_at icore_tt_ma icore_ma hold_sample edge front"
    puts $out "# written by benches/compare/fronts.tcl summary from the results under this folder"
    puts $out $header
    puts $header
    foreach line [summarise $results] {
        puts $out [join $line " "]
        puts [join $line " "]
    }
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "fronts.tcl"} {
    set command [lindex $argv 0]
    if {$command eq "list" && [llength $argv] == 1} {
        puts [join [fronts::configs] \n]
    } elseif {$command eq "search" && [llength $argv] == 3} {
        fronts::search [lindex $argv 1] [lindex $argv 2]
    } elseif {$command eq "refine" && [llength $argv] == 3} {
        fronts::refine [lindex $argv 1] [lindex $argv 2]
    } elseif {$command eq "product" && [llength $argv] == 2} {
        set fronts::jobs 3
        fronts::product [lindex $argv 1]
    } elseif {$command eq "summary" && [llength $argv] == 2} {
        fronts::summary [lindex $argv 1]
    } else {
        puts stderr "usage: tclsh benches/compare/fronts.tcl list | search CONFIG DIR | refine CONFIG DIR | product DIR | summary DIR"
        exit 2
    }
}
