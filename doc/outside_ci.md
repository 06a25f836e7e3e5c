# Krivane Runs Outside CI

Krivane is judged in CI at the four corners of the specification (tt, slow_hot, slow_cold and fast_cold). The runs recorded here take the same PA to crossings of the specification's ranges that no locked corner covers, and sweep the lumped estimates that extraction cannot give (Krivane 60 GHz Power Amplifier: Architecture, sections 3.2 and 6, called Architecture below). Every figure is from the PA with the extracted output_core (capacitance-only extraction by Magic) and the schematic driver, and every figure comes from `signoff sim` through the make target named beside it. The outside targets build the layout first (`make layout`). Each run uses the kit's corner libraries and seed 1, so a rerun reproduces it exactly.

The configuration runs/outside.toml includes the project's sign-off configuration, so the benches, their post steps, the extracted output_core and the rows that judge them are those of CI. It adds the crossing corners and stays outside signoff/, where CI would run it. The sweeps move instance parameters of the krivane subcircuit through parameters of the sparam, idle, loop and enable benches. Their defaults are the netlist's values (5 pH strap, 10 pH and 0.3 ohm emitter return, 50 pH feed, winding scale 1, 200 pH at the vcc pin), so the CI netlist is unchanged, and a unit test holds the defaults to the top's. The present netlist has the compact output core with its odd-mode resistors, both stages' bias rising with temperature (an rsil in the driver's reference emitter and an rsil leg in the output core's replica), cascode bases set by three diodes and a share resistor in each stage, 2.4 kohm in each beta helper's collector, the 760 uA output reference, a 3.9 kohm collector load on the driver, X3's secondary at 135 pH, the stagger of X1 at 60 GHz, X2 at 40 GHz and X3 at 70 GHz, and the KLU solver (Krivane design notes, notes 33 and 34). Sections 3, 10, 11 and 12 name the netlist that each of their runs used. Sections 2 and 4 to 9 were run on 2026-12-23 on the netlist before Krivane design notes 28 and 29, which had a 460 ohm collector load on the driver, the earlier cascode-base network of the output core (15 and 11 kohm divider, 131 kohm upper leg, 100 ohm feeds), X3's secondary at 115.3 pH, the 830 uA output reference and ten pcomp levels, and they have not been rerun on the present netlist.

## 1. Commands

The runs are repeated by the make targets in the next table. `make -k -j3 outside` runs all of them with one ngspice thread each and at most three at once. Each target keeps its runs in build/outside/TARGET and prints its figures, the rows judged at each run, and for the sweeps the output reflection and the idle spectra of every point (meas.detail). A target exits non-zero when a locked row or a row of the project is missed at one of its runs. Every sweep target exits non-zero on the compact core, because the quiescent power read at fast_cold (81.2 mW) lies above 80 mW, a row that the specification judges at tt only. A missed stretch row does not change the exit status.

| Target | Benches | Corner | What is moved |
|---|---|---|---|
| `crossing_slow_cold` | sparam, loop, enable, idle | slow_cold | locked corner, slow and cold |
| `crossing_fast_hot_low` | sparam, loop, enable, idle | fast_hot_low | |
| `crossing_skew_slow_hot`, `crossing_skew_slow_cold` | sparam, loop, enable, idle | skew_slow_hot, skew_slow_cold | |
| `crossing_skew_fast_cold`, `crossing_skew_fast_hot` | sparam, loop, enable, idle | skew_fast_cold, skew_fast_hot | |
| `crossing_pcomp` | pcomp, every level's figures | fast_hot_low, skew_fast_hot, skew_fast_cold | |
| `sweep_strap` | sparam, idle | fast_cold | each half's driver cascode-base strap, 0 to 60 pH |
| `sweep_strap_edge` | sparam, idle | fast_cold | the strap at 12.5, 15, 17.5 and 35 pH |
| `sweep_emitter` | sparam, idle | fast_cold | each half's emitter return, 0 to 20 pH and 0 to 2 ohm |
| `sweep_supply` | sparam, idle, loop, enable | tt, slow_hot, slow_cold, fast_cold | inductance at the vcc pin, 0 to 1 nH |
| `sweep_feed` | sparam, idle | fast_cold | each tap's feed inside the IP, 0 to 200 pH, ideal source at the pin |
| `sweep_winding` | sparam | tt | every winding inductance, scaled by 0.93, 1 and 1.07 |
| `feed_limit` | none, reads the last `sweep_supply` run, which prints it too | | largest inductance at the vcc pin with every stability row held |
| `pcomp-long` | pcomp with 16 ns levels | slow_hot | level length |
| `mismatch-pcomp` | pcomp on the nominal die and ten fixed-seed mismatch samples | slow_hot | mismatch |
| `reftol` (`reftol_nominal`, `reftol_driver`, `reftol_output`) | mirror (output reference only), idle, sparam and pcomp, each reference pin fed by a PMOS mirror from the vcc pin | slow_hot, skew_fast_hot | each reference at 80, 90, 110 and 120 % of nominal |
| `reftol_tt` (`reftol_tt_nominal`, `reftol_tt_driver`, `reftol_tt_output`, part of `reftol`) | mirror (output reference only) and idle, with quiescent power judged against 80 mW | tt | each reference at 80, 90, 110 and 120 % of nominal |
| `vswr` | pcomp with a short drive (-9 to +3 dBm, 3 dB apart), stress figures only | tt, slow_hot, slow_cold, fast_cold (`VSWR_CORNERS`) | VSWR of the load (`VSWR`) and the phase of its reflection, 0 to 315 degrees |
| `model-records` | the model, fitted afresh, through 30 levels and two tones | tt, slow_hot, slow_cold, fast_cold | drive level |
| `touchstone` | sparam, written as .s4p files into build/touchstone | tt, slow_hot, slow_cold, fast_cold | |
| `crossings`, `sweeps`, `outside` | the groups above | | |

## 2. Crossing Corners

### 2.1 Conditions

The crossing corners are given in the next table. The MOS corner follows the process column, and vlogic follows the supply as in the specification (1.08 V at 2.375 V, 1.32 V at 2.625 V).

