# Test runner: every tests/*.test, then the whole sign-off
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set with_signoff [expr {"-nosignoff" ni $argv}]
set argv [lsearch -all -inline -not -exact $argv -nosignoff]
set whole_run [expr {![llength $argv]}]

file mkdir [file join $root build test tmp]

# Counts and failed test names of one tcltest summary text; a text without
# a summary, or with a file that ended in an error, counts one failure more
proc tally {text where} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
        puts "tests/all.tcl: no tcltest summary from $where"
        return [list 0 0 0 1 {}]
    }
    if {[regexp -line {^Test files exiting with errors:|^Test file error:} $text]} {
        puts "tests/all.tcl: a test file ended with an error ($where)"
        incr failed
    }
    set names [lmap {whole name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]
    list $total $passed $skipped $failed $names
}

# Cores this runner may use; nproc follows taskset
proc core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Each test file in a child runner with a temporary folder of its own,
# because KLayout's kit macros write to a fixed name in it
proc start_file {name} {
    global here root running
    set tmp [file join $root build test tmpdir $name]
    file mkdir $tmp
    set channel [open |[list env TMPDIR=$tmp [info nameofexecutable] [file join $here all.tcl] \
        -nosignoff -file $name 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $name ""]
    fileevent $channel readable [list read_child $channel]
}

proc read_child {channel} {
    global running finished
    lassign [dict get $running $channel] name text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $name $text]
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict unset running $channel
    dict set finished $name $text
    set ::child_done 1
}

# Output of every test file, by name, with at most jobs files at once
proc run_files {names jobs} {
    global running finished
    set running [dict create]
    set finished [dict create]
    set queue $names
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            start_file [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::child_done
    }
    return $finished
}

set jobs [core_count]
if {$whole_run && $jobs > 1} {
    set names [lsort [lmap path [glob -directory $here *.test] {file tail $path}]]
    set outputs [run_files $names $jobs]
    lassign {0 0 0 0 {}} total passed skipped failed failed_names
    foreach name $names {
        # the child's closing count and its misses give way to the totals below
        set text [dict get $outputs $name]
        puts -nonewline [regsub -all -line {^(\d+ passed, \d+ failed.*|listed miss: .*)\n} $text ""]
        lassign [tally $text $name] file_total file_passed file_skipped file_failed file_names
        incr total $file_total
        incr passed $file_passed
        incr skipped $file_skipped
        incr failed $file_failed
        lappend failed_names {*}$file_names
    }
} else {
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
    lassign [tally $text $summary] total passed skipped failed failed_names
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
