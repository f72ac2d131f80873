# ==========================================================================
# paths.test  Path subcircuits, reports, exports, errors and a hand check
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sample [file join $::tardy_tests .. libs tt_extracted tardy_lpflow_tt_extracted.lib]
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2

# ------------------------------------------------------------------
# Subcircuit file
# ------------------------------------------------------------------

test paths-subckt-1 {every line of a cell ends in its own name, and so does the line before .ends} -setup {
    set folder [scratch_build paths-subckt-1]
    tardy::write_file [file join $folder netlists tt_plain $inverter.spice] [tardy::kit::subckt $inverter]
} -body {
    set lines [split [string trim [tardy::paths::subckt_text tt_plain [list $inverter]]] \n]
    set start [lsearch -glob $lines ".subckt *"]
    set stop [lsearch -glob $lines ".ends *"]
    set bad {}
    foreach line [lrange $lines $start+1 $stop-1] {
        if {[lindex $line end] ne $inverter} {
            lappend bad $line
        }
    }
    list [lindex $lines $start] [string match "\\* *" [lindex $lines $stop-1]] [llength $bad] [expr {$stop - $start - 2}]
} -result [list ".subckt $inverter A KAPWR VGND VNB VPB VPWR Y" 1 0 5]

# ------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------

set report [tardy::read_file [case_path path_report.txt]]

test paths-report-1 {arrivals at the further cell for both input edges} -body {
    set found [tardy::paths::arrivals $report sample]
    list [format %.5f [expr {[dict get $found rise arrival] * 1e9}]] [dict get $found rise edge] [dict get $found rise pin] \
         [format %.5f [expr {[dict get $found fall arrival] * 1e9}]] [dict get $found fall edge]
} -result {0.41435 fall e1/A 0.60358 rise}

test paths-report-2 {a report with a missing arrival line fails} -body {
    tardy::paths::arrivals [regsub -all -line {^.*data arrival time\n} $report ""] sample
} -returnCodes error -result {sample: the report of the rise path has no data arrival time line}

test paths-report-3 {a report that never reaches the further cell fails} -body {
    tardy::paths::arrivals [regsub -all -line {^.* e1/A .*\n} $report ""] sample
} -returnCodes error -result {sample: the report has no arrival at e1 for a rise at the path input}

test paths-report-4 {a report of one edge only fails} -body {
    tardy::paths::arrivals [string range $report 0 [string first "tardy_section fall" $report]-1] sample
} -returnCodes error -result {sample: the report has no arrival at e1 for a fall at the path input}

# ------------------------------------------------------------------
# Exports
# ------------------------------------------------------------------

proc export_folder {name} {
    set folder [scratch_build $name]
    tardy::write_file [file join $folder models.spice] "* models\n"
    tardy::write_file [file join $folder rise_1.subckt] "* cells\n"
    return $folder
}

test paths-export-1 {the measure and its run are added before .end, with absolute includes} -setup {
    set folder [export_folder paths-export-1]
} -body {
    set deck [tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e1/A fall sample]
    set lines [split [string trim $deck] \n]
    list [lrange $lines end-5 end-1] \
        [regexp -line {^\.measure tran tardy_delay trig v\(in\) val=0\.9 rise=1 targ v\(e1/A\) val=0\.9 fall=1$} $deck] \
        [llength [regexp -all -inline -line "^\\.include \"[file normalize $folder]/\[a-z_0-9.\]+\"$" $deck]]
} -result {{.control {tran 1e-13 7.5965e-10 0 5e-13} {echo tardy_done} quit .endc} 1 2}

test paths-export-2 {a truncated export fails} -setup {
    set folder [export_folder paths-export-2]
} -body {
    set text [tardy::read_file [case_path path_export.sp]]
    tardy::paths::measured_deck [string range $text 0 [expr {[string length $text] / 2}]] $folder rise e1/A fall sample
} -returnCodes error -result {sample: the export does not end in .end}

test paths-export-3 {an export without its target node fails} -setup {
    set folder [export_folder paths-export-3]
} -body {
    tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e9/A fall sample
} -returnCodes error -result {sample: the export does not hold node e9/A}

test paths-export-5 {an export without its transient line fails} -setup {
    set folder [export_folder paths-export-5]
} -body {
    tardy::paths::measured_deck [regsub -line {^\.tran .*$} [tardy::read_file [case_path path_export.sp]] ""] $folder rise e1/A fall sample
} -returnCodes error -result {sample: the export has no .tran line}

