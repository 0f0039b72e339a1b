# Runs every tests/*.test file in its own tclsh, sums the counts and exits non-zero on any real
# failure. Closing line: "N passed, N failed, N known misses".
# Known misses: tests kept in while they fail for a stated reason (the project's rule: a failing case
# stays in as a listed miss that does not fail CI). Each is listed below as {test-name reason}, is
# printed on every run, and is not counted as a failure while it fails; one that passes again is
# printed so that it can leave the list. Any other failure, or a file without a tcltest summary,
# exits non-zero.
set dir [file dirname [file normalize [info script]]]
set known_misses {}
set passed 0
set failed 0
set skipped 0
set missed 0
set miss_names [lmap m $known_misses {lindex $m 0}]
set failed_names {}
foreach f [lsort [glob -directory $dir *.test]] {
    set rc [catch {exec tclsh $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s x]} {
        incr passed $p
        incr skipped $s
        # tcltest closes each failure's report with the line "==== NAME FAILED"
        set names [regexp -all -inline -line {^==== (\S+) FAILED\s*$} $out]
        set names [lsort -unique [lmap {all n} $names {set n}]]
        if {[llength $names] != $x} {
            # names not all readable: count every failure as real
            incr failed $x
            continue
        }
        foreach n $names {
            lappend failed_names $n
            if {$n in $miss_names} { incr missed } else { incr failed }
        }
    } else {
        puts "[file tail $f]: no tcltest summary (the file itself failed)"
        incr failed
    }
}
foreach m $known_misses {
    lassign $m n reason
    if {$n in $failed_names} {
        puts "known miss: $n ($reason)"
    } else {
        puts "known miss passes or did not run: $n ($reason); take it off the list once it passes"
    }
}
puts "$passed passed, $failed failed, $missed known misses"
exit [expr {$failed > 0}]
