# ==========================================================================
# pool.test  Cache keys, log checks and the job pool
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A small tree of included files: deck -> top.spice -> inner/models.spice
proc include_tree {folder} {
    file mkdir [file join $folder inner]
    tardy::write_file [file join $folder inner models.spice] "* models\n.param width=1\n"
    tardy::write_file [file join $folder top.spice] "* top\n.lib inner/models.spice tt\n"
    return "* deck\n.include \"[file join $folder top.spice]\"\n.end\n"
}

test pool-key-1 {changing an included file two levels down changes the key} -setup {
    set folder [scratch_build pool-key-1]
    set deck [include_tree $folder]
} -body {
    set before [tardy::pool::key [dict create name k deck $deck points 1]]
    tardy::write_file [file join $folder inner models.spice] "* models\n.param width=2\n"
    set tardy::pool::hashes {}
    set after [tardy::pool::key [dict create name k deck $deck points 1]]
    list [string length $before] [expr {$before ne $after}]
} -result {64 1}

test pool-key-2 {an unchanged tree gives the same key} -setup {
    set folder [scratch_build pool-key-2]
    set deck [include_tree $folder]
} -body {
    set first [tardy::pool::key [dict create name k deck $deck points 1]]
    set tardy::pool::hashes {}
    expr {$first eq [tardy::pool::key [dict create name k deck $deck points 1]]}
} -result 1

test pool-key-3 {a data file that the deck reads is in the key} -setup {
    set folder [scratch_build pool-key-3]
    set data [tardy::write_file [file join $folder wave.txt] "0 0\n1 1\n"]
} -body {
    set job [dict create name k deck "* deck\n.end\n" points 1 reads [list $data]]
    set first [tardy::pool::key $job]
    tardy::write_file $data "0 0\n1 2\n"
    set tardy::pool::hashes {}
    expr {$first ne [tardy::pool::key $job]}
} -result 1

test pool-key-4 {a missing included file fails with its name} -setup {
    set folder [scratch_build pool-key-4]
} -body {
    tardy::pool::key [dict create name k deck "* deck\n.include \"$folder/absent.spice\"\n.end\n" points 1]
} -returnCodes error -match glob -result {cannot read */absent.spice, which a deck includes}

# A kit of three files: models.spice -> corners/tt.spice -> ../../ref/devices.spice
proc model_tree {folder} {
    tardy::write_file [file join $folder tech models.spice] "* models\n.lib tt\n.param corner_factor=1\n.include corners/tt.spice\n.endl tt\n"
    tardy::write_file [file join $folder tech corners tt.spice] "* corner\n.include \"../../ref/devices.spice\"\n"
    tardy::write_file [file join $folder ref devices.spice] "* devices\n.param width=1\n"
    tardy::kit::get top
    dict set tardy::kit::facts top $folder
    dict set tardy::kit::facts models tech/models.spice
}

test pool-key-5 {a deck with the header changes key when a file two levels below the models changes} -setup {
    set folder [scratch_build pool-key-5]
    model_tree $folder
} -body {
    set deck "* deck\n[tardy::deck::header]\n.end\n"
    set job [dict create name k deck $deck points 1]
    set before [tardy::pool::key $job]
    tardy::write_file [file join $folder ref devices.spice] "* devices\n.param width=2\n"
    set tardy::pool::hashes {}
    list [expr {[file join $folder ref devices.spice] in [tardy::pool::included_files $deck $folder]}] \
        [expr {$before ne [tardy::pool::key $job]}]
} -cleanup {
    tardy::kit::load
} -result {1 1}

