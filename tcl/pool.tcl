# ==========================================================================
# pool.tcl  ngspice job pool with a content-addressed cache
# ==========================================================================

namespace eval tardy::pool {
    variable stats {decks 0 points 0 hits 0 seconds 0.0 repeats 0}
    variable hashes {}
    variable running {}
    variable queue {}
    variable finished {}
    variable wake 0
    variable cut_short "the deck did not reach its last line"
    variable max_workers 64
}

# ------------------------------------------------------------------
# Hashing
# ------------------------------------------------------------------

proc tardy::pool::sha256_text {text} {
    set digest [exec sha256sum << $text]
    return [lindex $digest 0]
}

# File hashes are taken once per run and kept by normalised path
proc tardy::pool::sha256_file {path} {
    variable hashes
    set path [file normalize $path]
    if {![dict exists $hashes $path]} {
        if {![file readable $path]} {
            tardy::fail "cannot read $path, which a deck reads"
        }
        dict set hashes $path [lindex [exec sha256sum $path] 0]
    }
    return [dict get $hashes $path]
}

# Every file reached through .lib and .include, followed into included files
proc tardy::pool::included_files {text directory {seen {}}} {
    foreach line [split $text \n] {
        set line [string trim $line]
        set path ""
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
        } elseif {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+\S+} $line -> path]} {
        } else {
            continue
        }
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $directory $path]
        }
        set path [file normalize $path]
        if {$path in $seen} {
            continue
        }
        if {![file readable $path]} {
            tardy::fail "cannot read $path, which a deck includes"
        }
        lappend seen $path
        set seen [included_files [tardy::read_file $path] [file dirname $path] $seen]
    }
    return $seen
}

proc tardy::pool::simulator_identity {} {
    variable hashes
    if {![dict exists $hashes ngspice:identity]} {
        set program [auto_execok ngspice]
        if {$program eq ""} {
            tardy::fail "ngspice is not on PATH"
        }
        if {[auto_execok setpriv] eq ""} {
            tardy::fail "setpriv (util-linux) is not on PATH, and every ngspice run is started through it"
        }
        catch {exec ngspice --version} version
        if {![regexp {ngspice-[0-9]+} $version line]} {
            tardy::fail "ngspice --version printed no version: $version"
        }
        set identity [list version $line]
        set init [file normalize [file join [file dirname [file normalize [lindex $program 0]]] .. share ngspice scripts spinit]]
        foreach path [list $init [file join [expr {[info exists ::env(HOME)] ? $::env(HOME) : "/nonexistent"}] .spiceinit]] {
            if {[file readable $path]} {
                lappend identity $path [sha256_file $path]
            }
        }
        dict set hashes ngspice:identity $identity
    }
    return [dict get $hashes ngspice:identity]
}

# The key covers the deck, every file that it reads, ngspice's init files
# and version, so a kit rebuilt in place misses the cache.
proc tardy::pool::key {job} {
    set deck [dict get $job deck]
    set parts [list deck $deck simulator [simulator_identity]]
    foreach path [included_files $deck [tardy::build cache job]] {
        lappend parts [key_name $path] [sha256_file $path]
    }
    if {[dict exists $job reads]} {
        foreach path [dict get $job reads] {
            lappend parts [key_name $path] [sha256_file $path]
        }
    }
    return [sha256_text [join $parts \n]]
}

# Files of the project and its build are named relative to them in the
# key, so that a copy of the project hits the same cache entries
proc tardy::pool::key_name {path} {
    set path [file normalize $path]
    foreach {label top} [list build [tardy::build] project [tardy::source_path]] {
        set top [file normalize $top]
        if {[string first $top/ $path] == 0} {
            return $label:[string range $path [string length $top/] end]
        }
    }
    return $path
}

# ------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------

# Every deck ends with 'echo tardy_done', so a run cut short is caught.
# ngspice 45 only warns of a setting that it does not take (an unsupported
# integration method, an option value it cannot convert, a small rshunt),
# so those lines fail the run too. Its warnings on gmin and source
# stepping are normal and pass.
proc tardy::pool::log_errors {text} {
    variable cut_short
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|doAnalyses:|no such vector|cannot open} $line]
            || [regexp -nocase {unsupported|unknown|bad type given for option|cannot convert|ignored} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {![regexp -line {^tardy_done\s*$} $text]} {
        lappend errors $cut_short
    }
    return $errors
}