test paths-export-4 {an export whose subcircuit file is missing fails} -setup {
    set folder [export_folder paths-export-4]
    file delete [file join $folder rise_1.subckt]
} -body {
    tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e1/A fall sample
} -returnCodes error -match glob -result {sample: the export includes */rise_1.subckt, which is missing}

test paths-source-1 {the crossing of a rising and a falling input source} -body {
    set rising [tardy::read_file [case_path path_export.sp]]
    set falling [string map {"+0.000e+00 0.000e+00\n+2.833e-10 1.800e+00\n+6.182e-10 1.800e+00" "+0.000e+00 1.800e+00\n+2.833e-10 0.000e+00\n+6.182e-10 0.000e+00"} $rising]
    list [format %.5g [tardy::paths::source_crossing $rising 0.9 sample]] [format %.5g [tardy::paths::source_crossing $falling 0.9 sample]] \
         [format %.5g [tardy::paths::source_crossing $rising 0.45 sample]] [format %.5g [tardy::paths::source_crossing $falling 0.45 sample]]
} -result {1.4165e-10 1.4165e-10 7.0825e-11 2.1247e-10}

test paths-source-2 {a garbled, unclosed or flat input source fails} -body {
    set text [tardy::read_file [case_path path_export.sp]]
    list [catch {tardy::paths::source_crossing [string map {"+2.833e-10 1.800e+00" "+2.833e-10 high"} $text] 0.9 sample} one] $one \
         [catch {tardy::paths::source_crossing [string range $text 0 [string first "\n+)" $text]-1] 0.9 sample} two] $two \
         [catch {tardy::paths::source_crossing [string map {"+2.833e-10 1.800e+00" "+2.833e-10 0.000e+00" "+6.182e-10 1.800e+00" "+6.182e-10 0.000e+00"} $text] 0.9 sample} three] $three
} -result {1 {sample: garbled point of the input source: +2.833e-10 high} 1 {sample: the input source on in is not a closed pwl of two points or more} 1 {sample: the input source never crosses 0.9 V}}

test paths-delay-1 {a missing or garbled ngspice delay fails} -body {
    list [catch {tardy::paths::spice_delay "tardy_delay = failed\n" sample} one] $one \
         [catch {tardy::paths::spice_delay "no such line\n" sample} two] $two \
         [tardy::paths::spice_delay "tardy_delay         =  4.192997e-10 targ=  4.48e-10 trig=  2.9e-11\n" sample]
} -result {1 {sample tardy_delay: not a number 'failed'} 1 {sample: ngspice printed no tardy_delay} 4.192997e-10}

# ------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------

test paths-error-1 {an error just past 10% each way, and one just inside} -body {
    list [expr {abs([tardy::paths::error_pct 110.01e-12 100e-12]) > 10}] [expr {abs([tardy::paths::error_pct 89.99e-12 100e-12]) > 10}] \
         [expr {abs([tardy::paths::error_pct 109.99e-12 100e-12]) > 10}]
} -result {1 1 0}

test paths-error-2 {the worst error by magnitude, in both orders} -body {
    list [tardy::paths::worst {1.5 -7.25 3.0}] [tardy::paths::worst {3.0 -7.25 1.5}] \
         [tardy::paths::worst {7.5 -7.25}] [tardy::paths::worst {-7.25 7.5}]
} -result {-7.25 -7.25 7.5 7.5}

test paths-error-3 {no error, or an ngspice delay that is not positive, fails} -body {
    list [catch {tardy::paths::worst {}} one] $one [catch {tardy::paths::error_pct 1e-10 0.0} two] $two
} -result {1 {no path error to pick the worst of} 1 {a path delay of 0.0 s from ngspice cannot be compared}}

test paths-candidate-1 {a corner with a listed arc is timed on its candidate tables, others are not} -body {
    set omitted [tardy::publish::left_out [list tardy:arc:$inverter/tt_aged/A/Y {misses by 5.2%}]]
    list [tardy::paths::needs_candidate $omitted tt_aged [list $inverter]] [tardy::paths::needs_candidate $omitted tt_extracted [list $inverter]]
} -result {1 0}

test paths-candidate-2 {a listed cell or corner is timed on its candidate tables} -body {
    list [tardy::paths::needs_candidate [tardy::publish::left_out [list lpflow:liberty:$inverter/tt_aged/present {misses}]] tt_aged [list $inverter]] \
         [tardy::paths::needs_candidate [tardy::publish::left_out [list lpflow:liberty:tt_aged/present {not built}]] tt_aged [list $inverter]]
} -result {1 1}