| Corner | Process | HBT | Resistors | Capacitors | vcc (V) | Temperature (C) | vlogic (V) |
|---|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | wcs | 2.375 | -40 | 1.08 |
| fast_hot_low | ff | bcs | bcs | bcs | 2.375 | 125 | 1.08 |
| skew_slow_hot | ss | wcs | bcs | bcs | 2.375 | 125 | 1.08 |
| skew_slow_cold | ss | wcs | bcs | bcs | 2.625 | -40 | 1.32 |
| skew_fast_cold | ff | bcs | wcs | wcs | 2.625 | -40 | 1.32 |
| skew_fast_hot | ff | bcs | wcs | wcs | 2.375 | 125 | 1.08 |

In the kit, the HBT's wcs corner raises the junction capacitances by 13 to 17 %, the transit time by 11 % and the emitter and base resistances by 12 to 27 %, and bcs moves them the other way. The rppd sheet resistance is 234, 260 and 286 ohm/sq at bcs, typical and wcs, and the MIM capacitance moves by 10 % either way. The rppd resistors set the gain (the driver's 10 ohm degeneration, 200 ohm across its bases and 3 kohm across its collectors), the output ballast, the output reference's collector resistor and the bypass dampers, and the MIM capacitors form every bypass. The extracted output_core carries the wiring capacitance of its drawn nets at every corner.

The skew corners pair each HBT corner with the opposite passive corner. A slow HBT with low rppd resistance is worst for the gain rows, because its gm and fT are lowest and the heavier loading of the X1 secondary and the X2 primary takes more of its gain than the lower degeneration gives back. Gain is lowest hot and at the lowest supply (as at slow_hot), so skew_slow_hot is its worst case. A fast HBT with high rppd resistance is worst for the stability and bias-loop rows, because its gain and loop crossover are highest. Gain is highest cold and at the highest supply (as at fast_cold), so skew_fast_cold is its worst case. The short benches are cheap, so each skew is also run at the other temperature end with its supply (skew_slow_cold and skew_fast_hot).

### 2.2 Results

The crossings were first run on the first drawn core, where skew_fast_hot found the output reference device in saturation with a 1.9 kohm collector resistor (idle_settled 0.311 %, output mirror loop gain 5.6 dB), and the core was changed (Krivane design notes, note 19). They were run again on the compact core with the 830 uA reference, its 1.2 kohm reference collector resistor, the odd-mode resistors and the KLU solver (`make crossings`, 2026-12-23, extracted compact output_core with the schematic driver). The figures of the four short benches at each crossing are given in the next table. The limits are those of the locked rows and the project's rows. pdc_quiescent is judged at tt only, and its value is printed for reference, as are the idle supply current and the output mirror's loop gain.

| Figure | Limit | slow_cold | fast_hot_low | skew_slow_hot | skew_slow_cold | skew_fast_cold | skew_fast_hot |
|---|---|---|---|---|---|---|---|
| Sdd21 at 60 GHz, s21_60g_db (dB) | at least 10 | 17.78 | 17.10 | 11.70 | 17.48 | 22.69 | 17.95 |
| Droop 56 to 64 GHz, band_droop_db (dB) | at most 3 | 1.10 | 1.30 | 1.45 | 0.99 | 1.53 | 1.41 |
| Lowest differential K, k_diff_min | above 1 | 486 | 847 | 785 | 605 | 609 | 700 |
| Lowest common-mode K, k_common_min | above 1 | 89715 | 76080 | 206602 | 81830 | 31565 | 75242 |
| Lower loop margin, pm_deg (deg) | at least 45 | 90.1 | 102.1 | 118.1 | 96.6 | 85.3 | 92.9 |
| Output mirror loop gain, t0_2_db (dB) |  | 67.3 | 62.5 | 53.8 | 66.1 | 74.0 | 60.7 |
| Bias overshoot, overshoot_pct (%) | at most 10 | 3.16 | 1.83 | 1.94 | 3.63 | 2.54 | 1.01 |
| Turn-on time, t_on_ns (ns) | at most 200 | 6.53 | 4.11 | 3.76 | 5.27 | 6.72 | 5.42 |
| Ring-down after a kick, ringdown_ns (ns) | at most 1 | 0.167 | 0.297 | 0.305 | 0.253 | 0.148 | 0.192 |
| Idle supply drift, icc_drift_pct (%) | at most 0.1 | 2.6e-06 | 2.5e-05 | 2.0e-05 | 3.0e-05 | 2.2e-05 | 8.3e-07 |
| Idle supply current, icc_ma (mA) |  | 28.83 | 30.09 | 29.77 | 29.05 | 29.83 | 30.42 |
| Quiescent power, pdc_mw (mW) | at most 80 at tt | 72.4 | 75.3 | 74.6 | 80.6 | 82.6 | 76.1 |
| Droop 54 to 66 GHz, wide_droop_db (dB) | stretch, at most 3 | 2.28 | 1.89 | 2.72 | 2.09 | 2.14 | 2.03 |
| Highest Sdd11 57 to 63 GHz, sdd11_max_db (dB) | stretch, at most -8 | -7.38 | -7.06 | -7.44 | -7.15 | -6.42 | -7.05 |
| Bandwidth gained, bw_gain_ghz (GHz) | stretch | 9.32 | 8.52 | 8.80 | 9.42 | 7.67 | 8.14 |

Every locked row and every row of the project that these benches judge is met at every crossing. The input-match goal is missed at every crossing, by 0.56 dB at skew_slow_hot and by up to 1.58 dB at skew_fast_cold. The quiescent power read at skew_slow_cold (80.6 mW) and skew_fast_cold (82.6 mW), both at the highest supply, lies above 80 mW; the specification states that row at tt only, where it reads 78.0 mW, and signoff prints these two as missed.

The lowest Sdd21 of all runs is 11.70 dB at skew_slow_hot. It keeps 1.70 dB over the row but lies 1.30 dB under the 13 dB that the gain budget holds at slow_hot (Architecture, section 4). Its wide droop of 2.72 dB is the largest of the crossings. The lowest loop margin is 85.3 degrees at skew_fast_cold, in the driver's loop, whose gain is highest there because of the fast HBT, and the highest Sdd11 (-6.42 dB) and the least bandwidth gained (7.67 GHz) are also found there. The output mirror's loop gain is 53.8 dB or more at every crossing, so the reference does not saturate at skew_fast_hot with the present bias.

## 3. Compression at the Crossings

