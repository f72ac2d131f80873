# ==========================================================================
# netlists.tcl  Stage 1: plain and extracted cell netlists
# ==========================================================================

namespace eval tardy::netlists {}

proc tardy::netlists::check {cells} {
    if {[auto_execok signoff] eq ""} {
        tardy::fail "signoff is not on PATH, and the extracted netlists come from signoff extract"
    }
    foreach cell $cells {
        tardy::kit::subckt $cell
    }
}

# Writes the netlists of the given cells and keeps the other cells'.
# Returns the cells whose plain or extracted netlist changed.
proc tardy::netlists::run {cells} {
    set plain [tardy::stage_begin netlists/tt_plain $cells]
    foreach cell $cells {
        set text [tardy::kit::subckt $cell]
        tardy::netlist::parse $text
        tardy::write_file [file join $plain $cell.spice] "* $cell, plain netlist from [tardy::kit::get spice]\n$text"
    }

    # Magic extraction through signoff, the netlist that sign-off simulates
    set extracted [tardy::stage_begin netlists/tt_extracted $cells]
    foreach cell $cells {
        set written [tardy::build extracted $cell.spice]
        file delete -force $written
        set status [catch {tardy::bound_exec signoff extract --to [tardy::build extracted] --out [tardy::build extracted log] \
            [tardy::source_path signoff lpflow.toml] $cell} message]
        if {$status || ![file exists $written]} {
            tardy::fail "signoff extract of $cell failed: $message"
        }
        set text [tardy::read_file $written]
        set parsed [tardy::netlist::parse $text]
        if {[dict get $parsed name] ne $cell} {
            tardy::fail "signoff extract of $cell wrote subcircuit [dict get $parsed name]"
        }
        tardy::write_file [file join $extracted $cell.spice] $text
    }

    set changed [concat [tardy::changed_cells netlists/tt_plain $cells] [tardy::changed_cells netlists/tt_extracted $cells]]
    tardy::stage_end netlists/tt_plain
    tardy::stage_end netlists/tt_extracted
    return [lsort -unique $changed]
}

proc tardy::netlists::path {corner cell} {
    set path [tardy::build netlists $corner $cell.spice]
    if {![file exists $path]} {
        tardy::fail "netlist $path is missing; run the stage that writes it"
    }
    return $path
}
