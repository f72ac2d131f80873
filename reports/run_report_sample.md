# tardy-path run report

This is a copy of `build/reports/report.md`, written by `tcl/report.tcl` (`tclsh bin/tardy report`) on the build of commit 495bce6 in the project's working tree on 2026-12-20. Its sign-off figures come from a `signoff run` on the same build at commit 77a03c7, before the SDF and mapping benches were added, and its paths table from the `paths` bench of commit 036e7fa. Two of its figures are copied beside it, and the others are named by their path in the build.

Written by tcl/report.tcl from the files of this run under build/.

## 1. Scenario

The shift scenario eol_10y.tcl is user input with no silicon behind it. Every aged figure below follows from it.

The scenario holds these values.

| Key | Value |
|---|---|
| shift_mv | 50 |
| years | 10 |
| exponent | 0.5 |
| cycle_ns | 10 |
| slew_ns | 0.1 |
| load | kit4 |
| toggles | default 1 SLEEP 0 SLEEP_B 0 |
| calibration_cells | sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1                     sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8                     sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1 |

The calibration of the shift model was written by the shift stage as follows.

```
scenario     eol_10y.tcl
shift_mv     50 mV
A            3.891876395e-05 V/s^0.5
t            3.155760e+08 s (10 years)
n            0.5
worst_cell   sky130_fd_sc_hd__lpflow_inputisolatch_1 X5
worst_duty   0.005230196

dVth = A * (duty * t)^n, calibrated so that the worst NMOS of the
calibration cells (sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_isobufsrc_4, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_inputisolatch_1) reaches shift_mv.
An exponent of 0.5 is the time exponent of two-edged NMOS in
"Hot carrier effects of SOI NMOS", sections 1 and 2.

The scenario is user input with no silicon behind it.
```

## 2. Duty ratios and threshold shifts

Each NMOS is listed with its hot-carrier duty ratio over the stated cycle of 10 ns and its assigned shift. PMOS are left fresh.

| Cell | Device | Model | Duty | dVth (mV) |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X2 | sky130_fd_pr__nfet_01v8 | 7.868e-05 | 6.132 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X3 | sky130_fd_pr__nfet_01v8 | 0.003702 | 42.068 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X6 | sky130_fd_pr__nfet_01v8 | 0.0002371 | 10.646 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X7 | sky130_fd_pr__nfet_01v8 | 3.025e-08 | 0.120 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X0 | sky130_fd_pr__nfet_01v8 | 1.417e-08 | 0.082 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X1 | sky130_fd_pr__nfet_01v8 | 0.002989 | 37.797 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X2 | sky130_fd_pr__nfet_01v8 | 0.004588 | 46.830 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X1 | sky130_fd_pr__nfet_01v8 | 3.393e-08 | 0.127 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X3 | sky130_fd_pr__nfet_01v8 | 3.393e-08 | 0.127 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X5 | sky130_fd_pr__nfet_01v8 | 3.393e-08 | 0.127 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X6 | sky130_fd_pr__nfet_01v8 | 3.393e-08 | 0.127 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X7 | sky130_fd_pr__nfet_01v8 | 0.003068 | 38.297 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X8 | sky130_fd_pr__nfet_01v8 | 0.003068 | 38.297 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X11 | sky130_fd_pr__nfet_01v8 | 0.003068 | 38.297 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X12 | sky130_fd_pr__nfet_01v8 | 0.003466 | 40.702 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X13 | sky130_fd_pr__nfet_01v8 | 0.003068 | 38.297 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X4 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X6 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X8 | sky130_fd_pr__nfet_01v8 | 0.004012 | 43.791 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X9 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.910 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X10 | sky130_fd_pr__nfet_01v8 | 0.004012 | 43.791 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X13 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X14 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X16 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X18 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X19 | sky130_fd_pr__nfet_01v8 | 0.003167 | 38.909 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | X0 | sky130_fd_pr__nfet_01v8 | 0.004623 | 47.010 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | X3 | sky130_fd_pr__nfet_01v8 | 0.004623 | 47.010 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X1 | sky130_fd_pr__special_nfet_01v8 | 2.211e-05 | 3.251 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X3 | sky130_fd_pr__special_nfet_01v8 | 8.578e-05 | 6.403 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X4 | sky130_fd_pr__special_nfet_01v8 | 1.321e-08 | 0.079 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X5 | sky130_fd_pr__nfet_01v8 | 0.00523 | 50.000 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X7 | sky130_fd_pr__nfet_01v8 | 3.027e-08 | 0.120 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X9 | sky130_fd_pr__nfet_01v8 | 0.002525 | 34.742 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X12 | sky130_fd_pr__nfet_01v8 | 0.0002622 | 11.195 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X15 | sky130_fd_pr__nfet_01v8 | 0 | 0.000 |

