# Krivane Runs Outside CI

Krivane is judged in CI at the four corners of the specification (tt, slow_hot, slow_cold and fast_cold). The runs recorded here take the same PA to crossings of the specification's ranges that no locked corner covers, and sweep the lumped estimates that extraction cannot give (Krivane 60 GHz Power Amplifier: Architecture, sections 3.2 and 6, called Architecture below). Every figure is from the PA with the extracted output_core (capacitance-only extraction by Magic) and the schematic driver, and every figure comes from `signoff sim` through the make target named beside it. The outside targets build the layout first (`make layout`). Each run uses the kit's corner libraries and seed 1, so a rerun reproduces it exactly.

The configuration runs/outside.toml includes the project's sign-off configuration, so the benches, their post steps, the extracted output_core and the rows that judge them are those of CI. It adds the crossing corners and stays outside signoff/, where CI would run it. The sweeps move instance parameters of the krivane subcircuit through parameters of the sparam, idle, loop and enable benches. Their defaults are the netlist's values (5 pH strap, 10 pH and 0.3 ohm emitter return, 50 pH feed, winding scale 1, 200 pH at the vcc pin), so the CI netlist is unchanged, and a unit test holds the defaults to the top's. The X3 values at 60 GHz are 354.4 pH and 135.6 pH and the output reference is 650 uA in every run. The sweeps of sections 4 to 7 were run before the output core's bias change of note 19 of the Krivane design notes (1.9 kohm reference collector resistor, 23 ohm replica ballast, 7 kohm follower pull-down), and are not run again since. The crossings of sections 2 and 3 were run again after it.

## 1. Commands

The runs are repeated by the make targets in the next table. `make -k -j3 outside` runs all of them with one ngspice thread each and at most three at once. Each target keeps its runs in build/outside/TARGET and prints its figures, the rows judged at each run, and for the sweeps the output reflection and the idle spectra of every point (meas.detail). A target exits non-zero when a locked row or a row of the project is missed at one of its runs. The two strap targets, whose upper points are meant to find the failure, therefore exit non-zero. A missed stretch row does not change the exit status.

| Target | Benches | Corner | What is moved |
|---|---|---|---|
| `crossing_slow_cold` | sparam, loop, enable, idle | slow_cold | locked corner, slow and cold |
| `crossing_fast_hot_low` | sparam, loop, enable, idle | fast_hot_low | |
| `crossing_skew_slow_hot`, `crossing_skew_slow_cold` | sparam, loop, enable, idle | skew_slow_hot, skew_slow_cold | |
| `crossing_skew_fast_cold`, `crossing_skew_fast_hot` | sparam, loop, enable, idle | skew_fast_cold, skew_fast_hot | |
| `crossing_pcomp` | pcomp, every level's figures | fast_hot_low, skew_fast_hot | |
| `sweep_strap` | sparam, idle | fast_cold | each half's cascode-base strap, 0 to 60 pH |
| `sweep_strap_edge` | sparam, idle | fast_cold | the strap at 12.5, 15, 17.5 and 35 pH |
| `sweep_emitter` | sparam, idle | fast_cold | each half's emitter return, 0 to 20 pH and 0 to 2 ohm |
| `sweep_supply` | sparam, idle, loop, enable | fast_cold | inductance at the vcc pin, 0 to 1 nH |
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

In the kit, the HBT's wcs corner raises the junction capacitances by 13 to 17 %, the transit time by 11 % and the emitter and base resistances by 12 to 27 %, and bcs moves them the other way. The rppd sheet resistance is 234, 260 and 286 ohm/sq at bcs, typical and wcs, and the MIM capacitance moves by 10 % either way. The rppd resistors set the gain (the driver's 10 ohm degeneration, 200 ohm across its bases and 460 ohm across its collectors), the output ballast, the output reference's collector resistor and the bypass dampers, and the MIM capacitors form every bypass. The extracted output_core carries the wiring capacitance of its drawn nets at every corner.

The skew corners pair each HBT corner with the opposite passive corner. A slow HBT with low rppd resistance is worst for the gain rows, because its gm and fT are lowest and the heavier loading of the X1 secondary and the X2 primary takes more of its gain than the lower degeneration gives back. Gain is lowest hot and at the lowest supply (as at slow_hot), so skew_slow_hot is its worst case. A fast HBT with high rppd resistance is worst for the stability and bias-loop rows, because its gain and loop crossover are highest. Gain is highest cold and at the highest supply (as at fast_cold), so skew_fast_cold is its worst case. The short benches are cheap, so each skew is also run at the other temperature end with its supply (skew_slow_cold and skew_fast_hot).

