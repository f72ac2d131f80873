# ==========================================================================
# deck.tcl  SPICE deck templates and their placeholders
# ==========================================================================

namespace eval tardy::deck {}

# Placeholders are {{NAME}}. A template that still holds one after the map
# is an error, so a deck never runs with a hole in it.
proc tardy::deck::fill {template mapping} {
    set path [tardy::source_path decks $template.sp]
    set text [tardy::read_file $path]
    set pairs {}
    dict for {key value} $mapping {
        lappend pairs "{{$key}}" $value
    }
    set filled [string map $pairs $text]
    if {[regexp {\{\{([A-Z_0-9]+)\}\}} $filled -> left]} {
        tardy::fail "deck template $template: placeholder $left is not filled"
    }
    return $filled
}

# Model load and simulator settings shared by every deck. The process
# section of the kit models file is written out in place of a .lib line,
# because ngspice 45 reads every section of a .lib file. A one-point deck
# took 4.4 s with the .lib line and 0.4 s with the section.
#
# ngspice 45 evaluates BSIM4 devices on two OpenMP threads unless
# num_threads says otherwise, whatever OMP_NUM_THREADS holds. Two such
# runs on two cores took 220 s in place of 15 s, so every deck asks for
# one thread.
proc tardy::deck::header {} {
    return [join [list \
        {*}[tardy::kit::model_lines] \
        ".option scale=[tardy::kit::get scale]" \
        ".option seed=1" \
        ".option num_threads=1" \
        ".temp [tardy::kit::get temperature]"] \n]
}

# A build file as seen from a job folder (build/cache/JOB), so that a deck
# reads the same text in a copy of the project and its cache entry still
# serves there. Files outside the build tree keep their absolute path.
proc tardy::deck::path {file} {
    set build [file normalize [tardy::build]]
    set file [file normalize $file]
    if {[string first $build/ $file] == 0} {
        return ../../[string range $file [string length $build/] end]
    }
    return $file
}

# Instance line of a cell with its ports on nets of the same names
proc tardy::deck::instance {parsed {prefix xdut}} {
    return "$prefix [join [dict get $parsed ports] { }] [dict get $parsed name]"
}

# Numbers in decks are written in seconds, farads and volts
proc tardy::deck::number {value} {
    return [format %.10g $value]
}
