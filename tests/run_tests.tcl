# ------------------------------------------------------------------------------
# run_tests.tcl  Runs every test file and sums the results
# ------------------------------------------------------------------------------

set tests_dir [file dirname [file normalize [info script]]]
set passed    0
set failed    0

set files [lsort [glob -nocomplain -directory $tests_dir test_*.tcl]]
if {![llength $files]} {
    puts "no test files in $tests_dir"
    incr failed
}

# Skipped tests are counted as failed, and a file that stops before its
# summary line counts as one failure, so that a check that cannot run is seen.
foreach path $files {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    if {[string trim $output] ne ""} {
        puts [string trimright $output]
    }

    set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {[regexp $pattern $output -> total file_passed file_skipped file_failed]} {
        incr passed $file_passed
        incr failed [expr {$file_skipped + $file_failed}]
        if {$status && $file_failed == 0} {
            puts "[file tail $path]: exited with an error after its summary"
            incr failed
        }
    } else {
        puts "[file tail $path]: no summary line"
        incr failed
    }
}

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
