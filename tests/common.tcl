# ==========================================================================
# common.tcl  Shared set-up for the tcltest files
# ==========================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set ::tardy_tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $::tardy_tests] tcl]
package require tardy

# A scratch build tree per test file, so tests never touch build/
proc scratch_build {name} {
    set folder [file join [tcltest::temporaryDirectory] tardy-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    set tardy::build $folder
    return $folder
}

proc case_path {args} {
    return [file join $::tardy_tests cases {*}$args]
}

proc fixture_path {args} {
    return [file join $::tardy_tests fixtures {*}$args]
}
