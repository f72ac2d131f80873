# ==========================================================================
# reference.tcl  Charge reference from a behavioural source
# ==========================================================================

namespace eval tardy::reference {}