### 2.2 Results

The crossings were run twice. The first run found the output reference device in saturation at skew_fast_hot (below), and the output core was changed: the reference's collector resistor from 1.9 to 1.4 kohm, its replica ballast from 23 to 31 ohm and the cascode-base follower's pull-down from 7 to 4.7 kohm (Krivane design notes, note 19). The crossings and the pcomp crossings were then run again on the changed core. The figures of the four short benches at each crossing are given in the next table (extracted output_core with the schematic driver, `make crossings`, second run). The limits are those of the locked rows and the project's rows. pdc_quiescent is judged at tt only, and its value is printed for reference, as are the idle supply current and the output mirror's loop gain.

| Figure | Limit | slow_cold | fast_hot_low | skew_slow_hot | skew_slow_cold | skew_fast_cold | skew_fast_hot |
|---|---|---|---|---|---|---|---|
| Sdd21 at 60 GHz, s21_60g_db (dB) | at least 10 | 19.67 | 19.08 | 13.53 | 19.53 | 24.44 | 19.63 |
| Droop 56 to 64 GHz, band_droop_db (dB) | at most 3 | 0.85 | 1.02 | 1.37 | 0.92 | 1.62 | 1.14 |
| Lowest differential K, k_diff_min | above 1 | 258 | 445 | 484 | 311 | 293 | 398 |
| Lowest common-mode K, k_common_min | above 1 | 54754 | 45736 | 135827 | 51453 | 17747 | 44934 |
| Lower loop margin, pm_deg (deg) | at least 45 | 93.4 | 106.6 | 118.0 | 102.5 | 85.2 | 95.8 |
| Output mirror loop gain, t0_2_db (dB) |  | 67.0 | 62.4 | 53.9 | 66.0 | 74.0 | 62.9 |
| Bias overshoot, overshoot_pct (%) | at most 10 | 3.16 | 1.82 | 1.93 | 3.62 | 2.55 | 1.01 |
| Turn-on time, t_on_ns (ns) | at most 200 | 8.06 | 5.12 | 4.96 | 6.50 | 8.13 | 6.62 |
| Ring-down after a kick, ringdown_ns (ns) | at most 1 | 0.168 | 0.291 | 0.301 | 0.234 | 0.149 | 0.199 |
| Idle supply drift, icc_drift_pct (%) | at most 0.1 | 9.4e-07 | 4.0e-07 | 6.3e-06 | 6.0e-08 | 1.0e-07 | 1.9e-05 |
| Idle supply current, icc_ma (mA) |  | 24.61 | 25.72 | 25.47 | 24.87 | 25.45 | 25.89 |
| Quiescent power, pdc_mw (mW) | at most 80 at tt | 62.0 | 64.7 | 64.1 | 69.3 | 70.8 | 65.1 |
| Droop 54 to 66 GHz, wide_droop_db (dB) | stretch, at most 3 | 1.66 | 1.57 | 2.29 | 1.74 | 2.27 | 1.67 |
| Highest Sdd11 57 to 63 GHz, sdd11_max_db (dB) | stretch, at most -8 | -5.55 | -5.56 | -6.32 | -5.58 | -4.66 | -5.29 |
| Bandwidth gained, bw_gain_ghz (GHz) | stretch | 10.42 | 10.44 | 10.75 | 9.69 | 8.42 | 10.59 |

Every locked row and every row of the project is met at every crossing. The input-match goal is missed at every crossing, by 1.68 dB at skew_slow_hot and by up to 3.34 dB at skew_fast_cold.

In the first run, with the 1.9 kohm collector resistor, skew_fast_hot missed idle_settled with 0.311 % against 0.1 %. The output mirror's loop gain there was 5.6 dB, against 52.6 to 74.0 dB at the other crossings, and the idle supply current was 28.46 mA. The reference's collector resistor is an rppd resistor, and at wcs with the 650 uA reference it dropped nearly all of the headroom that the two VBE of the mirror leave at 125 C, so the reference device saturated and the mirror no longer regulated the RF cells. With the 1.4 kohm resistor the output mirror's loop gain there is 62.9 dB, the idle supply current 25.89 mA and the drift 1.9e-5 %.

