# habsize: common helpers
package require Tcl 8.6

namespace eval habsize {
    variable kits {ihp-sg13g2}
}

proc habsize::fail {message} {
    return -code error -errorcode HABSIZE $message
}

proc habsize::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        fail "unknown kit '$kit': habsize knows [join $kits {, }] only"
    }
    return $kit
}

# Text of a file; what names it in the message when it is not there
proc habsize::read_file {path what} {
    if {![file readable $path]} {
        fail "$what $path: not found"
    }
    set channel [open $path r]
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

# Write through a temporary name so a failed run leaves the old file whole
proc habsize::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
}