test pool-key-6 {the kit header reaches the device models under libs.ref through the corner files} -body {
    set files [tardy::pool::included_files [tardy::deck::header] [tardy::build cache job]]
    set top [tardy::kit::get top]
    list [expr {[file join $top libs.tech/combined/corners/tt.spice] in $files}] \
        [expr {[lsearch -glob $files $top/libs.ref/sky130_fd_pr/spice/*.pm3.spice] >= 0}]
} -result {1 1}

test pool-log-1 {a clean log with its last line passes} -body {
    tardy::pool::log_errors "Circuit: x\ndelay1 = 1e-10\ntardy_done\n"
} -result {}

test pool-log-2 {a failed measurement and a cut log both fail} -body {
    tardy::pool::log_errors "Error: measure  delay2  trig(TRIG) : out of interval\n"
} -result {{Error: measure  delay2  trig(TRIG) : out of interval} {the deck did not reach its last line}}

test pool-log-3 {an aborted transient fails} -body {
    llength [tardy::pool::log_errors "doAnalyses: TRAN:  Timestep too small; time = 2.1463e-08\ntran simulation(s) aborted\ntardy_done\n"]
} -result 2

test pool-log-4 {ngspice's lines for a setting that it does not take fail} -body {
    set rows {}
    foreach line {
        "setAnalysisParm(options) ci_curOpt: unsupported integration method"
        "Error: bad type given for option reltol --"
        "Warning: Cannot convert 'option seed=abc' to seed value, skipped!"
        "WARNING - Rshunt option too small.  Ignored."
    } {
        lappend rows [expr {[tardy::pool::log_errors "Circuit: x\n$line\ntardy_done\n"] eq [list $line]}]
    }
    set rows
} -result {1 1 1 1}

test pool-log-5 {the warnings of a normal run on gmin and source stepping pass} -body {
    tardy::pool::log_errors "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nWarning: True gmin stepping failed\ntardy_done\n"
} -result {}

test pool-log-6 {ngspice 45 runs with a bad option value give their own line as the first error} -setup {
    set folder [scratch_build pool-log-6]
} -body {
    set rows {}
    foreach setting {method=euler reltol=abc seed=abc rshunt=1e-30} {
        set deck "* option $setting\n.option $setting\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho tardy_done\n.endc\n.end\n"
        set here [tardy::write_file [file join $folder $setting deck.sp] $deck]
        catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh [file dirname $here]} log
        lappend rows $setting [lindex [tardy::pool::log_errors $log] 0]
    }
    join $rows \n
} -result {method=euler
setAnalysisParm(options) ci_curOpt: unsupported integration method
reltol=abc
Error: bad type given for option reltol --
seed=abc
Warning: Cannot convert 'option seed=abc' to seed value, skipped!
rshunt=1e-30
WARNING - Rshunt option too small.  Ignored.}

test pool-run-1 {a deck that errs fails with its deck and log named, and is not cached} -setup {
    set folder [scratch_build pool-run-1]
} -body {
    set deck "* failing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas op nothing find v(b)\necho tardy_done\n.endc\n.end\n"
    set status [catch {tardy::pool::run [list [dict create name broken deck $deck points 1]]} message]
    list $status [string match "*broken:*deck*failed/broken/deck.sp*log*" $message] \
        [llength [glob -nocomplain -directory [file join $folder cache] -type d *]]
} -result {1 1 0}

test pool-run-2 {a second run of the same deck is a cache hit} -setup {
    set folder [scratch_build pool-run-2]
    tardy::pool::reset
} -body {
    set deck "* passing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\necho tardy_done\n.endc\n.end\n"
    set job [dict create name good deck $deck points 1]
    set first [tardy::pool::run [list $job]]
    set second [tardy::pool::run [list $job]]
    list [expr {$first eq $second}] [dict get $tardy::pool::stats hits] [file exists [file join [lindex $first 0] done]]
} -result {1 1 1}

test pool-run-3 {a run in which ngspice ignores a setting fails with the deck and the line} -setup {
    scratch_build pool-run-3
} -body {
    set deck "* small rshunt\n.option rshunt=1e-30\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho tardy_done\n.endc\n.end\n"
    catch {tardy::pool::run [list [dict create name small deck $deck points 1]]} message
    set message
} -match glob -result {1 ngspice run(s) failed:
small: WARNING - Rshunt option too small.  Ignored. (deck */failed/small/deck.sp, log */failed/small/ngspice.log)}

test pool-run-4 {a deck that ngspice stops on is reported by its first error line, not its exit status} -setup {
    scratch_build pool-run-4
} -body {
    set deck "* unknown subcircuit\nV1 a 0 1\nX1 a 0 nosuch\n.control\nop\necho tardy_done\n.endc\n.end\n"
    catch {tardy::pool::run [list [dict create name nosuch deck $deck points 1]]} message
    set message
} -match glob -result {1 ngspice run(s) failed:
nosuch: Error: unknown subckt: x1 a 0 nosuch (deck */failed/nosuch/deck.sp, log */failed/nosuch/ngspice.log)}

test pool-run-5 {a deck that exits with an error and no error line is reported by its exit status} -setup {
    scratch_build pool-run-5
} -body {
    set deck "* quits\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 3\necho tardy_done\n.endc\n.end\n"
    catch {tardy::pool::run [list [dict create name quits deck $deck points 1]]} message
    set message
} -match glob -result {1 ngspice run(s) failed:
quits: ngspice exited with an error: child process exited abnormally (deck */failed/quits/deck.sp, log */failed/quits/ngspice.log)}

test pool-run-6 {an unknown option word fails the run before any deck runs, naming the job} -setup {
    set folder [scratch_build pool-run-6]
} -body {
    set good [dict create name good deck "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho tardy_done\n.endc\n.end\n" points 1]
    set typo [dict create name typo deck "* typo\n.option methd=gear\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho tardy_done\n.endc\n.end\n" points 1]
    list [catch {tardy::pool::run [list $good $typo]} message options] $message [dict get $options -errorcode] \
        [glob -nocomplain -directory [file join $folder cache] *]
} -result {1 {typo line 2: unknown option word 'methd': .option methd=gear} {TARDY FAIL} {}}

test pool-run-7 {a deck with an unknown option word fails even when its entry is in the cache} -setup {
    scratch_build pool-run-7
} -body {
    set job [dict create name typo deck "* typo\n.option methd=gear\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho tardy_done\n.endc\n.end\n" points 1]
    set entry [tardy::build cache [tardy::pool::key $job]]
    tardy::write_file [file join $entry ngspice.log] "tardy_done\n"
    tardy::pool::write_marker $entry
    list [tardy::pool::entry_problem $entry] [catch {tardy::pool::run [list $job]} message] $message
} -result {{} 1 {typo line 2: unknown option word 'methd': .option methd=gear}}

# A cache entry written by the test, with its marker written as collect writes it
proc sample_entry {name} {
    scratch_build $name
    set entry [tardy::build cache entry]
    tardy::write_file [file join $entry stress.data] "0 1\n1 2\n"
    tardy::write_file [file join $entry raw z.data] "z\n"
    tardy::write_file [file join $entry ngspice.log] "tardy_done\n"
    tardy::write_file [file join $entry deck.sp] "* deck\n"
    tardy::pool::write_marker $entry
    return $entry
}

test pool-marker-1 {the marker lists every file below the entry with its hash, sorted, the marker left out} -setup {
    set entry [sample_entry pool-marker-1]
} -body {
    tardy::pool::marker_text $entry
} -result {6517c0d5b51485bf5917c4d2b3e5d2ecb0d4078f9078d43181741670e4128c63  deck.sp
776f01fdc75b0f34e0458533bd4b789929a2324cb29809a9f8030928369de129  ngspice.log
c865f6c5ab8d1b0bcd383a5e1e3879d22681c96bf462c269b7581d523fbe70ab  raw/z.data
8ba65ee1bbe8297e30cab4c5fc9b62a8caa0dbe7b89298edf1da2609beb24ae1  stress.data
}

test pool-entry-1 {an intact entry has no problem} -setup {
    set entry [sample_entry pool-entry-1]
} -body {
    list [file size [file join $entry done]] [tardy::pool::entry_problem $entry]
} -result {307 {}}

test pool-entry-2 {a file cut short differs from its marker} -setup {
    set entry [sample_entry pool-entry-2]
} -body {
    tardy::write_file [file join $entry stress.data] "0 1\n"
    tardy::pool::entry_problem $entry
} -result {stress.data differs from its marker}

test pool-entry-3 {a file changed at the same length differs from its marker} -setup {
    set entry [sample_entry pool-entry-3]
} -body {
    tardy::write_file [file join $entry stress.data] "0 1\n1 3\n"
    list [file size [file join $entry stress.data]] [tardy::pool::entry_problem $entry]
} -result {8 {stress.data differs from its marker}}

test pool-entry-4 {a file removed from a subfolder is missing} -setup {
    set entry [sample_entry pool-entry-4]
} -body {
    file delete [file join $entry raw z.data]
    tardy::pool::entry_problem $entry
} -result {raw/z.data is missing}

test pool-entry-5 {a file added is not in the marker} -setup {
    set entry [sample_entry pool-entry-5]
} -body {
    tardy::write_file [file join $entry raw extra.data] "0\n"
    tardy::pool::entry_problem $entry
} -result {raw/extra.data is not in its marker}

test pool-entry-6 {a marker in the old one-line form is rejected with its line} -setup {
    set entry [sample_entry pool-entry-6]
} -body {
    tardy::write_file [file join $entry done] "stress_X_A\n"
    tardy::pool::entry_problem $entry
} -result {marker line 1 is not a SHA-256 and a path: stress_X_A}

test pool-entry-7 {a marker cut in its second line is rejected with that line} -setup {
    set entry [sample_entry pool-entry-7]
} -body {
    set marker [file join $entry done]
    tardy::write_file $marker [string range [tardy::read_file $marker] 0 84]
    tardy::pool::entry_problem $entry
} -result {marker line 2 is not a SHA-256 and a path: 776f01fdc75}

# A deck that writes its node voltages with wrdata
set wave_deck "* wave deck\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.1n 5n\nwrdata wave.data v(b)\necho tardy_done\n.endc\n.end\n"

# Every value of a wrdata file, each of which must be a number
proc data_values {path} {
    set values [regexp -all -inline {\S+} [tardy::read_file $path]]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path holds '$value', which is not a number"
        }
    }
    return $values
}

