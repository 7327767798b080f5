# Measurement deck runner

namespace eval measure {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable count 0
}

# Run a deck from tests/cases in a scratch folder, with edits applied to its text
# Each edit is a pair {regexp replacement} on whole lines, and must match at least once.
# The scratch folder gets the .spiceinit of a sign-off run, with the project root on sourcepath.
proc measure::run {deck {edits {}}} {
    variable root
    variable count
    set source [file join $root tests cases $deck]
    set handle [open $source]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $edits {
        if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
            error "measure: edit '$pattern' matches nothing in $deck"
        }
    }

    set folder [file join [::tcltest::temporaryDirectory] measure-[incr count]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle

    # Keep the exit code, whatever ngspice prints on stderr
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b run.sp 2>@1} log options]
    cd $here
    file delete -force $folder
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 255
        }
    }

    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)(\s+at=.*)?\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    puts "    $deck: exit $code, [dict size $figures] figures"
    return [dict create code $code log $log figures $figures]
}

# Compare figures with known answers: a list of {name want tolerance}
# Returns "ok" or a list of what is wrong, for tcltest to print.
proc measure::expect {result checks} {
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]: [measure::why $result]"
    }
    set figures [dict get $result figures]
    foreach {name want tolerance} $checks {
        if {![dict exists $figures $name]} {
            lappend problems "$name not printed"
            continue
        }
        set got [dict get $figures $name]
        if {abs($got - $want) > $tolerance} {
            lappend problems "$name = $got, want $want +- $tolerance"
        }
    }
    if {$problems eq {}} {
        return ok
    }
    return $problems
}

# Check that a run was refused: a non-zero exit, the reason printed, and none of the figures
proc measure::refused {result reason names} {
    set problems {}
    if {[dict get $result code] == 0} {
        lappend problems "exit 0"
    }
    if {[string first $reason [dict get $result log]] < 0} {
        lappend problems "no '$reason' in the log"
    }
    foreach name $names {
        if {[dict exists [dict get $result figures] $name]} {
            lappend problems "$name printed: [dict get $result figures $name]"
        }
    }
    if {$problems eq {}} {
        return ok
    }
    return $problems
}

# Pick the lines of the log that the measurement echoed, for a failure message
proc measure::why {result} {
    set lines {}
    foreach line [split [dict get $result log] \n] {
        if {[regexp {^[a-z0-9_]+: } $line] || [string match *rror* $line]} {
            lappend lines $line
        }
    }
    return [join [lrange $lines 0 5] "; "]
}
