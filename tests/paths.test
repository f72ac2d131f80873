# ==========================================================================
# paths.test  Path subcircuits, reports, exports, copies and checks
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

# Stage outputs of the rising path of the sample report, before the further cell
proc sample_stages {} {
    return [tardy::paths::stage_outputs [tardy::read_file [case_path path_report.txt]] rise sample]
}

proc export_folder {name} {
    set folder [scratch_build $name]
    tardy::write_file [file join $folder models.spice] "* models\n"
    tardy::write_file [file join $folder rise_1.subckt] "* cells\n"
    return $folder
}

test paths-export-1 {the measure and its run are added before .end, with absolute includes} -setup {
    set folder [export_folder paths-export-1]
} -body {
    set deck [tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e1/A fall [sample_stages] 2e-12 sample]
    set lines [split [string trim $deck] \n]
    list [lrange $lines end-5 end-1] \
        [regexp -line {^\.measure tran tardy_delay trig v\(in\) val=0\.9 rise=1 targ v\(e1/A\) val=0\.9 fall=1$} $deck] \
        [llength [regexp -all -inline -line "^\\.include \"[file normalize $folder]/\[a-z_0-9.\]+\"$" $deck]] \
        [regexp -line {^\.measure tran tardy_slew_1 trig v\(u1/X\) val=0\.36 rise=1 targ v\(u1/X\) val=1\.44 rise=1$} $deck] \
        [regexp -line {^\.measure tran tardy_slew_4 trig v\(u4/Y\) val=1\.44 fall=1 targ v\(u4/Y\) val=0\.36 fall=1$} $deck] \
        [llength [regexp -all -inline -line {^\.measure tran tardy_slew_} $deck]]
} -result {{.control {tran 1e-13 7.5965e-10 0 2e-12} {echo tardy_done} quit .endc} 1 2 1 1 4}

test paths-export-2 {a truncated export fails} -setup {
    set folder [export_folder paths-export-2]
} -body {
    set text [tardy::read_file [case_path path_export.sp]]
    tardy::paths::measured_deck [string range $text 0 [expr {[string length $text] / 2}]] $folder rise e1/A fall [sample_stages] 2e-12 sample
} -returnCodes error -result {sample: the export does not end in .end}

test paths-export-3 {an export without its target node fails} -setup {
    set folder [export_folder paths-export-3]
} -body {
    tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e9/A fall [sample_stages] 2e-12 sample
} -returnCodes error -result {sample: the export does not hold node e9/A}

test paths-export-5 {an export without its transient line fails} -setup {
    set folder [export_folder paths-export-5]
} -body {
    tardy::paths::measured_deck [regsub -line {^\.tran .*$} [tardy::read_file [case_path path_export.sp]] ""] $folder rise e1/A fall [sample_stages] 2e-12 sample
} -returnCodes error -result {sample: the export has no .tran line}

test paths-export-6 {an export without a stage output of the path fails} -setup {
    set folder [export_folder paths-export-6]
} -body {
    tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e1/A fall \
        [concat [sample_stages] {{u9/X rise 3e-11}}] 2e-12 sample
} -returnCodes error -result {sample: the export does not hold node u9/X}

test paths-stages-1 {stage outputs come from the report with their edges and slews, the further cell left out} -body {
    lmap stage [sample_stages] {list [lindex $stage 0] [lindex $stage 1] [format %.5g [lindex $stage 2]]}
} -result {{u1/X rise 2.567e-11} {u2/X rise 5.47e-11} {u3/X rise 7.594e-11} {u4/Y fall 3.094e-11}}

test paths-stages-2 {a report section with no stage output fails} -body {
    tardy::paths::stage_outputs "tardy_section rise\n   0.00425    0.17000    0.00000    0.00000 ^ in (in)\n" rise sample
} -returnCodes error -result {sample: the report has no stage output on the path for a rise at the path input}

test paths-step-1 {an export takes a seventieth of its fastest expected edge, never below 2 ps} -body {
    set text [tardy::read_file [case_path path_export.sp]]
    set slow [lmap stage [sample_stages] {lreplace $stage 2 2 [expr {20 * [lindex $stage 2]}]}]
    list [format %.3g [tardy::paths::first_step $text [sample_stages] sample]] \
         [expr {[tardy::paths::first_step $text $slow sample] == [tardy::characterise::step_for 0.2833e-9]}] \
         [format %.4g [tardy::paths::source_ramp $text sample]]
} -result {2e-12 1 2.833e-10}