# Lines of tardy::say are kept in ::said until release_say
proc hold_say {} {
    set ::said {}
    rename tardy::say ::held_say
    proc tardy::say {message} {
        lappend ::said $message
    }
}

proc release_say {} {
    rename tardy::say {}
    rename ::held_say tardy::say
}

test pool-cache-1 {a data file cut short in its entry is reported, removed and run again} -setup {
    scratch_build pool-cache-1
    tardy::pool::reset
    hold_say
} -body {
    set job [dict create name wave deck $wave_deck points 1]
    set entry [lindex [tardy::pool::run [list $job]] 0]
    set data [file join $entry wave.data]
    set first [data_values $data]
    tardy::write_file $data [string range [tardy::read_file $data] 0 99]
    set second [tardy::pool::run [list $job]]
    list [expr {$second eq [list $entry]}] [dict get $tardy::pool::stats decks] [dict get $tardy::pool::stats hits] \
        [expr {$::said eq [list "cache: entry $entry of wave: wave.data differs from its marker; removed and run again"]}] \
        [llength $first] [expr {[data_values $data] eq $first}] [tardy::pool::entry_problem $entry]
} -cleanup {
    release_say
} -result {1 2 0 1 124 1 {}}

test pool-cache-2 {a log cut short in its entry is reported, removed and run again} -setup {
    scratch_build pool-cache-2
    tardy::pool::reset
    hold_say
} -body {
    set job [dict create name wave deck $wave_deck points 1]
    set entry [lindex [tardy::pool::run [list $job]] 0]
    set first [tardy::pool::log_text $entry]
    tardy::write_file [file join $entry ngspice.log] [string range $first 0 99]
    tardy::pool::run [list $job]
    list [dict get $tardy::pool::stats hits] \
        [expr {$::said eq [list "cache: entry $entry of wave: ngspice.log differs from its marker; removed and run again"]}] \
        [llength [tardy::pool::log_errors $first]] [expr {[tardy::pool::log_text $entry] eq $first}]
} -cleanup {
    release_say
} -result {0 1 0 1}

