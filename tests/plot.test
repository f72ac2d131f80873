# ==========================================================================
# plot.test  Trajectory figures: worst pick, trajectories, contours
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set saved_build $tardy::build
set scratch [scratch_build plot]

# A made-up sweep: Ids rises linearly to 100 uA at VDD
proc sweep {} {
    set gate {}
    set current {}
    for {set step 0} {$step <= 1800} {incr step} {
        lappend gate [expr {$step * 0.001}]
        lappend current [expr {$step * 0.001 / 1.8 * 1e-4}]
    }
    return [list $gate $current]
}

# ------------------------------------------------------------------
# Worst devices
# ------------------------------------------------------------------

test plot-worst-1 {three worst with the larger charges first} -body {
    tardy::plot::worst {X1 0.3 X2 0.2 X3 0.1 X4 0.05}
} -result {X1 X2 X3}

test plot-worst-2 {three worst with the larger charges last} -body {
    tardy::plot::worst {X1 0.05 X2 0.1 X3 0.2 X4 0.3}
} -result {X4 X3 X2}

test plot-worst-3 {the fourth is left out even when just below the third} -body {
    tardy::plot::worst {X1 0.2 X2 0.1 X3 0.100001 X4 0.1000011}
} -result {X1 X4 X3}

test plot-worst-4 {two devices give two trajectories} -body {
    tardy::plot::worst {X3 1e-6 X4 2e-6}
} -result {X4 X3}

test plot-worst-5 {no device fails} -body {
    tardy::plot::worst {}
} -returnCodes error -result {no device charges to pick the worst from}

test plot-worst-6 {a garbled charge fails} -body {
    tardy::plot::worst {X1 0.1 X2 nan}
} -returnCodes error -result {normalised charge of X2: not a number 'nan'}

# ------------------------------------------------------------------
# Trajectories
# ------------------------------------------------------------------

# A drain below its source is seen the other way round
test plot-trajectory-1 {terminals are oriented and the window is kept} -body {
    set vectors [dict create time {0 1e-9 2e-9 3e-9} v(d) {0.0 0.2 0.4 1.8} v(g) {1.8 1.8 1.8 1.8} \
        v(s) {1.0 1.0 0.0 0.0} v(b) {0 0 0 0}]
    tardy::plot::trajectory $vectors {drain v(d) gate v(g) source v(s) bulk v(b) current i} 1e-9 3e-9
} -result {0.8 1.6 0.4 1.8 1.8 1.8}

test plot-trajectory-2 {a window with one point fails} -body {
    set vectors [dict create time {0 1e-9 2e-9} v(d) {0 0 0} v(g) {0 0 0} v(s) {0 0 0} v(b) {0 0 0}]
    tardy::plot::trajectory $vectors {drain v(d) gate v(g) source v(s) bulk v(b) current i} 0.5e-9 1.5e-9
} -returnCodes error -result {fewer than two recorded points between 0.5e-9 and 1.5e-9 s for a trajectory}

test plot-trajectory-3 {a missing vector fails} -body {
    set vectors [dict create time {0 1e-9} v(d) {0 0} v(g) {0 0} v(s) {0 0}]
    tardy::plot::trajectory $vectors {drain v(d) gate v(g) source v(s) bulk v(b) current i} 0 1e-9
} -returnCodes error -match glob -result {no vector v(b) among:*}

# Resolution 0.005 V: 0.004 away is dropped, 0.005 away is kept
test plot-decimate-1 {points closer than the resolution are dropped, the ends kept} -body {
    tardy::plot::decimate {0 0 0.004 0 0.005 0 0.006 0.004 0.006 0.009 0.0061 0.009} 0.005
} -result {0 0 0.005 0 0.006 0.009 0.0061 0.009}

# ------------------------------------------------------------------
# Contours
# ------------------------------------------------------------------

# The peak of the sweep lies at Vds = VDD, so the grid tops out there,
# just under it because the grid steps by 50 mV and the sweep by 1 mV
test plot-grid-1 {a 37 by 37 grid, highest at Vds = VDD next to the peak} -body {
    lassign [sweep] gate current
    lassign [tardy::hci::peak $gate $current 1.8 0.0 0.78 1.5e-7] peak where
    set rows [split [tardy::plot::isub_grid $gate $current 0.78 1.5e-7 $peak] \n]
    set points [lsearch -all -inline -not -exact $rows ""]
    lassign [lindex [lsort -real -decreasing -index 2 $points] 0] vds vgs level
    list [llength $points] $vds [expr {abs($vgs - $where) <= 0.025}] [expr {$level <= 0.0 && $level > -0.01}] \
        [lindex $points 0]
} -result {1369 1.8000 1 1 {0.0000 0.0000 -9.0000}}

test plot-grid-2 {a sweep of one point fails} -body {
    tardy::plot::isub_grid {0} {0} 0.78 1.5e-7 1e-8
} -returnCodes error -result {sweep for the contours holds 1 gate voltages and 1 currents}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

test plot-draw-1 {a figure is drawn as PNG next to its script} -body {
    lassign [sweep] gate current
    set peak [tardy::hci::isub 1e-4 1.8 1.8 0.0 0.78 1.5e-7]
    set grid [tardy::plot::isub_grid $gate $current 0.78 1.5e-7 $peak]
    set image [tardy::plot::draw [tardy::build plots case_rise] "case rise" \
        [list "X1 0.5" {0 1.8 0.9 1.0 1.8 0} "X2 0.1" {1.8 0 1.0 0.8 0 1.8}] $grid "plot.test"]
    set channel [open $image rb]
    set magic [read $channel 4]
    close $channel
    list [file tail $image] [string range $magic 1 3] [file exists [tardy::build plots case_rise.gp]]
} -result {case_rise.png PNG 1}

test plot-draw-2 {a figure with no trajectory fails} -body {
    tardy::plot::draw [tardy::build plots case_none] "none" {} "1 1 1" "plot.test"
} -returnCodes error -match glob -result {figure */case_none.png needs one to 3 trajectories, not 0}

test plot-draw-3 {a figure that gnuplot cannot draw fails} -body {
    tardy::plot::draw [tardy::build plots case_empty] "empty" [list X1 {0 0 1 1}] "" "plot.test"
} -returnCodes error -match glob -result {gnuplot could not draw */case_empty.png: *}

set tardy::build $saved_build
file delete -force $scratch
cleanupTests
