# Krivane Runs Outside CI

Krivane is judged in CI at the four corners of the specification (tt, slow_hot, slow_cold and fast_cold). The runs recorded here take the same PA to crossings of the specification's ranges that no locked corner covers, and sweep the lumped estimates that extraction cannot give (Krivane 60 GHz Power Amplifier: Architecture, sections 3.2 and 6, called Architecture below). Every figure is from the PA with the extracted output_core (capacitance-only extraction by Magic) and the schematic driver, and every figure comes from `signoff sim` through the make target named beside it. The outside targets build the layout first (`make layout`). Each run uses the kit's corner libraries and seed 1, so a rerun reproduces it exactly.

The configuration runs/outside.toml includes the project's sign-off configuration, so the benches, their post steps, the extracted output_core and the rows that judge them are those of CI. It adds the crossing corners and stays outside signoff/, where CI would run it. The sweeps move instance parameters of the krivane subcircuit through parameters of the sparam, idle, loop and enable benches. Their defaults are the netlist's values (5 pH strap, 10 pH and 0.3 ohm emitter return, 50 pH feed, winding scale 1, 200 pH at the vcc pin), so the CI netlist is unchanged, and a unit test holds the defaults to the top's. Every run recorded here was made on 2026-12-23 on the compact output core, with its odd-mode resistors, the 830 uA output reference (1.2 kohm reference collector resistor, 29 ohm replica ballast), the present tuning (X1 at 60 GHz, X2 at 40 GHz, X3 at 70 GHz) and the KLU solver.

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

At fast_hot_low the cascode devices have the highest current gain and the most heat, so their avalanche base current is largest there. skew_fast_hot has the same HBT, temperature and supply with the passives at wcs, so pcomp is run there too. The summary figures are given in the next table (extracted compact output_core with the schematic driver, 830 uA output reference, `make crossing_pcomp`, 2026-12-23). The P1dB, PAE and electrothermal rows are stated at slow_hot only, and are judged here for reference.

| Figure | fast_hot_low | skew_fast_hot | Limit |
|---|---|---|---|
| P1dB, p1db_dbm (dBm) | 10.66 | 11.03 | at least 6 at slow_hot |
| PAE at P1dB, pae_p1db_pct (%) | 13.39 | 14.59 | at least 8 at slow_hot |
| Psat, psat_dbm (dBm) | 12.51 | 12.52 | stretch, at least 10 |
| Gain at the first level, gain_lin_db (dB) | 17.11 | 17.96 |  |
| Available input power at P1dB, pin_p1db_dbm (dBm) | -5.45 | -5.93 |  |
| DC power at P1dB, pdc_p1db_mw (mW) | 84.9 | 85.2 |  |
| Idle supply current, icc_idle_ma (mA) | 30.09 | 30.42 |  |
| Largest spur beside the carrier, spur_dbc (dBc) | -89.0 | -89.9 |  |
| Electrothermal loop gain at the top level, etherm_gain_top | 0.189 | 0.187 | at most 0.4 at slow_hot |
| BVCEO margin, bvceo_margin_v (V) | -2.37 | -2.38 |  |
| BVCBO margin, bvcbo_margin_v (V) | 0.379 | 0.349 |  |

The stress figures of each level at fast_hot_low are given in the next table (same run). VCE and VCB are peak values over the level. A cascode base current is the time-averaged sum over a half's cascode devices, positive into the base. Only the p half is given.

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Driver cascode base (uA) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -12.89 | 17.11 | 75.4 | 1.92 | 1.16 | 0.519 | 0.90 | 2.00 | -17.2 | 1.312 |
| 1 | -21 | -3.90 | 17.10 | 75.7 | 2.12 | 1.37 | 0.501 | 0.92 | 2.05 | -28.9 | 1.316 |
| 2 | -18 | -0.91 | 17.09 | 76.0 | 2.24 | 1.50 | 0.493 | 0.93 | 2.11 | -40.7 | 1.319 |
| 3 | -15 | 2.05 | 17.05 | 76.6 | 2.42 | 1.69 | 0.480 | 0.95 | 2.22 | -60.6 | 1.325 |
| 4 | -12 | 4.98 | 16.98 | 77.9 | 2.66 | 1.95 | 0.464 | 0.97 | 2.46 | -89.0 | 1.334 |
| 5 | -9 | 7.83 | 16.83 | 80.3 | 2.99 | 2.30 | 0.440 | 1.01 | 2.92 | -116.6 | 1.344 |
| 6 | -6 | 10.42 | 16.42 | 84.2 | 3.42 | 2.78 | 0.398 | 1.07 | 3.83 | -100.9 | 1.338 |
| 7 | -3 | 11.73 | 14.73 | 88.0 | 3.69 | 3.15 | 0.316 | 1.20 | 5.43 | -23.2 | 1.301 |
| 8 | 0 | 12.24 | 12.24 | 93.6 | 3.75 | 3.32 | 0.269 | 1.38 | 7.63 | 18.5 | 1.280 |
| 9 | 3 | 12.51 | 9.51 | 101.6 | 3.77 | 3.42 | 0.245 | 1.54 | 10.66 | 33.6 | 1.267 |