test paths-repeat-1 {an export at the floor is never repeated} -body {
    tardy::paths::repeat_step 2e-12 0.2833e-9 {1e-12 2e-12}
} -result {}

test paths-repeat-2 {an export whose fastest stage is just under fifty steps repeats, in both orders, and one just over does not} -body {
    set step [tardy::characterise::step_for 0.7e-9]
    set under [expr {49.99 * $step}]
    set over [expr {50.01 * $step}]
    set again [tardy::characterise::step_for $under]
    list [expr {[tardy::paths::repeat_step $step 1e-9 [list $under $over]] == $again}] \
         [expr {[tardy::paths::repeat_step $step 1e-9 [list $over $under]] == $again}] \
         [tardy::paths::repeat_step $step 1e-9 [list $over $over]]
} -result {1 1 {}}

test paths-slews-1 {stage transitions are read in order, and a missing or failed one fails} -body {
    list [tardy::paths::spice_slews "tardy_slew_2 = 3e-11\ntardy_slew_1 = 2.5e-11 targ= 1 trig= 0\n" 2 sample] \
         [catch {tardy::paths::spice_slews "tardy_slew_1 = 2.5e-11\n" 2 sample} one] $one \
         [catch {tardy::paths::spice_slews "tardy_slew_1 = failed\n" 1 sample} two] $two
} -result {{2.5e-11 3e-11} 1 {sample: ngspice printed no tardy_slew_2} 1 {sample tardy_slew_1: not a number 'failed'}}

