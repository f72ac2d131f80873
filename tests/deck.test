# ==========================================================================
# deck.test  Option words and values of the deck templates
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The message of a check that fails, or "" when it passes
proc option_message {text} {
    if {[catch {tardy::deck::check_options $text sample} message options]} {
        if {[dict get $options -errorcode] ne {TARDY FAIL}} {
            error "check_options failed without TARDY FAIL: $message"
        }
        return $message
    }
    return ""
}

# Every placeholder of a template filled with a comment, HEADER as given
proc filled_template {template header} {
    set text [tardy::read_file [tardy::source_path decks $template.sp]]
    set mapping {}
    foreach {- name} [regexp -all -inline {\{\{([A-Z_0-9]+)\}\}} $text] {
        dict set mapping $name "* $name"
    }
    dict set mapping HEADER $header
    return [tardy::deck::fill $template $mapping]
}

# ------------------------------------------------------------------
# Words in use
# ------------------------------------------------------------------

test deck-options-1 {every option word in use passes, in any case and spacing} -body {
    option_message [join {
        "* sample deck"
        ".option method=gear"
        ".OPTIONS Method = TRAP"
        ".option scale=1e-6 seed=1 num_threads=1"
        ".option rshunt=1e12"
        "* .option methd=gear is a comment"
        ".options"
        "+ seed = 0"
        ".end"
    } \n]
} -result {}

test deck-options-2 {the kit header and the three templates that set the method pass} -body {
    set messages [list [option_message [tardy::deck::header]]]
    foreach template {arc constraint latch_check} {
        lappend messages [option_message [filled_template $template [tardy::deck::header]]]
    }
    set messages
} -result {{} {} {} {}}

# ------------------------------------------------------------------
# Words and values refused
# ------------------------------------------------------------------

test deck-options-3 {an unknown word fails with the deck, the line and the word} -body {
    option_message "* sample deck\nV1 a 0 1\n.option methd=gear\n.end\n"
} -result {sample line 3: unknown option word 'methd': .option methd=gear}

test deck-options-4 {an unknown flag word among known words fails} -body {
    option_message "* sample deck\n.option seed=1 klu num_threads=1\n"
} -result {sample line 2: unknown option word 'klu': .option seed=1 klu num_threads=1}

test deck-options-5 {a word on a continuation line fails with the line of its .option} -body {
    option_message "* sample deck\n.option method=gear\n+ reltol=1e-3\n.end\n"
} -result {sample line 2: unknown option word 'reltol': .option method=gear + reltol=1e-3}

test deck-options-6 {a value just past each limit fails, one just inside passes} -body {
    set rows {}
    foreach setting {
        method=euler method=trap
        num_threads=0 num_threads=1
        rshunt=0 rshunt=-1e12 rshunt=1e-300
        seed=-1 seed=1.5 seed=0
        scale=1meg scale=-1e-6
    } {
        lappend rows $setting [option_message ".option $setting"]
    }
    join $rows \n
} -result {method=euler
sample line 1: option method=euler must be gear or trap: .option method=euler
method=trap

num_threads=0
sample line 1: option num_threads=0 must be a whole number of at least 1: .option num_threads=0
num_threads=1

rshunt=0
sample line 1: option rshunt=0 must be a positive number: .option rshunt=0
rshunt=-1e12
sample line 1: option rshunt=-1e12 must be a positive number: .option rshunt=-1e12
rshunt=1e-300

seed=-1
sample line 1: option seed=-1 must be a whole number: .option seed=-1
seed=1.5
sample line 1: option seed=1.5 must be a whole number: .option seed=1.5
seed=0

scale=1meg
sample line 1: option scale=1meg must be a number: .option scale=1meg
scale=-1e-6
}

test deck-options-7 {a whole number in octal or hex form fails} -body {
    list [option_message ".option num_threads=010"] [option_message ".option seed=0x10"]
} -result {{sample line 1: option num_threads=010 must be a whole number of at least 1: .option num_threads=010} {sample line 1: option seed=0x10 must be a whole number: .option seed=0x10}}

test deck-options-8 {garbled option lines fail} -body {
    set messages {}
    foreach line {".option method" ".option seed=" ".option" ".options = gear" ".option num_threads=abc"} {
        lappend messages [option_message $line]
    }
    join $messages \n
} -result {sample line 1: option word 'method' has no value: .option method
sample line 1: option seed= must be a whole number: .option seed=
sample line 1: option line without a word: .option
sample line 1: unknown option word '': .options = gear
sample line 1: option num_threads=abc must be a whole number of at least 1: .option num_threads=abc}

# ------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------

test deck-fill-2 {a filled template with a bad option fails as the deck is written} -body {
    filled_template arc ".option num_threads=0"
} -returnCodes error -result {deck template arc line 2: option num_threads=0 must be a whole number of at least 1: .option num_threads=0}

cleanupTests
