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

# A kit-like Liberty text in place of the kit's own for one script
proc with_kit_text {text script} {
    set saved $tardy::kit::cache
    set tardy::kit::cache [dict create liberty $text units {time 1e-9 capacitance 1e-12}]
    catch {uplevel 1 $script} result options
    set tardy::kit::cache $saved
    return -options $options $result
}

# ------------------------------------------------------------------
# A finished build of the six cells with made-up contents
# ------------------------------------------------------------------

proc fake_build {name {built ""}} {
    set cells [tardy::cells::names]
    set corners {tt_plain tt_extracted tt_aged}
    set scenario [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
    set folder [scratch_build $name]
    if {$built eq ""} {
        set built $cells
    }
    foreach cell $built {
        set text [tardy::kit::subckt $cell]
        foreach corner $corners {
            tardy::write_file [file join $folder netlists $corner $cell.spice] "* $corner\n$text"
        }
        set rows [list "device\tmodel\twidth_m\tlength_m\tvth_v\tisub_peak_a\tduty"]
        foreach device [tardy::netlist::nmos [tardy::netlist::parse $text]] {
            lappend rows "[dict get $device name]\t[dict get $device model]\t4.2e-07\t1.5e-07\t0.48\t1e-06\t0.01"
        }
        tardy::write_file [file join $folder stress $cell duty.tsv] "[join $rows \n]\n"
        set rows [list "device\tmodel\twidth_m\tlength_m\tvth_v\tduty"]
        foreach device [tardy::netlist::pmos [tardy::netlist::parse $text]] {
            lappend rows "[dict get $device name]\t[dict get $device model]\t1e-06\t1.5e-07\t0.86\t0.5"
        }
        tardy::write_file [file join $folder stress $cell bti.tsv] "[join $rows \n]\n"
        tardy::write_file [file join $folder stress $cell scenario.tcl] "[tardy::stress::stamp $scenario]\n"
        foreach corner $corners {
            tardy::write_file [file join $folder tables $corner $cell.tcl] "cell $cell corner $corner made-up\n"
        }
        tardy::write_file [file join $folder tables cells $cell.tcl] "rounds {} left {} searches {} constraint_rounds {} constraint_left {}\n"
    }
    tardy::characterise::write_summaries [file join $folder tables]
    tardy::write_file [file join $folder shift shifts.tsv] "cell\tdevice\tmodel\tduty\tdvth_mv\n"
    tardy::write_file [file join $folder derate derate_lpflow_tt_aged.sdc] "# made-up\n"
    tardy::write_file [file join $folder lib tt_extracted tardy_lpflow_tt_extracted.lib] "library (made_up) {\n}\n"
    tardy::write_file [file join $folder reports report.md] "# made-up\n"
    tardy::write_file [file join $folder paths paths.tsv] "design\n"
    tardy::write_file [file join $folder stress reference.tsv] "cell\n"
    return $folder
}

# Every file of a tree with its contents, so that any change shows
proc snapshot {folder} {
    set files {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            foreach {name text} [snapshot $path] {
                lappend files [file tail $path]/$name $text
            }
        } else {
            lappend files [file tail $path] [tardy::read_file $path]
        }
    }
    return $files
}

proc partial_folders {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[string match *.partial [file tail $path]]} {
            lappend found $path
        } elseif {[file isdirectory $path]} {
            lappend found {*}[partial_folders $path]
        }
    }
    return $found
}

# Runs bin/tardy on a scratch build: exit code and what it printed
proc tardy_command {folder args} {
    set environment [list TARDY_BUILD $folder]
    if {[lindex $args 0] eq "-env"} {
        lappend environment {*}[lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved [array get ::env TARDY_*]
    array set ::env $environment
    set status [catch {exec tclsh [tardy::source_path bin tardy] {*}$args 2>@1} text options]
    foreach {name value} $environment {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code error
        }
    }
    return [list $code $text]
}