# ------------------------------------------------------------------
# Cache entries
# ------------------------------------------------------------------

# Every file below an entry by its relative path, the marker left out.
# Tcl 8.6 lists . and .. among hidden folders, so they are skipped.
proc tardy::pool::entry_files {folder {prefix ""}} {
    set names {}
    set here [file join $folder $prefix]
    foreach types {f {f hidden}} {
        foreach path [glob -nocomplain -directory $here -types $types *] {
            set name [file join $prefix [file tail $path]]
            if {$name ne "done"} {
                lappend names $name
            }
        }
    }
    foreach types {d {d hidden}} {
        foreach path [glob -nocomplain -directory $here -types $types *] {
            if {[file tail $path] ni {. ..}} {
                lappend names {*}[entry_files $folder [file join $prefix [file tail $path]]]
            }
        }
    }
    return $names
}

# sha256sum lines of every file of an entry, sorted by path
proc tardy::pool::marker_text {folder} {
    set names [lsort [entry_files $folder]]
    if {[llength $names] == 0} {
        return ""
    }
    set lines [exec sh -c {cd "$1" && shift && exec sha256sum -- "$@"} sh $folder {*}$names]
    return $lines\n
}

# The marker is renamed into place, so that another process never reads
# half of it and removes a good entry
proc tardy::pool::write_marker {folder} {
    set partial [tardy::write_file [file join $folder done.partial] [marker_text $folder]]
    file rename -force $partial [file join $folder done]
}

# What keeps an entry from being a hit, or "" when its files match its marker
proc tardy::pool::entry_problem {folder} {
    set marker [file join $folder done]
    if {![file isfile $marker]} {
        return "it has no marker"
    }
    set text [tardy::read_file $marker]
    if {[string trim $text] eq ""} {
        return "its marker is empty"
    }
    if {[catch {marker_text $folder} fresh]} {
        return "its files cannot be hashed: [lindex [split $fresh \n] 0]"
    }
    if {$text eq $fresh} {
        return ""
    }

    # Marker lines
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set recorded {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> hash name]} {
            return "marker line $number is not a SHA-256 and a path: [string range $line 0 79]"
        }
        dict set recorded $name $hash
    }

    # Files against the marker
    set actual {}
    foreach line [split $fresh \n] {
        if {[regexp {^([0-9a-f]{64})  (.+)$} $line -> hash name]} {
            dict set actual $name $hash
        }
    }
    set reasons {}
    dict for {name hash} $recorded {
        if {![dict exists $actual $name]} {
            lappend reasons "$name is missing"
        } elseif {[dict get $actual $name] ne $hash} {
            lappend reasons "$name differs from its marker"
        }
    }
    foreach name [dict keys $actual] {
        if {![dict exists $recorded $name]} {
            lappend reasons "$name is not in its marker"
        }
    }
    if {[llength $reasons] == 0} {
        return "its marker does not match its files exactly"
    }
    return [join $reasons ", "]
}

proc tardy::pool::discard {folder name problem} {
    tardy::say "cache: entry $folder of $name: $problem; removed and run again"
    file delete -force $folder
}

# Work folders (KEY.workPID) of processes that are no longer running. A
# folder of a live process is kept, because another tardy may be at work.
proc tardy::pool::remove_orphans {cache} {
    foreach folder [lsort [glob -nocomplain -directory $cache -types d *.work*]] {
        if {[regexp {\.work([0-9]+)$} $folder -> owner] && ![file exists /proc/$owner]} {
            tardy::say "cache: work folder $folder of process $owner, which is not running; removed"
            file delete -force $folder
        }
    }
}

# ------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------

# Decimal only, because Tcl reads 010 as 8 and 0x10 as 16. The count is
# held to max_workers, because every worker is an ngspice process with
# its own model load.
proc tardy::pool::workers {} {
    variable max_workers
    set count 2
    if {[info exists ::env(TARDY_JOBS)] && $::env(TARDY_JOBS) ne ""} {
        set count $::env(TARDY_JOBS)
        if {![regexp {^[1-9][0-9]*$} $count]} {
            tardy::fail "TARDY_JOBS must be a whole number of at least 1, not '$count'"
        }
        if {[string length $count] > 6 || $count > $max_workers} {
            tardy::fail "TARDY_JOBS must be at most $max_workers, not '$count'"
        }
    }
    return $count
}

