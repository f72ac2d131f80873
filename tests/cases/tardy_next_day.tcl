# ==========================================================================
# tardy_next_day.tcl  bin/tardy with the clock one day ahead
# ==========================================================================

# The first argument is bin/tardy, the rest are its own arguments
rename ::clock ::clock_today
proc ::clock {command args} {
    if {$command eq "seconds"} {
        return [expr {[::clock_today seconds] + 86400}]
    }
    if {$command eq "milliseconds"} {
        return [expr {[::clock_today milliseconds] + 86400000}]
    }
    return [::clock_today $command {*}$args]
}
set argv0 [lindex $argv 0]
set argv [lrange $argv 1 end]
set argc [llength $argv]
source $argv0
