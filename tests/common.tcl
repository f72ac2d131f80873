# ==========================================================================
# common.tcl  Shared set-up for the tcltest files
# ==========================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set ::tardy_tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $::tardy_tests] tcl]
package require tardy

# Scratch build trees, so tests never touch build/
# Trees are kept until the test file ends, because a later test may read the
# tree of an earlier one. They are removed in the tcltest clean-up hook, which
# runs inside every cleanupTests, including the last one of runAllTests after
# a file that stopped early.
if {![info exists ::scratch_folders]} {
    set ::scratch_folders {}
}

proc scratch_build {name} {
    set folder [file join [tcltest::temporaryDirectory] tardy-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    if {$folder ni $::scratch_folders} {
        lappend ::scratch_folders $folder
    }
    set tardy::build $folder
    return $folder
}

proc scratch_remove {} {
    foreach folder $::scratch_folders {
        file delete -force $folder
    }
    set ::scratch_folders {}
}

proc tcltest::cleanupTestsHook {} {
    ::scratch_remove
}

proc case_path {args} {
    return [file join $::tardy_tests cases {*}$args]
}

proc fixture_path {args} {
    return [file join $::tardy_tests fixtures {*}$args]
}
