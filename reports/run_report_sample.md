# tardy-path run report

This is a copy of `build/reports/report.md`, written by `tcl/report.tcl` (`tclsh bin/tardy report`) on the six-cell build of `make` at commit c9784b5, 2026-12-22, on six workers. The build's delay arcs and the rounds of its constraint grid were simulated by the characterise stage of that build's first run, and the stage at commit c9784b5 read those searches from the cache and added one SLEEP_B slew to a constraint table. Two of its figures are copied beside it, and the others are named by their path in the build.

Written by tcl/report.tcl from the files of this run under build/.

## 1. Scenario

The shift scenario is user input with no silicon behind it. Every aged figure below follows from it.

The scenario holds these values, with the probability that each input pin is high as the duties take it.

| Key | Value |
|---|---|
| shift_mv | 50 |
| years | 10 |
| exponent | 0.5 |
| cycle_ns | 10 |
| slew_ns | 0.1 |
| load | kit4 |
| toggles | default 1 SLEEP 0 SLEEP_B 0 |
| calibration_cells | sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1 |
| bti_shift_mv | 30 |
| bti_exponent | 0.166667 |
| probabilities | A 0.5 SLEEP 0 D 0.5 SLEEP_B 1 |

bti_shift_mv, the PMOS bias-temperature shift at end of life, is user input with no silicon behind it, as shift_mv is.

The calibration of the shift model was written by the shift stage as follows.

```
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

bti_shift_mv 30 mV
A_p          1.149751347e-03 V/s^0.166667
m            0.166667
worst_cell   sky130_fd_sc_hd__lpflow_inputiso0p_1 X5
worst_duty   1

PMOS: dVth = A_p * (duty * t)^m, calibrated so that the worst PMOS of
the calibration cells reaches bti_shift_mv. The duty is the share of
time with Vsg above |Vth|, and no recovery is credited. The default
m = 1/6 is the diffusion-limited exponent of the reaction-diffusion
model of bias-temperature instability.

bti_shift_mv is user input with no silicon behind it.
```

## 2. Duty ratios and threshold shifts

Each NMOS is listed with its hot-carrier duty ratio over the stated cycle of 10 ns and its assigned shift. PMOS are left fresh at tt_aged.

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

Each PMOS is listed with its bias-temperature duty, the share of time with Vsg above its |Vth| over the states of its cell weighted by the scenario's probabilities, and the shift that the tt_aged_bti netlists place on it together with the NMOS shifts above.

| Cell | Device | Model | abs(Vth) (V) | Duty | dVth (mV) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X4 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 0 | 0.000 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X5 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X3 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X4 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X5 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X4 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X9 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X10 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X14 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X15 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X16 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X17 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X1 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X3 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X5 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X7 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X11 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X12 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X15 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X17 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | X1 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | X4 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.8204 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X6 | sky130_fd_pr__pfet_01v8_hvt | 0.8087 | 1 | 30.000 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X8 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X10 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X11 | sky130_fd_pr__pfet_01v8_hvt | 0.8601 | 0.5 | 26.727 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X13 | sky130_fd_pr__pfet_01v8_hvt | 0.8087 | 0 | 0.000 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | X14 | sky130_fd_pr__pfet_01v8_hvt | 0.8219 | 0 | 0.000 |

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

Each delay table of an aged library is compared with the fresh table of the corner it is aged against at every grid point. The change is aged minus fresh, in ps and in percent of the fresh delay. tt_aged carries the hot-carrier NMOS shifts alone and tt_aged_bti both mechanisms, and each is compared with tt_extracted. The figure of each cell plots the change against the fresh delay of every point at each aged corner, under moves/.

The changes of every arc and table are listed below, by aged corner.