At fast_hot_low the cascode devices have the highest current gain and the most heat, so their avalanche base current is largest there. skew_fast_hot has the same HBT, temperature and supply with the passives at wcs. skew_fast_cold (fast HBT, slow passives, 2.625 V, -40 C) has the most gain at the highest supply, so it is driven deepest into saturation at the top level. The summary figures are given in the next table (extracted output_core with the schematic driver, present netlist, `make crossing_pcomp`, 2026-12-24). The P1dB, PAE and electrothermal rows are stated at slow_hot only, and are judged here for reference.

| Figure | fast_hot_low | skew_fast_hot | skew_fast_cold |
|---|---|---|---|
| P1dB, p1db_dbm (dBm) | 10.78 | 11.03 | 10.20 |
| PAE at P1dB, pae_p1db_pct (%) | 14.40 | 15.19 | 13.12 |
| Psat, psat_dbm (dBm) | 13.08 | 13.06 | 13.89 |
| Gain at the first level, gain_lin_db (dB) | 19.12 | 19.58 | 23.91 |
| Available input power at P1dB, pin_p1db_dbm (dBm) | -7.33 | -7.55 | -12.71 |
| DC power at P1dB, pdc_p1db_mw (mW) | 81.8 | 82.4 | 79.4 |
| Idle supply current, icc_idle_ma (mA) | 28.42 | 28.74 | 24.52 |
| Largest spur beside the carrier, spur_dbc (dBc) | -87.0 | -88.2 | -89.3 |
| Electrothermal loop gain at the top level, etherm_gain_top | 0.221 | 0.210 | 0.323 |
| BVCBO margin, bvcbo_margin_v (V) | 0.403 | 0.377 | 0.072 |
| Input rating, pin_rated_dbm (dBm) | +3 | +3 | +3 |
| Least VCE of the output lower devices at P1dB, out_lo_vce_min_p1db_v (V) | 0.409 | 0.386 | 0.547 |
| Highest VCE of a bias device, bias_vce_max_v (V) | 1.131 | 1.131 | 1.437 |
| Least base current of a bias device, bias_ib_min_ua (uA) | 0.025 | 0.017 | -0.060 |

The stress figures of each level at fast_hot_low are given in the next table (same run). VCE and VCB are peak values over the level. The output cascode base current is the time-averaged sum over the p half's cascode devices, positive into the base.

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30.0 | -10.88 | 19.12 | 71.3 | 1.90 | 1.14 | 0.558 | 0.91 | -12.0 | 1.351 |
| 1 | -15.0 | 3.94 | 18.94 | 73.3 | 2.48 | 1.76 | 0.501 | 0.98 | -54.2 | 1.360 |
| 2 | -12.0 | 6.79 | 18.79 | 75.4 | 2.75 | 2.06 | 0.481 | 1.01 | -73.0 | 1.364 |
| 3 | -10.5 | 8.16 | 18.66 | 77.0 | 2.92 | 2.24 | 0.466 | 1.03 | -77.9 | 1.366 |
| 4 | -9.0 | 9.49 | 18.49 | 79.1 | 3.11 | 2.46 | 0.444 | 1.06 | -74.5 | 1.365 |
| 5 | -7.5 | 10.69 | 18.19 | 81.6 | 3.31 | 2.70 | 0.413 | 1.09 | -56.5 | 1.359 |
| 6 | -6.0 | 11.55 | 17.55 | 84.0 | 3.47 | 2.90 | 0.375 | 1.14 | -24.5 | 1.349 |
| 7 | -4.5 | 12.09 | 16.59 | 86.7 | 3.56 | 3.06 | 0.338 | 1.21 | 3.8 | 1.338 |
| 8 | -3.0 | 12.43 | 15.43 | 89.9 | 3.61 | 3.16 | 0.309 | 1.29 | 25.6 | 1.330 |
| 9 | -1.5 | 12.67 | 14.17 | 93.9 | 3.62 | 3.24 | 0.288 | 1.39 | 42.6 | 1.324 |
| 10 | -0.0 | 12.85 | 12.85 | 98.5 | 3.63 | 3.30 | 0.271 | 1.49 | 51.6 | 1.319 |
| 11 | 3.0 | 13.08 | 10.08 | 108.4 | 3.65 | 3.40 | 0.248 | 1.68 | 62.7 | 1.310 |

The same figures at skew_fast_cold are given in the next table (same target).

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30.0 | -6.09 | 23.91 | 68.9 | 2.13 | 1.25 | 0.669 | 0.97 | -12.5 | 1.601 |
| 1 | -15.0 | 8.35 | 23.35 | 74.9 | 3.12 | 2.29 | 0.578 | 1.05 | -31.3 | 1.605 |
| 2 | -12.0 | 10.77 | 22.77 | 80.8 | 3.50 | 2.72 | 0.535 | 1.08 | -21.2 | 1.603 |
| 3 | -10.5 | 11.78 | 22.28 | 84.1 | 3.69 | 2.96 | 0.504 | 1.10 | -10.0 | 1.599 |
| 4 | -9.0 | 12.45 | 21.45 | 87.0 | 3.81 | 3.15 | 0.470 | 1.14 | 3.6 | 1.595 |
| 5 | -7.5 | 12.86 | 20.36 | 90.5 | 3.88 | 3.29 | 0.438 | 1.20 | 16.4 | 1.589 |
| 6 | -6.0 | 13.11 | 19.11 | 94.9 | 3.88 | 3.38 | 0.414 | 1.27 | 22.1 | 1.583 |
| 7 | -4.5 | 13.31 | 17.81 | 101.0 | 3.86 | 3.43 | 0.397 | 1.36 | 28.1 | 1.577 |
| 8 | -3.0 | 13.50 | 16.50 | 108.5 | 3.86 | 3.51 | 0.369 | 1.46 | 30.4 | 1.571 |
| 9 | -1.5 | 13.64 | 15.14 | 116.6 | 3.88 | 3.57 | 0.328 | 1.58 | 30.1 | 1.565 |
| 10 | -0.0 | 13.75 | 13.75 | 124.9 | 3.91 | 3.63 | 0.291 | 1.71 | 30.9 | 1.561 |
| 11 | 3.0 | 13.89 | 10.89 | 141.2 | 3.96 | 3.73 | 0.247 | 1.96 | 22.8 | 1.556 |

