# ==========================================================================
# hci.test  Substrate-current model, orientation and peak
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected {relative 1e-6}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------

# Ids = 74 uA, Vds = 1.8 V, Vgs = 1.225 V, Vbs = 0, Vth = 0.7755 V, Leff = 1.5e-7 m
#   a     = 2.24e-5 - 0.10e-5 * 1.8                   = 2.06e-5
#   Vgsth = 1.225 - 0.7755 - 0.13 * 0 - 0.25 * 1.225  = 0.14325 V
#   Esat  = 1.10e7 + 0.25e7 * 1.225                   = 1.40625e7 V/m
#   Leff * Esat                                       = 2.109375 V
#   Vdsat = 0.14325 * 2.109375 / (0.14325 + 2.109375) = 0.1341404 V
#   (Vds - Vdsat)^6.4 = 1.6658596^6.4                 = 26.21113
#   Isub  = 74e-6 * 2.06e-5 * 26.21113                = 3.995625e-8 A
test hci-isub-1 {one bias point against the hand calculation} -body {
    set value [tardy::hci::isub 74e-6 1.8 1.225 0.0 0.7755 1.5e-7]
    list [near $value 3.995625e-8] [near [tardy::hci::vdsat 1.225 0.0 0.7755 1.5e-7] 0.1341404]
} -result {1 1}

test hci-isub-2 {Ids is taken as a magnitude} -body {
    expr {[tardy::hci::isub -74e-6 1.8 1.225 0.0 0.7755 1.5e-7] == [tardy::hci::isub 74e-6 1.8 1.225 0.0 0.7755 1.5e-7]}
} -result 1

# ------------------------------------------------------------------
# Saturation edge
# ------------------------------------------------------------------

# Vgs = 1.8 V gives Vdsat = 0.4606699 V
test hci-edge-1 {zero at and just below Vdsat, positive just above} -body {
    set edge [tardy::hci::vdsat 1.8 0.0 0.7755 1.5e-7]
    set above [tardy::hci::isub 1e-4 [expr {$edge + 1e-3}] 1.8 0.0 0.7755 1.5e-7]
    set expected [expr {1e-4 * (2.24e-5 - 0.10e-5 * ($edge + 1e-3)) * pow(1e-3, 6.4)}]
    list [near $edge 0.4606699] \
        [tardy::hci::isub 1e-4 $edge 1.8 0.0 0.7755 1.5e-7] \
        [tardy::hci::isub 1e-4 [expr {$edge - 1e-6}] 1.8 0.0 0.7755 1.5e-7] \
        [expr {$above > 0.0}] [near $above $expected]
} -result {1 0.0 0.0 1 1}

# Vgsth = 0 at Vgs = 0.7755 / 0.75 = 1.034 V, where Vdsat crosses zero
test hci-edge-2 {continuous through Vgsth = 0, with no guard} -body {
    set crossing [expr {0.7755 / 0.75}]
    set below [tardy::hci::isub 1e-6 1.8 [expr {$crossing - 1e-9}] 0.0 0.7755 1.5e-7]
    set above [tardy::hci::isub 1e-6 1.8 [expr {$crossing + 1e-9}] 0.0 0.7755 1.5e-7]
    list [expr {[tardy::hci::vdsat [expr {$crossing - 1e-3}] 0.0 0.7755 1.5e-7] < 0.0}] \
        [expr {$below > 0.0}] [near $below $above 1e-6]
} -result {1 1 1}

# At Vgs = 0 the denominator is 1.65 - 0.7755 - 0.13 * Vbs, zero at Vbs = 6.7269 V
test hci-pole-1 {just short of the pole of Vdsat} -body {
    expr {[tardy::hci::isub 1e-9 1.8 0.0 6.72 0.7755 1.5e-7] >= 0.0}
} -result 1

test hci-pole-2 {just past the pole of Vdsat fails naming the bias} -body {
    tardy::hci::isub 1e-9 1.8 0.0 6.73 0.7755 1.5e-7
} -returnCodes error -match glob -result {Vgsth + Leff\*Esat = * is not above zero at Vgs = 0 V, Vbs = 6.73 V, Vth = 0.7755 V, Leff = 1.5e-07 m}

# ------------------------------------------------------------------
# Orientation
# ------------------------------------------------------------------

test hci-orient-1 {drain is the higher terminal either way round} -body {
    list [tardy::hci::orient 1.8 1.2 0.3 0.0] [tardy::hci::orient 0.3 1.2 1.8 0.0]
} -result {{1.5 0.8999999999999999 -0.3} {1.5 0.8999999999999999 -0.3}}

test hci-orient-2 {equal terminals give Vds = 0} -body {
    tardy::hci::orient 0.5 1.0 0.5 0.0
} -result {0.0 0.5 -0.5}

# ------------------------------------------------------------------
# Peak of a sweep
# ------------------------------------------------------------------

test hci-peak-1 {greatest value picked with the larger current last} -body {
    lassign [tardy::hci::peak {1.0 1.225} {20e-6 74e-6} 1.8 0.0 0.7755 1.5e-7] value where
    list [near $value 3.995625e-8] $where
} -result {1 1.225}

test hci-peak-2 {greatest value picked with the larger current first} -body {
    lassign [tardy::hci::peak {1.225 1.0} {74e-6 20e-6} 1.8 0.0 0.7755 1.5e-7] value where
    list [near $value 3.995625e-8] $where
} -result {1 1.225}

test hci-peak-3 {a sweep with unequal lists fails} -body {
    tardy::hci::peak {1.0 1.225} {74e-6} 1.8 0.0 0.7755 1.5e-7
} -returnCodes error -result {sweep holds 2 gate voltages but 1 currents}

test hci-peak-4 {an empty sweep fails} -body {
    tardy::hci::peak {} {} 1.8 0.0 0.7755 1.5e-7
} -returnCodes error -result {sweep holds no points}

test hci-peak-5 {a garbled current fails} -body {
    tardy::hci::peak {1.0 1.225} {50e-6 7.4x-5} 1.8 0.0 0.7755 1.5e-7
} -returnCodes error -match glob -result {*7.4x-5*}

cleanupTests
