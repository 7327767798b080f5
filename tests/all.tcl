# Jarcap tcltest runner

package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] jarcap-tests-[pid]]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
runAllTests
file delete -force $scratch
if {$failed > 0} {
    puts "tests: $failed failed"
    exit 1
}
puts "tests: all passed"
