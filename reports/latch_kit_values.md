# Latch constraints at the kit's own values

Written by `bin/latch_study` (`tclsh bin/latch_study`) from the build in `build/`, with the project at commit e921f80. Rerun it rather than editing this file.

| Input | File | SHA-256 |
|---|---|---|
| written tables | `sky130_fd_sc_hd__lpflow_inputisolatch_1.tcl` | df35cb70ccd22c34 |
| netlist | `sky130_fd_sc_hd__lpflow_inputisolatch_1.spice` | dc554274daa962fb |
| kit Liberty | `sky130_fd_sc_hd__tt_025C_1v80.lib` | 8e78e14442062dba |

Every figure comes from a lone transient of sky130_fd_sc_hd__lpflow_inputisolatch_1 on the tt_extracted netlist, from a deck of its own at a maximum step of 0.25 ps and a load of the kit's smallest index. A setup is judged by its D to Q delay over the lone reference run of the same slews, with D 1 ns plus both ramps ahead of the closing SLEEP_B edge, and passes at a push-out of at most 10%. A hold passes where Q keeps its level and moves from it by at most 10% of VDD. "lost" means that Q did not end within 10% of VDD of the level at stake. Slews are in ns and values in ps.

## Setup

| D edge | SLEEP_B slew | D slew | Kit | Written | Push-out at the kit's value | Push-out at the written value |
|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | 0.8 | -23.3 | -4.97% | +9.93% |
| rise | 0.01 | 0.5 | 121.0 | 85.8 | -0.27% | +7.04% |
| rise | 0.01 | 1.5 | 220.3 | 170.6 | +1.14% | +2.85% |
| rise | 0.5 | 0.01 | -170.7 | -210.1 | -3.85% | +9.95% |
| rise | 0.5 | 0.5 | -60.3 | -113.3 | -0.67% | +8.42% |
| rise | 0.5 | 1.5 | 32.9 | -34.7 | +0.02% | +2.48% |
| rise | 1.5 | 0.01 | -342.0 | -428.5 | -2.95% | +10.00% |
| rise | 1.5 | 0.5 | -247.4 | -350.0 | -1.04% | +10.00% |
| rise | 1.5 | 1.5 | -165.2 | -282.7 | -0.58% | +3.65% |
| fall | 0.01 | 0.01 | 303.5 | 221.5 | +0.00% | -0.65% |
| fall | 0.01 | 0.5 | 436.0 | 387.5 | +0.05% | -0.41% |
| fall | 0.01 | 1.5 | 609.7 | 651.6 | lost | -0.30% |
| fall | 0.5 | 0.01 | 218.7 | 93.8 | -0.17% | +9.99% |
| fall | 0.5 | 0.5 | 362.1 | 254.9 | -0.01% | +6.11% |
| fall | 0.5 | 1.5 | 583.5 | 511.7 | +0.19% | +2.51% |
| fall | 1.5 | 0.01 | 151.1 | 27.4 | +2.10% | +9.99% |
| fall | 1.5 | 0.5 | 288.5 | 143.4 | +1.34% | +9.99% |
| fall | 1.5 | 1.5 | 512.3 | 358.8 | +0.80% | +7.65% |

At the kit's values 17 of 18 pass and 1 lost the level. Where Q kept the level, the push-out runs from -4.97% to +2.10%.

At the written values 18 of 18 pass and 0 lost the level. Where Q kept the level, the push-out runs from -0.65% to +10.00%.

## Hold

| D edge | SLEEP_B slew | D slew | Kit | Written | Move of Q (share of VDD) at the kit's value | Move of Q (share of VDD) at the written value |
|---|---|---|---|---|---|---|
| rise | 0.01 | 0.01 | 13.0 | 38.7 | lost | 9.94% |
| rise | 0.01 | 0.5 | -106.0 | -61.8 | lost | 9.95% |
| rise | 0.01 | 1.5 | -209.0 | -128.6 | lost | 9.98% |
| rise | 0.5 | 0.01 | 185.7 | 227.3 | lost | 9.95% |
| rise | 0.5 | 0.5 | 75.2 | 135.6 | lost | 9.96% |
| rise | 0.5 | 1.5 | -24.0 | 73.8 | lost | 9.98% |
| rise | 1.5 | 0.01 | 361.9 | 453.5 | lost | 9.91% |
| rise | 1.5 | 0.5 | 264.9 | 373.0 | lost | 9.96% |
| rise | 1.5 | 1.5 | 176.6 | 319.7 | lost | 9.98% |
| fall | 0.01 | 0.01 | -199.4 | -162.3 | 50.79% (fails) | 9.98% |
| fall | 0.01 | 0.5 | -352.6 | -326.5 | 34.88% (fails) | 9.98% |
| fall | 0.01 | 1.5 | -576.4 | -570.1 | 13.05% (fails) | 10.00% |
| fall | 0.5 | 0.01 | -97.5 | -42.7 | lost | 9.99% |
| fall | 0.5 | 0.5 | -248.2 | -200.6 | 71.05% (fails) | 9.98% |
| fall | 0.5 | 1.5 | -462.3 | -435.5 | 29.20% (fails) | 9.98% |
| fall | 1.5 | 0.01 | -11.6 | 95.2 | lost | 9.99% |
| fall | 1.5 | 0.5 | -151.4 | -60.3 | lost | 9.98% |
| fall | 1.5 | 1.5 | -360.5 | -284.0 | lost | 9.99% |

At the kit's values 0 of 18 pass and 13 lost the level. Where Q kept the level, the move of Q runs from +13.05% to +71.05%.

At the written values 18 of 18 pass and 0 lost the level. Where Q kept the level, the move of Q runs from +9.91% to +10.00%.

## Setup plus hold window

A stored 1 takes the rising setup and the falling hold, and a stored 0 the falling setup and the rising hold.

| SLEEP_B slew | D slew | Stored 1, kit | Stored 1, written | Written less kit | Stored 0, kit | Stored 0, written | Written less kit |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -198.6 | -185.6 | +13.0 | 316.5 | 260.2 | -56.3 |
| 0.01 | 0.5 | -231.6 | -240.7 | -9.1 | 329.9 | 325.7 | -4.2 |
| 0.01 | 1.5 | -356.1 | -399.6 | -43.4 | 400.7 | 523.0 | +122.2 |
| 0.5 | 0.01 | -268.2 | -252.8 | +15.4 | 404.4 | 321.0 | -83.4 |
| 0.5 | 0.5 | -308.5 | -313.9 | -5.4 | 437.3 | 390.6 | -46.8 |
| 0.5 | 1.5 | -429.3 | -470.3 | -40.9 | 559.4 | 585.5 | +26.1 |
| 1.5 | 0.01 | -353.7 | -333.3 | +20.4 | 513.0 | 480.8 | -32.2 |
| 1.5 | 0.5 | -398.8 | -410.3 | -11.5 | 553.3 | 516.4 | -36.9 |
| 1.5 | 1.5 | -525.8 | -566.7 | -40.9 | 688.8 | 678.5 | -10.3 |