| Cell | Arc | Table | Corner | Points | Least (ps) | Median (ps) | Largest (ps) | Least (%) | Median (%) | Largest (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_rise | tt_aged | 81 | 0.35 | 2.79 | 13.75 | 0.03 | 0.93 | 6.33 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_fall | tt_aged | 81 | 3.21 | 5.02 | 29.41 | 0.95 | 1.84 | 4.10 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_rise | tt_aged | 72 | 0.44 | 0.61 | 1.07 | 0.03 | 0.17 | 0.35 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_fall | tt_aged | 72 | 2.97 | 3.42 | 28.51 | 1.40 | 1.97 | 4.02 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_rise | tt_aged_bti | 81 | 1.99 | 8.71 | 61.17 | 2.27 | 3.55 | 7.24 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_fall | tt_aged_bti | 81 | 6.92 | 15.65 | 62.39 | 3.84 | 4.73 | 6.48 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_rise | tt_aged_bti | 72 | 5.42 | 19.36 | 84.38 | 3.06 | 3.50 | 6.26 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_fall | tt_aged_bti | 72 | -0.74 | 2.90 | 27.95 | -0.33 | 1.77 | 3.96 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_rise | tt_aged | 100 | 1.24 | 11.09 | 48.75 | 0.10 | 4.29 | 29.68 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_fall | tt_aged | 100 | 4.68 | 6.75 | 33.67 | 0.67 | 2.19 | 4.25 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_rise | tt_aged | 81 | -0.66 | -0.19 | 0.03 | -0.36 | -0.05 | 0.05 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_fall | tt_aged | 81 | 6.30 | 8.01 | 35.61 | 1.55 | 2.46 | 4.14 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_rise | tt_aged_bti | 100 | 2.48 | 17.46 | 94.54 | 3.74 | 6.53 | 30.74 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_fall | tt_aged_bti | 100 | 13.67 | 18.95 | 64.12 | 4.45 | 5.26 | 6.99 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_rise | tt_aged_bti | 81 | -0.29 | 1.73 | 46.22 | -0.15 | 1.64 | 3.61 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_fall | tt_aged_bti | 81 | 14.10 | 24.63 | 76.46 | 5.22 | 6.08 | 7.90 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_rise | tt_aged | 100 | 2.13 | 8.84 | 52.37 | 0.20 | 3.67 | 19.19 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_fall | tt_aged | 100 | 3.12 | 3.80 | 11.40 | 0.52 | 1.54 | 3.16 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_rise | tt_aged | 169 | -0.01 | 0.05 | 0.13 | -0.00 | 0.01 | 0.16 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_fall | tt_aged | 169 | -0.00 | 0.05 | 0.18 | -0.00 | 0.03 | 0.68 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_rise | tt_aged_bti | 100 | 4.24 | 19.22 | 98.78 | 4.61 | 6.07 | 20.21 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_fall | tt_aged_bti | 100 | 6.34 | 10.47 | 42.64 | 3.70 | 4.60 | 6.02 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_rise | tt_aged_bti | 169 | 2.34 | 22.87 | 72.72 | 3.74 | 4.63 | 10.75 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_fall | tt_aged_bti | 169 | -6.58 | -0.40 | -0.09 | -26.61 | -0.49 | -0.03 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_rise | tt_aged | 100 | 2.98 | 9.52 | 56.29 | 0.34 | 4.22 | 18.93 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_fall | tt_aged | 100 | 2.61 | 3.72 | 29.01 | 0.55 | 1.70 | 3.87 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_rise | tt_aged_bti | 100 | 4.20 | 14.80 | 89.67 | 3.83 | 5.79 | 19.79 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_fall | tt_aged_bti | 100 | 5.27 | 13.24 | 60.66 | 3.70 | 4.38 | 6.51 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_rise | tt_aged | 169 | -18.52 | -0.22 | 0.10 | -8.88 | -0.06 | 0.41 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_fall | tt_aged | 169 | 0.91 | 24.47 | 85.64 | 4.92 | 9.24 | 158.27 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_rise | tt_aged_bti | 169 | 0.56 | 11.30 | 53.71 | 3.00 | 4.28 | 7.31 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_fall | tt_aged_bti | 169 | 0.89 | 23.20 | 85.53 | 4.82 | 9.18 | 133.67 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_rise | tt_aged | 72 | 0.56 | 2.17 | 14.56 | 0.04 | 0.80 | 4.39 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_fall | tt_aged | 72 | 10.47 | 12.29 | 37.70 | 1.67 | 2.96 | 4.06 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_rise | tt_aged | 49 | 0.63 | 0.71 | 0.82 | 0.04 | 0.19 | 0.29 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_fall | tt_aged | 49 | 10.58 | 11.84 | 37.20 | 2.25 | 3.12 | 4.07 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_rise | tt_aged_bti | 72 | 2.28 | 8.97 | 59.85 | 1.91 | 3.16 | 4.99 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_fall | tt_aged_bti | 72 | 20.17 | 32.39 | 78.98 | 5.42 | 6.61 | 7.48 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_rise | tt_aged_bti | 49 | 5.86 | 8.45 | 52.04 | 1.88 | 2.54 | 3.49 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_fall | tt_aged_bti | 49 | 18.95 | 22.07 | 49.54 | 4.14 | 5.32 | 6.86 |

The same tables side by side, for the cells with tables at every aged corner.

| Cell | Arc | Table | Median tt_aged (ps) | Largest tt_aged (ps) | Largest tt_aged (%) | Median tt_aged_bti (ps) | Largest tt_aged_bti (ps) | Largest tt_aged_bti (%) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_rise | 2.79 | 13.75 | 6.33 | 8.71 | 61.17 | 7.24 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X@!SLEEP | cell_fall | 5.02 | 29.41 | 4.10 | 15.65 | 62.39 | 6.48 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_rise | 0.61 | 1.07 | 0.35 | 19.36 | 84.38 | 6.26 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X@A | cell_fall | 3.42 | 28.51 | 4.02 | 2.90 | 27.95 | 3.96 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_rise | 11.09 | 48.75 | 29.68 | 17.46 | 94.54 | 30.74 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X@!SLEEP | cell_fall | 6.75 | 33.67 | 4.25 | 18.95 | 64.12 | 6.99 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_rise | -0.19 | 0.03 | 0.05 | 1.73 | 46.22 | 3.61 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X@!A | cell_fall | 8.01 | 35.61 | 4.14 | 24.63 | 76.46 | 7.90 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_rise | 8.84 | 52.37 | 19.19 | 19.22 | 98.78 | 20.21 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X@!SLEEP | cell_fall | 3.80 | 11.40 | 3.16 | 10.47 | 42.64 | 6.02 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_rise | 0.05 | 0.13 | 0.16 | 22.87 | 72.72 | 10.75 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X@A | cell_fall | 0.05 | 0.18 | 0.68 | -0.40 | -0.09 | -0.03 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_rise | 9.52 | 56.29 | 18.93 | 14.80 | 89.67 | 19.79 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | cell_fall | 3.72 | 29.01 | 3.87 | 13.24 | 60.66 | 6.51 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_rise | -0.22 | 0.10 | 0.41 | 11.30 | 53.71 | 7.31 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | cell_fall | 24.47 | 85.64 | 158.27 | 23.20 | 85.53 | 133.67 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_rise | 2.17 | 14.56 | 4.39 | 8.97 | 59.85 | 4.99 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q@SLEEP_B | cell_fall | 12.29 | 37.70 | 4.06 | 32.39 | 78.98 | 7.48 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_rise | 0.71 | 0.82 | 0.29 | 8.45 | 52.04 | 3.49 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | cell_fall | 11.84 | 37.20 | 4.07 | 22.07 | 49.54 | 6.86 |

`build/reports/moves/sky130_fd_sc_hd__lpflow_inputiso0p_1.png`
`build/reports/moves/sky130_fd_sc_hd__lpflow_inputiso1p_1.png`
`build/reports/moves/sky130_fd_sc_hd__lpflow_isobufsrc_4.png`
`build/reports/moves/sky130_fd_sc_hd__lpflow_clkbufkapwr_8.png`
![sky130_fd_sc_hd__lpflow_clkinvkapwr_2](run_report_sample/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.png)
`build/reports/moves/sky130_fd_sc_hd__lpflow_inputisolatch_1.png`

## 5. Derate tables

Each aged corner has its own derate file beside the fresh library it is read with (build/lib/tt_extracted/derate_lpflow_CORNER.sdc), one line for each cell, input edge and bound. It is read with the fresh library only, because with the aged library it counts the ageing twice. Each factor is the largest (late) or smallest (early) aged over fresh ratio of the arcs of that input edge, and each line covers the range of ratios given, so one factor is pessimistic for most of its arcs. Setup, hold and pulse width are not derated.

| Corner | Cell | Edge | Bound | Factor | Set by | Least ratio | Largest ratio | Points |
|---|---|---|---|---|---|---|---|---|
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -rise | -late | 1.0633 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 1.0003 | 1.0633 | 153 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -rise | -early | 1.0003 | A-X@!SLEEP cell_rise at 0.01 ns, 0.169383 pF | 1.0003 | 1.0633 | 153 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -fall | -late | 1.0410 | A-X@!SLEEP cell_fall at 0.01 ns, 0.169383 pF | 1.0003 | 1.0410 | 153 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -fall | -early | 1.0003 | SLEEP-X@A cell_rise at 0.122474 ns, 0.169383 pF | 1.0003 | 1.0410 | 153 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -rise | -late | 1.2968 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 0.9964 | 1.2968 | 181 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -rise | -early | 0.9964 | SLEEP-X@!A cell_rise at 1.5 ns, 0.0005 pF | 0.9964 | 1.2968 | 181 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -fall | -late | 1.0425 | A-X@!SLEEP cell_fall at 0.0230506 ns, 0.164805 pF | 1.0067 | 1.0425 | 181 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -fall | -early | 1.0067 | A-X@!SLEEP cell_fall at 1.5 ns, 0.00907758 pF | 1.0067 | 1.0425 | 181 |
| tt_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -rise | -late | 1.1919 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 1.0000 | 1.1919 | 269 |
| tt_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -rise | -early | 1.0000 | SLEEP-X@A cell_fall at 0.01 ns, 0.0112811 pF | 1.0000 | 1.1919 | 269 |
| tt_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -fall | -late | 1.0316 | A-X@!SLEEP cell_fall at 0.01 ns, 0.254527 pF | 1.0000 | 1.0316 | 269 |
| tt_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -fall | -early | 1.0000 | SLEEP-X@A cell_rise at 1.5 ns, 0.0005 pF | 1.0000 | 1.0316 | 269 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -rise | -late | 1.1893 | A-X cell_rise at 1.5 ns, 0.0005 pF | 1.0034 | 1.1893 | 100 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -rise | -early | 1.0034 | A-X cell_rise at 0.01 ns, 0.950327 pF | 1.0034 | 1.1893 | 100 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -fall | -late | 1.0387 | A-X cell_fall at 0.01 ns, 0.950327 pF | 1.0055 | 1.0387 | 100 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -fall | -early | 1.0055 | A-X cell_fall at 1.5 ns, 0.0492588 pF | 1.0055 | 1.0387 | 100 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -fall | -late | 1.0041 | A-Y cell_rise at 0.01 ns, 0.0005 pF | 0.9112 | 1.0041 | 169 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -fall | -early | 0.9112 | A-Y cell_rise at 1.5 ns, 0.0005 pF | 0.9112 | 1.0041 | 169 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -rise | -late | 2.5827 | A-Y cell_fall at 1.5 ns, 0.0005 pF | 1.0492 | 2.5827 | 169 |
| tt_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -rise | -early | 1.0492 | A-Y cell_fall at 0.01 ns, 0.0005 pF | 1.0492 | 2.5827 | 169 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -rise | -late | 1.0439 | D-Q@SLEEP_B cell_rise at 1.5 ns, 0.0005 pF | 1.0004 | 1.0439 | 170 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -rise | -early | 1.0004 | SLEEP_B-Q cell_rise at 0.282311 ns, 0.162058 pF | 1.0004 | 1.0439 | 170 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -fall | -late | 1.0406 | D-Q@SLEEP_B cell_fall at 0.01 ns, 0.162058 pF | 1.0167 | 1.0406 | 72 |
| tt_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -fall | -early | 1.0167 | D-Q@SLEEP_B cell_fall at 1.5 ns, 0.0235923 pF | 1.0167 | 1.0406 | 72 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -rise | -late | 1.0724 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 0.9967 | 1.0724 | 153 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -rise | -early | 0.9967 | SLEEP-X@A cell_fall at 1.5 ns, 0.0005 pF | 0.9967 | 1.0724 | 153 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -fall | -late | 1.0648 | A-X@!SLEEP cell_fall at 1.5 ns, 0.0005 pF | 1.0306 | 1.0648 | 153 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso0p_1 | -fall | -early | 1.0306 | SLEEP-X@A cell_rise at 0.122474 ns, 0.00132014 pF | 1.0306 | 1.0648 | 153 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -rise | -late | 1.3074 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 0.9985 | 1.3074 | 181 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -rise | -early | 0.9985 | SLEEP-X@!A cell_rise at 1.5 ns, 0.0005 pF | 0.9985 | 1.3074 | 181 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -fall | -late | 1.0790 | SLEEP-X@!A cell_fall at 1.5 ns, 0.0005 pF | 1.0445 | 1.0790 | 181 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputiso1p_1 | -fall | -early | 1.0445 | A-X@!SLEEP cell_fall at 0.466527 ns, 0.0238581 pF | 1.0445 | 1.0790 | 181 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -rise | -late | 1.2021 | A-X@!SLEEP cell_rise at 1.5 ns, 0.0005 pF | 0.7339 | 1.2021 | 269 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -rise | -early | 0.7339 | SLEEP-X@A cell_fall at 1.5 ns, 0.0005 pF | 0.7339 | 1.2021 | 269 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -fall | -late | 1.1075 | SLEEP-X@A cell_rise at 1.5 ns, 0.0005 pF | 1.0370 | 1.1075 | 269 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_isobufsrc_4 | -fall | -early | 1.0370 | A-X@!SLEEP cell_fall at 0.282311 ns, 0.0900753 pF | 1.0370 | 1.1075 | 269 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -rise | -late | 1.1979 | A-X cell_rise at 1.5 ns, 0.0005 pF | 1.0383 | 1.1979 | 100 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -rise | -early | 1.0383 | A-X cell_rise at 0.01 ns, 0.950327 pF | 1.0383 | 1.1979 | 100 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -fall | -late | 1.0651 | A-X cell_fall at 1.5 ns, 0.0005 pF | 1.0370 | 1.0651 | 100 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | -fall | -early | 1.0370 | A-X cell_fall at 0.282311 ns, 0.0767194 pF | 1.0370 | 1.0651 | 100 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -fall | -late | 1.0731 | A-Y cell_rise at 0.466527 ns, 0.0005 pF | 1.0300 | 1.0731 | 169 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -fall | -early | 1.0300 | A-Y cell_rise at 0.863056 ns, 0.130057 pF | 1.0300 | 1.0731 | 169 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -rise | -late | 2.3367 | A-Y cell_fall at 1.5 ns, 0.0005 pF | 1.0482 | 2.3367 | 169 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -rise | -early | 1.0482 | A-Y cell_fall at 0.01 ns, 0.0005 pF | 1.0482 | 2.3367 | 169 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -rise | -late | 1.0686 | SLEEP_B-Q cell_fall at 0.01 ns, 0.0005 pF | 1.0188 | 1.0686 | 170 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -rise | -early | 1.0188 | SLEEP_B-Q cell_rise at 0.650743 ns, 0.0005 pF | 1.0188 | 1.0686 | 170 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -fall | -late | 1.0748 | D-Q@SLEEP_B cell_fall at 1.5 ns, 0.0005 pF | 1.0542 | 1.0748 | 72 |
| tt_aged_bti | sky130_fd_sc_hd__lpflow_inputisolatch_1 | -fall | -early | 1.0542 | D-Q@SLEEP_B cell_fall at 0.650743 ns, 0.0618331 pF | 1.0542 | 1.0748 | 72 |

## 6. Timed paths

Each path is timed by OpenSTA from its input to the input pin of its further cell, on both libraries, and simulated by ngspice on its write_path_spice export. The percent column is the error against ngspice, and for the derated rows the excess of the late arrival on the fresh library with the derate file over the arrival on the aged library. The figures come from the paths bench of the sign-off run.

| Configuration | Corner | Design | Library | Edge | Pin | OpenSTA (ps) | ngspice (ps) | Percent | Tables |
|---|---|---|---|---|---|---|---|---|---|
| lpflow | tt_extracted | p1 | fresh | rise | e1/A | 418.32 | 423.05 | -1.119 | published |
| lpflow | tt_extracted | p1 | fresh | fall | e1/A | 443.43 | 439.69 | 0.851 | published |
| lpflow | tt_aged | p1 | aged | rise | e1/A | 428.73 | 434.09 | -1.236 | published |
| lpflow | tt_aged | p1 | aged | fall | e1/A | 453.00 | 449.40 | 0.801 | published |
| lpflow | tt_extracted derated | p1 | derated | rise | e1/A | 505.55 | - | 17.918 | derate.sdc |
| lpflow | tt_extracted derated | p1 | derated | fall | e1/A | 474.72 | - | 4.795 | derate.sdc |
| lpflow | tt_extracted | p2 | fresh | rise | e1/A | 407.42 | 409.20 | -0.434 | published |
| lpflow | tt_extracted | p2 | fresh | fall | e1/A | 595.69 | 588.98 | 1.139 | published |
| lpflow | tt_aged | p2 | aged | rise | e1/A | 416.93 | 419.34 | -0.574 | published |
| lpflow | tt_aged | p2 | aged | fall | e1/A | 612.11 | 605.63 | 1.070 | published |
| lpflow | tt_extracted derated | p2 | derated | rise | e1/A | 556.69 | - | 33.521 | derate.sdc |
| lpflow | tt_extracted derated | p2 | derated | fall | e1/A | 677.37 | - | 10.661 | derate.sdc |
| lpflow | tt_extracted | p3 | fresh | rise | e1/A | 414.36 | 417.31 | -0.706 | published |
| lpflow | tt_extracted | p3 | fresh | fall | e1/A | 603.65 | 595.41 | 1.384 | published |
| lpflow | tt_aged | p3 | aged | rise | e1/A | 429.12 | 432.85 | -0.863 | published |
| lpflow | tt_aged | p3 | aged | fall | e1/A | 617.59 | 609.21 | 1.376 | published |
| lpflow | tt_extracted derated | p3 | derated | rise | e1/A | 574.14 | - | 33.795 | derate.sdc |
| lpflow | tt_extracted derated | p3 | derated | fall | e1/A | 625.22 | - | 1.235 | derate.sdc |
| lpflow | tt_extracted | p4 | fresh | rise | e1/A | 763.19 | 747.35 | 2.119 | published |
| lpflow | tt_extracted | p4 | fresh | fall | e1/A | 591.25 | 599.14 | -1.316 | published |
| lpflow | tt_aged | p4 | aged | rise | e1/A | 796.16 | 780.12 | 2.056 | published |
| lpflow | tt_aged | p4 | aged | fall | e1/A | 602.20 | 611.37 | -1.500 | published |
| lpflow | tt_extracted derated | p4 | derated | rise | e1/A | 894.56 | - | 12.359 | derate.sdc |
| lpflow | tt_extracted derated | p4 | derated | fall | e1/A | 725.17 | - | 20.420 | derate.sdc |
| lpflow | tt_extracted | p5 | fresh | rise | e1/A | 423.23 | 430.79 | -1.755 | published |
| lpflow | tt_extracted | p5 | fresh | fall | e1/A | 487.70 | 480.19 | 1.565 | published |
| lpflow | tt_aged | p5 | aged | rise | e1/A | 435.14 | 443.00 | -1.773 | published |
| lpflow | tt_aged | p5 | aged | fall | e1/A | 498.27 | 490.57 | 1.569 | published |
| lpflow | tt_extracted derated | p5 | derated | rise | e1/A | 541.32 | - | 24.401 | derate.sdc |
| lpflow | tt_extracted derated | p5 | derated | fall | e1/A | 504.56 | - | 1.262 | derate.sdc |
| lpflow | tt_extracted | p6 | fresh | rise | e1/A | 567.36 | 560.71 | 1.186 | published |
| lpflow | tt_extracted | p6 | fresh | fall | e1/A | 907.62 | 897.86 | 1.087 | published |
| lpflow | tt_aged | p6 | aged | rise | e1/A | 607.00 | 599.80 | 1.201 | published |
| lpflow | tt_aged | p6 | aged | fall | e1/A | 922.13 | 912.16 | 1.093 | published |
| lpflow | tt_extracted derated | p6 | derated | rise | e1/A | 723.70 | - | 19.226 | derate.sdc |
| lpflow | tt_extracted derated | p6 | derated | fall | e1/A | 961.30 | - | 4.248 | derate.sdc |
| lpflow | tt_extracted | p7 | fresh | rise | e1/A | 864.75 | 850.96 | 1.621 | published |
| lpflow | tt_extracted | p7 | fresh | fall | e1/A | 636.10 | 643.83 | -1.201 | published |
| lpflow | tt_aged | p7 | aged | rise | e1/A | 896.04 | 882.27 | 1.561 | published |
| lpflow | tt_aged | p7 | aged | fall | e1/A | 645.27 | 653.80 | -1.305 | published |
| lpflow | tt_extracted derated | p7 | derated | rise | e1/A | 989.81 | - | 10.465 | derate.sdc |
| lpflow | tt_extracted derated | p7 | derated | fall | e1/A | 696.17 | - | 7.888 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p1 | fresh | rise | e1/A | 418.32 | 423.05 | -1.119 | published |
| lpflow_ss_bti | tt_extracted | p1 | fresh | fall | e1/A | 443.43 | 439.69 | 0.851 | published |
| lpflow_ss_bti | tt_aged_bti | p1 | aged | rise | e1/A | 436.93 | 442.30 | -1.215 | published |
| lpflow_ss_bti | tt_aged_bti | p1 | aged | fall | e1/A | 464.09 | 460.67 | 0.742 | published |
| lpflow_ss_bti | tt_extracted derated | p1 | derated | rise | e1/A | 509.37 | - | 16.579 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p1 | derated | fall | e1/A | 485.79 | - | 4.676 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p2 | fresh | rise | e1/A | 407.42 | 409.20 | -0.434 | published |
| lpflow_ss_bti | tt_extracted | p2 | fresh | fall | e1/A | 595.69 | 588.98 | 1.139 | published |
| lpflow_ss_bti | tt_aged_bti | p2 | aged | rise | e1/A | 424.56 | 427.05 | -0.584 | published |
| lpflow_ss_bti | tt_aged_bti | p2 | aged | fall | e1/A | 628.95 | 622.77 | 0.992 | published |
| lpflow_ss_bti | tt_extracted derated | p2 | derated | rise | e1/A | 547.91 | - | 29.054 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p2 | derated | fall | e1/A | 687.18 | - | 9.258 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p3 | fresh | rise | e1/A | 414.36 | 417.31 | -0.706 | published |
| lpflow_ss_bti | tt_extracted | p3 | fresh | fall | e1/A | 603.65 | 595.41 | 1.384 | published |
| lpflow_ss_bti | tt_aged_bti | p3 | aged | rise | e1/A | 436.37 | 439.83 | -0.787 | published |
| lpflow_ss_bti | tt_aged_bti | p3 | aged | fall | e1/A | 635.34 | 627.08 | 1.317 | published |
| lpflow_ss_bti | tt_extracted derated | p3 | derated | rise | e1/A | 565.54 | - | 29.601 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p3 | derated | fall | e1/A | 652.28 | - | 2.666 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p4 | fresh | rise | e1/A | 763.19 | 747.35 | 2.119 | published |
| lpflow_ss_bti | tt_extracted | p4 | fresh | fall | e1/A | 591.25 | 599.14 | -1.316 | published |
| lpflow_ss_bti | tt_aged_bti | p4 | aged | rise | e1/A | 816.18 | 800.21 | 1.996 | published |
| lpflow_ss_bti | tt_aged_bti | p4 | aged | fall | e1/A | 620.77 | 629.64 | -1.408 | published |
| lpflow_ss_bti | tt_extracted derated | p4 | derated | rise | e1/A | 907.03 | - | 11.131 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p4 | derated | fall | e1/A | 728.67 | - | 17.382 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p5 | fresh | rise | e1/A | 423.23 | 430.79 | -1.755 | published |
| lpflow_ss_bti | tt_extracted | p5 | fresh | fall | e1/A | 487.70 | 480.19 | 1.565 | published |
| lpflow_ss_bti | tt_aged_bti | p5 | aged | rise | e1/A | 443.03 | 450.75 | -1.713 | published |
| lpflow_ss_bti | tt_aged_bti | p5 | aged | fall | e1/A | 511.10 | 503.57 | 1.495 | published |
| lpflow_ss_bti | tt_extracted derated | p5 | derated | rise | e1/A | 535.22 | - | 20.809 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p5 | derated | fall | e1/A | 526.61 | - | 3.035 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p6 | fresh | rise | e1/A | 567.36 | 560.71 | 1.186 | published |
| lpflow_ss_bti | tt_extracted | p6 | fresh | fall | e1/A | 907.62 | 897.86 | 1.087 | published |
| lpflow_ss_bti | tt_aged_bti | p6 | aged | rise | e1/A | 617.67 | 610.32 | 1.204 | published |
| lpflow_ss_bti | tt_aged_bti | p6 | aged | fall | e1/A | 952.94 | 943.15 | 1.038 | published |
| lpflow_ss_bti | tt_extracted derated | p6 | derated | rise | e1/A | 724.54 | - | 17.302 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p6 | derated | fall | e1/A | 990.35 | - | 3.926 | derate.sdc |
| lpflow_ss_bti | tt_extracted | p7 | fresh | rise | e1/A | 864.75 | 850.96 | 1.621 | published |
| lpflow_ss_bti | tt_extracted | p7 | fresh | fall | e1/A | 636.10 | 643.83 | -1.201 | published |
| lpflow_ss_bti | tt_aged_bti | p7 | aged | rise | e1/A | 919.59 | 905.70 | 1.534 | published |
| lpflow_ss_bti | tt_aged_bti | p7 | aged | fall | e1/A | 661.58 | 670.07 | -1.267 | published |
| lpflow_ss_bti | tt_extracted derated | p7 | derated | rise | e1/A | 1005.38 | - | 9.329 | derate.sdc |
| lpflow_ss_bti | tt_extracted derated | p7 | derated | fall | e1/A | 710.38 | - | 7.376 | derate.sdc |

## 7. Sign-off

Only SIGNOFF PASS is signed off. Each configuration of this build was signed off by a run of its own.

The last sign-off run of lpflow ended in PASS.

Each check of that run is listed with its status and figures.

| Check | Status | Figures |
|---|---|---|
| lock | pass |  |
| logic | pass |  |
| liberty | pass |  |
| arcs | pass |  |
| reference | pass | kit_median_error_tt_plain_constraints_pct = 21.2, kit_median_error_tt_plain_plain_pct = 13.9, kit_median_error_tt_extracted_constraints_pct = 45.2, kit_median_error_tt_extracted_extracted_pct = 5.28 |
| spec | pass | spec.charge_reference = 0.0266, spec.charge_transitions = 120, spec.convergence = 0.117, spec.convergence_charges = 40, spec.idvg_nmos = 0.000341, spec.idvg_pmos = 2.97e-08, spec.idvg_devices = 73, spec.derate_setting = 4.96e-05, spec.derate_bound = 0, spec.derate_lines = 24, spec.derate_centres = 40, spec.paths_fresh = 2.12, spec.paths_aged = 2.06, spec.paths_fresh_count = 14, spec.paths_aged_count = 14, spec.paths_derate = 0, spec.paths_sdf = 14, spec.mapping_libraries = 3, spec.mapping_cells = 4 |
| rebuilt | pass |  |
| goals | n/a |  |
| faults | pass |  |

The last sign-off run of lpflow_ss_bti ended in PASS.

Each check of that run is listed with its status and figures.

| Check | Status | Figures |
|---|---|---|
| lock | pass |  |
| logic | pass |  |
| liberty | pass |  |
| arcs | pass |  |
| reference | n/a |  |
| spec | pass | spec.idvg_bti_nmos = 0.000341, spec.idvg_bti_pmos = 9.97e-05, spec.idvg_bti_devices = 73, spec.duty_reference = 0, spec.duty_devices = 37, spec.derate_setting = 4.98e-05, spec.derate_bound = 0, spec.derate_lines = 24, spec.derate_centres = 40, spec.paths_fresh = 2.12, spec.paths_aged = 2, spec.paths_fresh_count = 14, spec.paths_aged_count = 14, spec.paths_derate = 0, spec.paths_sdf = 14 |
| rebuilt | pass |  |
| goals | n/a |  |
| faults | pass |  |

## 8. Own tables against the kit's, by arc class

Every entry of the fresh tables is compared with the kit's entry at the same index, from signoff's models/reference.CORNER.csv. The aged corners have no kit table. Each class gets the count of entries, the median and the 90th percentile of the magnitude of its error, and a histogram of the signed error in 2% bins under histograms/.

The classes at tt_plain are listed below.

| Class | Entries | Median (%) | 90th percentile (%) | Histogram |
|---|---|---|---|---|
| isolation_data_delay | 562 | 13.40 | 26.48 | `build/reports/histograms/tt_plain.isolation_data_delay.png` |
| isolation_data_transition | 562 | 15.83 | 28.90 | `build/reports/histograms/tt_plain.isolation_data_transition.png` |
| isolation_enable_delay | 644 | 14.45 | 31.74 | `build/reports/histograms/tt_plain.isolation_enable_delay.png` |
| isolation_enable_transition | 644 | 12.19 | 28.43 | `build/reports/histograms/tt_plain.isolation_enable_transition.png` |
| clock_delay | 538 | 11.35 | 26.51 | `build/reports/histograms/tt_plain.clock_delay.png` |
| clock_transition | 538 | 13.07 | 25.20 | `build/reports/histograms/tt_plain.clock_transition.png` |
| latch_d_q_delay | 144 | 14.18 | 23.19 | `build/reports/histograms/tt_plain.latch_d_q_delay.png` |
| latch_d_q_transition | 144 | 17.17 | 26.72 | `build/reports/histograms/tt_plain.latch_d_q_transition.png` |
| latch_enable_q_delay | 98 | 22.58 | 37.49 | `build/reports/histograms/tt_plain.latch_enable_q_delay.png` |
| latch_enable_q_transition | 98 | 14.66 | 26.74 | `build/reports/histograms/tt_plain.latch_enable_q_transition.png` |
| constraint | 238 | 21.19 | 80.49 | `build/reports/histograms/tt_plain.constraint.png` |

The tables against ngspice at the points that signoff's arcs check simulated at tt_plain are listed below, by the same classes.

| Class | Points | Median (%) | 90th percentile (%) |
|---|---|---|---|
| isolation_data_delay | 12 | 0.07 | 0.29 |
| isolation_data_transition | 12 | 0.35 | 0.62 |
| isolation_enable_delay | 12 | 0.24 | 1.12 |
| isolation_enable_transition | 12 | 0.43 | 0.84 |
| clock_delay | 8 | 0.21 | 1.31 |
| clock_transition | 8 | 0.46 | 0.94 |
| latch_d_q_delay | 4 | 0.08 | 0.69 |
| latch_d_q_transition | 4 | 0.25 | 1.11 |
| latch_enable_q_delay | 4 | 0.28 | 0.63 |
| latch_enable_q_transition | 4 | 0.54 | 1.74 |

The classes at tt_extracted are listed below.

| Class | Entries | Median (%) | 90th percentile (%) | Histogram |
|---|---|---|---|---|
| isolation_data_delay | 562 | 7.19 | 17.56 | ![isolation_data_delay](run_report_sample/tt_extracted.isolation_data_delay.png) |
| isolation_data_transition | 562 | 6.68 | 17.18 | `build/reports/histograms/tt_extracted.isolation_data_transition.png` |
| isolation_enable_delay | 644 | 5.82 | 15.31 | `build/reports/histograms/tt_extracted.isolation_enable_delay.png` |
| isolation_enable_transition | 644 | 5.11 | 16.49 | `build/reports/histograms/tt_extracted.isolation_enable_transition.png` |
| clock_delay | 538 | 5.36 | 20.42 | `build/reports/histograms/tt_extracted.clock_delay.png` |
| clock_transition | 538 | 3.34 | 11.07 | `build/reports/histograms/tt_extracted.clock_transition.png` |
| latch_d_q_delay | 144 | 6.08 | 10.01 | `build/reports/histograms/tt_extracted.latch_d_q_delay.png` |
| latch_d_q_transition | 144 | 5.05 | 14.26 | `build/reports/histograms/tt_extracted.latch_d_q_transition.png` |
| latch_enable_q_delay | 98 | 3.03 | 9.09 | `build/reports/histograms/tt_extracted.latch_enable_q_delay.png` |
| latch_enable_q_transition | 98 | 6.15 | 14.26 | `build/reports/histograms/tt_extracted.latch_enable_q_transition.png` |
| constraint | 238 | 45.17 | 185.73 | `build/reports/histograms/tt_extracted.constraint.png` |

The tables against ngspice at the points that signoff's arcs check simulated at tt_extracted are listed below, by the same classes.

| Class | Points | Median (%) | 90th percentile (%) |
|---|---|---|---|
| isolation_data_delay | 12 | 0.10 | 0.52 |
| isolation_data_transition | 12 | 0.28 | 0.43 |
| isolation_enable_delay | 12 | 0.15 | 0.63 |
| isolation_enable_transition | 12 | 0.25 | 0.69 |
| clock_delay | 8 | 0.16 | 0.70 |
| clock_transition | 8 | 0.45 | 0.89 |
| latch_d_q_delay | 4 | 0.24 | 0.68 |
| latch_d_q_transition | 4 | 0.28 | 0.29 |
| latch_enable_q_delay | 4 | 0.50 | 0.67 |
| latch_enable_q_transition | 4 | 0.39 | 0.56 |

## 9. Latch constraints

A setup is the smallest lead of D over the closing SLEEP_B at which D to Q is at most the kit's delay degradation slower than with D far ahead, a pulse width the narrowest SLEEP_B pulse at which SLEEP_B to Q is at most that much slower than with a long pulse, and a hold the smallest lag of D at which Q keeps its level and moves from it by no more than 10% of VDD. The written values against the kit's tt tables are listed below by corner and table, as this build's value less the kit's.

| Cell | Corner | Table | Points | Median difference (ps) | Largest difference (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | setup_falling rise_constraint | 9 | -5.1 | -48.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | setup_falling fall_constraint | 9 | -131.3 | -174.4 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | hold_falling rise_constraint | 9 | 4.6 | 69.4 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | hold_falling fall_constraint | 9 | 63.1 | 76.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | min_pulse_width rise_constraint | 3 | -667.7 | -2321.9 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | setup_falling rise_constraint | 9 | -53.1 | -117.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | setup_falling fall_constraint | 9 | -107.2 | -153.4 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | hold_falling rise_constraint | 9 | 80.4 | 143.1 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | hold_falling fall_constraint | 9 | 47.6 | 106.8 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | min_pulse_width rise_constraint | 3 | -572.7 | -2149.9 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | setup_falling rise_constraint | 9 | -48.6 | -103.8 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | setup_falling fall_constraint | 9 | -102.4 | -148.4 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | hold_falling rise_constraint | 9 | 68.8 | 131.6 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | hold_falling fall_constraint | 9 | 38.4 | 97.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | min_pulse_width rise_constraint | 3 | -570.5 | -2148.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | setup_falling rise_constraint | 9 | -47.1 | -102.6 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | setup_falling fall_constraint | 9 | -83.2 | -116.0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | hold_falling rise_constraint | 9 | 67.7 | 129.9 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | hold_falling fall_constraint | 9 | 20.9 | 86.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | min_pulse_width rise_constraint | 3 | -567.8 | -2146.5 |

The aged against the fresh (tt_extracted) value at the fastest SLEEP_B and D slews is listed below for each aged corner.

| Cell | Table | Corner | Fresh (ps) | Aged (ps) | Change (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling rise_constraint | tt_aged | -23.27 | -22.74 | +0.54 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling fall_constraint | tt_aged | 221.48 | 226.54 | +5.07 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling rise_constraint | tt_aged | 38.68 | 39.02 | +0.34 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling fall_constraint | tt_aged | -162.33 | -171.36 | -9.04 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width rise_constraint | tt_aged | 223.87 | 229.05 | +5.18 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling rise_constraint | tt_aged_bti | -23.27 | -21.63 | +1.65 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling fall_constraint | tt_aged_bti | 221.48 | 236.49 | +15.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling rise_constraint | tt_aged_bti | 38.68 | 38.29 | -0.39 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling fall_constraint | tt_aged_bti | -162.33 | -178.91 | -16.59 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width rise_constraint | tt_aged_bti | 223.87 | 237.78 | +13.92 |

The constraint grid starts from the kit's index values and is refined as the delay grids are (section 10), on the searched setup, hold and written pulse width of every corner that refines it, except that a value is added where a probe lies past the full bound. Each table is then written on the values of that grid which it needs. The rounds are listed below, and a build that takes its grids from committed samples has none.

| Cell | Round | Probes | Past the bound | Worst (of the bound) | SLEEP_B slews added (ns) | D slews added (ns) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 1 | 16 | 13 | 8.8142 | 0.255, 1.0 | 0.255, 1.0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 2 | 56 | 21 | 2.8337 | 0.1325, 1.25 | 0.1325, 0.75 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 3 | 86 | 17 | 1.6734 | 0.3775, 0.07125 | 0.3775, 0.07125 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 | 116 | 1 | 1.2706 | none | none |

The worst searched point off the index of each constraint table is listed below, as the table less the searched value. A table past the full bound (1.0) is a miss, and it is left out of that corner's library.

| Cell | Corner | Table | Probes | Worst (of the bound) | Table less search (ps) | Search (ps) | SLEEP_B slew (ns) | D slew (ns) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | setup_falling/rise_constraint | 189 | 0.9663 | -1.933 | -4.545 | 0.3775 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | setup_falling/rise_constraint | 189 | 0.9503 | -1.901 | 22.175 | 0.3775 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | setup_falling/rise_constraint | 189 | 0.9817 | -1.963 | 6.614 | 0.3775 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | setup_falling/rise_constraint | 189 | 0.9998 | -2.000 | 7.565 | 0.3775 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | setup_falling/fall_constraint | 213 | 0.8298 | 7.380 | 177.879 | 0.75 | 0.3775 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | setup_falling/fall_constraint | 213 | 0.6092 | 2.252 | 73.917 | 1.5 | 0.19375 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | setup_falling/fall_constraint | 213 | 0.6289 | 6.947 | 220.921 | 0.75 | 0.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | setup_falling/fall_constraint | 213 | 0.6278 | 7.514 | 239.357 | 0.75 | 0.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | hold_falling/rise_constraint | 169 | 0.9185 | 1.837 | -8.086 | 0.255 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | hold_falling/rise_constraint | 169 | 0.8772 | 1.754 | -31.583 | 0.255 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | hold_falling/rise_constraint | 169 | 0.9282 | 1.856 | -17.742 | 0.255 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | hold_falling/rise_constraint | 169 | 0.9569 | 1.914 | -19.063 | 0.255 | 1.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | hold_falling/fall_constraint | 199 | 0.7482 | 1.496 | 8.170 | 1.5 | 0.255 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | hold_falling/fall_constraint | 199 | 0.5630 | -3.118 | -110.750 | 0.07125 | 0.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | hold_falling/fall_constraint | 199 | 0.7387 | -1.477 | -38.464 | 0.75 | 0.07125 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | hold_falling/fall_constraint | 199 | 0.7524 | -1.505 | -22.277 | 0.75 | 0.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_extracted | min_pulse_width/rise_constraint | 11 | 0.3341 | -4.935 | 295.375 | 0.75 | 0.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_plain | min_pulse_width/rise_constraint | 11 | 0.4091 | -3.637 | 177.808 | 0.75 | 0.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged | min_pulse_width/rise_constraint | 11 | 0.3173 | 3.701 | 233.302 | 0.31625 | 0.01 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | tt_aged_bti | min_pulse_width/rise_constraint | 11 | 0.3663 | 4.508 | 246.143 | 0.3775 | 0.01 |

## 10. Grid refinement

Each arc's grid starts from the kit's index values and gains up to two values per axis in each of at most three rounds, where a side midpoint or cell centre of any corner lies more than half of 5% or 2 ps from the table. Later rounds probe the new cells inside a cell that held such a probe, and the cells that the third round makes there are probed once more and gain nothing. The rounds of every arc are listed below.

| Cell | Arc | Round | Probes | Above half | Worst (of the bound) | Slews added (ns) | Loads added (pF) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | 1 | 120 | 18 | 0.7433 | 1.07537, 0.466527 | 0.0139959, 0.0492588 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | 2 | 89 | 4 | 0.5361 | 0.202392 | 0.00112988 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A-X | 3 | 30 | 0 | 0.2982 | none | none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 1 | 120 | 44 | 1.7059 | 1.07537, 0.466527 | 0.00307238, 0.00934344 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 2 | 135 | 44 | 1.0100 | 0.863056, 1.28768 | 0.0284144, 0.0864116 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 3 | 156 | 25 | 0.7414 | 0.202392, 1.39384 | 0.00698381, 0.00101028 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 4 | 90 | 17 | 0.6256 | none | none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X | 1 | 120 | 9 | 0.8342 | 1.07537, 0.466527 | 0.00091007, 0.00240284 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A-X | 2 | 63 | 0 | 0.3720 | none | none |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X | 1 | 120 | 6 | 0.6261 | 1.07537 | 0.00091007, 0.00240284 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP-X | 2 | 37 | 0 | 0.3740 | none | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X | 1 | 120 | 12 | 1.0407 | 1.07537, 0.466527 | 0.000907065, 0.00238399 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X | 2 | 76 | 2 | 0.5468 | 0.374419 | 0.000703532 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A-X | 3 | 16 | 0 | 0.3699 | none | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X | 1 | 120 | 11 | 0.9258 | 1.07537, 0.466527 | 0.000907065, 0.00238399 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP-X | 2 | 70 | 0 | 0.3935 | none | none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q | 1 | 120 | 6 | 0.6422 | 1.07537 | 0.000905225, 0.0023725 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D-Q | 2 | 37 | 0 | 0.4295 | none | none |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B-Q | 1 | 120 | 0 | 0.4765 | none | none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 1 | 120 | 14 | 0.6744 | 1.07537, 0.202392 | 0.00270258, 0.000956425 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 2 | 86 | 3 | 0.5109 | 0.466527 | 0.000728212 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 3 | 23 | 0 | 0.3088 | none | none |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 1 | 120 | 51 | 2.0147 | 1.07537, 0.466527 | 0.00270258, 0.000956425 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 2 | 134 | 63 | 0.9167 | 0.202392, 0.863056 | 0.0215791, 0.0609762 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 3 | 192 | 26 | 0.8158 | 1.28768, 0.969213 | 0.172301, 0.00763671 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 4 | 83 | 15 | 0.6047 | none | none |

The tables that still hold a probe above half the bound are listed below with their worst probe. A table above the full bound (1.0) is a miss, and its arc is left out of that corner's library.

| Cell | Arc | Corner | Table | Worst (of the bound) | Error (ps) | Slew (ns) | Load (pF) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_plain | cell_fall | 0.5572 | 1.114 | 0.0878035 | 0.00229647 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_plain | fall_transition | 0.6219 | -30.045 | 1.34076 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_plain | rise_transition | 0.6186 | -30.607 | 1.5 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_extracted | cell_fall | 0.5041 | 1.145 | 0.0878035 | 0.00229647 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_extracted | fall_transition | 0.6159 | -29.871 | 1.34076 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_extracted | rise_transition | 0.6111 | -30.360 | 1.5 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_aged | fall_transition | 0.6256 | -32.022 | 1.5 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_aged | rise_transition | 0.6149 | -30.551 | 1.5 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_aged_bti | fall_transition | 0.6266 | -32.076 | 1.5 | 0.262788 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | tt_aged_bti | rise_transition | 0.6108 | -31.001 | 1.5 | 0.262788 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_plain | cell_fall | 0.6047 | 1.636 | 0.0878035 | 0.0164301 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_plain | fall_transition | 0.5867 | -1.765 | 0.0878035 | 0.0464266 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_extracted | cell_fall | 0.5495 | 1.599 | 0.0878035 | 0.0164301 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_extracted | fall_transition | 0.5550 | -1.748 | 0.0878035 | 0.0464266 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_extracted | rise_transition | 0.5263 | -1.053 | 0.0878035 | 0.0005 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_aged | cell_fall | 0.5493 | 1.599 | 0.0878035 | 0.0164301 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_aged | fall_transition | 0.5547 | -1.748 | 0.0878035 | 0.0464266 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_aged | rise_transition | 0.5248 | -1.050 | 0.0878035 | 0.0005 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_aged_bti | cell_fall | 0.5529 | 1.606 | 0.0878035 | 0.0164301 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | tt_aged_bti | fall_transition | 0.5560 | -1.747 | 0.0878035 | 0.0464266 |

## 11. Left out, missed and not built

Every row of signoff/pending is listed with its reason, which gives the measured error of a miss. A cell, arc or corner named here is not in the written library.

| Row | Reason |
|---|---|
| `tardy:test:constraint-budget-1` | the latch searches by the 10% criteria of the make run at commit a3c8f07 took 879 runs (336 at tt_extracted, 349 at tt_plain, 194 at tt_aged, 36 of them reference runs), against a third of the 2,154 runs of bisection, 718; a search that lands on the capture edge, where the crossing lies, has no measure on the side that does not capture, and the first search of each table at tt_extracted and at tt_plain starts tens of picoseconds away |
| `tardy:ss:*` | the ss corners ss_extracted and ss_aged_bti of lpflow_ss_bti and lpflow_ss_bti_ci are not built yet: no ss model section, grids, characterisation, derate file or paths at 1.60 V and 100 C, and signoff notes the two corners as having no lib |
| `tardy:sg13g2:*` | stress, shift and characterisation of the sg13g2 cells are not built yet: no kit data file, cell data, netlists or paths for ihp-sg13g2 |
| `sg13g2:liberty:*/present` | the sg13g2 library is not built yet, and signoff/sg13g2.toml is not written |
| `sg13g2_ci:liberty:*/present` | the CI sample of the sg13g2 library is not built yet, and signoff/sg13g2_ci.toml is not written |

No item of the sign-off runs failed.

