# Krivane Runs Outside CI

Krivane is judged in CI at the four corners of the specification (tt, slow_hot, slow_cold and fast_cold). The runs recorded here take the same PA to crossings of the specification's ranges that no locked corner covers, and sweep the lumped estimates that extraction cannot give (Krivane 60 GHz Power Amplifier: Architecture, sections 3.2 and 6, called Architecture below). Every figure is from the PA with the extracted output_core (capacitance-only extraction by Magic) and the schematic driver, and every figure comes from `signoff sim` through the make target named beside it. The outside targets build the layout first (`make layout`). Each run uses the kit's corner libraries and seed 1, so a rerun reproduces it exactly.

The configuration runs/outside.toml includes the project's sign-off configuration, so the benches, their post steps, the extracted output_core and the rows that judge them are those of CI. It adds the crossing corners and stays outside signoff/, where CI would run it. The sweeps move instance parameters of the krivane subcircuit through parameters of the sparam, idle, loop and enable benches. Their defaults are the netlist's values (5 pH strap, 10 pH and 0.3 ohm emitter return, 50 pH feed, winding scale 1, 200 pH at the vcc pin), so the CI netlist is unchanged, and a unit test holds the defaults to the top's. Every run recorded here was made on 2026-12-23 on the compact output core, with its odd-mode resistors, the 830 uA output reference (1.2 kohm reference collector resistor, 29 ohm replica ballast), the stagger of X1 at 60 GHz, X2 at 40 GHz and X3 at 70 GHz, and the KLU solver. Sections 3, 10 and 11 are from the present netlist. Sections 2 and 4 to 9 were run on the netlist before Krivane design notes 28 and 29, which had a 460 ohm collector load on the driver, the earlier cascode-base network of the output core (15 and 11 kohm divider, 131 kohm upper leg, 100 ohm feeds), X3's secondary at 115.3 pH and ten pcomp levels, and they have not been rerun on the present netlist.

## 1. Commands

The runs are repeated by the make targets in the next table. `make -k -j3 outside` runs all of them with one ngspice thread each and at most three at once. Each target keeps its runs in build/outside/TARGET and prints its figures, the rows judged at each run, and for the sweeps the output reflection and the idle spectra of every point (meas.detail). A target exits non-zero when a locked row or a row of the project is missed at one of its runs. Every sweep target exits non-zero on the compact core, because the quiescent power read at fast_cold (81.2 mW) lies above 80 mW, a row that the specification judges at tt only. A missed stretch row does not change the exit status.

| Target | Benches | Corner | What is moved |
|---|---|---|---|
| `crossing_slow_cold` | sparam, loop, enable, idle | slow_cold | locked corner, slow and cold |
| `crossing_fast_hot_low` | sparam, loop, enable, idle | fast_hot_low | |
| `crossing_skew_slow_hot`, `crossing_skew_slow_cold` | sparam, loop, enable, idle | skew_slow_hot, skew_slow_cold | |
| `crossing_skew_fast_cold`, `crossing_skew_fast_hot` | sparam, loop, enable, idle | skew_fast_cold, skew_fast_hot | |
| `crossing_pcomp` | pcomp, every level's figures | fast_hot_low, skew_fast_hot | |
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

## 3. Compression Fast and Hot at the Lowest Supply

At fast_hot_low the cascode devices have the highest current gain and the most heat, so their avalanche base current is largest there. skew_fast_hot has the same HBT, temperature and supply with the passives at wcs, so pcomp is run there too. The summary figures are given in the next table (extracted compact output_core with the schematic driver, present netlist, `make crossing_pcomp`, 2026-12-23). The P1dB, PAE and electrothermal rows are stated at slow_hot only, and are judged here for reference.

