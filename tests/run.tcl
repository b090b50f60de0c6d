set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# each test file runs in its own tclsh
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set summary {Total\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)}
    if {[regexp $summary $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
    }
    if {$status || ![info exists pass]} {
        puts "[file tail $file] did not finish"
        incr failed
    }
    unset -nocomplain pass fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
