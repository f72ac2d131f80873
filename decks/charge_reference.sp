* tardy charge reference deck
{{HEADER}}

* Constants of the substrate-current model, as printed in "Hot-Carrier
* Generation in Submicrometer VLSI Environment", section II (Esat in V/m)
.param a0    = 2.24e-5
.param a1    = 0.10e-5
.param b     = 6.4
.param kbulk = 0.13
.param kgate = 0.25
.param esat0 = 1.10e7
.param esat1 = 0.25e7

* Printed model, Leff in metres
.func vgsth(vgs, vbs, vth)         = {vgs - vth - kbulk*vbs - kgate*vgs}
.func esat(vgs)                    = {esat0 + esat1*vgs}
.func vdsat(vgs, vbs, vth, leff)   = {vgsth(vgs, vbs, vth)*leff*esat(vgs)/(vgsth(vgs, vbs, vth) + leff*esat(vgs))}
.func isub(ids, vds, saturation)   = {vds > saturation ? abs(ids)*(a0 - a1*vds)*pow(vds - saturation, b) : 0}

* Lone devices, one per geometry, drain read through a 0 V source. The
* drain current also carries the model's own impact-ionisation current,
* about 2e-4 of Ids at the peak, so Isub,peak here sits that much above
* one taken from the channel current.
vgate  gate  0 0
vdrain drain 0 {{VDD}}
{{LONE}}

* Recorded voltages and channel currents
{{REPLAY}}

* XSPICE filesource sets no breakpoints, so this source has a corner at
* every recorded time point to make the replay visit each one. Its value
* is the row number, which lets the visited points be counted at the end.
* After each breakpoint ngspice steps a tenth of the next interval, so the
* replay integrates over about four points per recorded one. This moves
* a charge by less than 0.1% on the six cells of the default scenario.
{{CLOCK}}

* Substrate current of every recorded NMOS, the drain being the higher
* channel terminal at each instant. Vds and Vdsat get sources of their
* own to keep the expression trees small, which speeds up the replay and
* leaves the charges as a single nested source gives them, to ten digits.
{{DEVICES}}

.control
set numdgt=10

* Vth of each geometry at Vgs = VDD, Vds = 50 mV, Vbs = 0
alter vgate dc = {{VDD}}
alter vdrain dc = 0.05
op
{{THRESHOLDS}}

* Isub,peak of each geometry, Vgs from 0 to VDD in 1 mV steps at Vds = VDD
alter vgate dc = 0
alter vdrain dc = {{VDD}}
dc vgate 0 {{VDD}} 0.001
{{PEAKS}}

* Replay and charge of each transition
tran {{STEP}} {{STOP}} 0 {{STEP}}
{{CHARGES}}

* Recorded time points that the replay visited
let clock_offset = abs(v(clock) - floor(v(clock) + 0.5))
let visited = mean(clock_offset lt 1e-6) * length(clock_offset)
print visited
echo tardy_done
.endc
.end
