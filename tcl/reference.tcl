# ==========================================================================
# reference.tcl  Charge reference from a behavioural source
# ==========================================================================

namespace eval tardy::reference {
    variable relative    0.02
    variable absolute    1e-6
    variable line_limit  510
    variable edges       {rise fall}
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

proc tardy::reference::bench {options} {
    set cells [tardy::stressed_cells $options]
    if {[info commands ::tardy::stress::recordings] eq ""} {
        tardy::fail "the stress stage cannot read back recordings, so the charge reference has nothing to replay"
    }
    set table [tardy::build stress reference.tsv]
    file delete $table

    # One replay deck per recording, all in one pool call
    set plans {}
    set jobs {}
    foreach recording [tardy::stress::recordings $cells] {
        set plan [plan $recording]
        lappend plans $plan
        lappend jobs [dict create name reference_[dict get $plan cell]_[dict get $plan pin] \
            deck [dict get $plan deck] points 1 reads [list [dict get $plan data]]]
    }
    set folders [tardy::pool::run $jobs]

    set reference_rows {}
    foreach plan $plans folder $folders {
        lappend reference_rows {*}[read_log [file join $folder ngspice.log] $plan]
    }
    set tcl_rows {}
    foreach cell $cells {
        lappend tcl_rows {*}[read_charges $cell]
    }
    set result [compare $tcl_rows $reference_rows]
    write_table $table [dict get $result rows]
    return [dict get $result figures]
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# Time column of a recording's data file, taken as written so that the
# breakpoints fall on exactly the times that filesource reads. Every line
# is checked, because filesource reads a line into a 512-byte buffer and
# takes whatever overflows as a further row, and a short row keeps the
# values of the row before.
proc tardy::reference::read_times {path count} {
    variable line_limit
    set channel [open $path r]
    set times {}
    set number 0
    set previous ""
    set largest 0.0
    try {
        while {[gets $channel line] >= 0} {
            incr number
            if {[string length $line] > $line_limit} {
                tardy::fail "data file $path line $number is [string length $line] characters long, more than the $line_limit that XSPICE filesource reads"
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $count + 1} {
                tardy::fail "data file $path line $number holds [llength $fields] fields, not [expr {$count + 1}]"
            }
            set time [lindex $fields 0]
            set value [tardy::measured $time "data file $path line $number, time"]
            if {$previous ne ""} {
                if {$value <= $previous} {
                    tardy::fail "data file $path line $number: time $time does not follow [lindex $times end]"
                }
                set largest [expr {max($largest, $value - $previous)}]
            }
            lappend times $time
            set previous $value
        }
    } finally {
        close $channel
    }
    if {[llength $times] < 2} {
        tardy::fail "data file $path holds fewer than two time points"
    }
    return [dict create times $times largest $largest first [lindex $times 0] last $previous]
}

# Deck and bookkeeping of one recording
proc tardy::reference::plan {recording} {
    set scale [tardy::kit::get scale]
    set vdd [tardy::deck::number [tardy::kit::get vdd]]
    set cell [dict get $recording cell]
    set pin [dict get $recording pin]
    set data [tardy::build [dict get $recording data]]
    set columns [dict get $recording columns]
    set ramp [tardy::measured [dict get $recording ramp] "ramp of $cell pin $pin"]
    set recorded [read_times $data [llength $columns]]

    # Windows inside the recording
    set windows [dict get $recording windows]
    foreach {edge from to} $windows {
        if {$from < [dict get $recorded first] || $to > [dict get $recorded last]} {
            tardy::fail "$edge window $from to $to of $cell pin $pin is not inside its recording, [dict get $recorded first] to [dict get $recorded last]"
        }
    }

    # Replay nodes, one per column
    set nodes {}
    set outputs {}
    set index 0
    foreach column $columns {
        incr index
        dict set nodes $column column$index
        lappend outputs "%vd(column$index 0)"
    }
    set count [llength $columns]
    set replay [join [list \
        "areplay \[[join $outputs { }]\] replay" \
        ".model replay filesource (file=\"[tardy::deck::path $data]\"" \
        "+ amploffset=\[[join [lrepeat $count 0] { }]\]" \
        "+ amplscale=\[[join [lrepeat $count 1] { }]\]" \
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)"] \n]

    set clock [list "vclock clock 0 pwl("]
    set row 0
    foreach time [dict get $recorded times] {
        lappend clock "+ $time $row"
        incr row
    }
    lappend clock "+ )"

    # Geometries and their lone devices
    set geometries {}
    set lone {}
    set thresholds {}
    set peaks {}
    foreach device [dict get $recording devices] {
        set model [dict get $device model]
        if {![tardy::kit::is_nmos $model]} {
            tardy::fail "recording of $cell pin $pin lists [dict get $device name] with model $model, which is not a kit NMOS"
        }
        set geometry [list $model [dict get $device width] [dict get $device length]]
        if {[dict exists $geometries $geometry]} {
            continue
        }
        set g [expr {[dict size $geometries] + 1}]
        dict set geometries $geometry $g
        set length [tardy::deck::number [dict get $device length]]
        lappend lone \
            "vsense$g drain sense$g 0" \
            [format "xlone%d sense%d gate 0 0 %s w=%s l=%s" $g $g $model \
                [tardy::deck::number [expr {[dict get $device width] / $scale}]] \
                [tardy::deck::number [expr {[dict get $device length] / $scale}]]] \
            "vthreshold$g threshold$g 0 0" \
            "bpeak$g peak$g 0 v = {isub(i(vsense$g), v(sense$g), vdsat(v(gate), 0, v(threshold$g), $length))}"
        lappend thresholds \
            "let vth_$g = @m.xlone$g.[tardy::kit::inner_device $model]\[vth\]" \
            "alter vthreshold$g dc = vth_$g" \
            "print vth_$g"
        lappend peaks \
            "meas dc isub_peak_$g max v(peak$g)" \
            "print isub_peak_$g"
    }

    # Substrate current and charges of every device
    set sources {}
    set charges {}
    set devices {}
    set k 0
    foreach device [dict get $recording devices] {
        incr k
        set name [dict get $device name]
        set g [dict get $geometries [list [dict get $device model] [dict get $device width] [dict get $device length]]]
        foreach role {drain gate source bulk current} {
            set $role "v([dict get $nodes [dict get $device $role]])"
        }
        set low "min($drain, $source)"
        lappend sources \
            "bvds$k vds$k 0 v = {abs($drain - $source)}" \
            "bvdsat$k vdsat$k 0 v = {vdsat($gate - $low, $bulk - $low, v(threshold$g), [tardy::deck::number [dict get $device length]])}" \
            "bisub$k isub$k 0 v = {isub($current, v(vds$k), v(vdsat$k))}"
        foreach {edge from to} $windows {
            lappend charges \
                [format "meas tran charge_%d_%s integ v(isub%d) from=%s to=%s" $k $edge $k \
                    [tardy::deck::number $from] [tardy::deck::number $to]] \
                [format "let normalised_%d_%s = charge_%d_%s / (%s * dc1.isub_peak_%d)" $k $edge $k $edge \
                    [tardy::deck::number $ramp] $g] \
                "print charge_${k}_$edge" \
                "print normalised_${k}_$edge"
        }
        lappend devices $k $name
    }

    set deck [tardy::deck::fill charge_reference [dict create \
        HEADER     [tardy::deck::header] \
        VDD        $vdd \
        LONE       [join $lone \n] \
        REPLAY     $replay \
        CLOCK      [join $clock \n] \
        DEVICES    [join $sources \n] \
        THRESHOLDS [join $thresholds \n] \
        PEAKS      [join $peaks \n] \
        STEP       [tardy::deck::number [dict get $recorded largest]] \
        STOP       [lindex [dict get $recorded times] end] \
        CHARGES    [join $charges \n]]]
    return [dict create cell $cell pin $pin data $data deck $deck devices $devices \
        geometries [dict size $geometries] windows $windows points [llength [dict get $recorded times]]]
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

# Rows {cell pin edge device normalised where} from one reference log
proc tardy::reference::read_log {path plan} {
    foreach key {cell pin devices geometries windows points} {
        set $key [dict get $plan $key]
    }
    set text [tardy::read_file $path]
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[dict exists $found $name]} {
            tardy::fail "$path prints $name twice"
        }
        dict set found $name $value
    }
    set where "reference of $cell pin $pin ($path)"
    set names visited
    for {set g 1} {$g <= $geometries} {incr g} {
        lappend names isub_peak_$g
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            tardy::fail "$where prints no $name"
        }
    }
    set visited [tardy::measured [dict get $found visited] "$where, visited time points"]
    if {round($visited) != $points} {
        tardy::fail "$where: the replay visited [expr {round($visited)}] of the $points recorded time points"
    }
    for {set g 1} {$g <= $geometries} {incr g} {
        if {[tardy::measured [dict get $found isub_peak_$g] "$where, Isub,peak of geometry $g"] <= 0.0} {
            tardy::fail "$where: Isub,peak of geometry $g is not above zero"
        }
    }
    set rows {}
    foreach {k name} $devices {
        foreach {edge from to} $windows {
            set key normalised_${k}_$edge
            if {![dict exists $found $key]} {
                tardy::fail "$where prints no normalised charge for $name on the $edge edge"
            }
            lappend rows [list $cell $pin $edge $name [dict get $found $key] $where]
        }
    }
    return $rows
}

# Rows {cell pin edge device normalised where} from a cell's charges.tsv
proc tardy::reference::read_charges {cell} {
    variable edges
    set path [tardy::build stress $cell charges.tsv]
    set rows {}
    foreach {number fields} [tardy::read_table $path {pin edge device charge_c normalised_charge} charge stress] {
        lassign $fields pin edge device charge normalised
        if {$edge ni $edges} {
            tardy::fail "$path line $number: edge '$edge' is not rise or fall"
        }
        tardy::measured $charge "$path line $number, charge of $device"
        lappend rows [list $cell $pin $edge $device $normalised "$path line $number"]
    }
    if {[llength $rows] == 0} {
        tardy::fail "$path holds no charge rows"
    }
    return $rows
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# Rows of both sides are {cell pin edge device normalised where}. Every
# transition must be on both sides. The worst transition is the one with
# the largest |tcl - ref| / max(2% of |ref|, 1e-6).
proc tardy::reference::compare {tcl_rows reference_rows} {
    variable relative
    variable absolute
    foreach side {tcl reference} {
        set $side {}
        foreach row [set ${side}_rows] {
            if {[llength $row] != 6} {
                tardy::fail "garbled $side row, not cell, pin, edge, device, value and origin: $row"
            }
            lassign $row cell pin edge device value where
            set key [list $cell $pin $edge $device]
            if {[dict exists [set $side] $key]} {
                tardy::fail "$where: $cell pin $pin $edge $device is given twice"
            }
            dict set $side $key [list [tardy::measured $value "$where, normalised charge of $device"] $where]
        }
    }
    dict for {key entry} $reference {
        if {![dict exists $tcl $key]} {
            lassign $key cell pin edge device
            tardy::fail "[tardy::build stress $cell charges.tsv] has no row for pin $pin $edge $device, which the [lindex $entry 1] gives"
        }
    }
    dict for {key entry} $tcl {
        if {![dict exists $reference $key]} {
            lassign $key cell pin edge device
            tardy::fail "[lindex $entry 1] gives pin $pin $edge $device of $cell, which the reference does not give"
        }
    }
    if {[dict size $tcl] == 0} {
        tardy::fail "the charge reference compared no transition"
    }

    set rows {}
    set worst ""
    foreach key [lsort -dictionary [dict keys $tcl]] {
        set value [lindex [dict get $tcl $key] 0]
        set expected [lindex [dict get $reference $key] 0]
        set difference [expr {abs($value - $expected)}]
        set ratio [expr {$difference / max($relative * abs($expected), $absolute)}]

        # A reference of exactly zero has no relative figure, so a
        # difference from it is reported as 100%
        if {$expected != 0.0} {
            set percent [expr {100.0 * $difference / abs($expected)}]
        } else {
            set percent [expr {$difference == 0.0 ? 0.0 : 100.0}]
        }
        set row [list {*}$key $value $expected $difference $percent $ratio]
        lappend rows $row
        if {$worst eq "" || $ratio > [lindex $worst end]} {
            set worst $row
        }
    }
    lassign [lrange $worst 6 end] difference percent ratio
    return [dict create rows $rows figures [dict create \
        charge_worst_ratio    $ratio \
        charge_worst_abs      $difference \
        charge_worst_rel_pct  $percent \
        charge_transitions    [llength $rows]]]
}

proc tardy::reference::write_table {path rows} {
    set lines [list [join {cell pin edge device tcl_normalised reference_normalised difference relative_pct ratio} \t]]
    foreach row $rows {
        lassign $row cell pin edge device value expected difference percent ratio
        lappend lines [format "%s\t%s\t%s\t%s\t%.6e\t%.6e\t%.3e\t%.4f\t%.4f" \
            $cell $pin $edge $device $value $expected $difference $percent $ratio]
    }
    tardy::write_file $path "[join $lines \n]\n"
}