## 3. Worst NMOS of each arc

The three NMOS with the largest normalised charge are listed for every stressed pin and edge. The Vgs-Vds trajectories of the same devices are drawn under build/stress/CELL/plots/.

| Cell | Pin | Edge | First | Second | Third |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A | rise | X10 0.241 | X8 0.241 | X16 9.03e-07 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A | fall | X9 0.19 | X16 0.19 | X18 0.19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A | rise | X0 0.277 | X3 0.277 | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A | fall | X3 8.76e-07 | X0 8.76e-07 | - |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | rise | X6 0.0142 | X2 0.00466 | X3 1.94e-06 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | fall | X3 0.222 | X2 5.75e-05 | X7 9.12e-07 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | rise | X3 0.218 | X7 0.156 | X2 9.09e-07 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | fall | X2 0.121 | X3 1.9e-06 | X7 8.78e-07 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | rise | X1 0.179 | X2 1.94e-06 | X0 2.31e-08 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | fall | X2 0.275 | X1 8.41e-07 | X0 8.27e-07 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | rise | X0 0.179 | X2 1.94e-06 | X1 2.24e-08 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | fall | X2 0.276 | X0 8.64e-07 | X1 8.24e-07 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | rise | X12 0.0157 | X3 0.00511 | X9 2.13e-06 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | fall | X5 0.314 | X9 0.152 | X1 0.00133 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | rise | X15 0.191 | X3 0.0969 | X4 0.000378 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | fall | X7 0.207 | X9 2.08e-06 | X5 2.08e-06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | rise | X12 0.208 | X7 1.97e-06 | X11 1.97e-06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | fall | X8 0.184 | X11 0.184 | X7 0.184 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | rise | X5 0.167 | X3 0.167 | X6 0.167 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | fall | X8 1.96e-06 | X7 1.96e-06 | X13 1.96e-06 |

## 4. How far the timing moves

Each delay table of the aged library is compared with the fresh (tt_extracted) table at every grid point. The change is aged minus fresh, in ps and in percent of the fresh delay. The figure of each cell plots the change against the fresh delay of every point, under moves/.

The changes of every arc and table are listed below.

| Cell | Arc | Table | Points | Least (ps) | Median (ps) | Largest (ps) | Least (%) | Median (%) | Largest (%) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_rise | 63 | 0.35 | 2.78 | 13.75 | 0.03 | 0.82 | 6.33 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_fall | 63 | 3.21 | 6.28 | 29.41 | 0.95 | 2.04 | 4.10 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_rise | 56 | 0.44 | 0.61 | 1.07 | 0.03 | 0.17 | 0.35 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_fall | 56 | 2.97 | 4.15 | 28.51 | 1.40 | 2.08 | 4.02 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_rise | 63 | 1.24 | 9.61 | 48.74 | 0.10 | 3.16 | 29.68 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_fall | 63 | 4.68 | 7.49 | 33.66 | 0.67 | 2.70 | 4.25 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_rise | 63 | -0.66 | -0.20 | 0.03 | -0.36 | -0.05 | 0.05 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_fall | 63 | 6.30 | 9.88 | 35.63 | 1.56 | 2.54 | 4.15 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_rise | 63 | 2.13 | 7.43 | 52.38 | 0.20 | 3.11 | 19.18 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_fall | 63 | 3.12 | 4.01 | 11.36 | 0.52 | 1.80 | 3.16 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_rise | 81 | -0.03 | 0.06 | 0.13 | -0.01 | 0.01 | 0.15 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_fall | 81 | -0.00 | 0.03 | 0.17 | -0.00 | 0.02 | 0.67 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_rise | 63 | 2.98 | 7.95 | 56.29 | 0.34 | 3.84 | 18.93 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_fall | 63 | 2.61 | 4.08 | 29.01 | 0.55 | 1.76 | 3.87 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_rise | 81 | -18.52 | -0.05 | 0.10 | -8.88 | -0.01 | 0.41 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_fall | 81 | 0.91 | 19.07 | 85.65 | 4.92 | 6.70 | 158.28 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_rise | 56 | 0.56 | 2.17 | 14.57 | 0.04 | 0.69 | 4.39 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_fall | 56 | 10.45 | 13.12 | 37.57 | 1.65 | 2.97 | 4.07 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_rise | 49 | 0.63 | 0.71 | 0.82 | 0.04 | 0.19 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_fall | 49 | 10.58 | 11.84 | 37.20 | 2.25 | 3.12 | 4.07 |