test paths-export-4 {an export whose subcircuit file is missing fails} -setup {
    set folder [export_folder paths-export-4]
    file delete [file join $folder rise_1.subckt]
} -body {
    tardy::paths::measured_deck [tardy::read_file [case_path path_export.sp]] $folder rise e1/A fall [sample_stages] 2e-12 sample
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
# Export copy of a library
# ------------------------------------------------------------------

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set source_text [tardy::read_file $sample]
set copy_text [tardy::paths::export_copy_text $source_text sample]

# Line of the function of Q that the copy writes anew
set function_line 0
foreach old [split $source_text \n] new [split $copy_text \n] {
    incr function_line
    if {$old ne $new} {
        break
    }
}

# The copy with one line replaced: the first line equal to old, or the
# line number given
proc copy_with {old new {number ""}} {
    set lines [split $::copy_text \n]
    if {$number eq ""} {
        set number [expr {[lsearch -exact $lines $old] + 1}]
        if {$number == 0} {
            error "the copy has no line '$old'"
        }
    }
    return [join [lreplace $lines $number-1 $number-1 $new] \n]
}

test paths-copy-1 {the copy differs from the sample in the function of Q alone} -body {
    set changed {}
    foreach old [split $source_text \n] new [split $copy_text \n] {
        if {$old ne $new} {
            lappend changed [string trim $old] [string trim $new]
        }
    }
    list $changed [tardy::paths::check_copy $source_text $copy_text sample]
} -result {{{function : "IQ";} {function : "(SLEEP_B&D)|(!SLEEP_B&IQ)";}} 1}

test paths-copy-2 {the mux form equals IQ on every input and stored value the latch can hold} -body {
    set rows {}
    foreach state [tardy::paths::latch_states $latch] {
        lappend rows [list [dict get $state D] [dict get $state SLEEP_B] [dict get $state IQ] [dict get $state IQ_N] \
            [tardy::cells::evaluate {(SLEEP_B&D)|(!SLEEP_B&IQ)} $state] [tardy::cells::evaluate IQ $state]]
    }
    list $rows [tardy::paths::check_function $latch IQ [tardy::paths::mux_function $latch] sample]
} -result {{{0 0 0 1 0 0} {0 0 1 0 1 1} {0 1 0 1 0 0} {1 0 0 1 0 0} {1 0 1 0 1 1} {1 1 1 0 1 1}} 6}

test paths-copy-3 {a copy with a changed table value fails} -body {
    set line [lsearch -regexp [split $copy_text \n] {^\s+"0\.}]
    set old [lindex [split $copy_text \n] $line]
    set new [regsub {"0\.(\d)} $old {"0.9}]
    tardy::paths::check_copy $source_text [copy_with $old $new] sample
} -returnCodes error -match glob -result {sample: line * differs from its source: "0.9*}

# Line number of the first line of the sample that equals a text
proc sample_line {text} {
    return [expr {[lsearch -exact [split $::source_text \n] $text] + 1}]
}

test paths-copy-4 {a copy with a changed function of another cell fails} -body {
    list [catch {tardy::paths::check_copy $source_text [copy_with {            function : "(A&!SLEEP)";} {            function : "(A&SLEEP)";}] sample} message] \
        [expr {$message eq "sample: line [sample_line {            function : "(A&!SLEEP)";}] differs from its source: function : \"(A&SLEEP)\";"}]
} -result {1 1}

test paths-copy-5 {a copy with a changed latch group fails} -body {
    set group "        latch (\"IQ\",\"IQ_N\") \{"
    list [catch {tardy::paths::check_copy $source_text [copy_with {            enable : "SLEEP_B";} {            enable : "D";}] sample} one] $one \
         [catch {tardy::paths::check_copy $source_text [copy_with $group [string map {IQ\",\"IQ_N IQ_N\",\"IQ} $group]] sample} two] $two
} -result [list 1 "sample: line [sample_line {            enable : "SLEEP_B";}] differs from its source: enable : \"D\";" \
    1 "sample: line [sample_line "        latch (\"IQ\",\"IQ_N\") \{"] differs from its source: latch (\"IQ_N\",\"IQ\") \{"]

test paths-copy-6 {a copy whose Q names a wrong enable or data pin, or the other stored value, fails} -body {
    set results {}
    foreach function {(D&SLEEP_B)|(!D&IQ) (SLEEP_B&SLEEP_B)|(!SLEEP_B&IQ) (SLEEP_B&D)|(!SLEEP_B&IQ_N) (SLEEP_B&D)|(!SLEEP_B&VPWR) IQ} {
        catch {tardy::paths::check_copy $source_text [copy_with {} "            function : \"$function\";" $function_line] sample} message
        lappend results $message
    }
    set results
} -result [subst -nocommands {{sample, line $function_line: '(D&SLEEP_B)|(!D&IQ)' is 0 where 'IQ' is 1, at D=1, SLEEP_B=0, IQ=1, IQ_N=0} {sample, line $function_line: '(SLEEP_B&SLEEP_B)|(!SLEEP_B&IQ)' does not name the data pin D of sky130_fd_sc_hd__lpflow_inputisolatch_1} {sample, line $function_line: '(SLEEP_B&D)|(!SLEEP_B&IQ_N)' is 1 where 'IQ' is 0, at D=0, SLEEP_B=0, IQ=0, IQ_N=1} {function '(SLEEP_B&D)|(!SLEEP_B&VPWR)' names VPWR, which is not a pin} {sample, line $function_line: 'IQ' does not name the data pin D of sky130_fd_sc_hd__lpflow_inputisolatch_1}}]

test paths-copy-7 {a copy cut short, a garbled function or an unclosed group fails} -body {
    set lines [split $copy_text \n]
    list [catch {tardy::paths::check_copy $source_text [join [lrange $lines 0 end-10] \n] sample} one] $one \
         [catch {tardy::paths::check_copy $source_text [copy_with {} {            function : (SLEEP_B&D)|(!SLEEP_B&IQ);} $function_line] sample} two] $two \
         [catch {tardy::paths::export_copy_text [string map {"function : \"IQ\";" "function : IQ;"} $source_text] sample} three] $three \
         [catch {tardy::paths::export_copy_text [join [lrange [split $source_text \n] 0 end-3] \n] sample} four] $four
} -result [list 1 "sample: the copy has [expr {[llength [split $copy_text \n]] - 10}] lines and its source [llength [split $copy_text \n]]" \
    1 "sample: line $function_line is not the function of sky130_fd_sc_hd__lpflow_inputisolatch_1/Q: function : (SLEEP_B&D)|(!SLEEP_B&IQ);" \
    1 "sample: line $function_line is a garbled function: function : IQ;" 1 {sample: 2 groups are left open at the end}]

test paths-copy-8 {a missing library fails, and the written copy passes its check} -setup {
    set folder [scratch_build paths-copy-8]
} -body {
    set written [tardy::paths::export_library $sample $folder]
    list [catch {tardy::paths::export_library [file join $folder nokit.lib] $folder} message] $message \
         [file tail $written] [string equal [tardy::read_file $written] $copy_text]
} -result [list 1 "cannot read [file join [tcltest::temporaryDirectory] tardy-paths-copy-8-[pid] nokit.lib]" export_tardy_lpflow_tt_extracted.lib 1]

# ------------------------------------------------------------------
# Latch enables of an export
# ------------------------------------------------------------------

set latch_report [tardy::read_file [case_path path_report_latch.txt]]
set latch_export [tardy::read_file [case_path path_export_latch.sp]]
set ports [tardy::paths::subckt_ports [tardy::read_file [case_path path_export_latch.subckt]]]

# The export with a second latch stage u6, a copy of the stage of u3
proc two_latches {u3 u6} {
    set start [string first ".subckt stage4 " $::latch_export]
    set block [string range $::latch_export $start [expr {[string first ".ends" $::latch_export $start] + 4}]]
    set second [string map {u3/ u6/ xu3 xu6 "Gate u3" "Gate u6" stage4 stage9} $block]
    set text [string map [list "v1 u3/SLEEP_B 0 1.800" "v1 u3/SLEEP_B 0 $u3"] $::latch_export]
    set second [string map [list "v1 u6/SLEEP_B 0 1.800" "v1 u6/SLEEP_B 0 $u6"] $second]
    return [string map [list "\n.end\n" "\n$second\n\n.end\n"] $text]
}

test paths-latches-1 {the latch of p7 is found on both edges, and no latch on p3} -body {
    list [tardy::paths::path_latches $latch_report rise sample] [tardy::paths::path_latches $latch_report fall sample] \
         [tardy::paths::path_latches $report rise sample]
} -result [list [list u3 $latch] [list u3 $latch] {}]

test paths-latches-2 {a report without the section fails} -body {
    tardy::paths::path_latches [string range $latch_report 0 [string first "tardy_section fall" $latch_report]-1] fall sample
} -returnCodes error -result {sample: the report has no cell on the path for a fall at the path input}

test paths-enable-1 {the p7 export holds the enable of u3 at VDD} -body {
    tardy::paths::check_enables $latch_export $ports [list u3 $latch] 1.8 sample
} -result {{u3 SLEEP_B 1.8}}

test paths-enable-2 {an enable driven at 0, or one printed digit off VDD either way, fails} -body {
    set results {}
    foreach volts {0.000 1.799 1.801} {
        catch {tardy::paths::check_enables [string map [list "v1 u3/SLEEP_B 0 1.800" "v1 u3/SLEEP_B 0 $volts"] $latch_export] $ports [list u3 $latch] 1.8 sample} message
        lappend results $message
    }
    set results
} -result {{sample: the enable SLEEP_B of latch u3 is held at 0.0 V, not at VDD (1.8 V)} {sample: the enable SLEEP_B of latch u3 is held at 1.799 V, not at VDD (1.8 V)} {sample: the enable SLEEP_B of latch u3 is held at 1.801 V, not at VDD (1.8 V)}}

test paths-enable-3 {a missing, doubled or garbled enable source fails} -body {
    set results {}
    foreach replacement [list "" "v1 u3/SLEEP_B 0 1.800\nv9 u3/SLEEP_B 0 1.800" "v1 u3/SLEEP_B 0 high" "v1 u3/SLEEP_B 0 pwl(0 0 1n 1.8)" "v1 0 u3/SLEEP_B 1.800"] {
        catch {tardy::paths::check_enables [string map [list "v1 u3/SLEEP_B 0 1.800" $replacement] $latch_export] $ports [list u3 $latch] 1.8 sample} message
        lappend results $message
    }
    set results
} -result {{sample: the enable SLEEP_B of latch u3 (u3/SLEEP_B) is driven by 0 sources, not one} {sample: the enable SLEEP_B of latch u3 (u3/SLEEP_B) is driven by 2 sources, not one} {sample: the source on the enable SLEEP_B of latch u3 is garbled: v1 u3/SLEEP_B 0 high} {sample: the source on the enable SLEEP_B of latch u3 is garbled: v1 u3/SLEEP_B 0 pwl(0 0 1n 1.8)} {sample: the source on the enable SLEEP_B of latch u3 is garbled: v1 0 u3/SLEEP_B 1.800}}

test paths-enable-4 {two latches, one enable at 0, in both orders} -body {
    set latches [list u3 $latch u6 $latch]
    list [tardy::paths::check_enables [two_latches 1.800 1.800] $ports $latches 1.8 sample] \
         [catch {tardy::paths::check_enables [two_latches 1.800 0.000] $ports $latches 1.8 sample} one] $one \
         [catch {tardy::paths::check_enables [two_latches 0.000 1.800] $ports $latches 1.8 sample} two] $two
} -result {{{u3 SLEEP_B 1.8} {u6 SLEEP_B 1.8}} 1 {sample: the enable SLEEP_B of latch u6 is held at 0.0 V, not at VDD (1.8 V)} 1 {sample: the enable SLEEP_B of latch u3 is held at 0.0 V, not at VDD (1.8 V)}}

test paths-enable-5 {an export without the latch stage, an empty export or no ports of the latch fails} -body {
    set start [string first ".subckt stage4 " $latch_export]
    set cut [string replace $latch_export $start [expr {[string first ".ends" $latch_export $start] + 4}] ""]
    list [catch {tardy::paths::check_enables $cut $ports [list u3 $latch] 1.8 sample} one] $one \
         [catch {tardy::paths::check_enables "" $ports [list u3 $latch] 1.8 sample} two] $two \
         [catch {tardy::paths::check_enables $latch_export [dict remove $ports $latch] [list u3 $latch] 1.8 sample} three] $three \
         [catch {tardy::paths::check_enables [string map {"xu3 u3/D u3/SLEEP_B" "xu3 u3/SLEEP_B"} $latch_export] $ports [list u3 $latch] 1.8 sample} four] $four
} -result [list 1 {sample: the export has 0 stages for latch u3, not one} 1 {sample: the export has 0 stages for latch u3, not one} \
    1 "sample: the subcircuit file has no $latch" 1 "sample: u3 has 6 nets and $latch 7 ports"]

# The sample itself stops OpenSTA 3.1.0 in write_path_spice, and its
# copy exports p7 with the enable of the latch at VDD
test paths-enable-6 {p7 exports from the copy of the sample with the latch enable at VDD} -setup {
    set folder [scratch_build paths-enable-6]
    set cells [tardy::cells::names]
    foreach cell $cells {
        tardy::write_file [file join $folder netlists tt_plain $cell.spice] [tardy::kit::subckt $cell]
    }
    set subckt [tardy::write_file [file join $folder cells.spice] [tardy::paths::subckt_text tt_plain $cells]]
    set models [tardy::write_file [file join $folder models.spice] "* models\n"]
    file mkdir [file join $folder crash] [file join $folder copy]
} -body {
    set crash [catch {tardy::paths::sta_run $sample p7 "" [file join $folder crash] $subckt $models} message]
    set copy [tardy::paths::export_library $sample $folder]
    set text [tardy::paths::sta_run $copy p7 "" [file join $folder copy] $subckt $models]
    set checked {}
    foreach edge {rise fall} {
        lappend checked [tardy::paths::check_enables [tardy::read_file [file join $folder copy ${edge}_1.sp]] \
            [tardy::paths::subckt_ports [tardy::read_file $subckt]] [tardy::paths::path_latches $text $edge sample] 1.8 sample]
    }
    list $crash [string match "paths: p7 with *: sta stopped: *" $message] $checked
} -result {1 1 {{{u3 SLEEP_B 1.8}} {{u3 SLEEP_B 1.8}}}}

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

test paths-join-1 {each 0.1 mOhm stage join is written as a zero-volt source, and a resistor of another value is kept} -setup {
    set folder [export_folder paths-join-1]
} -body {
    set text [string map {"R2 u2/X f1/A 1.000e-04" "R2 u2/X f1/A 1.001e-04"} [tardy::read_file [case_path path_export.sp]]]
    set deck [tardy::paths::measured_deck $text $folder rise e1/A fall [sample_stages] 2e-12 sample]
    list [llength [regexp -all -inline -line {^Vjoin\d+ \S+ \S+ 0$} $deck]] [regexp -all -inline -line {^R.*$} $deck] \
        [regexp -line {^Vjoin1 u2/X u3/A 0$} $deck]
} -result {6 {{R2 u2/X f1/A 1.001e-04}} 1}

test paths-join-2 {an export without a 0.1 mOhm stage join fails} -setup {
    set folder [export_folder paths-join-2]
} -body {
    set text [regsub -all -line {^(R\d+ \S+ \S+) 1\.000e-04$} [tardy::read_file [case_path path_export.sp]] {\1 2.000e-04}]
    tardy::paths::measured_deck $text $folder rise e1/A fall [sample_stages] 2e-12 sample
} -returnCodes error -result {sample: the export has no 0.1 mOhm stage joins}

cleanupTests