test pool-cache-3 {an entry that another process placed during the run is replaced when it fails its check} -setup {
    scratch_build pool-cache-3
    hold_say
} -body {
    set job [dict create name wave deck $wave_deck points 1]
    set entry [tardy::build cache [tardy::pool::key $job]]
    set tardy::pool::finished {}
    tardy::pool::start $job $entry
    tardy::write_file [file join $entry wave.data] "0 0\n"
    tardy::write_file [file join $entry done] "wave\n"
    while {[llength $tardy::pool::finished] == 0} {
        vwait tardy::pool::wake
    }
    list [expr {$tardy::pool::finished eq [list $entry ok]}] \
        [expr {$::said eq [list "cache: entry $entry of wave: marker line 1 is not a SHA-256 and a path: wave; removed and run again"]}] \
        [llength [data_values [file join $entry wave.data]]] [tardy::pool::entry_problem $entry]
} -cleanup {
    release_say
} -result {1 1 124 {}}

test pool-workers-1 {a worker count that is not a whole number fails} -setup {
    set saved [array get ::env TARDY_JOBS]
} -body {
    set ::env(TARDY_JOBS) two
    catch {tardy::pool::workers} message
    set message
} -cleanup {
    unset -nocomplain ::env(TARDY_JOBS)
    array set ::env $saved
} -result {TARDY_JOBS must be a whole number of at least 1, not 'two'}

