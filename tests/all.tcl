# Jarcap tcltest runner

package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] jarcap-tests-[pid]]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv
set failed 0
# The counts run on from file to file in one process, so the last one holds them all
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}
runAllTests
file delete -force $scratch
if {$failed > 0} {
    puts "tests: $failed failed"
    exit 1
}
puts "tests: all passed"
