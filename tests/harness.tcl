# Test harness shared by the Tcl test scripts

package require tcltest 2

# A test that fails but is listed as a known miss carries this constraint; it still runs and is reported,
# but does not fail the suite.
tcltest::testConstraint knownMiss 1

# record the failures of every test, known misses apart
set failedTests {}
set missedTests {}
proc check {name description args} {
    set failedBefore $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $failedBefore} {
        set constraints {}
        if {[dict exists $args -constraints]} {
            set constraints [dict get $args -constraints]
        }
        if {"knownMiss" in $constraints} {
            lappend ::missedTests $name
        } else {
            lappend ::failedTests $name
        }
    }
}

# print the counts and the known misses; exit 1 on a failure or when no test ran
proc summary {suite} {
    set total $tcltest::numTests(Total)
    set passed $tcltest::numTests(Passed)
    tcltest::cleanupTests
    foreach name $::missedTests {
        puts "$suite: known miss: $name"
    }
    puts "$suite: $passed of $total passed, [llength $::failedTests] failed, [llength $::missedTests] known misses"
    if {[llength $::failedTests] > 0} {
        puts "$suite: failed: [join $::failedTests {, }]"
        exit 1
    }
    if {$total == 0} {
        puts "$suite: no test ran"
        exit 1
    }
}
