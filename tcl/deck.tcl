# ==========================================================================
# deck.tcl  SPICE deck templates, placeholders and option words
# ==========================================================================

namespace eval tardy::deck {

    # Option words of ngspice 45 that decks may set, with the form of each
    # value. ngspice says nothing of a word that it does not know and runs
    # on with its default, so a deck with a word not listed here fails.
    variable options {
        method       {gear trap}
        scale        number
        seed         whole
        num_threads  count
        rshunt       positive
    }
}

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
    check_options $filled "deck template $template"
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

# ------------------------------------------------------------------
# Option lines
# ------------------------------------------------------------------

# Every word of the .option and .options lines of a deck, with their
# continuation lines (+), must be in the option list with a value of its
# form. Numbers are taken in plain decimal form only, so a SPICE suffix
# (1meg) is refused.
proc tardy::deck::check_options {text what} {
    variable options
    set lines [split $text \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^\s*\.options?(\s.*)?$} $line -> words]} {
            continue
        }
        set number [expr {$index + 1}]
        while {$index + 1 < $count && [regexp {^\s*\+(.*)$} [lindex $lines $index+1] -> more]} {
            incr index
            append line " " [string trim [lindex $lines $index]]
            append words " " $more
        }
        set line [string trim $line]

        # Words with their values
        regsub -all {\s*=\s*} [string trim $words] = words
        if {$words eq ""} {
            tardy::fail "$what line $number: option line without a word: $line"
        }
        foreach word [regexp -all -inline {\S+} $words] {
            set value ""
            set valued [regexp {^([^=]*)=(.*)$} $word -> word value]
            set word [string tolower $word]
            if {![dict exists $options $word]} {
                tardy::fail "$what line $number: unknown option word '$word': $line"
            }
            if {!$valued} {
                tardy::fail "$what line $number: option word '$word' has no value: $line"
            }
            set problem [option_problem [dict get $options $word] $value]
            if {$problem ne ""} {
                tardy::fail "$what line $number: option $word=$value $problem: $line"
            }
        }
    }
}

# What is wrong with an option value of the given form, or ""
proc tardy::deck::option_problem {form value} {
    set decimal {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    switch -- $form {
        number {
            if {![regexp $decimal $value]} {
                return "must be a number"
            }
        }
        positive {
            if {![regexp $decimal $value] || [scan $value %g] <= 0} {
                return "must be a positive number"
            }
        }
        whole {
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                return "must be a whole number"
            }
        }
        count {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                return "must be a whole number of at least 1"
            }
        }
        default {
            if {[string tolower $value] ni $form} {
                return "must be [join $form { or }]"
            }
        }
    }
    return ""
}
