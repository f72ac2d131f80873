# ==========================================================================
# tardy.tcl  Package tardy: paths, messages and numbers
# ==========================================================================

package require Tcl 8.6

namespace eval tardy {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable build ""
    variable deferred {}
    variable replaced {}

    # Stages in run order with the build outputs that each one writes:
    # those kept per cell (files and folders named after the cell) and the
    # whole ones, which cover every cell. The benches write theirs into
    # the outputs of the stage whose files they check. The sign-off report
    # folder is left to signoff, which empties it on every run, and the
    # report stage refuses a report older than the published Liberty.
    variable stages {
        netlists      {cells {netlists/tt_plain netlists/tt_extracted} whole {extracted}}
        stress        {cells {stress} whole {stress/convergence.tsv stress/reference.tsv stress/duty_reference.tsv}}
        shift         {cells {netlists/tt_aged netlists/tt_aged_bti} whole {shift}}
        characterise  {cells {tables} whole {}}
        derate        {cells {} whole {derate}}
        publish       {cells {} whole {lib}}
        signoff       {cells {} whole {signoff.log paths mapping}}
        report        {cells {} whole {reports}}
    }
}

# ------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------

# TARDY_BUILD moves the build tree, so tests can work in a scratch folder.
proc tardy::build {args} {
    variable build
    variable root
    if {$build eq ""} {
        if {[info exists ::env(TARDY_BUILD)] && $::env(TARDY_BUILD) ne ""} {
            set build [file normalize $::env(TARDY_BUILD)]
        } else {
            set build [file join $root build]
        }
    }
    return [file join $build {*}$args]
}

proc tardy::source_path {args} {
    variable root
    return [file join $root {*}$args]
}

# ------------------------------------------------------------------
# Messages and errors
# ------------------------------------------------------------------

proc tardy::say {message} {
    puts stdout $message
    flush stdout
}

proc tardy::fail {message} {
    return -code error -errorcode {TARDY FAIL} $message
}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

