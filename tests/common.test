# ==========================================================================
# common.test  Scratch build trees and their removal
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test common-scratch-1 {a scratch tree is made under the temporary directory} -body {
    set folder [scratch_build common]
    list [file isdirectory $folder] [file dirname $folder] $tardy::build
} -result [list 1 [temporaryDirectory] [file join [temporaryDirectory] tardy-common-[pid]]]

test common-scratch-2 {the tree of an earlier test is still there} -body {
    file isdirectory [file join [temporaryDirectory] tardy-common-[pid]]
} -result 1

# The removal is checked in a child tclsh, because cleanupTests here would
# reset the counts of this file.
test common-scratch-3 {cleanupTests removes every scratch tree} -setup {
    set temporary [makeDirectory common-child]
    set script [makeFile [string map [list @common@ [file join $::tardy_tests common.tcl] @temporary@ $temporary] {
        source {@common@}
        configure -tmpdir {@temporary@}
        scratch_build child-1
        scratch_build child-2
        puts "made [llength [glob -nocomplain -directory {@temporary@} *]]"
        cleanupTests
        puts "left [llength [glob -nocomplain -directory {@temporary@} *]]"
    }] common-child.tcl]
} -body {
    regexp -all -inline -line {^(?:made|left) \d+$} [exec [info nameofexecutable] $script]
} -cleanup {
    removeFile common-child.tcl
    removeDirectory common-child
} -result {{made 2} {left 0}}

cleanupTests