| Figure | fast_hot_low | skew_fast_hot | Limit |
|---|---|---|---|
| P1dB, p1db_dbm (dBm) | 11.03 | 11.31 | at least 6 at slow_hot |
| PAE at P1dB, pae_p1db_pct (%) | 14.42 | 15.32 | at least 8 at slow_hot |
| Psat, psat_dbm (dBm) | 13.42 | 13.38 | stretch, at least 10 |
| Gain at the first level, gain_lin_db (dB) | 19.02 | 19.41 |  |
| Available input power at P1dB, pin_p1db_dbm (dBm) | -6.99 | -7.10 |  |
| DC power at P1dB, pdc_p1db_mw (mW) | 86.5 | 86.9 |  |
| Idle supply current, icc_idle_ma (mA) | 30.23 | 30.47 |  |
| Largest spur beside the carrier, spur_dbc (dBc) | -86.0 | -91.7 |  |
| Electrothermal loop gain at the top level, etherm_gain_top | 0.220 | 0.208 | at most 0.4 at slow_hot |
| BVCEO margin, bvceo_margin_v (V) | -2.24 | -2.27 |  |
| BVCBO margin, bvcbo_margin_v (V) | 0.453 | 0.426 | at least 0 (breakdown_vcb) |
| Input rating, pin_rated_dbm (dBm) | +3 | +3 |  |

The stress figures of each level at fast_hot_low are given in the next table (same run). VCE and VCB are peak values over the level. The output cascode base current is the time-averaged sum over the p half's cascode devices, positive into the base.

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -10.98 | 19.02 | 75.7 | 1.89 | 1.13 | 0.551 | 0.90 | -11.6 | 1.348 |
| 1 | -15 | 3.87 | 18.87 | 77.6 | 2.44 | 1.72 | 0.495 | 0.97 | -53.6 | 1.357 |
| 2 | -12 | 6.72 | 18.72 | 79.5 | 2.69 | 1.99 | 0.476 | 1.00 | -74.5 | 1.362 |
| 3 | -10.5 | 8.11 | 18.61 | 81.0 | 2.85 | 2.16 | 0.463 | 1.02 | -81.8 | 1.364 |
| 4 | -9 | 9.45 | 18.45 | 83.1 | 3.03 | 2.37 | 0.442 | 1.05 | -82.0 | 1.364 |
| 5 | -7.5 | 10.70 | 18.20 | 85.6 | 3.23 | 2.60 | 0.414 | 1.08 | -70.2 | 1.361 |
| 6 | -6 | 11.67 | 17.67 | 88.2 | 3.41 | 2.82 | 0.378 | 1.13 | -41.3 | 1.352 |
| 7 | -4.5 | 12.31 | 16.81 | 90.9 | 3.52 | 2.99 | 0.341 | 1.19 | -11.0 | 1.341 |
| 8 | -3 | 12.70 | 15.70 | 93.9 | 3.58 | 3.10 | 0.309 | 1.27 | 15.1 | 1.333 |
| 9 | -1.5 | 12.97 | 14.47 | 97.5 | 3.61 | 3.19 | 0.286 | 1.37 | 30.5 | 1.327 |
| 10 | +0 | 13.16 | 13.16 | 101.8 | 3.62 | 3.25 | 0.269 | 1.48 | 40.7 | 1.322 |
| 11 | +3 | 13.42 | 10.42 | 111.4 | 3.64 | 3.35 | 0.247 | 1.67 | 53.4 | 1.313 |