test pool-workers-2 {a worker count in octal, hex, signed or spaced form or below 1 fails} -setup {
    set saved [array get ::env TARDY_JOBS]
} -body {
    set messages {}
    foreach count {010 0x10 0 +3 { 3}} {
        set ::env(TARDY_JOBS) $count
        catch {tardy::pool::workers} message
        lappend messages $message
    }
    join $messages \n
} -cleanup {
    unset -nocomplain ::env(TARDY_JOBS)
    array set ::env $saved
} -result {TARDY_JOBS must be a whole number of at least 1, not '010'
TARDY_JOBS must be a whole number of at least 1, not '0x10'
TARDY_JOBS must be a whole number of at least 1, not '0'
TARDY_JOBS must be a whole number of at least 1, not '+3'
TARDY_JOBS must be a whole number of at least 1, not ' 3'}

test pool-workers-3 {a decimal worker count from 1 up is taken, and 2 when it is empty or unset} -setup {
    set saved [array get ::env TARDY_JOBS]
} -body {
    set counts {}
    foreach count {1 10 {}} {
        set ::env(TARDY_JOBS) $count
        lappend counts [tardy::pool::workers]
    }
    unset ::env(TARDY_JOBS)
    lappend counts [tardy::pool::workers]
} -cleanup {
    unset -nocomplain ::env(TARDY_JOBS)
    array set ::env $saved
} -result {1 10 2 2}

# ------------------------------------------------------------------
# Work folders and stopping
# ------------------------------------------------------------------

