* tardy duty reference deck {{CELL}}
{{HEADER}}
.include "{{NETLIST}}"

* Each state is held for its probability times the period and counted
* only after its inputs have settled. A closed latch is first written
* through its open enable.
.param vdd    = {{VDD}}
.param period = 1u
.param ramp   = 100p
.param settle = 5n
.param stop   = {{{STOP}}}
.csparam stop = {stop}

* A PMOS is under stress while Vsg exceeds |Vth|, with the source the
* higher channel terminal
.func stressed(vd, vs, vg, vth) = {u(max(vd, vs) - vg - vth)}

* Supplies and the state sequence
{{SUPPLIES}}
{{INPUTS}}
vcount count 0 pwl({{COUNT}})
{{INSTANCE}}

* Lone PMOS of each geometry at Vsg = VDD, |Vds| = 50 mV and Vbs = 0.
* Their |Vth| is set into the threshold sources after the op.
vlgate  lgate  0 {-vdd}
vldrain ldrain 0 -0.05
{{LONE}}

* Stress indicator of every PMOS
{{INDICATORS}}

.measure tran counted integ v(count) from=0 to={stop}
{{MEASURES}}

.control
op
{{THRESHOLDS}}
tran 1n $&stop 0 1n
echo tardy_done
quit
.endc
.end
