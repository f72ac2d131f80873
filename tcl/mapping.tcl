# ==========================================================================
# mapping.tcl  Yosys maps a small design onto each written library
# ==========================================================================

namespace eval tardy::mapping {}

# Runs a Yosys script and fails on any warning or error, ABC's included
proc tardy::mapping::yosys {script log what {tolerated {}}} {
    if {[auto_execok yosys] eq ""} {
        tardy::fail "yosys is not on PATH"
    }
    set status [catch {exec -ignorestderr yosys -q -l $log -s $script 2>@1} message]
    set text [expr {[file exists $log] ? [tardy::read_file $log] : ""}]
    if {$status} {
        tardy::fail "$what: yosys stopped: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|error} $line] && [string trim $line] ni $tolerated} {
            tardy::fail "$what: [string trim $line]"
        }
    }
    return $text
}

# Cell names of a Liberty file
proc tardy::mapping::library_cells {liberty} {
    set cells {}
    foreach {- name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [tardy::read_file $liberty]] {
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        tardy::fail "$liberty holds no cell"
    }
    return $cells
}

# Instance types of a mapped netlist written by write_verilog -noattr
proc tardy::mapping::instance_types {text} {
    set types {}
    foreach {- type} [regexp -all -inline -line {^\s*(\\?\$?[A-Za-z0-9_$]+)\s+\\?[A-Za-z0-9_$]+\s*\($} $text] {
        if {$type ni {module input output wire assign}} {
            lappend types $type
        }
    }
    return $types
}

# ------------------------------------------------------------------
# Combinational cells for ABC
# ------------------------------------------------------------------

# The combinational cells of a written library as a genlib file: each
# cell with its area and the function of its one output. ABC's Liberty
# mapper refuses a library of fewer than three combinational functions
# ("Library with only 2 cell classes cannot be used"), which the CI
# sample is (an inverter and A&!SLEEP), so every library is mapped from
# its own functions this way. Latches are left to dfflibmap.
proc tardy::mapping::genlib_text {text what} {
    set gates {}
    foreach {name body} [tardy::kit::groups $text cell $what] {
        if {[llength [tardy::kit::groups $body latch $what]] > 0 || [llength [tardy::kit::groups $body ff $what]] > 0} {
            continue
        }
        set area [tardy::kit::attribute $body area]
        if {![string is double -strict $area]} {
            tardy::fail "$what: cell $name has no area"
        }
        set outputs {}
        foreach {pin pin_body} [tardy::kit::groups $body pin $what] {
            if {[tardy::kit::attribute $pin_body direction] eq "output"} {
                lappend outputs $pin [tardy::kit::attribute $pin_body function]
            }
        }
        if {[llength $outputs] != 2} {
            tardy::fail "$what: cell $name has [expr {[llength $outputs] / 2}] outputs, not one"
        }
        lassign $outputs pin function
        if {![regexp {^[A-Za-z0-9_!&|*+() ]+$} $function] || [regexp {[A-Za-z0-9_)]\s+[A-Za-z0-9_!(]} $function]} {
            tardy::fail "$what: cell $name output $pin has a function that genlib cannot hold: '$function'"
        }
        lappend gates "GATE $name $area $pin=[string map {& * | + { } {}} $function]; PIN * UNKNOWN 1 999 1 0 1 0"
    }
    if {[llength $gates] == 0} {
        tardy::fail "$what: the library has no combinational cell"
    }
    return "[join $gates \n]\n"
}

# ABC's genlib reader warns of a buffer, or a two-input AND, NAND, OR or
# NOR, that a library lacks, which is true of the CI sample and harmless
# to the map command. Each warning is let through only where no gate of
# the genlib text has such a function.
proc tardy::mapping::tolerated {genlib} {
    set buffer 0
    set basic 0
    foreach line [split [string trim $genlib] \n] {
        if {![regexp {^GATE \S+ \S+ \w+=([^;]+);} $line -> function]} {
            tardy::fail "garbled genlib line: $line"
        }
        set pins [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
        set table {}
        for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
            set assignment {}
            set bit [llength $pins]
            foreach pin $pins {
                lappend assignment $pin [expr {($code >> [incr bit -1]) & 1}]
            }
            lappend table [tardy::cells::evaluate [string map {* & + |} $function] $assignment]
        }
        if {$table eq {0 1}} {
            set buffer 1
        }
        if {$table in {{0 0 0 1} {1 1 1 0} {0 1 1 1} {1 0 0 0}}} {
            set basic 1
        }
    }
    set lines {}
    if {!$buffer} {
        lappend lines "ABC: Warnings: genlib library reader cannot detect the buffer gate."
    }
    if {!$basic} {
        lappend lines "ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate."
    }
    return $lines
}

# Maps a design onto one library, reads the result back against the same
# library, and returns the library cells it holds. Every instance must be
# a cell of the library, and a design that maps onto none fails.
proc tardy::mapping::map {liberty design folder} {
    set top [file rootname [file tail $design]]
    set liberty [file normalize $liberty]
    set mapped [file join $folder $top.mapped.v]
    set what "mapping $top onto [file tail $liberty]"
    file mkdir $folder

    # ABC's own script leaves out scorr and dretime, which warn of a
    # network with no registers
    set genlib [tardy::write_file [file join $folder [file rootname [file tail $liberty]].genlib] \
        [genlib_text [tardy::read_file $liberty] $what]]
    tardy::write_file [file join $folder map.ys] [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog -icells [file normalize $design]" \
        "synth -top $top -noabc" \
        "dfflibmap -liberty $liberty" \
        "abc -genlib [file normalize $genlib] -script +strash;dc2;map;topo" \
        "opt_clean" \
        "write_verilog -noattr [file normalize $mapped]"] \n]\n
    yosys [file join $folder map.ys] [file join $folder map.log] $what [tolerated [tardy::read_file $genlib]]

    tardy::write_file [file join $folder check.ys] [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog [file normalize $mapped]" \
        "hierarchy -check -top $top"] \n]\n
    yosys [file join $folder check.ys] [file join $folder check.log] "$what, read back"

    return [check_types [instance_types [tardy::read_file $mapped]] [library_cells $liberty] $what]
}

proc tardy::mapping::check_types {types cells what} {
    if {[llength $types] == 0} {
        tardy::fail "$what: the design maps onto no library cell"
    }
    foreach type $types {
        if {$type ni $cells} {
            tardy::fail "$what: instance type $type is not a cell of the library"
        }
    }
    return [lsort -unique $types]
}

# The bench: the small design onto every written library
proc tardy::mapping::bench {options} {
    set folder [tardy::build mapping]
    file delete -force $folder
    set libraries {}
    foreach corner [dict get $options corners] {
        set found [glob -nocomplain [tardy::build lib $corner *.lib]]
        if {[llength $found] == 0} {
            tardy::fail "mapping: no written library under [tardy::build lib $corner]"
        }
        lappend libraries {*}[lsort $found]
    }
    set fewest ""
    foreach liberty $libraries {
        set corner [file tail [file dirname $liberty]]
        set used [map $liberty [tardy::source_path tests cases map_small.v] [file join $folder $corner]]
        puts stderr "mapping: [file tail $liberty] takes [join $used {, }]"
        if {$fewest eq "" || [llength $used] < $fewest} {
            set fewest [llength $used]
        }
    }
    return [dict create mapping_libraries [llength $libraries] mapping_cell_kinds_least $fewest]
}