`build/reports/moves/sky130_fd_sc_hd__lpflow_inputiso0p_1.png`
`build/reports/moves/sky130_fd_sc_hd__lpflow_inputiso1p_1.png`
`build/reports/moves/sky130_fd_sc_hd__lpflow_isobufsrc_4.png`
`build/reports/moves/sky130_fd_sc_hd__lpflow_clkbufkapwr_8.png`
![sky130_fd_sc_hd__lpflow_clkinvkapwr_2](run_report_sample/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.png)
`build/reports/moves/sky130_fd_sc_hd__lpflow_inputisolatch_1.png`

## 5. Derate table

derate.sdc holds one line for each cell, input edge and bound, written for the fresh library. Each factor is the largest (late) or smallest (early) aged over fresh ratio of the arcs of that input edge, and each line covers the range of ratios given, so one factor is pessimistic for most of its arcs.

| Cell | Edge | Bound | Factor | Set by | Least ratio | Largest ratio | Points |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | -rise | -late | 1.0633 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 1.0003 | 1.0633 | 119 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | -rise | -early | 1.0003 | A-X@!SLEEP cell_rise at 0.01 ns, 0.169383 pF | 1.0003 | 1.0633 | 119 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | -fall | -late | 1.0410 | A-X@!SLEEP cell_fall at 0.01 ns, 0.169383 pF | 1.0003 | 1.0410 | 119 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | -fall | -early | 1.0003 | SLEEP-X@A cell_rise at 0.122474 ns, 0.169383 pF | 1.0003 | 1.0410 | 119 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | -rise | -late | 1.2968 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 0.9964 | 1.2968 | 126 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | -rise | -early | 0.9964 | SLEEP-X@!A cell_rise at 1.5 ns, 0.0005 pF | 0.9964 | 1.2968 | 126 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | -fall | -late | 1.0425 | A-X@!SLEEP cell_fall at 0.0230506 ns, 0.164805 pF | 1.0067 | 1.0425 | 126 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | -fall | -early | 1.0067 | A-X@!SLEEP cell_fall at 1.5 ns, 0.00907758 pF | 1.0067 | 1.0425 | 126 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | -rise | -late | 1.1918 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 1.0000 | 1.1918 | 144 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | -rise | -early | 1.0000 | SLEEP-X@A cell_fall at 0.01 ns, 0.0112811 pF | 1.0000 | 1.1918 | 144 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | -fall | -late | 1.0316 | A-X@!SLEEP cell_fall at 0.01 ns, 0.254527 pF | 0.9999 | 1.0316 | 144 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | -fall | -early | 0.9999 | SLEEP-X@A cell_rise at 1.5 ns, 0.0005 pF | 0.9999 | 1.0316 | 144 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -rise | -late | 1.1893 | A-X cell_rise at 1.5 ns, 0.0005 pF | 1.0034 | 1.1893 | 63 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -rise | -early | 1.0034 | A-X cell_rise at 0.01 ns, 0.950327 pF | 1.0034 | 1.1893 | 63 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -fall | -late | 1.0387 | A-X cell_fall at 0.01 ns, 0.950327 pF | 1.0055 | 1.0387 | 63 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -fall | -early | 1.0055 | A-X cell_fall at 1.5 ns, 0.0005 pF | 1.0055 | 1.0387 | 63 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -fall | -late | 1.0041 | A-Y cell_rise at 0.01 ns, 0.0005 pF | 0.9112 | 1.0041 | 81 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -fall | -early | 0.9112 | A-Y cell_rise at 1.5 ns, 0.0005 pF | 0.9112 | 1.0041 | 81 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -rise | -late | 2.5828 | A-Y cell_fall at 1.5 ns, 0.0005 pF | 1.0492 | 2.5828 | 81 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -rise | -early | 1.0492 | A-Y cell_fall at 0.01 ns, 0.0005 pF | 1.0492 | 2.5828 | 81 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | -rise | -late | 1.0439 | D-Q@SLEEP_B cell_rise at 1.5 ns, 0.0005 pF | 1.0004 | 1.0439 | 154 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | -rise | -early | 1.0004 | SLEEP_B-Q cell_rise at 0.650743 ns, 0.162058 pF | 1.0004 | 1.0439 | 154 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | -fall | -late | 1.0407 | D-Q@SLEEP_B cell_fall at 0.01 ns, 0.162058 pF | 1.0165 | 1.0407 | 56 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | -fall | -early | 1.0165 | D-Q@SLEEP_B cell_fall at 1.5 ns, 0.0235923 pF | 1.0165 | 1.0407 | 56 |

