# Runs every *.test file here and closes with one line of counts.

package require tcltest 2
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
set ::projectRoot [file dirname $here]
configure -verbose {body error}

# A value within tolerance of what it should be gives ok, else itself
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

foreach path [lsort [glob -directory $here *.test]] {
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$passed + $failed == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
