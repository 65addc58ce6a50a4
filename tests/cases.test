# Committed inputs match what cases/generate.tcl writes

package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test cases-1.1 {generator output is committed unchanged} -setup {
    close [file tempfile scratch]
    file delete $scratch
    file mkdir $scratch
} -body {
    exec [info nameofexecutable] [file join $cases generate.tcl] $scratch
    set changed {}
    foreach path [lsort [glob -directory $scratch *]] {
        set committed [file join $cases [file tail $path]]
        if {![file exists $committed] || [readFile $path] ne [readFile $committed]} {
            lappend changed [file tail $path]
        }
    }
    set changed
} -cleanup {
    file delete -force $scratch
} -result {}

cleanupTests
