# Datasheet chart helpers

namespace eval chart {
    variable palette {#1f4e9a #c0392b #2e8b57}
}

# Print a progress line
proc chart::say {message} {
    puts "[file tail $::argv0]: $message"
    flush stdout
}

# Read whitespace-separated numeric rows, refusing a missing, malformed or short file
proc chart::read_columns {path columns min_rows} {
    if {![file isfile $path]} {
        error "chart: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "chart: $path line $number has [llength $words] columns, $columns expected"
        }
        foreach word $words {
            if {![string is double -strict $word] || !(abs($word) <= 1.7976931348623157e308)} {
                error "chart: $path line $number holds '$word', which is not a finite number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < $min_rows} {
        error "chart: $path holds [llength $rows] rows, at least $min_rows expected"
    }
    say "read [llength $rows] rows from $path"
    return $rows
}

# Read one "name = number" figure from an ngspice log
proc chart::read_figure {path name} {
    if {![file isfile $path]} {
        error "chart: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> word]} {
            set value $word
        }
    }
    if {![string is double -strict $value]} {
        error "chart: $path has no figure $name"
    }
    return $value
}

# Unwrap a list of phases in degrees
proc chart::unwrap {phases} {
    set result {}
    set offset 0.0
    set previous ""
    foreach phase $phases {
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend result $previous
    }
    return $result
}

# Find the first x where y falls through level, interpolated linearly between points
proc chart::falling_cross {xs ys level} {
    set x0 ""
    foreach x $xs y $ys {
        if {$x0 ne "" && $y0 >= $level && $y < $level} {
            return [expr {$x0 + double($level - $y0) / ($y - $y0) * ($x - $x0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "chart: the curve never falls through $level"
}

# Interpolate y at x linearly
proc chart::value_at {xs ys at} {
    set x0 ""
    foreach x $xs y $ys {
        if {$x0 ne "" && $at >= $x0 && $at <= $x} {
            return [expr {$x == $x0 ? $y : $y0 + double($at - $x0) / ($x - $x0) * ($y - $y0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "chart: $at lies outside the curve"
}

# Write each series to a scratch data file, put the files' paths for @NAME@ in the gnuplot script, and draw the PNG
# with gnuplot's pngcairo terminal
proc chart::render {png script data {size {900 640}}} {
    if {[auto_execok gnuplot] eq ""} {
        error "chart: gnuplot is not on PATH"
    }
    file mkdir [file dirname [file normalize $png]]
    set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $scratch jarcap_chart_[pid]]
    file mkdir $folder
    try {
        set paths {}
        dict for {name rows} $data {
            if {[llength $rows] == 0} {
                error "chart: series $name is empty"
            }
            set path [file join $folder $name.dat]
            set channel [open $path w]
            foreach row $rows {
                foreach value $row {
                    if {![string is double -strict $value]} {
                        error "chart: series $name holds '$value', which is not a number"
                    }
                }
                puts $channel $row
            }
            close $channel
            lappend paths @$name@ '$path'
        }
        set script [string map $paths $script]
        if {[regexp {@\w+@} $script missing]} {
            error "chart: the script names $missing, which no series gives"
        }

        # Start from the terminal and a blank output, so an old PNG never survives a failed run
        file delete $png
        lassign $size width height
        set text "set terminal pngcairo size $width,$height font 'sans,10' noenhanced\n"
        append text "set output '[file normalize $png]'\n$script\nunset output\n"
        if {[catch {exec gnuplot << $text 2>@1} message]} {
            file delete $png
            error "chart: gnuplot failed: $message"
        }
    } finally {
        file delete -force $folder
    }

    # Check the PNG's signature
    if {![file isfile $png] || [file size $png] < 8} {
        error "chart: gnuplot wrote no $png"
    }
    set channel [open $png rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "chart: $png is no PNG"
    }
    say "wrote $png ([file size $png] bytes)"
}

# Join equal-length columns into rows
proc chart::rows {args} {
    set count [llength [lindex $args 0]]
    foreach column $args {
        if {[llength $column] != $count} {
            error "chart: columns of [llength $column] and $count values"
        }
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [lmap column $args {lindex $column $index}]
    }
    return $result
}
