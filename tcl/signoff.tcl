# ==========================================================================
# signoff.tcl  Stage 8: the signoff run on the published libraries
# ==========================================================================

namespace eval tardy::signoff {}

# Only SIGNOFF PASS is signed off. OPEN means every failure is listed in
# signoff/pending, and the run goes on so that the report can list them.
proc tardy::signoff::check {} {
    if {[auto_execok signoff] eq ""} {
        tardy::fail "signoff is not on PATH"
    }
    check_build
    if {[llength [glob -nocomplain [tardy::build lib * *.lib]]] == 0} {
        tardy::fail "no published Liberty under [tardy::build lib]; run the publish stage"
    }
}

# signoff reads build/ under the project's root, where the configuration
# names the libraries, and runs the planted faults on copies of the
# project that inherit the environment. A build moved by TARDY_BUILD
# would be judged in the wrong place or patched by a fault, so the stage
# refuses it.
proc tardy::signoff::check_build {} {
    set own [file normalize [tardy::source_path build]]
    if {[file normalize [tardy::build]] ne $own} {
        tardy::fail "the signoff stage judges $own, where the files of signoff/ name the libraries, and cannot run on the build that TARDY_BUILD moves to [tardy::build]"
    }
}

# Every configuration in use is signed off in turn, each run's output
# appended to one log, and the stage fails after the last of them when
# any ended in neither PASS nor OPEN
proc tardy::signoff::run {} {
    check
    set log [tardy::build signoff.log]
    file mkdir [file dirname $log]
    tardy::write_file $log ""
    set verdicts {}
    set failed {}
    foreach name [tardy::configuration::in_use] {
        set config [tardy::source_path signoff $name.toml]
        set part $log.$name
        set status [catch {tardy::bound_exec sh -c {exec signoff run "$1" > "$2" 2>&1} sh $config $part} message]
        set text [tardy::read_file $part]
        file delete $part
        set channel [open $log a]
        puts -nonewline $channel $text
        close $channel
        puts -nonewline $text
        set verdict [lindex [split [string trimright $text \n] \n] end]
        lappend verdicts $verdict
        if {!([string match "SIGNOFF PASS*" $verdict] || [string match "SIGNOFF OPEN*" $verdict])} {
            lappend failed "$name: $verdict"
        }
    }
    if {[llength $failed] > 0} {
        tardy::fail "signoff run did not end in SIGNOFF PASS or SIGNOFF OPEN for [join $failed {; }]"
    }
    return $verdicts
}
