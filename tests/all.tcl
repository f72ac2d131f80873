# ==========================================================================
# all.tcl  tcltest runner with the listed misses of signoff/pending
# ==========================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The test files run in this interpreter and may set here or root
set test_folder $here
set project_root $root
# A temporary folder of this run alone, so that the check for files left
# behind sees no other process's files
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base tardy-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
set transcript [file join $base tardy-tests-[pid].out]

# tcltest makes its temporary folder again when it is asked for, so the
# folder is removed only on the way out
proc finish {code} {
    file delete -force $::scratch
    exit $code
}

# Passed tests are printed too, so that a listed miss is judged only by
# a run that holds its test
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $transcript -errfile $transcript \
    -verbose {body pass error} {*}$argv
set broken [catch {tcltest::runAllTests} message]

# Results from the transcript
set channel [open $transcript r]
set text [read $channel]
close $channel
file delete $transcript
puts -nonewline $text
if {$broken} {
    puts "test run failed: $message"
    finish 1
}

set failed {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED\s*$} $text] {
    lappend failed $name
}
set failed [lsort -unique $failed]
set passing {}
foreach {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED\s*$} $text] {
    lappend passing $name
}
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
    puts "no tcltest totals were printed"
    finish 1
}
if {$total == 0} {
    puts "no test ran"
    finish 1
}
if {[regexp -line {^Error in .*|^Test file error} $text line]} {
    puts "a test file did not load: $line"
    finish 1
}
if {[regexp -line {^Warning: files left behind:} $text]} {
    puts "test files left files behind in their temporary folder"
    finish 1
}

# Listed misses are exact rows tardy:test:NAME, never a wildcard
set listed {}
set pending [file join $project_root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tardy:test:([^\s*]+)\s} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}
set unlisted {}
foreach name $failed {
    if {$name ni $listed} {
        lappend unlisted $name
    }
}
set mended {}
foreach name $listed {
    if {$name in $passing} {
        lappend mended $name
    }
}

# A listed miss must name a test of some test file, run here or not
set defined {}
foreach path [glob -directory $test_folder *.test] {
    set channel [open $path r]
    foreach {- name} [regexp -all -inline -line {^test (\S+) } [read $channel]] {
        lappend defined $name
    }
    close $channel
}
foreach name $listed {
    if {$name ni $defined} {
        puts "signoff/pending lists tardy:test:$name, and no test file has that test"
        finish 1
    }
}

puts "[expr {$passed}] passed, [expr {$failures}] failed"
if {$skipped > 0} {
    puts "$skipped tests were skipped, which the project does not allow"
    finish 1
}
if {[llength $mended] > 0} {
    puts "listed in signoff/pending but passing, so the row must go: [join $mended {, }]"
    finish 1
}
if {[llength $unlisted] > 0} {
    puts "failed and not listed in signoff/pending: [join $unlisted {, }]"
    finish 1
}
if {[llength $failed] > 0} {
    puts "listed misses: [join $failed {, }]"
}
finish 0
