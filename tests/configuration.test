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

test configuration-limits-1 {each configuration names the cells and corners of its locked limits file, and its signoff file includes them} -body {
    set rows {}
    foreach name [tardy::configuration::names] {
        lassign [limits_of $name] cells corners
        set text [tardy::read_file [tardy::source_path signoff $name.toml]]
        lappend rows $name [expr {[lrange [tardy::configuration::get $name cells] 0 end] eq $cells}] \
            [expr {[lrange [tardy::configuration::get $name corners] 0 end] eq $corners}] \
            [regexp -line "^include = \"signoff/$name\\.limits\\.toml\"$" $text]
    }
    set rows
} -result {lpflow 1 1 1 lpflow_ci 1 1 1}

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
} -result {lpflow_ci lpflow {}}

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
} -result {lpflow {} lpflow_ci {}}

test configuration-paths-2 {the CI path runs through at least four stages and the latch's data pin} -body {
    set chain [chain_of s1]
    set latch [lsearch -inline -index 1 $chain sky130_fd_sc_hd__lpflow_inputisolatch_1]
    list [expr {[llength $chain] >= 4}] [lindex $latch 2]
} -result {1 D}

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
} -returnCodes error -result {unknown configuration 'noconfig'; signoff/configurations.tcl names lpflow, lpflow_ci}

cleanupTests
