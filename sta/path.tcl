# ==========================================================================
# path.tcl  One path design timed for both input edges, and exported
# ==========================================================================

read_liberty $::env(TARDY_LIBERTY)
read_verilog $::env(TARDY_VERILOG)
link_design $::env(TARDY_TOP)
read_sdc $::env(TARDY_SDC)
if {$::env(TARDY_DERATE) ne ""} {
    read_sdc $::env(TARDY_DERATE)
}

foreach edge {rise fall} {
    puts "tardy_section $edge"
    report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -digits 5 -fields {input_pins slew cap}

    # write_path_spice names its deck after the file given, with a suffix
    if {$::env(TARDY_EXPORT) ne ""} {
        write_path_spice -path_args [list -${edge}_from [get_ports in] -to [get_ports out]] \
            -spice_file [file join $::env(TARDY_EXPORT) $edge] \
            -lib_subckt_file $::env(TARDY_SUBCKT) -model_file $::env(TARDY_MODELS) \
            -power VPWR -ground VGND -simulator ngspice
    }
}

# SDF of the design, read back by sta/sdf_read.tcl in a session of its own
if {$::env(TARDY_SDF) ne ""} {
    write_sdf -digits 5 $::env(TARDY_SDF)
}