The same figures at skew_fast_hot are given in the next table (same target).

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -10.59 | 19.41 | 76.3 | 1.93 | 1.17 | 0.519 | 0.90 | -16.2 | 1.320 |
| 1 | -15 | 4.31 | 19.31 | 78.2 | 2.50 | 1.78 | 0.462 | 0.97 | -64.9 | 1.335 |
| 2 | -12 | 7.19 | 19.19 | 80.2 | 2.77 | 2.07 | 0.449 | 1.00 | -86.3 | 1.346 |
| 3 | -10.5 | 8.59 | 19.09 | 81.9 | 2.93 | 2.25 | 0.441 | 1.02 | -91.6 | 1.353 |
| 4 | -9 | 9.93 | 18.93 | 83.9 | 3.12 | 2.46 | 0.424 | 1.05 | -88.0 | 1.353 |
| 5 | -7.5 | 11.09 | 18.59 | 86.3 | 3.32 | 2.70 | 0.390 | 1.08 | -69.6 | 1.345 |
| 6 | -6 | 11.91 | 17.91 | 88.6 | 3.48 | 2.90 | 0.346 | 1.14 | -38.2 | 1.327 |
| 7 | -4.5 | 12.42 | 16.92 | 90.8 | 3.58 | 3.05 | 0.306 | 1.21 | -9.7 | 1.311 |
| 8 | -3 | 12.75 | 15.75 | 93.5 | 3.62 | 3.15 | 0.277 | 1.29 | 10.0 | 1.300 |
| 9 | -1.5 | 12.98 | 14.48 | 96.6 | 3.65 | 3.23 | 0.256 | 1.39 | 25.4 | 1.293 |
| 10 | +0 | 13.15 | 13.15 | 100.4 | 3.66 | 3.29 | 0.242 | 1.49 | 35.6 | 1.288 |
| 11 | +3 | 13.38 | 10.38 | 109.0 | 3.67 | 3.37 | 0.223 | 1.66 | 43.5 | 1.279 |

The output cascode's peak VCB stays below BVCBO (3.8 V) at every level at both crossings, with 3.35 V at fast_hot_low and 3.37 V at skew_fast_hot at the +3 dBm top level, so the input rating of +3 dBm holds there (datasheet, section 9). The output cascode's base current is reversed by avalanche at the middle levels (most negative -82.0 uA in the p half at fast_hot_low and -91.6 uA at skew_fast_hot), which the follower's 300 uA pull-down takes. The peak VCE of the output cascode exceeds BVCEO (1.4 V) even at idle, which the low-impedance cascode base allows (Krivane design notes, note 11). The largest spurs (-86.0 and -91.7 dBc) stay far inside the -40 dBc that the project holds the function bench to.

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

`make mismatch-pcomp` runs pcomp at slow_hot on the nominal die and on ten mismatch samples with the fixed seeds of signoff (runs/mismatch_pcomp.toml, present netlist, 2026-12-23). Its rows hold PAE at P1dB at or above 8 % and P1dB at or above 6 dBm on every sample, and print the spread of the output stage's idle current. The results are given in the next table.

| Run | P1dB (dBm) | PAE at P1dB (%) | Input at P1dB (dBm) | Output stage idle current (mA) | BVCBO margin (V) |
|---|---|---|---|---|---|
| nominal | 8.86 | 9.11 | -4.13 | 21.04 | 1.054 |
| sample 1 | 8.50 | 8.77 | -4.56 | 20.29 | 1.084 |
| sample 2 | 8.55 | 8.69 | -4.13 | 20.73 | 1.044 |
| sample 3 | 8.80 | 8.80 | -3.59 | 21.98 | 1.044 |
| sample 4 | 8.85 | 8.84 | -3.70 | 22.31 | 1.062 |
| sample 5 | 8.92 | 9.14 | -4.07 | 21.35 | 1.056 |
| sample 6 | 8.96 | 9.26 | -4.26 | 20.60 | 1.028 |
| sample 7 | 7.48 | 7.73 | -5.36 | 16.38 | 1.132 |
| sample 8 | 8.86 | 9.03 | -4.17 | 21.15 | 1.043 |
| sample 9 | 8.70 | 8.91 | -4.44 | 19.77 | 1.056 |
| sample 10 | 8.78 | 8.50 | -4.02 | 23.00 | 1.043 |

The lowest PAE at P1dB is 7.73 % (sample 7) and the lowest P1dB 7.48 dBm (sample 7), so the P1dB row holds on every sample and the PAE row is missed on sample 7, by 0.27 points. The output stage's idle current runs from 16.4 to 23.0 mA, a sigma over mean of 8.8 % over the ten samples. PAE follows the idle current, as the single Nx = 1 reference device of the output mirror sets most of its spread (Krivane design notes, note 16).

