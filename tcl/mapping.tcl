# ==========================================================================
# mapping.tcl  Yosys maps a small design onto each written library
# ==========================================================================

namespace eval tardy::mapping {}

# Runs a Yosys script and fails on any warning or error, ABC's included
proc tardy::mapping::yosys {script log what} {
    if {[auto_execok yosys] eq ""} {
        tardy::fail "yosys is not on PATH"
    }
    set status [catch {exec -ignorestderr yosys -q -l $log -s $script 2>@1} message]
    set text [expr {[file exists $log] ? [tardy::read_file $log] : ""}]
    if {$status} {
        tardy::fail "$what: yosys stopped: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|error} $line]} {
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
    tardy::write_file [file join $folder map.ys] [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog -icells [file normalize $design]" \
        "synth -top $top -noabc" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty -script +strash;dc2;map;topo" \
        "opt_clean" \
        "write_verilog -noattr [file normalize $mapped]"] \n]\n
    yosys [file join $folder map.ys] [file join $folder map.log] $what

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
    set libraries [lsort [glob -nocomplain [tardy::build lib * *.lib]]]
    if {[llength $libraries] == 0} {
        tardy::fail "mapping: no written library under [tardy::build lib]"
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
