# Run samples

## 1. Samples

This folder holds committed samples of the stress stage and of the run report. The stress samples are copied from `build/stress/` of real runs on the six lpflow cells with `scenarios/eol_10y.tcl`. Each sample is listed below with its generator and run.

| File | Generator | Run (command, date) |
|---|---|---|
| `stress_duty_sample.tsv` | `tcl/hci.tcl` through the stress stage (the file was written when the code stood in `tcl/stress.tcl`, and the stress stage of commit bc7d35e wrote it again byte for byte), copy of `build/stress/sky130_fd_sc_hd__lpflow_inputisolatch_1/duty.tsv` | `tclsh bin/tardy stress -stressed "<six cells>"`, 2026-12-19 23:24 UTC |
| `stress_trajectory_sample.png` | `tcl/plot.tcl` through the stress stage, copy of `build/stress/sky130_fd_sc_hd__lpflow_inputisolatch_1/plots/D_fall.png` | `tclsh bin/tardy stress -stressed "<six cells>"`, 2026-12-19 23:24 UTC |
| `stress_bti_states_sample.tsv` | `tcl/bti.tcl` through the stress stage, copy of `build/stress/sky130_fd_sc_hd__lpflow_inputisolatch_1/bti_states.tsv` | `make` from an empty `build/` at commit bc7d35e, 2026-12-21 |
| `run_report_sample.md` | `tcl/report.tcl`, copy of `build/reports/report.md` with the links of figures that are not committed replaced by their build path | the six-cell `make` build at commit c9784b5 on six workers, whose characterise stage read the searches of the build's first run from the cache, 2026-12-22 (its first lines say so) |
| `run_report_sample/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.png` | `tcl/report.tcl`, copy of `build/reports/moves/` | the same run |
| `run_report_sample/tt_extracted.isolation_data_delay.png` | `tcl/histogram.tcl` through the report stage, copy of `build/reports/histograms/` | the same run |
| `latch_kit_values.md` | `bin/latch_study` (`tclsh bin/latch_study`), lone transients of inputisolatch_1 at tt_extracted at the kit's tt setup and hold values and at the written ones | a `make` build from an empty `build/`, read by the study at the commit that its first lines name, 2026-12-21 |

The six cells are sky130_fd_sc_hd__lpflow_inputiso0p_1, _inputiso1p_1, _isobufsrc_4, _clkbufkapwr_8, _clkinvkapwr_2 and _inputisolatch_1, in that order.

## 2. Reading the figure

The figure shows the fall of D on the latch, written to the stored value 0 before the counted cycle. The three NMOS with the largest normalised charge are drawn in the Vgs-Vds plane as the model sees them, with the drain at the higher channel terminal, in the manner of Fig. 4 of "Hot-Carrier Generation in Submicrometer VLSI Environment" (section II). The contours are equal Isub/Isub,peak for the geometry of the worst device at Vbs = 0, with Ids taken from the peak sweep at the same Vgs and Vds = VDD.