## 6. Timed paths

Each path is timed by OpenSTA from its input to the input pin of its further cell, on both libraries, and simulated by ngspice on its write_path_spice export. The percent column is the error against ngspice, and for the derated rows the excess of the late arrival on the fresh library with derate.sdc over the arrival on the aged library. The figures come from the paths bench of the sign-off run.

| Design | Library | Edge | Pin | OpenSTA (ps) | ngspice (ps) | Percent | Tables |
|---|---|---|---|---|---|---|---|
| p1 | fresh | rise | e1/A | 417.80 | 423.03 | -1.236 | published |
| p1 | fresh | fall | e1/A | 442.70 | 439.66 | 0.691 | published |
| p1 | aged | rise | e1/A | 428.20 | 434.07 | -1.352 | published |
| p1 | aged | fall | e1/A | 452.27 | 449.37 | 0.644 | published |
| p1 | derated | rise | e1/A | 504.94 | - | 17.922 | derate.sdc |
| p1 | derated | fall | e1/A | 473.95 | - | 4.794 | derate.sdc |
| p2 | fresh | rise | e1/A | 406.90 | 409.16 | -0.552 | published |
| p2 | fresh | fall | e1/A | 595.22 | 588.93 | 1.067 | published |
| p2 | aged | rise | e1/A | 416.40 | 419.30 | -0.692 | published |
| p2 | aged | fall | e1/A | 611.62 | 605.57 | 0.998 | published |
| p2 | derated | rise | e1/A | 555.76 | - | 33.468 | derate.sdc |
| p2 | derated | fall | e1/A | 676.96 | - | 10.683 | derate.sdc |
| p3 | fresh | rise | e1/A | 414.35 | 417.28 | -0.702 | published |
| p3 | fresh | fall | e1/A | 603.58 | 595.39 | 1.376 | published |
| p3 | aged | rise | e1/A | 429.10 | 432.83 | -0.862 | published |
| p3 | aged | fall | e1/A | 617.52 | 609.19 | 1.368 | published |
| p3 | derated | rise | e1/A | 574.13 | - | 33.799 | derate.sdc |
| p3 | derated | fall | e1/A | 625.15 | - | 1.236 | derate.sdc |
| p4 | fresh | rise | e1/A | 762.37 | 747.31 | 2.015 | published |
| p4 | fresh | fall | e1/A | 591.09 | 599.10 | -1.337 | published |
| p4 | aged | rise | e1/A | 795.34 | 780.08 | 1.956 | published |
| p4 | aged | fall | e1/A | 602.04 | 611.33 | -1.520 | published |
| p4 | derated | rise | e1/A | 893.71 | - | 12.368 | derate.sdc |
| p4 | derated | fall | e1/A | 724.98 | - | 20.421 | derate.sdc |
| p5 | fresh | rise | e1/A | 423.01 | 430.77 | -1.801 | published |
| p5 | fresh | fall | e1/A | 487.37 | 480.16 | 1.502 | published |
| p5 | aged | rise | e1/A | 434.92 | 442.97 | -1.818 | published |
| p5 | aged | fall | e1/A | 497.94 | 490.55 | 1.507 | published |
| p5 | derated | rise | e1/A | 541.04 | - | 24.400 | derate.sdc |
| p5 | derated | fall | e1/A | 504.22 | - | 1.261 | derate.sdc |
| p6 | fresh | rise | e1/A | 566.51 | 560.69 | 1.037 | published |
| p6 | fresh | fall | e1/A | 907.15 | 897.83 | 1.038 | published |
| p6 | aged | rise | e1/A | 606.15 | 599.78 | 1.063 | published |
| p6 | aged | fall | e1/A | 921.67 | 912.13 | 1.046 | published |
| p6 | derated | rise | e1/A | 721.99 | - | 19.111 | derate.sdc |
| p6 | derated | fall | e1/A | 960.80 | - | 4.246 | derate.sdc |