The lowest Sdd21 of all runs is 13.53 dB at skew_slow_hot. It keeps 3.53 dB over the row and 0.53 dB over the 13 dB that the gain budget holds at slow_hot (Architecture, section 4). Its wide droop of 2.29 dB is the largest of the crossings and its peak lies lowest, because the slow HBT's larger junction capacitance pulls the node resonances down. The largest droop from 56 to 64 GHz is found at skew_fast_cold instead (1.62 dB), where the fast HBT's smaller junction capacitance pushes the peak up.

The lowest loop margin is 85.2 degrees at skew_fast_cold, in the driver's loop, whose gain is highest there because of the fast HBT. The highest Sdd11 (-4.66 dB) and the least bandwidth gained (8.42 GHz) are also found at skew_fast_cold.

## 3. Compression Fast and Hot at the Lowest Supply

At fast_hot_low the cascode devices have the highest current gain and the most heat, so their avalanche base current is largest there. skew_fast_hot has the same HBT, temperature and supply with rhigh at wcs, which gives the weakest pull-down of the cascode-base followers, so pcomp is run there too. The summary figures are given in the next table (extracted output_core with the schematic driver, `make crossing_pcomp`, second run). The P1dB, PAE and electrothermal rows are stated at slow_hot only, and are judged here for reference.

| Figure | fast_hot_low | skew_fast_hot | Limit |
|---|---|---|---|
| P1dB, p1db_dbm (dBm) | 10.04 | 10.42 | at least 6 at slow_hot |
| PAE at P1dB, pae_p1db_pct (%) | 13.09 | 14.19 | at least 8 at slow_hot |
| Psat, psat_dbm (dBm) | 12.83 | 12.89 | stretch, at least 10 |
| Gain at the first level, gain_lin_db (dB) | 19.08 | 19.64 | |
| Available input power at P1dB, pin_p1db_dbm (dBm) | -8.04 | -8.22 | |
| DC power at P1dB, pdc_p1db_mw (mW) | 75.9 | 76.6 | |
| Idle supply current, icc_idle_ma (mA) | 25.72 | 25.89 | |
| Largest spur beside the carrier, spur_dbc (dBc) | -86.3 | -90.5 | |
| Electrothermal loop gain at the top level, etherm_gain_top | 0.131 | 0.127 | at most 0.4 at slow_hot |
| BVCEO margin, bvceo_margin_v (V) | -2.76 | -2.79 | |
| BVCBO margin, bvcbo_margin_v (V) | -0.018 | -0.053 | |

The stress figures of each level at fast_hot_low are given in the next table (same run). VCE and VCB are peak values over the level. A cascode base current is the time-averaged sum over a half's cascode devices, positive into the base. The two halves agree within 2 uA at every level, so only the p half is given.

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Driver cascode base (uA) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -10.92 | 19.08 | 64.7 | 1.94 | 1.20 | 0.532 | 0.90 | 1.97 | -18.0 | 1.314 |
| 1 | -21 | -1.96 | 19.04 | 65.3 | 2.20 | 1.47 | 0.510 | 0.93 | 2.01 | -31.8 | 1.317 |
| 2 | -18 | 0.99 | 18.99 | 65.9 | 2.37 | 1.65 | 0.499 | 0.94 | 2.06 | -44.3 | 1.321 |
| 3 | -15 | 3.91 | 18.91 | 67.2 | 2.59 | 1.89 | 0.482 | 0.96 | 2.15 | -62.1 | 1.326 |
| 4 | -12 | 6.73 | 18.73 | 69.6 | 2.91 | 2.22 | 0.456 | 0.99 | 2.35 | -80.1 | 1.331 |
| 5 | -9 | 9.42 | 18.42 | 74.1 | 3.33 | 2.69 | 0.414 | 1.03 | 2.78 | -82.7 | 1.333 |
| 6 | -6 | 11.36 | 17.36 | 79.8 | 3.77 | 3.21 | 0.333 | 1.10 | 3.78 | -41.1 | 1.315 |
| 7 | -3 | 12.23 | 15.23 | 85.7 | 4.02 | 3.54 | 0.271 | 1.23 | 5.33 | 11.5 | 1.288 |
| 8 | 0 | 12.62 | 12.62 | 92.8 | 4.11 | 3.71 | 0.240 | 1.41 | 7.70 | 42.1 | 1.270 |
| 9 | 3 | 12.83 | 9.83 | 101.4 | 4.16 | 3.82 | 0.225 | 1.57 | 11.11 | 53.1 | 1.260 |

