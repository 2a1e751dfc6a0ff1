# ------------------------------------------------------------------------------
# all.tcl  --  run every tcltest suite under tests/
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# one child interpreter per suite
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    set status [catch {exec [info nameofexecutable] $suite {*}$argv 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken $name
        incr failed
    }
}

# a suite that dies before its summary counts as one failure
foreach name $broken { puts "suite $name did not finish" }
if {$passed + $failed == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