## 7. Sign-off

The last sign-off run ended in SIGNOFF PASS. Only SIGNOFF PASS is signed off.

Each check of that run is listed with its status and figures.

| Check | Status | Figures |
|---|---|---|
| lock | pass |  |
| logic | pass |  |
| liberty | pass |  |
| arcs | pass |  |
| reference | pass | kit_median_error_tt_plain_constraints_pct = 19.8, kit_median_error_tt_plain_plain_pct = 13.8, kit_median_error_tt_extracted_constraints_pct = 29.1, kit_median_error_tt_extracted_extracted_pct = 5.52 |
| spec | pass | spec.charge_reference = 0.0266, spec.charge_transitions = 120, spec.convergence = 0.117, spec.convergence_charges = 40, spec.idvg_nmos = 0.000341, spec.idvg_pmos = 2.56e-08, spec.idvg_devices = 73, spec.derate_setting = 0.000933, spec.derate_bound = 0, spec.derate_lines = 24, spec.derate_centres = 40, spec.paths_fresh = 2.02, spec.paths_aged = 1.96, spec.paths_fresh_count = 12, spec.paths_aged_count = 12, spec.paths_derate = 0 |
| rebuilt | pass |  |
| goals | n/a |  |
| faults | pass |  |

## 8. Own tables against the kit's, by arc class

Every entry of the fresh tables is compared with the kit's entry at the same index, from signoff's models/reference.CORNER.csv. The aged corner has no kit table. Each class gets the count of entries, the median and the 90th percentile of the magnitude of its error, and a histogram of the signed error in 2% bins under histograms/.

The classes at tt_plain are listed below.

| Class | Entries | Median (%) | 90th percentile (%) | Histogram |
|---|---|---|---|---|
| isolation_data_delay | 378 | 12.20 | 25.57 | `build/reports/histograms/tt_plain.isolation_data_delay.png` |
| isolation_data_transition | 378 | 14.13 | 26.13 | `build/reports/histograms/tt_plain.isolation_data_transition.png` |
| isolation_enable_delay | 400 | 14.14 | 32.04 | `build/reports/histograms/tt_plain.isolation_enable_delay.png` |
| isolation_enable_transition | 400 | 12.67 | 30.59 | `build/reports/histograms/tt_plain.isolation_enable_transition.png` |
| clock_delay | 288 | 11.91 | 25.02 | `build/reports/histograms/tt_plain.clock_delay.png` |
| clock_transition | 288 | 15.11 | 27.55 | `build/reports/histograms/tt_plain.clock_transition.png` |
| latch_d_q_delay | 112 | 12.55 | 22.55 | `build/reports/histograms/tt_plain.latch_d_q_delay.png` |
| latch_d_q_transition | 112 | 14.01 | 26.75 | `build/reports/histograms/tt_plain.latch_d_q_transition.png` |
| latch_enable_q_delay | 98 | 22.58 | 37.49 | `build/reports/histograms/tt_plain.latch_enable_q_delay.png` |
| latch_enable_q_transition | 98 | 14.66 | 26.74 | `build/reports/histograms/tt_plain.latch_enable_q_transition.png` |
| constraint | 39 | 19.81 | 115.84 | `build/reports/histograms/tt_plain.constraint.png` |

The tables against ngspice at the points that signoff's arcs check simulated at tt_plain are listed below, by the same classes.