test pool-orphan-1 {a work folder of a process that has ended is removed and said, others kept} -setup {
    set folder [scratch_build pool-orphan-1]
    set channel [open |[list true] r]
    set ended [pid $channel]
    close $channel
    set cache [file join $folder cache]
    foreach name [list key key.work$ended key.work[pid] key.workother] {
        file mkdir [file join $cache $name]
    }
    hold_say
} -body {
    tardy::pool::run {}
    list [lsort [glob -tails -directory $cache *]] \
        [expr {$::said eq [list "cache: work folder $cache/key.work$ended of process $ended, which is not running; removed"]}]
} -cleanup {
    release_say
} -result [list [lsort [list key key.work[pid] key.workother]] 1]

test pool-setpriv-1 {a PATH without setpriv fails the run with its name} -setup {
    set folder [scratch_build pool-setpriv-1]
    file mkdir [file join $folder bin]
    file link -symbolic [file join $folder bin ngspice] [lindex [auto_execok ngspice] 0]
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder bin]
    unset -nocomplain ::auto_execs
    set tardy::pool::hashes {}
} -body {
    tardy::pool::run [list [dict create name good deck "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho tardy_done\n.endc\n.end\n" points 1]]
} -cleanup {
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    set tardy::pool::hashes {}
} -returnCodes error -result {setpriv (util-linux) is not on PATH, and every ngspice run is started through it}

# State letter of a process, or "" once it has gone. A zombie has ended.
proc process_state {id} {
    if {[catch {tardy::read_file /proc/$id/stat} text] || ![regexp {\) (\S)} $text -> state] || $state eq "Z"} {
        return ""
    }
    return $state
}

# Starts a tclsh of its own on one pool job of the long deck, sends it the
# signal once its ngspice runs, and gives the ngspice left 1 s later
proc signal_run {name signal} {
    set folder [scratch_build $name]
    set script [tardy::write_file [file join $folder run.tcl] [join [list \
        [list lappend auto_path [file join [file dirname $::tardy_tests] tcl]] \
        [list package require tardy] \
        [list set tardy::build $folder] \
        [list tardy::pool::run [list [dict create name long deck [tardy::read_file [case_path pool_long.sp]] points 1]]]] \n]]
    set runner [exec [info nameofexecutable] $script > [file join $folder run.out] 2>@1 &]

    # ngspice is named so only after setpriv has set its signal
    set ngspice ""
    for {set tries 0} {$tries < 200 && $ngspice eq ""} {incr tries} {
        if {[catch {exec pgrep -P $runner -x ngspice} ngspice]} {
            set ngspice ""
            after 50
        }
    }
    if {$ngspice eq ""} {
        catch {exec kill -KILL $runner}
        error "no ngspice ran under $runner: [tardy::read_file [file join $folder run.out]]"
    }

    exec kill -$signal $runner
    set limit [expr {[clock milliseconds] + 1000}]
    while {[process_state $ngspice] ne "" && [clock milliseconds] < $limit} {
        after 20
    }
    set left [expr {[process_state $ngspice] eq "" ? "" : $ngspice}]
    if {$left ne ""} {
        exec kill -KILL $left
    }
    return $left
}

test pool-signal-1 {the ngspice of a tclsh ended by SIGTERM stops within 1 s} -body {
    signal_run pool-signal-1 TERM
} -result {}

test pool-signal-2 {the ngspice of a tclsh ended by SIGINT stops within 1 s} -body {
    signal_run pool-signal-2 INT
} -result {}

test pool-signal-3 {the ngspice of a tclsh ended by SIGKILL stops within 1 s} -body {
    signal_run pool-signal-3 KILL
} -result {}

test deck-header-1 {every deck loads the kit at tt, one thread, fixed seed, 25 C} -body {
    set header [tardy::deck::header]
    list [regexp -nocase -line {^\.lib\s} $header] [regexp -line {^\.include ".*/corners/tt\.spice"$} $header] \
        [regexp -line {^\.option num_threads=1$} $header] [regexp -line {^\.option seed=1$} $header] \
        [regexp -line {^\.temp 25$} $header]
} -result {0 1 1 1 1}