Sample 7 draws an output idle current 22 % below the nominal die's, at about 0.06 points of PAE per percent of current. The draws of a sample follow the order of the netlist's devices, so they changed when the driver took its 3 kohm collector load: on the netlist without that load (9.37 % on the nominal die, `make mismatch-pcomp` on an earlier commit of 2026-12-23), the lowest of the ten samples was 8.69 % and the idle current ran from 19.7 to 23.9 mA. The PAE row over mismatch stays open in signoff/pending.

## 11. Reference Tolerance

`make -k -j3 reftol SIMJ=2` feeds each reference pin from a 1:1 sg13_hv_pmos mirror whose output device hangs on the vcc pin (benches/reference_source.inc, programmed by an ideal current), in place of the ideal sources of the CI benches. runs/reftol.py writes the decks from the CI decks and replaces only their reference-source lines. Each reference ran at 80, 90, 110 and 120 % of nominal with the other at nominal, and both at nominal, at slow_hot and skew_fast_hot, through the output core's mirror bench (output reference only), idle, sparam and pcomp (runs/reftol.toml, present netlist, 2026-12-23). Each target keeps its whole tables in build/outside/TARGET.md. The figures that bear on the rows are given in the next table. The pin voltage is the highest over the idle window and every pcomp level, the source headroom is the least voltage left across the mirror's output device, and the reference VCE is the least VCE of the stage's reference device under drive.