| Class | Points | Median (%) | 90th percentile (%) |
|---|---|---|---|
| isolation_data_delay | 12 | 0.18 | 0.42 |
| isolation_data_transition | 12 | 0.40 | 0.65 |
| isolation_enable_delay | 12 | 0.47 | 0.93 |
| isolation_enable_transition | 12 | 0.34 | 0.94 |
| clock_delay | 11 | 0.12 | 0.38 |
| clock_transition | 11 | 0.44 | 0.91 |
| latch_d_q_delay | 4 | 0.61 | 0.99 |
| latch_d_q_transition | 4 | 0.17 | 0.49 |
| latch_enable_q_delay | 4 | 0.30 | 0.64 |
| latch_enable_q_transition | 4 | 0.54 | 1.74 |

The classes at tt_extracted are listed below.

| Class | Entries | Median (%) | 90th percentile (%) | Histogram |
|---|---|---|---|---|
| isolation_data_delay | 378 | 7.37 | 16.72 | ![isolation_data_delay](run_report_sample/tt_extracted.isolation_data_delay.png) |
| isolation_data_transition | 378 | 6.68 | 18.93 | `build/reports/histograms/tt_extracted.isolation_data_transition.png` |
| isolation_enable_delay | 400 | 6.31 | 14.96 | `build/reports/histograms/tt_extracted.isolation_enable_delay.png` |
| isolation_enable_transition | 400 | 6.31 | 16.98 | `build/reports/histograms/tt_extracted.isolation_enable_transition.png` |
| clock_delay | 288 | 5.27 | 14.95 | `build/reports/histograms/tt_extracted.clock_delay.png` |
| clock_transition | 288 | 3.89 | 12.53 | `build/reports/histograms/tt_extracted.clock_transition.png` |
| latch_d_q_delay | 112 | 5.20 | 9.54 | `build/reports/histograms/tt_extracted.latch_d_q_delay.png` |
| latch_d_q_transition | 112 | 5.20 | 14.41 | `build/reports/histograms/tt_extracted.latch_d_q_transition.png` |
| latch_enable_q_delay | 98 | 3.03 | 9.08 | `build/reports/histograms/tt_extracted.latch_enable_q_delay.png` |
| latch_enable_q_transition | 98 | 6.15 | 14.26 | `build/reports/histograms/tt_extracted.latch_enable_q_transition.png` |
| constraint | 39 | 29.11 | 143.57 | `build/reports/histograms/tt_extracted.constraint.png` |

The tables against ngspice at the points that signoff's arcs check simulated at tt_extracted are listed below, by the same classes.

| Class | Points | Median (%) | 90th percentile (%) |
|---|---|---|---|
| isolation_data_delay | 12 | 0.18 | 0.63 |
| isolation_data_transition | 12 | 0.28 | 1.01 |
| isolation_enable_delay | 12 | 0.24 | 1.85 |
| isolation_enable_transition | 12 | 0.29 | 1.08 |
| clock_delay | 8 | 0.30 | 1.68 |
| clock_transition | 8 | 0.43 | 1.30 |
| latch_d_q_delay | 4 | 0.42 | 0.78 |
| latch_d_q_transition | 4 | 0.21 | 0.44 |
| latch_enable_q_delay | 4 | 0.50 | 0.67 |
| latch_enable_q_transition | 4 | 0.39 | 0.56 |

## 9. Left out, missed and not built

Every row of signoff/pending is listed with its reason, which gives the measured error of a miss. A cell, arc or corner named here is not in the written library.

| Row | Reason |
|---|---|
| `tardy:paths:latch_d_to_q` | write_path_spice of OpenSTA 3.1.0 stops with a segmentation fault on a path through the D to Q arc of inputisolatch_1 (enable held at 1 by set_case_analysis), with the kit's Liberty as with the project's, so the latch stands in three paths only as a load on their fanout nets and its D to Q arc is timed by no path |
| `tardy:test:constraint-second-2` | at the written hold of the plain latch (falling D, both slews 0.5 ns) a lone transient at a 0.25 ps step moves Q down to 0.8998 V, 0.2 mV more than half its swing, and it stands 0.05 ps later; the 0.5 ps search places the hold boundary within 0.05 ps of the finer simulation's, not exactly on it |

No item of the sign-off run failed.

