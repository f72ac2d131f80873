/* ========================================================================
   kit_small.lib  Kit-like Liberty of one made-up inverter
   ======================================================================== */

library ("nokit") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    cell ("nokit_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0180000000, 0.1120000000", \
                           "0.0610000000, 0.4000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0210000000, 0.1310000000", \
                           "0.0820000000, 0.2230000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0110000000, 0.1230000000", \
                           "0.0730000000, 0.1010000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0150000000, 0.1620000000", \
                           "0.0940000000, 0.0990000000");
                }
            }
        }
    }
}