test deck-header-2 {the header holds the section's .param lines and its includes as existing absolute paths} -body {
    set models [tardy::kit::path models]
    set process [tardy::kit::get process]
    regexp "\n\\.lib $process\n(.*?)\n\\.endl $process\n" [tardy::read_file $models] -> section
    set includes {}
    foreach {- name} [regexp -all -inline -line {^\.include (\S+)$} $section] {
        lappend includes ".include \"[file normalize [file join [file dirname $models] $name]]\""
    }
    set lines [split [tardy::deck::header] \n]
    set present 1
    foreach {- path} [regexp -all -inline -line {^\.include "([^"]+)"$} [tardy::deck::header]] {
        if {[file pathtype $path] ne "absolute" || ![file isfile $path]} {
            set present 0
        }
    }
    list [expr {[llength $includes] > 0}] $present \
        [expr {[lsearch -all -inline -regexp $lines {^\.param\s}] eq [regexp -all -inline -line {^\.param .*$} $section]}] \
        [expr {[lsearch -all -inline -regexp $lines {^\.include\s}] eq $includes}]
} -result {1 1 1 1}

# The kit models file copied into a folder with its includes made absolute,
# then garbled by the given replacements
proc models_copy {folder replacements} {
    set models [tardy::kit::path models]
    regsub -all -line {^(\.include\s+)(\S+)$} [tardy::read_file $models] "\\1[file dirname $models]/\\2" text
    return [tardy::write_file [file join $folder sky130.lib.spice] [string map $replacements $text]]
}

test deck-models-1 {an intact copy of the kit models gives the kit's lines} -setup {
    set folder [scratch_build deck-models-1]
} -body {
    expr {[tardy::kit::model_lines [models_copy $folder {}] tt] eq [tardy::kit::model_lines]}
} -result 1

test deck-models-2 {a models file without the section fails with its name} -setup {
    set folder [scratch_build deck-models-2]
} -body {
    tardy::kit::model_lines [models_copy $folder [list ".lib tt\n" ""]] tt
} -returnCodes error -match glob -result {*/tardy-deck-models-2-*/sky130.lib.spice has no section '.lib tt'}

test deck-models-3 {a section that is never ended fails} -setup {
    set folder [scratch_build deck-models-3]
} -body {
    tardy::kit::model_lines [models_copy $folder [list ".endl tt\n" ""]] tt
} -returnCodes error -match glob -result {section tt of */tardy-deck-models-3-*/sky130.lib.spice is not ended by '.endl tt'}

test deck-models-4 {a section line other than .param, .include or a comment fails with its line} -setup {
    set folder [scratch_build deck-models-4]
} -body {
    tardy::kit::model_lines [models_copy $folder [list ".endl tt\n" ".option scale=1e-6\n.endl tt\n"]] tt
} -returnCodes error -match glob -result {*/tardy-deck-models-4-*/sky130.lib.spice line *: section tt holds a line other than .param, .include or a comment: .option scale=1e-6}

test deck-models-5 {an included file that is missing fails with its path} -setup {
    set folder [scratch_build deck-models-5]
} -body {
    tardy::kit::model_lines [models_copy $folder {parameters_cap_nom.spice parameters_cap_absent.spice}] tt
} -returnCodes error -match glob -result {section tt of */sky130.lib.spice includes */continuous/parameters_cap_absent.spice, which is missing}

test deck-models-6 {a section that includes no file fails} -setup {
    set folder [scratch_build deck-models-6]
    set models [tardy::write_file [file join $folder models.spice] "* models\n.lib tt\n.param corner_factor=1\n.endl tt\n"]
} -body {
    tardy::kit::model_lines $models tt
} -returnCodes error -match glob -result {section tt of */models.spice includes no file}