The same figures at skew_fast_hot are given in the next table (same target).

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Driver cascode base (uA) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -10.36 | 19.64 | 65.1 | 1.95 | 1.21 | 0.527 | 0.90 | 2.02 | -18.6 | 1.313 |
| 1 | -21 | -1.40 | 19.60 | 65.8 | 2.23 | 1.50 | 0.505 | 0.93 | 2.05 | -34.8 | 1.318 |
| 2 | -18 | 1.57 | 19.57 | 66.4 | 2.41 | 1.69 | 0.495 | 0.95 | 2.08 | -48.9 | 1.324 |
| 3 | -15 | 4.48 | 19.48 | 67.8 | 2.65 | 1.94 | 0.479 | 0.97 | 2.16 | -68.6 | 1.332 |
| 4 | -12 | 7.32 | 19.32 | 70.5 | 2.98 | 2.30 | 0.455 | 1.00 | 2.33 | -87.0 | 1.342 |
| 5 | -9 | 9.99 | 18.99 | 75.2 | 3.44 | 2.81 | 0.412 | 1.04 | 2.75 | -83.6 | 1.344 |
| 6 | -6 | 11.64 | 17.64 | 80.4 | 3.85 | 3.31 | 0.320 | 1.12 | 3.70 | -31.7 | 1.315 |
| 7 | -3 | 12.35 | 15.35 | 85.9 | 4.07 | 3.60 | 0.261 | 1.25 | 5.28 | 16.2 | 1.278 |
| 8 | 0 | 12.69 | 12.69 | 92.6 | 4.15 | 3.75 | 0.232 | 1.43 | 7.61 | 42.8 | 1.257 |
| 9 | 3 | 12.89 | 9.89 | 100.7 | 4.19 | 3.85 | 0.219 | 1.59 | 10.82 | 52.6 | 1.246 |

The output cascode's base current is reversed by avalanche already at idle (about -18 uA a half). It is most negative at -9 dBm at fast_hot_low (-82.7 uA in the p half) and at -12 dBm at skew_fast_hot (-87.0 uA). The two halves then push about 165 and 174 uA into the output stage's cascode-base network, whose follower has a 4.7 kohm pull-down of about 300 uA, so the follower stays on and the cascode bases rise by at most 19 and 31 mV. In the first run, with the 7 kohm pull-down of about 200 uA and the unregulated output bias at skew_fast_hot, the two halves pushed about 230 uA there and cut the follower off. Above -6 dBm the lower devices run out of VCE (lowest 0.33 and 0.32 V and falling), the collector swing grows no further, and the base current turns positive again from -3 dBm on.

The output cascode's peak VCB first exceeds BVCBO (3.8 V) at the +3 dBm top level at both crossings, with 3.82 V at fast_hot_low and 3.85 V at skew_fast_hot. At 0 dBm it reaches 3.71 and 3.75 V. The absolute maximum input power must therefore be stated below +3 dBm. The peak VCE exceeds BVCEO (1.4 V) even at idle (1.94 and 1.95 V), which the low-impedance cascode base allows (Krivane design notes, note 11). The driver's cascode also sits above BVCEO at idle (1.67 V) and reaches 2.23 and 2.25 V at the top level, while its peak VCB stays at 1.59 V or below, well under BVCBO. The largest spurs (-86.3 and -90.5 dBc) stay more than 46 dB inside the -40 dBc that the project holds the function bench to, and the electrothermal loop gain stays at 0.131 or below against the 0.4 held at slow_hot.

## 4. Cascode-Base Strap

Each half's strap estimate is 5 pH (Architecture, section 3.2), and both stages' straps move together here. The figures are given in the next table (extracted output_core with the schematic driver, fast_cold, `make sweep_strap` for 0, 10, 20, 30, 40 and 60 pH, `make sweep_strap_edge` for 12.5, 15, 17.5 and 35 pH, and `make sweep_supply` at 200 pH for the estimate). The highest Sdd22 over 1 to 110 GHz, the band where K_diff is below 1, and the differential output after the last kick (14.6 to 18 ns) come from meas.detail of the same runs. Up to 12.5 pH the slowest response that the idle bench fits is the 10 GHz high-pass of its own figure, not a mode of the PA, and from 15 to 20 pH it is a well-damped response near 13.8 GHz, and a line below 1 GHz after the last kick is the window's own. The input-match goal is missed at every point (-4.99 to -4.65 dB), as at fast_cold without a change, and is left out of the last column.