The same figures at skew_fast_hot are given in the next table (same target).

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Driver cascode base (uA) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -12.04 | 17.96 | 76.2 | 1.93 | 1.17 | 0.512 | 0.90 | 2.04 | -17.7 | 1.311 |
| 1 | -21 | -3.04 | 17.96 | 76.5 | 2.15 | 1.40 | 0.494 | 0.92 | 2.09 | -32.3 | 1.317 |
| 2 | -18 | -0.05 | 17.95 | 76.8 | 2.29 | 1.55 | 0.488 | 0.93 | 2.15 | -46.6 | 1.323 |
| 3 | -15 | 2.93 | 17.93 | 77.6 | 2.48 | 1.75 | 0.477 | 0.95 | 2.27 | -69.9 | 1.333 |
| 4 | -12 | 5.88 | 17.88 | 79.1 | 2.75 | 2.04 | 0.463 | 0.98 | 2.50 | -101.0 | 1.350 |
| 5 | -9 | 8.77 | 17.77 | 81.8 | 3.12 | 2.44 | 0.445 | 1.02 | 2.98 | -123.7 | 1.368 |
| 6 | -6 | 11.01 | 17.01 | 85.1 | 3.55 | 2.93 | 0.384 | 1.09 | 3.95 | -76.5 | 1.343 |
| 7 | -3 | 11.92 | 14.92 | 88.5 | 3.73 | 3.23 | 0.294 | 1.23 | 5.54 | -8.2 | 1.290 |
| 8 | 0 | 12.31 | 12.31 | 93.9 | 3.77 | 3.37 | 0.251 | 1.41 | 7.78 | 23.2 | 1.267 |
| 9 | 3 | 12.52 | 9.52 | 101.3 | 3.78 | 3.45 | 0.230 | 1.55 | 10.70 | 32.0 | 1.252 |

The output cascode's base current is reversed by avalanche already at idle (about -17 uA a half) and is most negative at -9 dBm (-116.6 uA in the p half at fast_hot_low, -123.7 uA at skew_fast_hot). The two halves then push about 233 and 247 uA into the output stage's cascode-base network, whose follower has a 4.7 kohm pull-down of about 300 uA, so the follower stays on: cb2_p moves between 1.267 and 1.344 V at fast_hot_low and between 1.252 and 1.368 V at skew_fast_hot, against 1.31 V at idle. This is nearer the pull-down's current than on the first core (165 and 174 uA), because the compact core runs 830 uA of reference against 650 uA. Above -6 dBm the lower devices run out of VCE (lowest 0.40 and 0.38 V at -6 dBm and falling), and the base current turns back towards zero.

The output cascode's peak VCB stays below BVCBO (3.8 V) at every level at both crossings, with 3.42 V at fast_hot_low and 3.45 V at skew_fast_hot at the +3 dBm top level, so these crossings no longer bound the absolute maximum input power; fast_cold does (datasheet, section 9). The peak VCE exceeds BVCEO (1.4 V) even at idle (1.92 and 1.93 V), which the low-impedance cascode base allows (Krivane design notes, note 11). The driver's cascode also sits above BVCEO at idle (1.66 and 1.67 V) and reaches 2.20 and 2.22 V at the top level. The largest spurs (-89.0 and -89.9 dBc) stay far inside the -40 dBc that the project holds the function bench to, and the electrothermal loop gain stays at 0.189 or below against the 0.4 held at slow_hot.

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

## 10. Not Run

The following were not run, and nothing above stands for them.

- The function bench (gain and spurs under drive) at the crossings. The pcomp runs at fast_hot_low and skew_fast_hot print a spur figure under drive there.
- pcomp at the other crossings, pcomp with levels longer than 1.5 ns at fast_hot_low and skew_fast_hot, and pcomp or function at any sweep point, so the strap, emitter-return and feed sweeps are quiescent only.
- The strap, emitter-return, feed and winding sweeps at corners other than fast_cold (tt for the windings); the supply sweep ran at all four.
- The loop and enable benches in the strap, emitter-return, feed and winding sweeps.
- Any of these runs with the cells' own path estimates of layout/estimate.py: the per-cell copy of the schematic core runs idle and negres at fast_cold only (`make percell`, datasheet, section 11.1).
- Any run with the driver extracted, because the driver is not drawn. Every figure above carries the driver's schematic wire-load estimates.