proc tardy::read_file {path} {
    if {[file isdirectory $path]} {
        tardy::fail "cannot read $path: it is a folder, not a file"
    }
    if {![file readable $path]} {
        tardy::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tardy::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Evaluates a data file in a safe interpreter in which each command of
# the aliases (a dict of command and target) calls its target
proc tardy::read_data {path aliases} {
    set text [tardy::read_file $path]
    set reader [interp create -safe]
    dict for {command target} $aliases {
        $reader alias $command {*}$target
    }
    set status [catch {$reader eval $text} message]
    interp delete $reader
    if {$status} {
        tardy::fail "cannot read $path: $message"
    }
}

# A list of cells given on the command line: every name must be a cell
# that cells/lpflow.tcl describes, each once
proc tardy::check_cells {cells what} {
    if {[catch {llength $cells} count]} {
        tardy::fail "$what '$cells' is not a well-formed list"
    }
    if {$count == 0} {
        tardy::fail "$what names no cell"
    }
    set known [tardy::cells::names]
    set seen {}
    foreach cell $cells {
        if {$cell ni $known} {
            tardy::fail "$what: unknown cell '$cell'; cells/lpflow.tcl describes [join $known {, }]"
        }
        if {$cell in $seen} {
            tardy::fail "$what names $cell twice"
        }
        lappend seen $cell
    }
    return $cells
}

# Misses that a stage found and went on past, so that every miss of a run
# is reported before the run fails
proc tardy::defer {message} {
    variable deferred
    lappend deferred $message
    tardy::say "miss: $message"
}

proc tardy::deferred {} {
    variable deferred
    return $deferred
}

# Cells that are stressed and aged: the stressed list, then every
# characterised cell that it does not name
proc tardy::stressed_cells {options} {
    set cells {}
    foreach key {stressed cells} {
        if {![dict exists $options $key]} {
            tardy::fail "run options have no '$key'"
        }
        foreach cell [dict get $options $key] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return $cells
}

# A table that one stage writes for another: a header line of column
# names, then rows of as many fields, split on tabs or spaces. Returns
# {line fields} pairs, so that later checks can name the line.
proc tardy::read_table {path header what stage} {
    if {![file exists $path]} {
        tardy::fail "$what table $path is missing; run the $stage stage"
    }
    set lines [split [string trimright [tardy::read_file $path] \n] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        tardy::fail "$path: header is not '$header'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            tardy::fail "$path line $number: [llength $fields] fields, not [llength $header]: $line"
        }
        lappend rows $number $fields
    }
    return $rows
}

# Stages write into a temporary folder that is renamed into place at the
# end, so a stopped stage never leaves a mix of old and new files.
# A stage run on some cells starts from a copy of its last output less
# the files of those cells, so the other cells' files are kept.
proc tardy::stage_begin {name {cells ""}} {
    set final [tardy::build $name]
    restore $final
    set temporary $final.partial
    file delete -force $temporary
    if {[llength $cells] > 0 && [file isdirectory $final]} {
        file copy $final $temporary
        forget_cells $temporary $cells
    } else {
        file mkdir $temporary
    }
    return $temporary
}

# A stage stopped between the two renames of stage_end leaves its last
# output as FOLDER.old, which is put back
proc tardy::restore {final} {
    if {![file exists $final] && [file isdirectory $final.old]} {
        file rename $final.old $final
    }
    file delete -force $final.old
}

# True when a file or folder is named after one of the cells (CELL,
# CELL.tcl, CELL.spice)
proc tardy::named_after {tail cells} {
    return [expr {$tail in $cells || [file rootname $tail] in $cells}]
}

# Removes every file or folder under a folder that is named after one of
# the cells
proc tardy::forget_cells {folder cells} {
    foreach path [glob -nocomplain -directory $folder *] {
        if {[named_after [file tail $path] $cells]} {
            file delete -force $path
        } elseif {[file isdirectory $path]} {
            forget_cells $path $cells
        }
    }
}

# Every file under a folder as relative path and contents
proc tardy::tree {folder {prefix ""}} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder $prefix] *]] {
        set name [string trimleft $prefix/[file tail $path] /]
        if {[file isdirectory $path]} {
            lappend files {*}[tree $folder $name]
        } else {
            set channel [open $path rb]
            lappend files $name [read $channel]
            close $channel
        }
    }
    return $files
}

# Once a stage has finished, the later stages' files of the cells that it
# changed and their whole outputs are deleted, so no mix of old and new
# remains. Other cells keep their files, and a stage whose outputs came
# out as they were clears nothing.
proc tardy::clear_after {stage changed {whole 0}} {
    variable stages
    if {[llength $changed] == 0 && !$whole} {
        return
    }
    set later 0
    dict for {name outputs} $stages {
        if {$later} {
            foreach folder [dict get $outputs cells] {
                if {[file isdirectory [tardy::build $folder]]} {
                    forget_cells [tardy::build $folder] $changed
                }
            }
            foreach output [dict get $outputs whole] {
                file delete -force [tardy::build $output]
            }
            if {$name eq "characterise" && [file isdirectory [tardy::build tables]]} {
                tardy::characterise::write_summaries [tardy::build tables]
            }
        }
        if {$name eq $stage} {
            set later 1
        }
    }
}

# A stage that stops removes its unfinished output, so the last finished
# build stays as it was
proc tardy::discard_partial {stage} {
    variable stages
    foreach output [concat [dict get $stages $stage cells] [dict get $stages $stage whole]] {
        file delete -force [tardy::build $output].partial
    }
}

# Unfinished outputs that a stopped run left behind, removed before a
# stage writes. Returns the paths removed.
proc tardy::remove_partials {} {
    variable stages
    set removed {}
    dict for {stage outputs} $stages {
        foreach output [concat [dict get $outputs cells] [dict get $outputs whole]] {
            set path [tardy::build $output].partial
            if {[file exists $path]} {
                file delete -force $path
                tardy::say "$stage: removed $path, which a stopped run left unfinished"
                lappend removed $path
            }
        }
    }
    return $removed
}

