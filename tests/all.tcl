# Test runner
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# Read the listed misses
set misses [dict create]
set missesPath [file join $here misses.txt]
if {[file exists $missesPath]} {
    set channel [open $missesPath r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set passed 0
set failed 0
set ran 0
set seen [dict create]

# Run each test file in its own interpreter process
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set file [file tail $path]
    puts "running $file"
    flush stdout
    set pipe [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]

    # Echo the output as it comes, holding each failure report back
    # until its test is known to be a listed miss or not
    set failures {}
    set summary {}
    set block {}
    set blockName ""
    while {[gets $pipe line] >= 0} {
        if {$blockName eq "" && [regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set blockName $name
            set block [list $line]
        } elseif {$blockName ne ""} {
            lappend block $line
            if {$line eq "==== $blockName FAILED"} {
                lappend failures $blockName
                if {![dict exists $misses $blockName]} {
                    puts "  [join $block "\n  "]"
                }
                set blockName ""
            }
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} \
                $line -> total filePassed skipped fileFailed]} {
            set summary [list $total $filePassed $skipped $fileFailed]
        } elseif {$line ne ""} {
            puts "  $line"
        }
        flush stdout
    }
    if {$blockName ne ""} {
        puts "  [join $block "\n  "]"
    }
    set status [catch {close $pipe}]

    if {[llength $summary] == 0} {
        puts "  $file stopped before its summary"
        lappend failures $file
        set filePassed 0
    } else {
        lassign $summary total filePassed skipped fileFailed
        if {$fileFailed != [llength $failures]} {
            puts "  $file reports $fileFailed failures but names [llength $failures]"
            lappend failures $file
        } elseif {$status && $fileFailed == 0} {
            puts "  $file exited with an error after its summary"
            lappend failures $file
        }
        incr ran [expr {$total - $skipped}]
    }
    incr passed $filePassed

    # Report failures, keeping listed misses apart
    set fileMisses 0
    foreach name $failures {
        dict set seen $name 1
        if {[dict exists $misses $name]} {
            puts "  listed miss $name ([dict get $misses $name])"
            incr fileMisses
        } else {
            puts "  FAILED $name"
            incr failed
        }
    }
    puts "$file: $filePassed passed, [expr {[llength $failures] - $fileMisses}] failed,\
        $fileMisses listed misses"
}

# Note listed misses that no longer fail
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "  listed miss $name passed or did not run"
    }
}

if {$ran == 0} {
    puts "no test ran"
}
puts "$passed passed, $failed failed"
exit [expr {$failed != 0 || $ran == 0}]