test deck-models-7 {keywords match in any case and the section name exactly} -setup {
    set folder [scratch_build deck-models-7]
    tardy::write_file [file join $folder mm.spice] "* mismatch\n"
    tardy::write_file [file join $folder corners tt.spice] "* typical\n"
    set models [tardy::write_file [file join $folder models.spice] \
        "* models\n.LIB tt_mm\n.include mm.spice\n.ENDL tt_mm\n\n.LIB tt\n* typical\n.PARAM corner_factor=1\n\n.Include 'corners/tt.spice'\n.ENDL\n"]
} -body {
    expr {[tardy::kit::model_lines $models tt] eq [list .PARAM\ corner_factor=1 ".include \"$folder/corners/tt.spice\""]}
} -result 1

test deck-models-8 {the lines are read once per models file until the kit is loaded again} -setup {
    set folder [scratch_build deck-models-8]
    set models [models_copy $folder {}]
} -body {
    set first [tardy::kit::model_lines $models tt]
    tardy::write_file $models "* emptied\n"
    set second [tardy::kit::model_lines $models tt]
    tardy::kit::load
    list [expr {$first eq $second}] [catch {tardy::kit::model_lines $models tt}]
} -result {1 1}

# ngspice in batch mode on one deck in its own folder, returning the log
proc run_deck {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    tardy::write_file [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set errors [tardy::pool::log_errors $log]
    if {[llength $errors] > 0} {
        error "$folder/deck.sp: [lindex $errors 0]"
    }
    return $log
}

# Delays and transitions of both edges as ngspice printed them, once
# parse_points has found every value of the point a number
proc printed_edges {log deck} {
    tardy::characterise::parse_points $log $deck
    if {![regexp -line {^tardy_point 0 (.*)$} $log -> values]} {
        error "$deck: no point 0 in the log"
    }
    return [lrange [regexp -all -inline {\S+} $values] 0 3]
}

test deck-models-same-1 {the expanded section and the .lib line give the same inputiso0p_1 A to X point} -setup {
    set folder [scratch_build deck-models-same-1]
} -body {
    set cell sky130_fd_sc_hd__lpflow_inputiso0p_1
    set netlist [tardy::write_file [tardy::build netlists tt $cell.spice] [tardy::kit::subckt $cell]]
    set arc [lsearch -inline -regexp [tardy::cells::arcs $cell] {^pin A output X }]
    if {$arc eq ""} {
        error "$cell has no arc from A to X"
    }
    set thresholds [tardy::characterise::thresholds]
    set plan [tardy::characterise::plan $cell $arc 0.1e-9 0.005e-12 $thresholds]
    set expanded [tardy::characterise::arc_deck $cell tt $netlist $arc {SLEEP 0} [list [list 0 0.1e-9 0.005e-12 1 $plan]] $thresholds]
    set lines [join [tardy::kit::model_lines] \n]
    set library [string map [list $lines ".lib \"[tardy::kit::path models]\" [tardy::kit::get process]"] $expanded]
    if {[regexp -line {^\.lib\s} $expanded] || ![regexp -line {^\.lib\s} $library]} {
        error "the two decks do not differ in their model load"
    }
    set first [printed_edges [run_deck [tardy::build runs expanded] $expanded] expanded]
    set second [printed_edges [run_deck [tardy::build runs library] $library] library]
    expr {$first eq $second ? "same" : "expanded $first, .lib $second"}
} -result same

test deck-path-1 {a build file is named from its job folder, a kit file by its absolute path} -setup {
    set folder [scratch_build deck-path-1]
} -body {
    list [tardy::deck::path [file join $folder netlists tt_aged cell.spice]] \
        [string match /* [tardy::deck::path [tardy::kit::path models]]]
} -result {../../netlists/tt_aged/cell.spice 1}

test deck-fill-1 {a placeholder left unfilled fails with its name} -body {
    tardy::deck::fill arc {CELL c}
} -returnCodes error -match glob -result {deck template arc: placeholder * is not filled}

cleanupTests