| Strap (pH) | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | K_diff below 1 (GHz) | Highest Sdd22 (dB, at GHz) | k_common_min | ringdown_ns (ns) | ringdown_q, at ringdown_ghz | Output after the last kick (mV pp, at GHz) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 23.11 | 0.92 | 1.45 | 443 | | -0.08 at 1 | 19497 | 0.246 | 4.0 at 10.0 | 0.0002 | none |
| 5 (estimate) | 23.79 | 1.51 | 2.17 | 319 | | -0.08 at 1 | 17951 | 0.204 | 1.6 at 10.0 | 0.0001 | none |
| 10 | 24.58 | 2.38 | 3.19 | 121 | | -0.08 at 1 | 16546 | 0.206 | 1.6 at 10.0 | 0.001 | band_54_66 (stretch) |
| 12.5 | 25.01 | 2.97 | 3.86 | 38.6 | | -0.08 at 1 | 15948 | 0.196 | 1.4 at 10.0 | 0.003 | band_54_66 (stretch) |
| 15 | 25.47 | 3.70 | 4.67 | -21.4 | 53 to 63.5 | 0.24 at 60 | 15461 | 0.183 | 1.6 at 13.8 | 0.008 at 65.9 | k_diff, gain_flatness, band_54_66 |
| 17.5 | 25.97 | 4.58 | 5.64 | -61.6 | 50 to 71 | 1.44 at 64.5 | 15113 | 0.177 | 1.5 at 13.8 | 0.020 at 66.2 | k_diff, gain_flatness, band_54_66 |
| 20 | 26.50 | 5.69 | 6.84 | -87.2 | 48.5 to 76 | 3.31 at 65.5 | 14966 | 0.175 | 1.5 at 13.8 | 0.045 at 66.2 | k_diff, gain_flatness, band_54_66 |
| 30 | 28.88 | 15.23 | 16.73 | -117.3 | 45.5 to 84.5 | 16.07 at 65.5 | 18040 | 0.516 | 21.9 at 65.2 | 0.84 at 65.3 | k_diff, gain_flatness, band_54_66 |
| 35 | 30.04 | 30.32 | 31.98 | -115.1 | 44.5 to 83.5 | 32.44 at 64.5 | 18731 | 3.5 | -224 at 64.4 | 1645 at 64.4 | k_diff, gain_flatness, band_54_66, ringdown |
| 40 | 30.71 | 12.62 | 14.40 | -109.5 | 44 to 82 | 15.82 at 63.5 | 16769 | 3.5 | -4131 at 62.6 | 2717 at 62.6 | k_diff, gain_flatness, band_54_66, ringdown, idle_settled (6.28 %) |
| 60 | 25.51 | 3.50 | 5.70 | -83.5 | 42.5 to 72.5 | 6.02 at 59 | 4805 | 3.5 | -17835 at 56.1 | 3075 at 55.9 | k_diff, gain_flatness, band_54_66, ringdown, idle_settled (0.53 %), pdc_quiescent (81.9 mW) |

The strap estimate holds. At the estimate the droop is 1.51 dB and K_diff 319. At twice the estimate (10 pH), which the negative-resistance criterion of Architecture, section 3.2 names, every locked row still holds (K_diff 121, droop 2.38 dB), but the stretch droop from 54 to 66 GHz is 3.19 dB and misses its 3 dB goal by 0.19 dB. At 12.5 pH the droop is 2.97 dB, 0.03 dB inside its row. The locked rows are first missed at 15 pH, three times the estimate: K_diff falls to -21.4 (below 1 from 53 to 63.5 GHz) and the droop reaches 3.70 dB, 0.70 dB over the row. The cause is the one that the design notes give for the output cascode (Krivane design notes, note 3): an inductive cascode base turns into a negative resistance of about w^2 Lb / wT at the cascode emitter, and between 12.5 and 15 pH it outweighs the positive real part there. The output port then reflects with gain (Sdd22 above 0 dB from 15 pH on) and Sdd21 peaks near 65 GHz, which is what the droop rows see. The droop at the estimate already uses half of its row, so it reaches 3 dB between 12.5 and 15 pH, at the same strap as K_diff.

