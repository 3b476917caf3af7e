# Test runner: every tests/*.test, then the whole sign-off
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set with_signoff [expr {"-nosignoff" ni $argv}]
set argv [lsearch -all -inline -not -exact $argv -nosignoff]
set whole_run [expr {![llength $argv]}]

file mkdir [file join $root build test tmp]
# one summary file a runner, so runners side by side keep their own
set summary [file join $root build test tcltest-[pid].out]
file delete $summary
tcltest::configure -testdir $here -singleproc 1 -outfile $summary \
    -tmpdir [file join $root build test tmp] {*}$argv
tcltest::runAllTests

set channel [open $summary r]
set text [read $channel]
close $channel
puts -nonewline $text

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tests/all.tcl: no tcltest summary in $summary"
    puts "0 passed, 1 failed"
    exit 1
}
if {[regexp {Test files exiting with errors:} $text]} {
    puts "tests/all.tcl: a test file ended with an error"
    incr failed
}

# Listed misses: design figures short of a target, kept as tests that fail
set misses {}
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests/misses: unreadable line '$line'"
        incr failed
        continue
    }
    dict set misses $name $reason
}
close $channel
set failed_names [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
set failed_names [lmap {whole name} $failed_names {set name}]
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
        incr failed -1
    }
}
if {$whole_run} {
    dict for {name reason} $misses {
        if {$name ni $failed_names} {
            puts "tests/misses: $name passes now; drop it from the list"
            incr failed
        }
    }
}

# signoff counts as one test: OPEN (all misses pending) or PASS exits 0
if {$with_signoff} {
    cd $root
    puts "signoff run signoff/readout.toml -v"
    set status [catch {exec -ignorestderr signoff run signoff/readout.toml -v >@ stdout 2>@ stderr} result]
    if {$status} {
        puts "signoff: $result"
        incr failed
    } else {
        incr passed
    }
}

if {$skipped} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