| Pin | Corner | Current | P1dB (dBm) | PAE at P1dB (%) | Sdd21 (dB) | Droop (dB) | Ring-down (ns) | Idle DC power (mW) | Mirror ratio | Highest pin voltage (V) | Least source headroom (V) | Least reference VCE (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iref1 | slow_hot | 80 % | 8.24 | 8.33 | 13.50 | 1.05 | 0.236 | 70.8 |  | 1.58 | 0.78 | 0.73 |
| iref1 | slow_hot | 90 % | 8.58 | 8.79 | 13.80 | 1.06 | 0.232 | 73.0 |  | 1.60 | 0.76 | 0.66 |
| iref1 | slow_hot | 100 % | 8.85 | 9.10 | 14.02 | 1.08 | 0.228 | 75.2 |  | 1.62 | 0.74 | 0.58 |
| iref1 | slow_hot | 110 % | 9.04 | 9.27 | 14.19 | 1.09 | 0.226 | 77.4 |  | 1.63 | 0.73 | 0.51 |
| iref1 | slow_hot | 120 % | 9.15 | 9.29 | 14.32 | 1.11 | 0.224 | 79.6 |  | 1.65 | 0.71 | 0.43 |
| iref1 | skew_fast_hot | 80 % | 11.04 | 15.16 | 18.70 | 0.74 | 0.220 | 71.9 |  | 1.54 | 0.84 | 0.58 |
| iref1 | skew_fast_hot | 90 % | 11.19 | 15.28 | 19.09 | 0.74 | 0.215 | 74.1 |  | 1.56 | 0.82 | 0.50 |
| iref1 | skew_fast_hot | 100 % | 11.31 | 15.33 | 19.41 | 0.73 | 0.211 | 76.3 |  | 1.57 | 0.81 | 0.42 |
| iref1 | skew_fast_hot | 110 % | 11.42 | 15.32 | 19.68 | 0.72 | 0.208 | 78.5 |  | 1.58 | 0.79 | 0.35 |
| iref1 | skew_fast_hot | 120 % | 11.51 | 15.26 | 19.91 | 0.70 | 0.206 | 80.8 |  | 1.60 | 0.78 | 0.28 |
| iref2 | slow_hot | 80 % | 7.57 | 7.81 | 13.73 | 1.09 | 0.236 | 64.1 | 24.96 | 1.57 | 0.79 | 0.67 |
| iref2 | slow_hot | 90 % | 8.38 | 8.74 | 13.90 | 1.08 | 0.232 | 69.6 | 25.16 | 1.58 | 0.78 | 0.57 |
| iref2 | slow_hot | 100 % | 8.85 | 9.10 | 14.02 | 1.08 | 0.228 | 75.2 | 25.37 | 1.60 | 0.76 | 0.48 |
| iref2 | slow_hot | 110 % | 9.18 | 9.22 | 14.10 | 1.07 | 0.225 | 80.8 | 25.60 | 1.62 | 0.75 | 0.38 |
| iref2 | slow_hot | 120 % | 9.40 | 9.09 | 14.14 | 1.07 | 0.215 | 87.1 | 26.00 | 1.63 | 0.73 | 0.29 |
| iref2 | skew_fast_hot | 80 % | 10.09 | 13.22 | 18.92 | 0.72 | 0.217 | 64.8 | 25.42 | 1.54 | 0.83 | 0.54 |
| iref2 | skew_fast_hot | 90 % | 10.84 | 14.62 | 19.20 | 0.72 | 0.214 | 70.5 | 25.71 | 1.55 | 0.82 | 0.44 |
| iref2 | skew_fast_hot | 100 % | 11.31 | 15.33 | 19.41 | 0.73 | 0.211 | 76.3 | 26.01 | 1.56 | 0.81 | 0.34 |
| iref2 | skew_fast_hot | 110 % | 11.66 | 15.68 | 19.58 | 0.73 | 0.208 | 82.3 | 26.36 | 1.58 | 0.79 | 0.24 |
| iref2 | skew_fast_hot | 120 % | 11.97 | 15.71 | 19.73 | 0.73 | 0.216 | 89.9 | 27.27 | 1.59 | 0.78 | 0.18 |

The PAE and P1dB rows are judged at slow_hot only. Over 80 to 120 %, every row of the specification that these benches judge holds for iref1 at every point and for iref2 from 90 to 120 %; at 80 % of iref2, PAE at P1dB at slow_hot falls to 7.81 %. Sdd21, droop and ring-down hold at every point. The output core's mirror ratio, which a row of the project holds within 22.5 to 26 at the four corners of the specification, reads 26.00 at slow_hot at 120 % and, at skew_fast_hot, 26.01 already at nominal and 27.27 at 120 %, so the core's band is not held at that crossing. The driver pin reaches 1.65 V and the output pin 1.63 V, and the source keeps at least 0.71 V across its output device. At 120 % the output reference device keeps 0.29 V of VCE under drive at slow_hot and 0.18 V at skew_fast_hot; it saturates, and the first time point fails, from about 138 % (Krivane design notes, note 31).

## 12. Not Run

The following were not run, and nothing above stands for them.

- The function bench (gain and spurs under drive) at the crossings. The pcomp runs at fast_hot_low and skew_fast_hot print a spur figure under drive there.
- pcomp at the other crossings, pcomp with levels longer than 1.5 ns at fast_hot_low and skew_fast_hot, and pcomp or function at any sweep point, so the strap, emitter-return and feed sweeps are quiescent only.
- The strap, emitter-return, feed and winding sweeps at corners other than fast_cold (tt for the windings); the supply sweep ran at all four.
- The loop and enable benches in the strap, emitter-return, feed and winding sweeps.
- Any of these runs with the cells' own path estimates of layout/estimate.py: the per-cell copy of the schematic core runs idle and negres at fast_cold only (`make percell`, datasheet, section 11.1).
- Sections 2 and 4 to 9 on the present netlist, and the crossings other than fast_hot_low and skew_fast_hot through pcomp.
- The reference tolerance runs at any corner other than slow_hot and skew_fast_hot, and with both references off nominal at once.
- Any run with the driver extracted, because the driver is not drawn. Every figure above carries the driver's schematic wire-load estimates.
