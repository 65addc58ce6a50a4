# Runs every tests/*.test file in its own tclsh and prints the totals last

# known misses: tests that fail and are kept, listed here and not counted as failed
set knownMisses {}

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed {}
foreach file [lsort [glob -directory $directory *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file] did not report its totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail

    # a skipped test did not run, so it counts as failed
    if {$skip > 0} {
        puts "[file tail $file]: $skip tests skipped"
        incr failed $skip
    }
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $knownMisses} {
            lappend missed $name
            incr failed -1
        }
    }
}

puts "known misses: [expr {[llength $knownMisses] ? [join $knownMisses {, }] : {none}}]"
if {[llength $missed]} {
    puts "known misses that failed: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
