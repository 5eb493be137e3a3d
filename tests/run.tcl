# Runs every tests/*.test file and prints one closing line of counts
set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory [file join $root tests] *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        puts "[file tail $path]: exited with an error"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
