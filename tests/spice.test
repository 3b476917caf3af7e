# ngspice runner and figure reader
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require habsize
set cases [file join $root tests cases]
set work [file join $root build test spice]

test figures-order {every value of a name is kept in print order} -body {
    habsize::spice::figures "pm_deg = 91.5\nother = 3\npm_deg = 70.25\n" pm_deg
} -result {pm_deg {91.5 70.25}}

test figures-missing {a figure that was not printed is an error} -body {
    habsize::spice::figures "pm_deg = 91.5\n" {pm_deg ugf_mhz}
} -returnCodes error -result {figure ugf_mhz: not printed}

test figures-garbled {a value that is no number is an error} -body {
    habsize::spice::figures "pm_deg = 9l.5\n" pm_deg
} -returnCodes error -result {figure pm_deg: '9l.5' is not a number}

test figures-nan {nan is not a figure} -body {
    habsize::spice::figures "pm_deg = nan\n" pm_deg
} -returnCodes error -result {figure pm_deg: 'nan' is not a number}

test run-missing-deck {a missing deck is an error} -body {
    habsize::spice::run [file join $cases no_such_deck.sp] [file join $work missing]
} -returnCodes error -match glob -result {deck *no_such_deck.sp: not found}

test run-deck-error {an ngspice error stops the run} -body {
    habsize::spice::run [file join $cases deck_error.sp] [file join $work error]
} -returnCodes error -match glob -result {ngspice *}

test run-nokit {an unknown kit stops the run} -body {
    habsize::spice::run [file join $cases deck_error.sp] [file join $work nokit] nokit
} -returnCodes error -result {unknown kit 'nokit': habsize knows ihp-sg13g2 only}

cleanupTests