# Runs the jobs and returns their result folders in job order. A job is a
# dict with name, deck, points and optionally reads (data files).
proc tardy::pool::run {jobs} {
    variable stats
    variable queue
    variable running
    variable finished
    variable wake
    set cache [tardy::build cache]
    file mkdir $cache
    remove_orphans $cache

    # Jobs checked before any runs
    set index 0
    foreach job $jobs {
        foreach field {name deck points} {
            if {![dict exists $job $field]} {
                tardy::fail "job $index has no $field"
            }
        }
        tardy::deck::check_options [dict get $job deck] [dict get $job name]
        incr index
    }

    # Cache hits and the queue
    set results {}
    set queue {}
    set finished {}
    foreach job $jobs {
        set key [key $job]
        set folder [file join $cache $key]
        lappend results $folder
        dict incr stats decks
        dict incr stats points [dict get $job points]
        set hit 0
        if {[file exists [file join $folder done]]} {
            set problem [entry_problem $folder]
            if {$problem eq ""} {
                set hit 1
            } else {
                discard $folder [dict get $job name] $problem
            }
        }
        if {$hit} {
            dict incr stats hits
        } elseif {[lsearch -exact -index 1 $queue $folder] < 0} {
            lappend queue [list $job $folder]
        }
    }
    set running {}
    set limit [workers]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $limit} {
            set next [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start {*}$next
        }
        vwait [namespace current]::wake
    }
    set failures {}
    foreach {folder outcome} $finished {
        if {$outcome ne "ok"} {
            lappend failures $outcome
        }
    }
    if {[llength $failures] > 0} {
        tardy::fail "[llength $failures] ngspice run(s) failed:\n[join $failures \n]"
    }
    return $results
}

proc tardy::pool::start {job folder} {
    variable running
    set work $folder.work[pid]
    file delete -force $work
    file mkdir $work
    tardy::write_file [file join $work deck.sp] [dict get $job deck]

    # The shell execs setpriv, which sets the parent-death signal and execs
    # ngspice, so ngspice is a child of this tclsh and is killed when it ends
    # by any signal. Without it a run went on for 9 to 14 s.
    set command [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec setpriv --pdeathsig KILL ngspice -b deck.sp > ngspice.log 2>&1} sh $work]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $job $folder $work [clock milliseconds]]
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc tardy::pool::collect {channel} {
    variable cut_short
    variable running
    variable finished
    variable stats
    variable wake
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign [dict get $running $channel] job folder work started
    dict unset running $channel
    dict set stats seconds [expr {[dict get $stats seconds] + ([clock milliseconds] - $started) / 1000.0}]
    set name [dict get $job name]
    set log [file join $work ngspice.log]
    set text ""
    if {[file readable $log]} {
        set text [tardy::read_file $log]
    }
    set errors [log_errors $text]

    # ngspice's own error lines are put ahead of its exit status
    if {$status != 0} {
        set place [lsearch -exact $errors $cut_short]
        if {$place < 0} {
            set place end
        }
        set errors [linsert $errors $place "ngspice exited with an error: $message"]
    }
    set problem ""
    if {[llength $errors] > 0} {
        set kept [tardy::build failed $name]
        file delete -force $kept
        file mkdir [file dirname $kept]
        file rename $work $kept
        lappend finished $folder "$name: [lindex $errors 0] (deck [file join $kept deck.sp], log [file join $kept ngspice.log])"
    } elseif {[file exists [file join $folder done]] && [set problem [entry_problem $folder]] eq ""} {

        # Another process finished the same deck first, so its entry stands
        file delete -force $work
        lappend finished $folder ok
    } else {
        if {$problem ne ""} {
            discard $folder $name $problem
        }
        file delete -force $folder
        file rename $work $folder
        write_marker $folder
        lappend finished $folder ok
    }
    incr wake
}

# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

proc tardy::pool::reset {} {
    variable stats {decks 0 points 0 hits 0 seconds 0.0 repeats 0}
}

# A point run again by the step rule or the settle check
proc tardy::pool::count_repeat {} {
    variable stats
    dict incr stats repeats
}

proc tardy::pool::summary {} {
    variable stats
    return [format "decks %d (cache hits %d), points %d, repeats %d, simulation time %.1f s on %d workers" \
        [dict get $stats decks] [dict get $stats hits] [dict get $stats points] [dict get $stats repeats] [dict get $stats seconds] [workers]]
}

proc tardy::pool::log_text {folder} {
    return [tardy::read_file [file join $folder ngspice.log]]
}