The peak VCE, the peak VCB (both in volts) and the least base current (in uA, averaged over each level's 0.5 ns window and taken at the worst level) of every device class are given in the next table (same runs). The bias classes are each stage's mirror reference (ref), beta helper (hlp), bleed diode (bld), cascode-base diode stack (stk) and follower (fol).

| Class | fast_hot_low | skew_fast_hot | skew_fast_cold |
|---|---|---|---|
| drv_lo | 0.86, 0.29, 5.53 | 0.86, 0.30, 5.77 | 0.94, 0.25, 1.32 |
| drv_cas | 2.34, 1.68, 1.46 | 2.33, 1.67, 1.61 | 2.79, 1.96, -2.18 |
| out_lo | 1.08, 0.36, 4.45 | 1.02, 0.31, 4.57 | 1.44, 0.55, 1.23 |
| out_cas | 3.65, 3.40, -26 | 3.68, 3.42, -28.4 | 3.96, 3.73, -10.5 |
| drv_ref | 0.85, 0.07, 1.32 | 0.70, -0.08, 1.3 | 1.01, 0.10, 0.313 |
| drv_hlp | 1.06, 0.33, 0.295 | 0.98, 0.25, 0.278 | 1.32, 0.45, 0.0527 |
| drv_bld | 0.73, 0.00, 0.261 | 0.72, 0.00, 0.243 | 0.87, 0.00, 0.0428 |
| drv_stk | 0.63, 0.00, 0.0254 | 0.61, 0.00, 0.017 | 0.78, 0.00, 0.00199 |
| drv_fol | 0.96, 0.27, 0.379 | 0.97, 0.29, 0.231 | 1.04, 0.19, 0.0543 |
| out_ref | 0.81, 0.05, 0.986 | 0.67, -0.09, 0.994 | 1.02, 0.12, 0.223 |
| out_hlp | 1.13, 0.42, 0.255 | 1.07, 0.36, 0.24 | 1.44, 0.56, -0.0602 |
| out_bld | 0.72, 0.00, 0.22 | 0.71, 0.00, 0.203 | 0.87, 0.00, 0.0223 |
| out_stk | 0.67, 0.00, 0.0716 | 0.65, 0.00, 0.0502 | 0.81, 0.00, -0.00255 |
| out_fol | 1.10, 0.37, 0.341 | 1.13, 0.42, 0.108 | 1.13, 0.25, 0.0337 |
| en switches, peak VDS and VGS | 1.55, 1.08 | 1.56, 1.08 | 1.82, 1.32 |

The output cascode's peak VCB stays below BVCBO (3.8 V) at every level at the three crossings, with 3.73 V at skew_fast_cold at the +3 dBm top level, so the input rating of +3 dBm holds there (datasheet, section 9). The output cascode's base current is reversed by avalanche at the middle levels, which the follower's 300 uA pull-down takes, and its peak VCE exceeds BVCEO (1.4 V) even at idle, which the low-impedance cascode base allows (Krivane design notes, note 11). Every bias device keeps a positive base current at every level of fast_hot_low and skew_fast_hot. At skew_fast_cold the output core's helper reads -0.060 uA at the +3 dBm top level only, where its own base current is a few tens of nanoamperes at -40 C and a small avalanche current outweighs it (Krivane design notes, note 33), and the output stack's last diode -0.003 uA, which is the charge of its node settling within the window, because a diode has no VCB and so no avalanche. The en switches stay at or below 1.82 V of VDS and 1.32 V of VGS. The largest spurs stay far inside the -40 dBc that the project holds the function bench to.

## 4. Cascode-Base Strap

Each half's strap estimate for the driver is 5 pH (Architecture, section 3.2); the output stage's cascode bases reach bypasses drawn inside its core, so the strap moved here is the driver's. The figures are given in the next table (extracted compact output_core with the schematic driver, fast_cold, `make sweep_strap` for 0, 10, 20, 30, 40 and 60 pH and `make sweep_strap_edge` for 12.5, 15, 17.5 and 35 pH, 2026-12-23). The estimate itself is the CI run's fast_cold column (Sdd21 21.86 dB, droop 1.41 dB, K_diff 721).

| Strap (pH) | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | k_common_min | sdd11_max_db (dB) | ringdown_ns (ns) | ringdown_q, at ringdown_ghz |
|---|---|---|---|---|---|---|---|---|
| 0 | 21.85 | 1.40 | 1.99 | 704 | 31984 | -6.58 | 0.238 | 4.3 at 10.0 |
| 10 | 21.88 | 1.42 | 2.00 | 688 | 31215 | -6.55 | 0.222 | 2.8 at 10.0 |
| 12.5 | 21.89 | 1.42 | 2.01 | 656 | 30788 | -6.55 | 0.221 | 2.8 at 10.0 |
| 15 | 21.90 | 1.42 | 2.01 | 618 | 30243 | -6.54 | 0.221 | 2.8 at 10.0 |
| 17.5 | 21.91 | 1.43 | 2.02 | 577 | 29527 | -6.53 | 0.221 | 2.8 at 10.0 |
| 20 | 21.92 | 1.43 | 2.02 | 536 | 28646 | -6.53 | 0.221 | 2.8 at 10.0 |
| 30 | 21.96 | 1.45 | 2.04 | 396 | 23223 | -6.50 | 0.222 | 2.8 at 10.0 |
| 35 | 21.98 | 1.46 | 2.06 | 344 | 19560 | -6.49 | 0.222 | 2.9 at 10.0 |
| 40 | 22.01 | 1.47 | 2.07 | 302 | 15714 | -6.48 | 0.223 | 2.9 at 10.0 |
| 60 | 22.11 | 1.51 | 2.12 | 196 | 4338 | -6.44 | 0.226 | 3.1 at 10.0 |

Every locked row and every row of the project that sparam and idle judge holds at every point from 0 to 60 pH, twelve times the estimate, and the stretch droop from 54 to 66 GHz stays within 2.12 dB. K_diff falls from 704 to 196 and K_common from 31984 to 4338 over the sweep, and the slowest mode that idle fits is the 10 GHz bias response at every point. The input-match goal is missed at every point (-6.58 to -6.44 dB), as at fast_cold without a change, and the quiescent power read at fast_cold (81.2 mW, a row judged at tt only) is printed as missed at every point. On the first core the same sweep lost K_diff from 15 pH and the ring-down from 35 pH; the present driver bypass and tuning hold to the end of the sweep, so the strap's limit is not found here.

## 5. Emitter Return

Each half's emitter return (lemit and remit, estimated at 10 pH and 0.3 ohm) was moved in both stages together. The figures are given in the next table (extracted compact output_core with the schematic driver, fast_cold, `make sweep_emitter`, 2026-12-23).

| lemit (pH) | remit (ohm) | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | k_common_min | ringdown_ns (ns) | Idle supply, icc_ma (mA) | pdc_mw (mW) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 24.22 | 0.97 | 1.34 | 312 | 24806 | 0.238 | 30.52 | 84.4 |
| 0 | 1 | 23.43 | 0.88 | 1.21 | 278 | 27636 | 0.223 | 26.83 | 74.9 |
| 0 | 2 | 22.68 | 0.82 | 1.13 | 256 | 30490 | 0.214 | 24.17 | 67.9 |
| 10 | 0 | 22.07 | 1.43 | 2.02 | 755 | 30891 | 0.225 | 30.52 | 84.4 |
| 10 | 1 | 21.40 | 1.37 | 1.94 | 652 | 33775 | 0.214 | 26.83 | 74.9 |
| 10 | 2 | 20.76 | 1.32 | 1.89 | 572 | 36713 | 0.205 | 24.17 | 67.9 |
| 20 | 0 | 19.85 | 1.75 | 2.49 | 803 | 42295 | 0.232 | 30.52 | 84.4 |
| 20 | 1 | 19.30 | 1.72 | 2.45 | 750 | 44985 | 0.218 | 26.83 | 74.9 |
| 20 | 2 | 18.77 | 1.70 | 2.42 | 698 | 47782 | 0.208 | 24.17 | 67.9 |

Every locked row and every row of the project that sparam and idle judge holds at every point, and the stretch droop from 54 to 66 GHz stays within 2.49 dB (20 pH, 0 ohm). The input-match goal is missed at every point (-6.73 to -6.27 dB). The emitter inductance degenerates both stages at 60 GHz, so it takes about 2.2 dB of Sdd21 from 0 to 10 pH and raises the droop from 0.97 to 1.43 dB. The return resistance is not seen by either stage's mirror replica, so it moves the bias (Architecture, section 3.2): from 0 to 2 ohm the idle supply current falls from 30.52 to 24.17 mA, and the quiescent power read at fast_cold from 84.4 to 67.9 mW (above 80 mW at 0 ohm, a row judged at tt only). The power rows were not run with a changed return, so an estimate above about 1 ohm must be carried into the P1dB and PAE budget at slow_hot before it is accepted.

## 6. Supply Feed

### 6.1 Source at the vcc pin

Every bench feeds the vcc pin through 200 pH and 0.5 ohm. The inductance was swept from 0 to 1 nH with the 0.5 ohm kept, at all four corners, through sparam, idle, loop and enable (extracted compact output_core with the schematic driver, `make sweep_supply`, 2026-12-23). The fast_cold figures are given in the next table. Sdd21, the droop and K_diff do not move with the feed, because the differential mode does not reach the taps. The vcc settling time is the longest unfiltered time for the vcc pin to fall 40 dB below its peak after a kick, and the line is the strongest one at the pin after the last kick (meas.detail). With no inductance the source holds the pin within a fraction of a microvolt, so neither is given there.

| Inductance (nH) | k_common_min | ringdown_ns (ns) | ringdown_q | pm_deg (deg) | Output loop margin, pm2_deg (deg) | overshoot_pct (%) | t_on_ns (ns) | vcc settling (ns) | vcc line (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1681080 | 0.145 | 1.04 | 88.6 | 88.6 | 3.93 | 5.20 | held by the source |  |
| 0.2 | 31750 | 0.222 | 2.86 | 91.9 | 91.9 | 3.92 | 5.20 | 0.53 | 4.7 |
| 0.4 | 29248 | 0.128 | 0.73 | 93.9 | 102.2 | 3.92 | 5.20 | 0.88 | 3.5 |
| 0.7 | 28196 | 0.141 | 0.79 | 93.9 | 100.2 | 3.91 | 5.20 | 1.33 | 2.6 |
| 1 | 27780 | 0.144 | 0.83 | 93.9 | 99.4 | 3.90 | 5.19 | 1.76 | 2.4 |

Every stability row holds at every point at every corner: over the four corners and the five inductances K_common is at least 27780, the ring-down at most 0.222 ns, the lower loop margin at least 88.6 degrees and the bias overshoot at most 3.93 %. The input-match goal is missed at every point, and the quiescent power read at fast_cold (81.2 mW, a row judged at tt only) is printed as missed there. The largest inductance at the vcc pin at which K_diff and K_common stay above 1, the ring-down stays within 1 ns, no mode grows and the loop margin stays above 45 degrees is therefore at least 1 nH at every corner (`meas.feedlimit` on the same run). The source inductance and the tap bypasses form a damped resonance, which falls from 4.7 GHz at 200 pH to 2.4 GHz at 1 nH, and the pin then settles to 40 dB below its peak in 1.76 ns. This ringing lies below the 10 GHz high-pass of the ring-down figure, so that row does not count it, and it decays.

### 6.2 Feed inside the IP

Each collector tap reaches the vcc pin through a feed estimate of 50 pH and 0.2 ohm. This feed is the only isolation between the taps when the source at the pin is stiff, which is the condition that closed the first cut's common-mode oscillation (Krivane design notes, note 1). It was therefore swept with an ideal source at the pin. The figures are given in the next table (extracted compact output_core with the schematic driver, fast_cold, `make sweep_feed`, 2026-12-23).

| Feed a tap (pH) | k_common_min | Highest Scc21, scc21_max_db (dB) | ringdown_ns (ns) | ringdown_q, at ringdown_ghz |
|---|---|---|---|---|
| 0 | 62681 | -25.02 | 0.149 | 6.7 at 75.3 |
| 25 | 607227 | -30.17 | 0.126 | 0.9 at 10.0 |
| 100 | 3186960 | -32.14 | 0.203 | 1.5 at 10.0 |
| 200 | 2866560 | -32.46 | 0.271 | 2.8 at 10.0 |

Every stability row holds, down to taps tied straight to an ideal supply, and the input-match goal is missed at every point (-6.57 dB). The common-mode gain rises as the feed falls (the highest Scc21 from -32.46 dB at 200 pH to -25.02 dB at 0 pH), and the slowest mode at 0 pH (Q of 6.7 at 75.3 GHz) is the least damped of the sweep, but it decays within 0.15 ns. The damped tap bypasses carry this case on their own.

## 7. Transformer Inductance

Every winding inductance of X1, X2 and X3 was scaled together, which moves each node resonance by the inverse square root of the factor (3.7 % up at 0.93, 3.3 % down at 1.07). The figures are given in the next table (extracted compact output_core with the schematic driver, tt, `make sweep_winding`, 2026-12-23).

| Scale | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | k_common_min | Peak (GHz) | 3 dB band (GHz) | bw_gain_ghz (GHz) | sdd11_max_db (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0.93 | 17.67 | 1.78 | 2.41 | 603 | 81699 | 63.5 | 51.9 to 70.7 | 7.62 | -7.08 |
| 1.0 | 18.32 | 1.00 | 1.61 | 633 | 73295 | 61.0 | 48.9 to 68.6 | 8.61 | -7.11 |
| 1.07 | 18.54 | 1.37 | 2.59 | 660 | 66156 | 59.0 | 46.0 to 66.6 | 9.66 | -7.07 |

Every locked row and every row of the project that sparam judges holds at both ends, and the input-match goal is missed at every point. The peak follows the resonances (63.5 and 59.0 GHz). A low winding inductance costs more droop than a high one (1.78 dB at 0.93 against 1.37 dB at 1.07), and the wide droop reaches 2.41 and 2.59 dB. The ends were run at tt only; fast_cold and slow_hot, where the droop is largest on the compact core (1.41 and 1.48 dB in the CI run), were not run with a scaled winding.

## 8. Settled Levels

`make pcomp-long` runs pcomp at slow_hot with levels of 16 ns in place of 1.5 ns, so each level reaches its thermal steady state. It was run on the compact core on 2026-12-23 and is compared with the CI run of the same day in the next table.

| Level | P1dB (dBm) | PAE at P1dB (%) | Psat (dBm) | Input at P1dB (dBm) |
|---|---|---|---|---|
| 1.5 ns (CI run) | 8.533 | 8.329 | 10.493 | -2.944 |
| 16 ns (`make pcomp-long`) | 8.548 | 8.342 | 10.498 | -2.930 |

The settled levels read 0.015 dB and 0.013 points higher, so the stepped figure of CI is the lower one and no further margin is taken off it.

## 9. Model Records

`make model-records` fits the model afresh at each corner from the same block runs as the model bench (runs/model_records.toml) and drives it through 30 levels of 60 GHz, 1 dB apart from -25 dBm, and through two tones at 59.8 and 60.2 GHz in eight levels 4 dB apart from -35 dBm a tone. Every figure in this section comes from the model, as fitted to the PA with the extracted compact output_core at that corner, in the run of 2026-12-23 (KLU solver, odd-mode resistors drawn). Each corner's whole list of figures is kept in build/records/CORNER.txt, and P1dB on the 1 dB grid is read from it by linear interpolation of the gain between the two levels about -1 dB. The results are given in the next table.

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| P1dB on the 1 dB grid (dBm) | 10.63 | 8.50 | 9.14 | 11.84 |
| Input at P1dB (dBm) | -6.69 | -2.93 | -7.59 | -9.05 |
| Gain change at +4 dBm (dB) | -9.82 | -5.86 | -10.87 | -12.38 |
| Phase change at +4 dBm (deg) | 1.61 | 0.69 | 1.21 | 1.64 |
| Output a tone where IM3 is -30 dBc (dBm) | 4.55 | 2.55 | 3.24 | 5.91 |
| IM3 at -7 dBm a tone (dBc) | -15.3 | -23.2 | -14.1 | -12.6 |
| Rise of IM3 at the lowest levels (dB/dB) | 3.99 | 4.43 | 5.44 | 4.48 |

Three things limit these records. The model carries almost no AM-PM, because its Rapp curves are real and memoryless, while the transistor PA turns its phase by -22 to -60 degrees at the +3 dBm top level of pcomp (CI run of 2026-12-23, model bench). The products of a Rapp curve rise by 2p + 1 dB for every dB of tone, not by 3, so no third-order intercept is taken and the tone power at -30 dBc is given instead. The two-tone figures of the transistors were not run, so the model's IM3 is not checked against them.

On the 1 dB grid the model's P1dB lies within 0.3 dB of its P1dB on the pcomp grid (the model bench of the CI run gives 10.37, 8.49, 8.83 and 11.82 dBm). The transistors were not run on a 1 dB grid.

## 10. Mismatch at slow_hot

`make mismatch-pcomp` runs pcomp at slow_hot on the nominal die and on ten mismatch samples with the fixed seeds of signoff (runs/mismatch_pcomp.toml, present netlist, 2026-12-24). Its rows hold PAE at P1dB at or above 8 % and P1dB at or above 6 dBm on every sample, and print the spread of the output stage's idle current. The results are given in the next table.

| Run | P1dB (dBm) | PAE at P1dB (%) | Input at P1dB (dBm) | Output stage idle current (mA) | BVCBO margin (V) |
|---|---|---|---|---|---|
| nominal | 8.71 | 9.30 | -4.50 | 19.37 | 0.992 |
| sample 1 | 8.42 | 8.97 | -4.56 | 19.07 | 0.999 |
| sample 2 | 8.75 | 9.18 | -4.11 | 20.68 | 0.989 |
| sample 3 | 8.71 | 9.15 | -4.21 | 20.29 | 0.983 |
| sample 4 | 8.29 | 8.68 | -4.66 | 18.82 | 1.035 |
| sample 5 | 8.12 | 8.59 | -4.90 | 17.57 | 1.041 |
| sample 6 | 8.56 | 9.02 | -5.18 | 18.84 | 0.985 |
| sample 7 | 9.34 | 9.61 | -3.65 | 23.54 | 0.905 |
| sample 8 | 8.44 | 8.93 | -4.93 | 18.59 | 0.997 |
| sample 9 | 8.85 | 9.36 | -4.66 | 19.55 | 0.971 |
| sample 10 | 8.15 | 8.67 | -4.64 | 17.32 | 1.018 |

The lowest PAE at P1dB is 8.59 % (sample 5) and the lowest P1dB 8.12 dBm (sample 5), so both rows hold on every sample, PAE with 0.59 points to spare. The output stage's idle current runs from 17.3 to 23.5 mA, a sigma over mean of 9.2 % over the ten samples, and PAE follows it at about 0.04 points per percent of current, less than the 0.06 of the earlier netlist, whose lowest sample read 7.73 % with a current 22 % below nominal (Krivane design notes, note 28). The draws of a sample follow the order of the netlist's devices, so these ten samples are not those of the earlier record.

## 11. Reference Tolerance

`make -k -j3 reftol SIMJ=2` feeds each reference pin from a 1:1 sg13_hv_pmos mirror whose output device hangs on the vcc pin (benches/reference_source.inc, programmed by an ideal current), in place of the ideal sources of the CI benches. runs/reftol.py writes the decks from the CI decks and replaces only their reference-source lines. Each reference runs at 80, 90, 110 and 120 % of nominal with the other at nominal. The targets reftol_driver and reftol_output were run at slow_hot only on the present netlist (`REFTOL_CORNERS=slow_hot`, 2026-12-24), through the output core's mirror bench (output reference only), idle, sparam and pcomp. Each target keeps its whole tables in build/outside/TARGET.md. The figures that bear on the rows are given in the next table. The pin voltage is the highest over the idle window and every pcomp level, the source headroom is the least voltage left across the mirror's output device, and the reference VCE is the least VCE of the stage's reference device under drive. The nominal point is that of the CI run (P1dB 8.71 dBm, PAE 9.30 %).

| Pin | Corner | Current | P1dB (dBm) | PAE at P1dB (%) | Sdd21 (dB) | Droop (dB) | Ring-down (ns) | Idle DC power (mW) | Mirror ratio | Highest pin voltage (V) | Least source headroom (V) | Least reference VCE (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iref1 | slow_hot | 80 % | 8.10 | 8.56 | 13.73 | 1.12 | 0.261 | 66.7 |  | 1.59 | 0.78 | 0.73 |
| iref1 | slow_hot | 90 % | 8.44 | 9.00 | 14.02 | 1.13 | 0.257 | 68.8 |  | 1.60 | 0.76 | 0.66 |
| iref1 | slow_hot | 110 % | 8.87 | 9.41 | 14.40 | 1.16 | 0.251 | 73.2 |  | 1.64 | 0.73 | 0.51 |
| iref1 | slow_hot | 120 % | 8.95 | 9.34 | 14.53 | 1.18 | 0.249 | 75.5 |  | 1.65 | 0.71 | 0.43 |
| iref2 | slow_hot | 80 % | 7.20 | 7.57 | 13.89 | 1.16 | 0.261 | 60.9 | 25.11 | 1.56 | 0.80 | 0.74 |
| iref2 | slow_hot | 90 % | 8.00 | 8.47 | 14.09 | 1.15 | 0.257 | 65.9 | 25.31 | 1.58 | 0.79 | 0.64 |
| iref2 | slow_hot | 110 % | 9.10 | 9.57 | 14.33 | 1.15 | 0.250 | 76.2 | 25.72 | 1.61 | 0.76 | 0.47 |
| iref2 | slow_hot | 120 % | 9.38 | 9.62 | 14.39 | 1.14 | 0.247 | 81.5 | 25.94 | 1.62 | 0.74 | 0.38 |

The PAE and P1dB rows are judged at slow_hot only. Every row of the specification that these benches judge holds for iref1 at every point and for iref2 from 90 to 120 %; at 80 % of iref2, PAE at P1dB at slow_hot falls to 7.57 % and P1dB to 7.20 dBm. Sdd21, droop and ring-down hold at every point, and the output core's mirror ratio stays within 22.5 to 26.

`make reftol_tt` runs the same points at tt through the mirror and idle benches, with quiescent power judged against the 80 mW of row 6 (runs/reftol_tt.toml, present netlist, 2026-12-24). The results are given in the next table.

| Pin | Current | Quiescent DC power (mW) | Mirror ratio | Voltage of the varied pin (V) |
|---|---|---|---|---|
| both | 100 % | 69.31 | 24.09 | 1.72 (iref1), 1.69 (iref2) |
| iref1 | 80 % | 65.33 | | 1.70 |
| iref1 | 90 % | 67.31 | | 1.71 |
| iref1 | 110 % | 71.34 | | 1.73 |
| iref1 | 120 % | 73.39 | | 1.74 |
| iref2 | 80 % | 59.37 | 23.77 | 1.67 |
| iref2 | 90 % | 64.30 | 23.93 | 1.68 |
| iref2 | 110 % | 74.41 | 24.27 | 1.70 |
| iref2 | 120 % | 79.59 | 24.46 | 1.71 |

Row 6 holds at tt at every point on the nominal die, with 0.41 mW left at 120 % of iref2. The mismatch samples were run at the nominal references only (section 10 and the imbalance bench), so a reference above nominal eats into the 1.76 mW that the highest of the twenty samples leaves. skew_fast_hot, where the earlier netlist's mirror ratio read 26.01 at nominal and 27.27 at 120 %, was not rerun on the present netlist, and neither was the nominal point of reftol_nominal.

## 12. Load Mismatch

`make vswr` runs pcomp into a mismatched differential load at eight phases of its reflection, 45 degrees apart at 60 GHz, at the four corners of the specification (runs/vswr.toml). Each side of the load is a resistor of 50 ohm times the VSWR behind an ideal lossless 50 ohm line (ngspice T element), so out_p, out_n and the differential output see the same reflection. The phase is that of the reflection coefficient at the output pins against 50 ohm, and the line's delay sets it (6.25 ps for 90 degrees). The line also turns the reflection at the harmonics, by two and three times the phase, which is one of many harmonic terminations that a real load can present. runs/vswr.py writes the decks from benches/pcomp.sp, replacing only its two load lines, and stops if either is missing.

The drive is the top of pcomp's, five levels of 1.5 ns from -9 to +3 dBm, 3 dB apart, through the same stepped-drive include. It starts at -9 dBm because switching the carrier on lifts the first level's peak VCB by about 60 mV above its settled value (fast_cold, 50 ohm). Into 50 ohm at fast_cold, the same levels from -6 dBm read 3.729 V of peak VCB at +3 dBm and a margin of 0.071 V, as did the full pcomp at that corner on the same netlist (3.729 V and 0.0708 V). The output power that pcomp reads at out_p and out_n assumes 50 ohm loads, so into a mismatched load it is not the delivered power. The post step therefore runs with --stress-only, and no output power, gain, P1dB, PAE or spur figure is printed or recorded here. The margin (bvcbo_margin_v) and the rating (pin_rated_dbm) come from node voltages and from the available power of the source, so they hold into any load.

The line's own breakpoints are switched off (rel=10 abs=10), because with them the runs stopped with timestep too small. With that setting, a line of a whole turn ahead of 100 ohm read the same margin as 100 ohm alone within 0.4 mV, and a 90 degree line read within 1.6 mV of a 24-section LC ladder of the same delay (fast_cold, VSWR 2).

The worst phase at each corner is given in the next table. The fast_cold rows are from the present netlist (2026-12-24). The tt, slow_hot and slow_cold rows are from the same target on the netlist before Krivane design notes 33 and 34 (830 uA output reference, 1.5 kohm in the helpers' collectors, 2026-12-24), and were not rerun, because they keep at least 0.200 V into 2:1. The rating steps with the 3 dB levels, so the input at which the highest peak VCB reaches BVCBO, interpolated in dB between the two levels around it, is given beside it.

| VSWR | Corner | Least margin over phase (V) | Phase (deg) | pin_rated_dbm there (dBm) | BVCBO reached there, interpolated (dBm) |
|---|---|---|---|---|---|
| 2 | tt | 0.200 | 45 | +3 | not reached |
| 2 | slow_hot | 0.639 | 45 | +3 | not reached |
| 2 | slow_cold | 0.672 | 45 | +3 | not reached |
| 2 | fast_cold | -0.199 | 45 | -3 | -2.3 |
| 1.5 | tt | 0.301 | 45 | +3 | not reached |
| 1.5 | slow_hot | 0.753 | 45 | +3 | not reached |
| 1.5 | slow_cold | 0.767 | 45 | +3 | not reached |
| 1.5 | fast_cold | -0.100 | 45 | 0 | +0.1 |
| 1.2 | fast_cold | -0.006 | 45 | 0 | +2.8 |
| 1.1 | fast_cold | 0.034 | 45 | +3 | not reached |

At every corner and VSWR the least margin lies at 45 degrees and the largest at 180 or 225 degrees. On the earlier netlist a trigonometric interpolation of the eight phases put the worst near 30 degrees, at most 5 mV below the figure at 45 degrees. The output cascode sets the margin at every point, and it comes near BVCBO at fast_cold only. There the margin runs from 0.034 V over phase at 1.1:1 and from -0.199 to 0.499 V at 2:1.

Into 2:1 at fast_cold, peak VCB passes BVCBO at +3 dBm from 315 to 90 degrees and at 0 dBm from 0 to 90 degrees, and every RF device stays within BVCBO up to -3 dBm at every phase. Into 1.5:1 and 1.2:1 the rating is 0 dBm at the worst phase. Into 1.1:1, +3 dBm holds at every phase with 0.034 V left. The +3 dBm rating thus holds into a mismatch of VSWR 1.1:1 at any phase, and not into 1.2:1.

`make vswr` took about 34 CPU-minutes and 12 minutes of wall time for each VSWR at four corners, three runs side by side. At fast_cold alone (`VSWR_CORNERS=fast_cold`) each VSWR takes about 8.5 CPU-minutes.

## 13. Transformer Windings

`make xfmr-size` sizes the three drawn transformer windings for their shares of the PA's tuned inductances (XFMR_SCALE and XFMR_SECONDARY_SCALE in the Makefile) and writes layout/xfmr.toml, whose geometry CI draws and models. It took 35 s (2026-12-24). The shares were searched on the PA with the fitted windings: about 40 sets of shares for X1, X2 and X3 through sparam at every corner, then nine sets of X3's shares through the variant's whole configuration in scratch copies. The figures of each attempt are in Krivane design notes, notes 35 and 36, and the kept set's figures in the datasheet, section 13. The search of note 35 ran on a version of the model that counted the edges of X3's slits as fringe to the substrate, and X3's kept secondary has no slits.

`make mismatch-fitted` runs the PA with the fitted windings over the fixed-seed samples of the lumped PA's mismatch runs: pcomp at slow_hot on ten samples and idle at tt on twenty (runs/mismatch_fitted.toml, 2026-12-24, about 7 minutes on eight cores). Quiescent power at tt holds on all twenty samples, 61.34 to 78.24 mW. PAE at P1dB at slow_hot reads 7.84 % on the lowest of nine samples and 8.00 % on the next, under the 8 % row, with P1dB at least 7.81 dBm, and the operating point of sample 4 does not converge (Krivane design notes, note 36).

## 14. Not Run

The following were not run, and nothing above stands for them.

- The function bench (gain and spurs under drive) at the crossings. The pcomp runs at fast_hot_low and skew_fast_hot print a spur figure under drive there.
- pcomp at the other crossings, pcomp with levels longer than 1.5 ns at fast_hot_low and skew_fast_hot, and pcomp or function at any sweep point, so the strap, emitter-return and feed sweeps are quiescent only.
- The strap, emitter-return, feed and winding sweeps at corners other than fast_cold (tt for the windings); the supply sweep ran at all four.
- The loop and enable benches in the strap, emitter-return, feed and winding sweeps.
- Any of these runs with the cells' own path estimates of layout/estimate.py: the per-cell copy of the schematic core runs idle and negres at fast_cold only (`make percell`, datasheet, section 11.1).
- Sections 2 and 4 to 9 on the present netlist, and the crossings other than fast_hot_low, skew_fast_hot and skew_fast_cold through pcomp.
- The reference tolerance runs at any corner other than slow_hot and tt on the present netlist (skew_fast_hot only on the earlier one), and with both references off nominal at once.
- pcomp into a mismatched load at the crossings, at VSWR 1.1 and 1.2 at corners other than fast_cold, at tt, slow_hot and slow_cold on the present netlist, with levels finer than 3 dB or above +3 dBm, or with harmonic terminations other than those of the line. Output power and PAE into a mismatched load were not taken.
- Any run with the driver extracted, because the driver is not drawn. Every figure above carries the driver's schematic wire-load estimates.
- Any run of the PA with the fitted windings at the crossings, through the reference tolerance or through the function, loop and enable benches, and pcomp on it at corners other than slow_hot.
