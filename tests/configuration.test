# ==========================================================================
# configuration.test  Configurations against the locked limits and paths
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Cells and corner names of a locked limits file, as it writes them
proc limits_of {name} {
    set text [tardy::read_file [tardy::source_path signoff $name.limits.toml]]
    if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "signoff/$name.limits.toml has no cells"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} [regsub -all {"} $list { }]]
    set corners {}
    foreach {- corner} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
        lappend corners $corner
    }
    return [list $cells $corners]
}

# Instances of a path design as {cell name {pin net ...}}
proc instances_of {design} {
    set text [tardy::read_file [tardy::source_path paths $design.v]]
    set found {}
    foreach {- cell name pins} [regexp -all -inline {\n\s*(sky130_\S+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set connections {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $pins] {
            lappend connections $pin $net
        }
        lappend found [list $cell $name $connections]
    }
    return $found
}

# The cells from the input port in to the output port out, each as
# {name cell pin}, following the one instance whose input the net drives
# and whose output leads on
proc chain_of {design} {
    set instances [instances_of $design]
    set net in
    set chain {}
    while {$net ne "out"} {
        set next ""
        foreach instance $instances {
            lassign $instance cell name connections
            set outputs [dict keys [tardy::cells::get $cell outputs]]
            dict for {pin wire} $connections {
                if {$wire eq $net && $pin ni $outputs} {
                    set output [dict get $connections [lindex $outputs 0]]
                    if {$output eq "out" || [string match n* $output]} {
                        set next [list $name $cell $pin $output]
                    }
                }
            }
        }
        if {$next eq "" || [llength $chain] > 20} {
            error "$design: no cell leads on from net $net"
        }
        lappend chain [lrange $next 0 2]
        set net [lindex $next 3]
    }
    return $chain
}

# signoff notes a locked corner with no lib and fails nothing under it, so
# a corner that a configuration does not build yet must be named in the
# reason of a project row of signoff/pending
test configuration-limits-1 {each configuration names the cells and built corners of its locked limits file, and its signoff file includes them} -body {
    set rows {}
    set pending [tardy::publish::pending_rows]
    foreach name [tardy::configuration::names] {
        lassign [limits_of $name] cells corners
        set text [tardy::read_file [tardy::source_path signoff $name.toml]]
        set built [tardy::configuration::get $name corners]
        set unlisted {}
        foreach corner $corners {
            if {$corner in $built} {
                continue
            }
            set named 0
            dict for {key reason} $pending {
                if {[string match tardy:* $key] && [regexp "\\m$corner\\M" $reason] && [regexp "\\m$name\\M" $reason]} {
                    set named 1
                }
            }
            if {!$named} {
                lappend unlisted $corner
            }
        }
        set outside {}
        foreach corner $built {
            if {$corner ni $corners} {
                lappend outside $corner
            }
        }
        lappend rows $name [expr {[lrange [tardy::configuration::get $name cells] 0 end] eq $cells}] \
            $outside $unlisted [regexp -line "^include = \"signoff/$name\\.limits\\.toml\"$" $text]
    }
    set rows
} -result {lpflow 1 {} {} 1 lpflow_ci 1 {} {} 1 lpflow_ss_bti 1 {} {} 1 lpflow_ss_bti_ci 1 {} {} 1}

test configuration-sample-1 {a CI configuration names only cells and corners that its full configuration names} -body {
    set rows {}
    foreach name [tardy::configuration::names] {
        set full [tardy::configuration::get $name sample]
        if {$full eq ""} {
            continue
        }
        set outside {}
        foreach key {cells corners} {
            foreach item [tardy::configuration::get $name $key] {
                if {$item ni [tardy::configuration::get $full $key]} {
                    lappend outside $item
                }
            }
        }
        lappend rows $name $full $outside
    }
    set rows
} -result {lpflow_ci lpflow {} lpflow_ss_bti_ci lpflow_ss_bti {}}

test configuration-paths-1 {each path design uses only the cells of its configuration} -body {
    set rows {}
    foreach name [tardy::configuration::names] {
        set outside {}
        foreach design [tardy::configuration::get $name paths] {
            foreach instance [instances_of $design] {
                if {[lindex $instance 0] ni [tardy::configuration::get $name cells]} {
                    lappend outside $design/[lindex $instance 1]
                }
            }
        }
        lappend rows $name $outside
    }
    set rows
} -result {lpflow {} lpflow_ci {} lpflow_ss_bti {} lpflow_ss_bti_ci {}}

test configuration-paths-2 {the CI path runs through at least four stages and the latch's data pin} -body {
    set chain [chain_of s1]
    set latch [lsearch -inline -index 1 $chain sky130_fd_sc_hd__lpflow_inputisolatch_1]
    list [expr {[llength $chain] >= 4}] [lindex $latch 2]
} -result {1 D}

test configuration-paths-3 {the CI path of tt_aged_bti runs through at least four clkinvkapwr_2 stages} -body {
    set chain [chain_of s2]
    list [expr {[llength $chain] >= 4}] [lsort -unique [lmap stage $chain {lindex $stage 1}]]
} -result {1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}

test configuration-read-1 {a configuration with an unknown key, without cells or sampling one it does not name fails} -setup {
    set folder [scratch_build configuration-read-1]
    set saved $tardy::configuration::loaded
} -body {
    set rows {}
    foreach text {
        "configuration noconfig {cells {a} corners {b} paths {c} grid {d}}"
        "configuration noconfig {corners {b} paths {c}}"
        "configuration noconfig {sample nosuch cells {a} corners {b} paths {c}}"
    } {
        catch {tardy::configuration::load [tardy::write_file [file join $folder configurations.tcl] $text]} message
        lappend rows [lindex [split $message :] end]
    }
    set rows
} -cleanup {
    set tardy::configuration::loaded $saved
} -result {{ configuration noconfig has an unknown key 'grid'} { configuration noconfig has no 'cells'} { configuration noconfig samples nosuch, which it does not name}}

test configuration-use-1 {an unknown configuration fails with the known ones named} -body {
    tardy::configuration::use noconfig
} -returnCodes error -result {unknown configuration 'noconfig'; signoff/configurations.tcl names lpflow, lpflow_ci, lpflow_ss_bti, lpflow_ss_bti_ci}

# ------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------

proc corner_fault {text} {
    set folder [scratch_build configuration-corner]
    set saved [list $tardy::configuration::loaded $tardy::configuration::corners]
    set code [catch {tardy::configuration::load [tardy::write_file [file join $folder configurations.tcl] $text]} message]
    lassign $saved tardy::configuration::loaded tardy::configuration::corners
    return [expr {$code ? [lindex [split $message :] end] : "loaded"}]
}

set plain_corner "corner tt_plain {process tt vdd 1.8 temperature 25 netlist tt_plain liberty k.lib fresh {} grid refine}\n"
set use_it "configuration noconfig {cells {a} corners {tt_plain tt_aged} paths {c}}\n"

test configuration-corner-1 {a corner whose fresh corner or netlist variant does not exist fails with the corner named} -body {
    list \
        [corner_fault "$plain_corner corner tt_aged {process tt vdd 1.8 temperature 25 netlist tt_aged liberty k.lib fresh tt_nofresh grid refine}\n$use_it"] \
        [corner_fault "$plain_corner corner tt_aged {process tt vdd 1.8 temperature 25 netlist tt_novariant liberty k.lib fresh tt_plain grid refine}\n$use_it"] \
        [corner_fault "$plain_corner corner tt_aged {process tt vdd 1.8 temperature 25 netlist tt_aged liberty k.lib fresh tt_plain grid refine}\n$use_it"]
} -result [list \
    " corner tt_aged names fresh corner 'tt_nofresh', which no corner entry describes" \
    " corner tt_aged names netlist variant 'tt_novariant', which no stage writes (tt_plain, tt_extracted, tt_aged, tt_aged_bti)" \
    loaded]

test configuration-corner-2 {an aged fresh corner, a bad grid role, a missing key or an undescribed corner fails} -body {
    list \
        [corner_fault "$plain_corner corner tt_aged {process tt vdd 1.8 temperature 25 netlist tt_aged liberty k.lib fresh tt_plain grid refine}\ncorner tt_aged_bti {process tt vdd 1.8 temperature 25 netlist tt_aged_bti liberty k.lib fresh tt_aged grid take}\n$use_it"] \
        [corner_fault "$plain_corner corner tt_aged {process tt vdd 1.8 temperature 25 netlist tt_aged liberty k.lib fresh tt_plain grid keep}\n$use_it"] \
        [corner_fault "$plain_corner corner tt_aged {process tt vdd 1.8 netlist tt_aged liberty k.lib fresh tt_plain grid take}\n$use_it"] \
        [corner_fault "$plain_corner$use_it"]
} -result [list \
    " corner tt_aged_bti names fresh corner 'tt_aged', which is aged itself" \
    " corner tt_aged has grid 'keep', not refine or take" \
    " corner tt_aged has no 'temperature'" \
    " configuration noconfig names corner tt_aged, which no corner entry describes"]

test configuration-corner-3 {a missing kit Liberty fails with the corner named} -body {
    set saved [tardy::configuration::corner tt_aged_bti]
    dict set tardy::configuration::corners tt_aged_bti liberty sky130_fd_sc_hd__nokit.lib
    catch {tardy::configuration::corner_liberty tt_aged_bti} message
    dict set tardy::configuration::corners tt_aged_bti $saved
    string match "corner tt_aged_bti names kit Liberty */sky130_fd_sc_hd__nokit.lib, which is missing" $message
} -result 1

test configuration-corner-4 {a corner that takes its grid fails without a refining corner of its group in the run} -body {
    set saved [tardy::configuration::in_use]
    tardy::configuration::use lpflow_ss_bti_ci
    set code [catch {tardy::characterise::cell_corners sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {tt_aged_bti}} message]
    tardy::configuration::use {lpflow_ci lpflow_ss_bti_ci}
    set both [tardy::characterise::cell_corners sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {tt_plain tt_extracted tt_aged tt_aged_bti}]
    set latch [tardy::characterise::cell_corners sky130_fd_sc_hd__lpflow_inputisolatch_1 {tt_plain tt_extracted tt_aged tt_aged_bti}]
    tardy::configuration::use $saved
    list $code $message $both $latch
} -result [list 1 "sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_aged_bti (configuration lpflow_ss_bti_ci) takes the grid of its group, which this run does not refine for the cell; build it together with a configuration that refines that group" \
    {tt_plain tt_extracted tt_aged tt_aged_bti} {tt_plain tt_extracted tt_aged}]

cleanupTests
