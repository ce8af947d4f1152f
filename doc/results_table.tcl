# Results table of the datasheet from a sign-off run

# Writes the table of every row at every corner between the two marker lines of doc/datasheet.md, from
# the values.csv of `signoff run` on each configuration (build/signoff/NAME/spec/values.csv after make test).
# usage: tclsh doc/results_table.tcl DATASHEET RUN_NAME LIMITS VALUES ?LIMITS VALUES ...?

package require csv

set begin "<!-- results: written by doc/results_table.tcl; do not edit by hand -->"
set end "<!-- end of results -->"
set corners {tt ss_cold ss_hot ff_cold}

# what each row's bench simulates; the sign-off's values.csv words every row of a configuration of kind
# models "schematic", also where the bench holds the extracted core and buffers. A key LIMITSFILE:ROW
# names a row of one limits file where two files have a row of the same name.
set netlists [dict create \
    model_tuning "model against the whole chain's transistors, extracted core and buffers" \
    phase_noise "schematic VCO, extracted core and buffers loading it (Leeson term plus the varactors' FM term)" \
    startup_loop_gain "schematic VCO" \
    vco_startup "schematic VCO, extracted core and buffers loading it" \
    vco_starts "schematic VCO, extracted core and buffers loading it" \
    bias_reference "schematic bias block, extracted core and buffers" \
    core_current "extracted core, schematic buffers as its load" \
    pinqo_buf.limits.toml:buffer_swing "extracted buffer alone, driven as by the divider"]
set defaultNetlist "extracted core and buffers, schematic VCO and bias"

proc fail {message} {
    puts stderr "results_table: error: $message"
    exit 1
}

proc readFile {name} {
    if {[catch {open $name r} channel]} {
        fail "cannot read $name"
    }
    set text [read $channel]
    close $channel
    return $text
}

# rows of a limits file: name, limits, unit, stretch, in order
proc readRows {fileName} {
    set rows {}
    set current {}
    foreach line [split [readFile $fileName] "\n"] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            if {$current ne {}} {
                lappend rows $current
            }
            set current [dict create min {} max {} unit {} stretch 0]
        } elseif {[string match {\[*} $line]} {
            if {$current ne {}} {
                lappend rows $current
            }
            set current {}
        } elseif {$current ne {} && [regexp {^(name|unit|figure) = "([^"]*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {$current ne {} && [regexp {^(min|max) = (\S+)$} $line -> key value]} {
            dict set current $key $value
        } elseif {$current ne {} && $line eq "stretch = true"} {
            dict set current stretch 1
        }
    }
    if {$current ne {}} {
        lappend rows $current
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            fail "$fileName: a \[\[spec\]\] without a name"
        }
    }
    return $rows
}

# values of a run: value list for each row and corner, and the netlist of each row
proc readValues {fileName} {
    set values [dict create]
    set lines [split [string trim [readFile $fileName]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$fileName: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$fileName: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail "$fileName: value '$value' of row $row is not a number"
        }
        set corner [lindex [split $where " ,"] 0]
        set label [string trim [string range $where [string length $corner] end] " ,"]
        set label [regsub -all {fin=(\d+)00000000\.0} $label {\1 GHz}]
        set label [regsub {(\d)(\d) GHz} $label {\1.\2 GHz}]
        set entries {}
        if {[dict exists $values $row $corner]} {
            set entries [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $entries end [list $value $label]]
    }
    return $values
}

proc limitText {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    set unit [dict get $row unit]
    if {$min ne {} && $max ne {}} {
        return "$min to $max $unit"
    } elseif {$min ne {}} {
        return "≥ $min $unit"
    } elseif {$max ne {}} {
        return "≤ $max $unit"
    }
    return "printed"
}

proc number {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    } elseif {abs($value) >= 1} {
        return [format %.3f $value]
    }
    return [format %.4g $value]
}

# arguments
if {$argc < 4 || $argc % 2 != 0} {
    fail "usage: tclsh doc/results_table.tcl DATASHEET RUN_NAME LIMITS VALUES ?LIMITS VALUES ...?"
}
set datasheet [lindex $argv 0]
set runName [lindex $argv 1]

# table
set table {}
lappend table "Figures from $runName. Where a row names points (input frequency, mismatch statistic),\
    each is given. A dash is a corner the row does not judge, or a row with no value in the run."
lappend table ""
lappend table "| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist |"
lappend table "|---|---|---|---|---|---|---|"
foreach {limits valuesFile} [lrange $argv 2 end] {
    set values [readValues $valuesFile]
    foreach row [readRows $limits] {
        set name [dict get $row name]
        set label $name
        if {[dict get $row stretch]} {
            append label " (stretch)"
        }
        set cells {}
        foreach corner $corners {
            if {![dict exists $values $name] || ![dict exists [dict get $values $name] $corner]} {
                lappend cells "–"
                continue
            }
            set parts {}
            foreach entry [dict get $values $name $corner] {
                lassign $entry value where
                if {$where ne ""} {
                    lappend parts "[number $value] ($where)"
                } else {
                    lappend parts [number $value]
                }
            }
            lappend cells [join $parts "; "]
        }
        set netlist $defaultNetlist
        if {![dict exists $values $name]} {
            puts stderr "results_table: row $name has no value in $valuesFile"
            set netlist "no value in this run (signoff/pending says why)"
        } elseif {[dict exists $netlists [file tail $limits]:$name]} {
            set netlist [dict get $netlists [file tail $limits]:$name]
        } elseif {[dict exists $netlists $name]} {
            set netlist [dict get $netlists $name]
        }
        lappend table "| $label | [limitText $row] | [join $cells { | }] | $netlist |"
    }
}

# replace the marked section
set text [readFile $datasheet]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "$datasheet has no marked results section"
}
set text "[string range $text 0 [expr {$first + [string length $begin]}]][join $table "\n"]\n[string range $text $last end]"
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
puts "results_table: wrote [expr {[llength $table] - 4}] rows into $datasheet"