With the ports terminated in 50 ohm the PA stays stable beyond the point where K fails, because K also counts loads that the 50 ohm ports do not present. The idle bench reads 0.17 to 0.25 ns up to 20 pH and 0.52 ns at 30 pH, where a differential mode at 65.2 GHz has a Q of 22. Between 30 and 35 pH that mode crosses into the right half-plane, so the ring-down row is first missed at 35 pH, where a kick grows into a differential oscillation at 64.4 GHz of 1.65 V peak to peak at the output. At 40 pH the PA already oscillates at 62.6 GHz before the first kick (2.7 V peak to peak at the output), its supply current rises from 24.0 to 25.3 mA and still drifts by 6.28 % across the quiet window, so idle_settled is also missed. At 60 pH it oscillates at 55.9 GHz from the start (3.1 V peak to peak), the supply current reaches 29.7 mA and drifts by 0.53 %, and the quiescent power is 81.9 mW, which the sign-off tool prints as missed against 80 mW although the specification states that row at tt only. K_common stays at 4805 or above at every point.

## 5. Emitter Return

Each half's emitter return (lemit and remit, estimated at 10 pH and 0.3 ohm) was moved in both stages together. The figures are given in the next table (extracted output_core with the schematic driver, fast_cold, `make sweep_emitter`, and `make sweep_supply` at 200 pH for the estimate).

| lemit (pH) | remit (ohm) | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | k_common_min | ringdown_ns (ns) | Idle supply, icc_ma (mA) | pdc_mw (mW) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 27.07 | 0.75 | 1.11 | 104 | 13690 | 0.210 | 24.90 | 69.4 |
| 0 | 1 | 26.15 | 0.74 | 1.14 | 86.0 | 15329 | 0.176 | 22.28 | 62.5 |
| 0 | 2 | 25.26 | 0.79 | 1.25 | 77.9 | 16973 | 0.154 | 20.32 | 57.5 |
| 10 | 0 | 24.02 | 1.51 | 2.17 | 337 | 17438 | 0.209 | 24.90 | 69.4 |
| 10 | 0.3 (estimate) | 23.79 | 1.51 | 2.17 | 319 | 17951 | 0.204 | 24.02 | 67.1 |
| 10 | 1 | 23.27 | 1.50 | 2.18 | 285 | 19157 | 0.175 | 22.28 | 62.5 |
| 10 | 2 | 22.55 | 1.52 | 2.23 | 249 | 20893 | 0.157 | 20.32 | 57.5 |
| 20 | 0 | 20.93 | 1.90 | 2.69 | 473 | 26369 | 0.226 | 24.90 | 69.4 |
| 20 | 1 | 20.34 | 1.91 | 2.71 | 436 | 27989 | 0.212 | 22.28 | 62.5 |
| 20 | 2 | 19.76 | 1.94 | 2.76 | 402 | 29598 | 0.172 | 20.32 | 57.5 |

Every locked row and every row of the project holds at every point, and the stretch droop from 54 to 66 GHz stays within 3 dB (2.76 dB at 20 pH and 2 ohm). The input-match goal is missed at every point (-5.00 to -4.82 dB). The emitter inductance degenerates both stages at 60 GHz (about 3.8 ohm of reactance at 10 pH), so it takes about 3 dB of Sdd21 from 0 to 10 pH, doubles the droop and moves the peak from 62.5 to 64 GHz over the sweep. Without it the lowest K_diff is 77.9 (at 2 ohm), still far above 1. The return resistance is not seen by either stage's mirror replica, so it moves the bias (Architecture, section 3.2): from 0 to 2 ohm the idle supply current falls by 4.6 mA. The power rows were not run with a changed return, so an estimate above about 1 ohm must be carried into the P1dB and PAE budget at slow_hot before it is accepted.

## 6. Supply Feed

### 6.1 Source at the vcc pin

Every bench feeds the vcc pin through 200 pH and 0.5 ohm. The inductance was swept from 0 to 1 nH with the 0.5 ohm kept. The figures are given in the next table (extracted output_core with the schematic driver, fast_cold, `make sweep_supply`). Sdd21, the droop and K_diff do not move with the feed, because the differential mode does not reach the taps (23.79 dB, 1.51 dB and 319 at every point). The vcc settling time is the longest unfiltered time for the vcc pin to fall 40 dB below its peak after a kick, and the line is the strongest one at the pin after the last kick (meas.detail). With no inductance the source holds the pin within a fraction of a microvolt, so neither is given there.

