# ----------------------------------------------------------------------------
# all.tcl   run every tcltest file, exit non-zero on a failure
# ----------------------------------------------------------------------------

# Each file runs in its own tclsh so that a crash in one is counted as a
# failure instead of ending the whole run.
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $directory *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total filePassed skipped fileFailed]} {
        incr passed $filePassed
        incr failed $fileFailed
        if {$skipped > 0} {
            puts "$name: $skipped skipped, counted as failed"
            incr failed $skipped
        }
        if {$status != 0 && $fileFailed == 0} {
            puts "$name: exited with an error"
            incr failed
        }
    } else {
        puts "$name: no totals line, counted as one failure"
        incr failed
    }
}

puts "all.tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