# ------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------

test paths-sdf-1 {an IOPATH of the written SDF equals the arc delay OpenSTA reports for that stage} -setup {
    set folder [scratch_build paths-sdf-1]
} -body {
    set report [tardy::paths::sta_run $sample p3 "" "" "" "" [file join $folder p3.sdf]]
    regexp -line {^\s+[0-9.]+\s+[0-9.]+\s+([0-9.]+)\s+[0-9.]+\s+\^\s+u1/X\s} $report -> reported
    set written [tardy::paths::sdf_iopath [tardy::read_file [file join $folder p3.sdf]] u1 A X rise]
    list $reported $written [tardy::paths::sdf_read $sample p3 [file join $folder p3.sdf]]
} -result {0.14354 0.14354 1}

test paths-sdf-2 {an SDF file naming an instance the design lacks fails the read} -setup {
    set folder [scratch_build paths-sdf-2]
    tardy::paths::sta_run $sample p3 "" "" "" "" [file join $folder p3.sdf]
    set text [string map {"(INSTANCE u1)" "(INSTANCE nokit_u9)"} [tardy::read_file [file join $folder p3.sdf]]]
    tardy::write_file [file join $folder bad.sdf] $text
} -body {
    tardy::paths::sdf_read $sample p3 [file join $folder bad.sdf]
} -returnCodes error -match glob -result {paths: sta reading */bad.sdf: *}

test paths-sdf-3 {an IOPATH the file lacks fails} -body {
    tardy::paths::sdf_iopath "(CELL (CELLTYPE \"x\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A X (0.1::0.1) (0.2::0.2)))))" u1 SLEEP X rise
} -returnCodes error -result {the SDF file has no IOPATH SLEEP X for u1}

# ------------------------------------------------------------------
# Hand check of one arrival
# ------------------------------------------------------------------

# A delay table of the committed sample: cell, output pin, related pin
# and table name, as {index_1 index_2 rows}
proc sample_table {text cell output related table} {
    set start [string first "cell (\"$cell\")" $text]
    set block [string range $text $start [string first "\n    cell (" $text $start+1]]
    set block [string range $block [string first "pin (\"$output\")" $block] end]
    foreach group [lrange [split [string map [list "timing () \{" \u0001] $block] \u0001] 1 end] {
        if {![string match "*related_pin : \"$related\";*" $group]} {
            continue
        }
        set group [string range $group [string first "$table (" $group] end]
        regexp {index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \(([^;]*)\);} $group -> first second values
        set rows {}
        foreach {- row} [regexp -all -inline {"([^"]+)"} $values] {
            lappend rows [split [string map {" " ""} $row] ,]
        }
        return [list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,] $rows]
    }
    error "no $table of $cell $related to $output"
}

# The rising path of p3 on the sample: each stage's delay interpolated
# from its table at the slew of its input pin and the load of its output
# pin as OpenSTA reports them, summed up to the further cell's input
test paths-hand-1 {the sum of interpolated stage delays is within 1% of the OpenSTA arrival} -body {
    set text [tardy::read_file $sample]
    set report [tardy::paths::sta_run $sample p3 "" "" "" ""]
    set report [string range $report 0 [string first "tardy_section fall" $report]]
    set total 0.0
    set stages {}
    set slew ""
    foreach line [split $report \n] {
        if {[regexp {^\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+\s+[v^]\s+(u\d+)/(\w+)\s+\((\S+)\)} $line -> slew instance pin cell]} {
            set input $pin
        } elseif {[regexp {^\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s+([v^])\s+(u\d+)/(\w+)\s+\((\S+)\)} $line -> load edge instance output cell]} {
            lassign [sample_table $text $cell $output $input [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]] slews loads rows
            set delay [tardy::refine::interpolate $slews $loads $rows $slew $load]
            lappend stages [format "%s %s %.5f" $instance $cell $delay]
            set total [expr {$total + $delay}]
        }
    }
    set arrival [dict get [tardy::paths::arrivals [tardy::paths::sta_run $sample p3 "" "" "" ""] p3] rise arrival]
    list [llength $stages] [expr {abs($total * 1e-9 - $arrival) / $arrival < 0.01}]
} -result {4 1}

cleanupTests