| Inductance (nH) | k_common_min | ringdown_ns (ns) | ringdown_q | pm_deg (deg) | Output loop margin, pm2_deg (deg) | overshoot_pct (%) | t_on_ns (ns) | vcc settling (ns) | vcc line (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 908360 | 0.146 | 1.10 | 88.6 | 88.6 | 3.93 | 6.48 | held by the source | |
| 0.2 | 17951 | 0.204 | 1.55 | 88.0 | 88.0 | 3.92 | 6.47 | 0.44 | 4.7 |
| 0.4 | 16556 | 0.132 | 0.80 | 93.8 | 99.7 | 3.91 | 6.47 | 0.87 | 3.5 |
| 0.7 | 15965 | 0.143 | 0.84 | 93.8 | 101.7 | 3.91 | 6.47 | 1.32 | 2.6 |
| 1 | 15731 | 0.147 | 0.89 | 93.8 | 100.4 | 3.90 | 6.47 | 1.59 | 2.4 |

Every stability row holds at every point, and the input-match goal is missed at every point (-4.97 dB). The largest inductance at the vcc pin at which K_diff and K_common stay above 1, the ring-down stays within 1 ns, no mode grows and the loop margin stays above 45 degrees is therefore at least 1 nH at fast_cold (`make feed_limit`). The source inductance and the tap bypasses form a damped resonance, which falls from 4.7 GHz at 200 pH to 2.4 GHz at 1 nH, and the pin then settles to 40 dB below its peak in 1.59 ns. This ringing lies below the 10 GHz high-pass of the ring-down figure, so that row does not count it, and it decays. The driver's mirror loop crosses unity at 13.8 GHz, far above it, and its margin does not move. The output mirror's loop crosses between 4.1 and 5.5 GHz and sets the lower margin up to 200 pH (88.0 degrees at the estimate). From 0.4 nH on its margin rises by about 12 degrees, and the driver's 93.8 degrees becomes the lower one.

### 6.2 Feed inside the IP

Each collector tap reaches the vcc pin through a feed estimate of 50 pH and 0.2 ohm. This feed is the only isolation between the taps when the source at the pin is stiff, which is the condition that closed the first cut's common-mode oscillation (Krivane design notes, note 1). It was therefore swept with an ideal source at the pin. The figures are given in the next table (extracted output_core with the schematic driver, fast_cold, `make sweep_feed`).

| Feed a tap (pH) | k_common_min | Highest Scc21, scc21_max_db (dB) | ringdown_ns (ns) | ringdown_q, at ringdown_ghz |
|---|---|---|---|---|
| 0 | 30048 | -20.56 | 0.139 | 7.5 at 78.8 |
| 25 | 310440 | -26.50 | 0.132 | 1.0 at 10.0 |
| 100 | 2719300 | -28.72 | 0.200 | 1.5 at 10.0 |
| 200 | 3259700 | -29.07 | 0.263 | 2.7 at 10.0 |

Every stability row holds, down to taps tied straight to an ideal supply, and the input-match goal is missed at every point (-4.97 dB). The common-mode gain rises as the feed falls (the highest Scc21 from -29.07 dB at 200 pH to -20.56 dB at 0 pH), and the slowest mode at 0 pH (Q of 7.5 at 78.8 GHz) is the least damped of the sweep, but it decays within 0.14 ns. The damped tap bypasses carry this case on their own.

## 7. Transformer Inductance

Every winding inductance of X1, X2 and X3 was scaled together, which moves each node resonance by the inverse square root of the factor (3.7 % up at 0.93, 3.3 % down at 1.07). The figures are given in the next table (extracted output_core with the schematic driver, tt, `make sweep_winding`).

| Scale | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | k_common_min | Peak (GHz) | 3 dB band (GHz) | bw_gain_ghz (GHz) | sdd11_max_db (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0.93 | 19.26 | 1.40 | 2.00 | 331 | 46003 | 63.5 | 50.9 to 73.5 | 9.89 | -5.07 |
| 1 | 20.10 | 0.71 | 1.24 | 335 | 44604 | 61.0 | 48.4 to 70.8 | 10.10 | -5.43 |
| 1.07 | 20.53 | 1.02 | 1.87 | 339 | 43080 | 58.5 | 46.2 to 68.3 | 10.21 | -5.76 |

Every locked row and every row of the project holds at both ends, and the input-match goal is missed at every point. The peak follows the resonances (63.5 and 58.5 GHz), and the droop stays within 1.40 dB because the staggered band is about 22.5 GHz wide. A low winding inductance costs more droop than a high one (1.40 dB at 0.93 against 1.02 dB at 1.07), and its peak at 63.5 GHz sits at the upper edge of the 56 to 64 GHz band. The ends were run at tt only. fast_cold, where the droop is largest on the extracted output_core (1.51 dB, Krivane design notes, note 15), and slow_hot were not run with a scaled winding.

## 8. Settled Levels

`make pcomp-long` runs pcomp at slow_hot with levels of 16 ns in place of 1.5 ns, so each level reaches its thermal steady state. It was run on the present netlist on 2026-12-23 and is compared with the CI run of 2026-12-22 in the next table.

| Level | P1dB (dBm) | PAE at P1dB (%) | Psat (dBm) | Input at P1dB (dBm) |
|---|---|---|---|---|
| 1.5 ns (CI run) | 7.832 | 8.309 | 10.816 | -5.267 |
| 16 ns (`make pcomp-long`) | 7.860 | 8.344 | 10.822 | -5.240 |

The settled levels read 0.03 dB and 0.035 points higher, so the stepped figure of CI is the lower one and no further margin is taken off it.

## 9. Model Records

`make model-records` fits the model afresh at each corner from the same block runs as the model bench (runs/model_records.toml) and drives it through 30 levels of 60 GHz, 1 dB apart from -25 dBm, and through two tones at 59.8 and 60.2 GHz in eight levels 4 dB apart from -35 dBm a tone. Every figure in this section comes from the model, as fitted to the PA with the extracted output_core at that corner, in the run of 2026-12-23. Each corner's whole list of figures is kept in build/records/CORNER.txt. The results are given in the next table.

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| P1dB on the 1 dB grid (dBm) | 9.87 | 8.06 | 8.76 | 11.23 |
| Input at P1dB (dBm) | -9.28 | -4.99 | -9.84 | -11.69 |
| Gain change at +4 dBm (dB) | -11.20 | -7.10 | -12.23 | -14.03 |
| Phase change at +4 dBm (deg) | 1.43 | 0.97 | 1.43 | 1.01 |
| Output a tone where IM3 is -30 dBc (dBm) | 3.98 | 2.15 | 2.84 | 5.30 |
| IM3 at -7 dBm a tone (dBc) | -14.3 | -19.9 | -13.3 | -12.1 |
| Rise of IM3 at the lowest levels (dB/dB) | 3.69 | 4.07 | 4.63 | 4.38 |

Three things limit these records. The model carries almost no AM-PM, because its Rapp curves are real and memoryless, while the transistor PA turns its phase by -26 to -72 degrees at the +3 dBm top level of pcomp (Krivane design notes, note 21). The model bench prints both at every corner. The products of a Rapp curve rise by 2p + 1 dB for every dB of tone, not by 3, so no third-order intercept is taken and the tone power at -30 dBc is given instead. The two-tone figures of the transistors were not run, so the model's IM3 is not checked against them.

On the 1 dB grid the model's P1dB lies 0.07 to 0.26 dB above its P1dB on the pcomp grid (the model bench gives 9.76, 7.83, 8.50 and 11.16 dBm). The compression curve bends upward, and a straight line between levels 3 dB apart reaches 1 dB early, so the pcomp figure of the transistors is likely low by a similar amount. The transistors were not run on a 1 dB grid.

## 10. Not Run

The following were not run, and nothing above stands for them.

- The function bench (gain and spurs under drive) at the crossings. The pcomp runs at fast_hot_low and skew_fast_hot print a spur figure under drive there.
- pcomp at the other crossings, pcomp with levels longer than 1.5 ns at fast_hot_low and skew_fast_hot, and pcomp or function at any sweep point, so the strap, emitter-return and feed sweeps are quiescent only.
- The sweeps at corners other than fast_cold (and tt for the windings), and the winding scale at slow_hot and fast_cold.
- The loop and enable benches in the strap, emitter-return, feed and winding sweeps.
- The sweeps of sections 4 to 7 with the output core's present bias (1.4 kohm reference collector resistor, 31 ohm replica ballast, 4.7 kohm follower pull-down). They were run with the earlier bias only.
- Any run with the driver extracted, because the driver is not drawn. Every figure above carries the driver's schematic wire-load estimates.