# Cells of which some file in a stage's unfinished output differs from
# the last finished output, or is new, or is gone
proc tardy::changed_cells {name cells} {
    set old [tree [tardy::build $name]]
    set new [tree [tardy::build $name.partial]]
    set changed {}
    foreach cell $cells {
        set mine [list $cell]
        foreach files [list $old $new] other [list $new $old] {
            dict for {file text} $files {
                set owned 0
                foreach part [file split $file] {
                    if {[named_after $part $mine]} {
                        set owned 1
                    }
                }
                if {$owned && (![dict exists $other $file] || [dict get $other $file] ne $text)} {
                    lappend changed $cell
                    break
                }
            }
            if {$cell in $changed} {
                break
            }
        }
    }
    return $changed
}

# Renames the unfinished output into place, or keeps the last one where
# every file came out as it was, so that its times stay and the report
# stage still finds the sign-off report newer than the libraries.
# Returns 1 when the output was replaced.
proc tardy::stage_end {name} {
    variable replaced
    set final [tardy::build $name]
    if {[file isdirectory $final] && [tree $final] eq [tree $final.partial]} {
        file delete -force $final.partial
        return 0
    }
    file delete -force $final.old
    if {[file exists $final]} {
        file rename $final $final.old
    }
    file rename $final.partial $final
    file delete -force $final.old
    lappend replaced $name
    return 1
}

# Outputs that stage_end replaced since the last call
proc tardy::replaced {} {
    variable replaced
    set names $replaced
    set replaced {}
    return $names
}

# ------------------------------------------------------------------
# Child processes
# ------------------------------------------------------------------

# Runs a command whose processes all end with this tclsh, and returns
# what it printed. setpriv sends TERM to a shell when the tclsh ends by
# any signal, and the shell, leading a session of its own, kills every
# process of that session. signoff starts Magic in a process group of
# its own, so a kill of the shell's group would leave Magic running.
# Without this an extraction went on writing into the build for about
# 3 s after its tclsh was stopped.
proc tardy::bound_exec {args} {
    set script {trap 'pkill -KILL -s $$' TERM; "$@" & wait $!}
    return [exec -ignorestderr setpriv --pdeathsig TERM setsid -w sh -c $script sh {*}$args 2>@1]
}

# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------

# Runs an OpenSTA script with its TARDY_* settings in the environment
# and returns what it printed. An error exit or a crash fails.
proc tardy::run_sta {script settings what} {
    if {[auto_execok sta] eq ""} {
        tardy::fail "sta is not on PATH"
    }
    set saved [array get ::env TARDY_*]
    array set ::env $settings
    set status [catch {exec -ignorestderr sta -no_init -no_splash -exit $script 2>@1} text]
    foreach name [dict keys $settings] {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    if {$status} {
        tardy::fail "$what: sta stopped: $text"
    }
    return $text
}

# ------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------

# SPICE scale suffixes, longest first so that meg is not read as m
proc tardy::spice_number {text} {
    set value [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> mantissa suffix]} {
        tardy::fail "not a number: '$text'"
    }
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set factor 1.0
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            set factor $scale
            break
        }
    }
    return [expr {double($mantissa) * $factor}]
}

# A number that ngspice printed, where a text or nan must stop the run
proc tardy::measured {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]
            || abs(double($text)) == Inf} {
        tardy::fail "$what: not a number '$text'"
    }
    return [expr {double($text)}]
}

foreach part {configuration kit netlist deck pool arcs scenario netlists wave hci stress bti plot reference shift idvg refine characterise constraint derate liberty publish paths mapping histogram signoff report} {
    source [file join $tardy::here $part.tcl]
}
unset -nocomplain part

package provide tardy 0.1
