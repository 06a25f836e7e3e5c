# Krivane Runs Outside CI

Krivane is judged in CI at the four corners of the specification (tt, slow_hot, slow_cold and fast_cold). The runs recorded here take the same PA to crossings of the specification's ranges that no locked corner covers, and sweep the lumped estimates that extraction cannot give (Krivane 60 GHz Power Amplifier: Architecture, sections 3.2 and 6, called Architecture below). Every figure is from the schematic, because neither stage is drawn yet, and every figure comes from `signoff sim` through the make target named beside it. Each run uses the kit's corner libraries and seed 1, so a rerun reproduces it exactly.

The configuration runs/outside.toml includes the project's sign-off configuration, so the benches, their post steps and the rows that judge them are those of CI. It adds the crossing corners and stays outside signoff/, where CI would run it. The sweeps move instance parameters of the krivane subcircuit through parameters of the sparam, idle, loop and enable benches. Their defaults are the netlist's values (5 pH strap, 10 pH and 0.3 ohm emitter return, 50 pH feed, winding scale 1, 200 pH at the vcc pin), so the CI netlist is unchanged, and a unit test holds the defaults to the top's.

## 1. Commands

The runs are repeated by the make targets in the next table. `make -k -j3 outside` runs all of them with one ngspice thread each and at most three at once. Each target keeps its runs in build/outside/TARGET and prints its figures, the rows judged at each run, and for the sweeps the output reflection and the idle spectra of every point (meas.detail). A target exits non-zero when a locked row is missed at one of its runs, so the two strap targets, whose upper points are meant to find the failure, exit non-zero.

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

In the kit, the HBT's wcs corner raises the junction capacitances by 13 to 17 %, the transit time by 11 % and the emitter and base resistances by 12 to 27 %, and bcs moves them the other way. The rppd sheet resistance is 234, 260 and 286 ohm/sq at bcs, typical and wcs, and the MIM capacitance moves by 10 % either way. The rppd resistors set the gain (the driver's 10 ohm degeneration, 200 ohm across its bases and 460 ohm across its collectors), the output ballast and the bypass dampers, and the MIM capacitors form every bypass.

The skew corners pair each HBT corner with the opposite passive corner. A slow HBT with low rppd resistance is worst for the gain rows, because its gm and fT are lowest and the heavier loading of the X1 secondary and the X2 primary takes more of its gain than the lower degeneration gives back. Gain is lowest hot and at the lowest supply (as at slow_hot), so skew_slow_hot is its worst case. A fast HBT with high rppd resistance is worst for the stability and bias-loop rows, because its gain and loop crossover are highest. Gain is highest cold and at the highest supply (as at fast_cold), so skew_fast_cold is its worst case. The short benches are cheap, so each skew is also run at the other temperature end with its supply (skew_slow_cold and skew_fast_hot).

### 2.2 Results

The figures of the four short benches at each crossing are given in the next table (schematic, `make crossings`). The limits are those of the locked rows and the project's rows. pdc_quiescent is judged at tt only, and its value is printed for reference.

| Figure | Limit | slow_cold | fast_hot_low | skew_slow_hot | skew_slow_cold | skew_fast_cold | skew_fast_hot |
|---|---|---|---|---|---|---|---|
| Sdd21 at 60 GHz, s21_60g_db (dB) | at least 10 | 20.13 | 19.62 | 13.86 | 19.94 | 25.08 | 20.26 |
| Droop 56 to 64 GHz, band_droop_db (dB) | at most 3 | 0.96 | 0.35 | 1.58 | 1.03 | 0.88 | 0.41 |
| Lowest differential K, k_diff_min | above 1 | 275 | 500 | 527 | 338 | 324 | 445 |
| Lowest common-mode K, k_common_min | above 1 | 32845 | 25602 | 84346 | 30853 | 9318 | 25131 |
| Lower loop margin, pm_deg (deg) | at least 45 | 93.4 | 106.6 | 118.0 | 103.9 | 85.2 | 95.8 |
| Bias overshoot, overshoot_pct (%) | at most 10 | 3.16 | 1.82 | 1.93 | 3.62 | 2.54 | 1.01 |
| Turn-on time, t_on_ns (ns) | at most 200 | 8.58 | 5.51 | 5.37 | 6.91 | 8.71 | 7.44 |
| Ring-down after a kick, ringdown_ns (ns) | at most 1 | 0.151 | 0.284 | 0.287 | 0.227 | 0.132 | 0.212 |
| Idle supply drift, icc_drift_pct (%) | at most 0.1 | 1.0e-6 | 6.0e-6 | 5.5e-6 | 8.6e-6 | 3.5e-7 | 0.0150 |
| Quiescent power, pdc_mw (mW) | at most 80 at tt | 56.8 | 59.6 | 59.3 | 63.5 | 64.3 | 60.5 |
| Droop 54 to 66 GHz, wide_droop_db (dB) | stretch, at most 3 | 1.59 | 0.65 | 2.30 | 1.67 | 1.34 | 0.69 |
| Highest Sdd11 57 to 63 GHz, sdd11_max_db (dB) | stretch, at most -8 | -5.55 | -5.57 | -6.33 | -5.59 | -4.66 | -5.29 |
| Bandwidth gained, bw_gain_ghz (GHz) | stretch | 11.44 | 13.12 | 12.59 | 10.56 | 10.43 | 13.46 |

Every locked row and every row of the project is met at every crossing. The input-match goal is missed at every crossing, as it is at the four corners of CI.

The lowest Sdd21 of all runs is 13.86 dB at skew_slow_hot, against 14.49 dB at slow_hot in CI. It keeps 3.86 dB over the row and 0.86 dB over the 13 dB that the gain budget holds at slow_hot (Architecture, section 4). Its droop of 1.58 dB and wide droop of 2.30 dB are also the largest of the crossings, and its peak lies lowest (55 GHz), because the slow HBT's larger junction capacitance pulls the node resonances down.

The lowest loop margin is 85.2 degrees at skew_fast_cold, against 93.4 degrees at slow_cold in CI. The driver's loop crosses unity at 14.2 GHz there, the highest of any run, because the fast HBT raises its gain (73.6 dB at low frequency against 71.9 dB at fast_cold). The highest Sdd11 is also found there (-4.66 dB). The supply drift at skew_fast_hot (0.015 %) is the largest of the crossings and stays well inside the 0.1 % row.

## 3. Compression Fast and Hot at the Lowest Supply

At fast_hot_low the cascode devices have the highest current gain and the most heat, so their avalanche base current is largest there. skew_fast_hot has the same HBT, temperature and supply with rhigh at wcs, which gives the weakest pull-down of the cascode-base followers, so pcomp was run there too. The summary figures are given in the next table (schematic, `make crossing_pcomp`). The P1dB and PAE rows are stated at slow_hot only, and are judged here for reference.

| Figure | fast_hot_low | skew_fast_hot | Limit |
|---|---|---|---|
| P1dB, p1db_dbm (dBm) | 10.09 | 10.61 | at least 6 at slow_hot |
| PAE at P1dB, pae_p1db_pct (%) | 13.66 | 15.10 | at least 8 at slow_hot |
| Psat, psat_dbm (dBm) | 13.36 | 13.47 | stretch, at least 10 |
| Gain at the first level, gain_lin_db (dB) | 19.60 | 20.25 | |
| Available input power at P1dB, pin_p1db_dbm (dBm) | -8.51 | -8.63 | |
| DC power at P1dB, pdc_p1db_mw (mW) | 73.8 | 75.4 | |
| Idle supply current, icc_idle_ma (mA) | 23.63 | 24.00 | |
| Largest spur beside the carrier, spur_dbc (dBc) | -91.9 | -81.4 | |
| BVCEO margin, bvceo_margin_v (V) | -3.28 | -3.34 | |
| BVCBO margin, bvcbo_margin_v (V) | -0.28 | -0.34 | |

The stress figures of each level at fast_hot_low are given in the next table (same run). VCE and VCB are peak values over the level. A cascode base current is the time-averaged sum over a half's cascode devices, positive into the base. The two halves agree within 0.4 uA at every level, so only the p half is given.

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Driver cascode base (uA) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -10.40 | 19.60 | 59.7 | 1.93 | 1.19 | 0.556 | 0.90 | 1.96 | -15.2 | 1.331 |
| 1 | -21 | -1.46 | 19.54 | 60.5 | 2.21 | 1.48 | 0.534 | 0.93 | 1.99 | -27.1 | 1.334 |
| 2 | -18 | 1.48 | 19.48 | 61.3 | 2.38 | 1.67 | 0.523 | 0.95 | 2.03 | -37.4 | 1.338 |
| 3 | -15 | 4.35 | 19.35 | 63.0 | 2.62 | 1.92 | 0.506 | 0.98 | 2.10 | -51.7 | 1.343 |
| 4 | -12 | 7.12 | 19.12 | 66.3 | 2.96 | 2.28 | 0.482 | 1.01 | 2.26 | -67.1 | 1.349 |
| 5 | -9 | 9.76 | 18.76 | 72.4 | 3.43 | 2.78 | 0.444 | 1.06 | 2.64 | -81.6 | 1.355 |
| 6 | -6 | 11.80 | 17.80 | 80.9 | 4.02 | 3.38 | 0.372 | 1.11 | 3.50 | -62.3 | 1.340 |
| 7 | -3 | 12.71 | 15.71 | 88.9 | 4.38 | 3.75 | 0.305 | 1.21 | 5.50 | -21.7 | 1.302 |
| 8 | 0 | 13.13 | 13.13 | 96.8 | 4.57 | 3.95 | 0.273 | 1.37 | 8.36 | 3.9 | 1.279 |
| 9 | 3 | 13.36 | 10.36 | 105.3 | 4.68 | 4.08 | 0.255 | 1.52 | 11.91 | 22.3 | 1.266 |

The same figures at skew_fast_hot are given in the next table (same target).

| Level | Input (dBm) | Output (dBm) | Gain (dB) | DC power (mW) | Output cascode VCE (V) | Output cascode VCB (V) | Output lower device VCE, lowest (V) | Driver cascode VCB (V) | Driver cascode base (uA) | Output cascode base (uA) | cb2_p (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -30 | -9.75 | 20.25 | 60.7 | 1.94 | 1.20 | 0.550 | 0.91 | 2.00 | -15.9 | 1.330 |
| 1 | -21 | -0.81 | 20.19 | 61.5 | 2.24 | 1.52 | 0.527 | 0.94 | 2.02 | -30.4 | 1.335 |
| 2 | -18 | 2.13 | 20.13 | 62.4 | 2.43 | 1.72 | 0.518 | 0.96 | 2.05 | -42.5 | 1.341 |
| 3 | -15 | 5.01 | 20.01 | 64.2 | 2.69 | 1.99 | 0.503 | 0.99 | 2.10 | -58.8 | 1.351 |
| 4 | -12 | 7.78 | 19.78 | 67.8 | 3.05 | 2.38 | 0.481 | 1.02 | 2.22 | -75.3 | 1.362 |
| 5 | -9 | 10.40 | 19.40 | 74.4 | 3.57 | 2.92 | 0.444 | 1.07 | 2.58 | -86.6 | 1.372 |
| 6 | -6 | 12.13 | 18.13 | 82.5 | 4.13 | 3.50 | 0.357 | 1.13 | 3.50 | -54.0 | 1.341 |
| 7 | -3 | 12.86 | 15.86 | 90.0 | 4.45 | 3.82 | 0.293 | 1.23 | 5.53 | -20.2 | 1.290 |
| 8 | 0 | 13.24 | 13.24 | 97.8 | 4.63 | 4.02 | 0.263 | 1.39 | 8.34 | 4.2 | 1.263 |
| 9 | 3 | 13.47 | 10.47 | 106.6 | 4.74 | 4.14 | 0.245 | 1.54 | 11.61 | 17.7 | 1.249 |

The output cascode's base current is reversed by avalanche already at idle (about -15 uA a half) and is most negative at -9 dBm, with -81.6 uA in the p half at fast_hot_low and -86.6 uA at skew_fast_hot. The two halves then push about 163 and 173 uA into the output stage's cascode-base network, whose follower is sized for about 200 uA of pull-down at typical rhigh. The network still holds the cascode bases, which rise by 24 mV at fast_hot_low and by 42 mV at skew_fast_hot, where the pull-down is weakest. The margin left is not printed, because the follower's own current is not saved by the bench. A reverse current above the pull-down would cut the follower off and leave the cascode bases to rise with the drive. Above -6 dBm the lower devices run out of VCE (lowest 0.37 V and falling), the collector swing grows no further, and the base current turns positive again.

The output cascode's peak VCB exceeds BVCBO (3.8 V) from 0 dBm on at fast_hot_low (3.95 V, with 3.75 V at -3 dBm) and from -3 dBm on at skew_fast_hot (3.82 V). It reaches 4.08 and 4.14 V at the +3 dBm top level. The absolute maximum input power must therefore be stated below -3 dBm. The peak VCE exceeds BVCEO (1.4 V) even at idle (1.93 V), which the low-impedance cascode base allows (Krivane design notes, note 11). The driver's cascode also sits above BVCEO at idle (1.67 V) and reaches 2.18 and 2.20 V at the top level, while its peak VCB stays at 1.54 V or below, well under BVCBO. The spur figure at skew_fast_hot (-81.4 dBc at 59.0 GHz) is 10 dB above that of fast_hot_low and still 41 dB inside the -40 dBc that the project holds the function bench to.

## 4. Cascode-Base Strap

Each half's strap estimate is 5 pH (Architecture, section 3.2), and both stages' straps move together here. The figures are given in the next table (schematic, fast_cold, `make sweep_strap` for 0, 10, 20, 30, 40 and 60 pH, `make sweep_strap_edge` for 12.5, 15, 17.5 and 35 pH, and `make sweep_supply` at 200 pH for the estimate). The highest Sdd22 over 1 to 110 GHz, the band where K_diff is below 1, and the differential output after the last kick (14.6 to 18 ns) come from meas.detail of the same runs. Below 30 pH the slowest response that the idle bench fits is the 10 GHz high-pass of its own figure, not a mode of the PA.

| Strap (pH) | s21_60g_db (dB) | band_droop_db (dB) | k_diff_min | K_diff below 1 (GHz) | Highest Sdd22 (dB, at GHz) | k_common_min | ringdown_ns (ns) | ringdown_q, at ringdown_ghz | Output after the last kick (mV pp, at GHz) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 23.88 | 0.35 | 466 | | -0.08 at 1 | 10389 | 0.203 | 3.5 at 10.0 | 0.00001 | none |
| 5 (estimate) | 24.52 | 0.80 | 349 | | -0.08 at 1 | 9391 | 0.198 | 2.3 at 10.0 | 0.00001 | none |
| 10 | 25.22 | 1.54 | 126 | | -0.08 at 1 | 8591 | 0.197 | 2.3 at 10.0 | 0.0001 | none |
| 12.5 | 25.59 | 2.04 | 40.3 | | -0.08 at 1 | 8275 | 0.199 | 2.4 at 10.0 | 0.0005 | none |
| 15 | 25.98 | 2.65 | -17.3 | 54 to 64.5 | 0.21 at 60.5 | 8027 | 0.196 | 2.3 at 10.0 | 0.002 | k_diff |
| 17.5 | 26.38 | 3.39 | -53.7 | 51 to 72 | 1.17 at 65 | 7847 | 0.193 | 2.2 at 10.0 | 0.005 | k_diff, gain_flatness |
| 20 | 26.80 | 4.27 | -75.7 | 49.5 to 76.5 | 2.59 at 67 | 7744 | 0.193 | 2.2 at 10.0 | 0.014 at 67.9 | k_diff, gain_flatness |
| 30 | 28.56 | 10.26 | -98.9 | 47 to 84 | 11.04 at 67.5 | 7238 | 0.248 | 10.4 at 67.3 | 0.36 at 67.4 | k_diff, gain_flatness |
| 35 | 29.43 | 16.98 | -96.0 | 46 to 85 | 18.81 at 67 | 6014 | 0.558 | 24.4 at 66.6 | 1.28 at 66.5 | k_diff, gain_flatness |
| 40 | 30.16 | 31.08 | -90.7 | 45.5 to 84 | 33.76 at 66 | 4583 | 3.5 | -353 at 131.4 | 1557 at 65.6 | k_diff, gain_flatness, ringdown |
| 60 | 29.44 | 4.12 | -67.8 | 44 to 78.5 | 8.75 at 62.5 | 4.66 | 3.5 | -28900 at 59.7 | 3155 at 59.4 | k_diff, gain_flatness, ringdown, idle_settled (0.39 %) |

The strap estimate holds with margin. At twice the estimate (10 pH), which the negative-resistance criterion of Architecture, section 3.2 names, K_diff is 126 and the droop 1.54 dB. K_diff first falls below 1 between 12.5 and 15 pH, near 60 GHz, and the droop passes 3 dB between 15 and 17.5 pH. The cause is the one that the design notes give for the output cascode (Krivane design notes, note 3): an inductive cascode base turns into a negative resistance of about w^2 Lb / wT at the cascode emitter, and above about 13 pH it outweighs the positive real part there. The output port then reflects with gain (Sdd22 above 0 dB from 15 pH on) and Sdd21 peaks near 67 GHz, which is what the droop row sees.

With the ports terminated in 50 ohm the PA stays stable well beyond the point where K fails, because K also counts loads that the 50 ohm ports do not present. The idle bench reads 0.19 to 0.25 ns up to 30 pH and 0.56 ns at 35 pH, where a differential mode at 66.6 GHz has a Q of 24. Between 35 and 40 pH that mode crosses into the right half-plane. At 40 pH the kick at the output base grows into a differential oscillation at 65.6 GHz of 1.56 V peak to peak at the output, with its second harmonic in common mode at 131 GHz, which is the line that the idle bench fits there. At 60 pH the PA oscillates at 59.4 GHz before the first kick (3.1 V peak to peak at the output), its supply current rises from 22.7 to 28.9 mA, and K_common also falls to 4.7.

## 5. Emitter Return

Each half's emitter return (lemit and remit, estimated at 10 pH and 0.3 ohm) was moved in both stages together. The figures are given in the next table (schematic, fast_cold, `make sweep_emitter`).

| lemit (pH) | remit (ohm) | s21_60g_db (dB) | band_droop_db (dB) | k_diff_min | k_common_min | ringdown_ns (ns) | Idle supply, icc_ma (mA) | pdc_mw (mW) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 28.00 | 0.22 | 106 | 7469 | 0.203 | 23.48 | 65.6 |
| 0 | 1 | 26.95 | 0.21 | 107 | 8314 | 0.195 | 21.13 | 59.4 |
| 0 | 2 | 25.88 | 0.34 | 116 | 9176 | 0.189 | 19.35 | 54.8 |
| 10 | 0 | 24.77 | 0.79 | 359 | 9167 | 0.201 | 23.48 | 65.6 |
| 10 | 0.3 (estimate) | 24.52 | 0.80 | 349 | 9391 | 0.198 | 22.70 | 63.5 |
| 10 | 1 | 23.94 | 0.83 | 331 | 9924 | 0.191 | 21.13 | 59.4 |
| 10 | 2 | 23.10 | 0.89 | 319 | 10713 | 0.183 | 19.35 | 54.8 |
| 20 | 0 | 22.02 | 1.22 | 539 | 11208 | 0.205 | 23.48 | 65.6 |
| 20 | 1 | 21.33 | 1.23 | 525 | 11896 | 0.193 | 21.13 | 59.4 |
| 20 | 2 | 20.65 | 1.27 | 517 | 12622 | 0.183 | 19.35 | 54.8 |

Every stability row holds at every point. The emitter inductance degenerates both stages at 60 GHz (about 3.8 ohm of reactance at 10 pH), so it takes about 3 dB of Sdd21 from 0 to 10 pH and moves the peak from 59.5 to 64.5 GHz over the sweep. Without it the lowest K_diff is 106, still far above 1. The return resistance is not seen by either stage's mirror replica, so it moves the bias (Architecture, section 3.2): from 0 to 2 ohm the idle supply current falls by 4.1 mA. The power rows were not run with a changed return, so an estimate above about 1 ohm must be carried into the P1dB and PAE budget at slow_hot before it is accepted.

## 6. Supply Feed

### 6.1 Source at the vcc pin

Every bench feeds the vcc pin through 200 pH and 0.5 ohm. The inductance was swept from 0 to 1 nH with the 0.5 ohm kept. The figures are given in the next table (schematic, fast_cold, `make sweep_supply`). Sdd21, the droop and K_diff do not move with the feed, because the differential mode does not reach the taps (24.52 dB, 0.80 dB and 349 at every point). The vcc settling time is the longest unfiltered time for the vcc pin to fall 40 dB below its peak after a kick, and the line is the strongest one at the pin after the last kick (meas.detail). With no inductance the source holds the pin within a few microvolts, so neither is given there.

| Inductance (nH) | k_common_min | ringdown_ns (ns) | ringdown_q | pm_deg (deg) | Output loop margin, pm2_deg (deg) | overshoot_pct (%) | t_on_ns (ns) | vcc settling (ns) | vcc line (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 369560 | 0.123 | 0.94 | 93.5 | 101.1 | 3.93 | 6.82 | held by the source | |
| 0.2 | 9391 | 0.198 | 2.35 | 93.8 | 100.7 | 3.92 | 6.81 | 0.44 | 4.7 |
| 0.4 | 8872 | 0.112 | 0.75 | 93.8 | 110.6 | 3.91 | 6.81 | 0.75 | 3.5 |
| 0.7 | 8652 | 0.114 | 0.67 | 93.8 | 111.2 | 3.90 | 6.80 | 1.16 | 2.6 |
| 1 | 8564 | 0.117 | 0.70 | 93.8 | 110.5 | 3.90 | 6.80 | 1.57 | 2.4 |

Every stability row holds at every point. The largest inductance at the vcc pin at which K_diff and K_common stay above 1, the ring-down stays within 1 ns, no mode grows and the loop margin stays above 45 degrees is therefore at least 1 nH at fast_cold (`make feed_limit`). The source inductance and the tap bypasses form a damped resonance, which falls from 4.7 GHz at 200 pH to 2.4 GHz at 1 nH, and the pin then settles to 40 dB below its peak in 1.57 ns. This ringing lies below the 10 GHz high-pass of the ring-down figure, so that row does not count it, and it decays. The driver's mirror loop crosses unity at 13.8 GHz, far above it, and its margin does not move. The output mirror's loop crosses between 4.4 and 5.8 GHz, and its margin rises by about 10 degrees from 0.4 nH on.

### 6.2 Feed inside the IP

Each collector tap reaches the vcc pin through a feed estimate of 50 pH and 0.2 ohm. This feed is the only isolation between the taps when the source at the pin is stiff, which is the condition that closed the first cut's common-mode oscillation (Krivane design notes, note 1). It was therefore swept with an ideal source at the pin. The figures are given in the next table (schematic, fast_cold, `make sweep_feed`).

| Feed a tap (pH) | k_common_min | Highest Scc21, scc21_max_db (dB) | ringdown_ns (ns) | ringdown_q, at ringdown_ghz |
|---|---|---|---|---|
| 0 | 14073 | -14.07 | 0.127 | 5.4 at 78.6 |
| 25 | 128120 | -19.52 | 0.101 | 0.90 at 10.0 |
| 100 | 1094550 | -21.58 | 0.172 | 1.46 at 10.0 |
| 200 | 1031240 | -21.89 | 0.232 | 2.82 at 10.0 |

Every stability row holds, down to taps tied straight to an ideal supply. The common-mode gain rises as the feed falls, and the slowest mode at 0 pH (Q of 5.4 at 78.6 GHz) is the least damped of the sweep, but it decays within 0.13 ns. The damped tap bypasses carry this case on their own.

## 7. Transformer Inductance

Every winding inductance of X1, X2 and X3 was scaled together, which moves each node resonance by the inverse square root of the factor (3.7 % up at 0.93, 3.3 % down at 1.07). The figures are given in the next table (schematic, tt, `make sweep_winding`).

| Scale | s21_60g_db (dB) | band_droop_db (dB) | wide_droop_db (dB) | k_diff_min | k_common_min | Peak (GHz) | 3 dB band (GHz) | bw_gain_ghz (GHz) | sdd11_max_db (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0.93 | 20.03 | 0.53 | 0.90 | 371 | 27342 | 62.0 | 46.9 to 75.4 | 12.00 | -5.07 |
| 1 | 20.60 | 0.40 | 0.82 | 371 | 25889 | 59.5 | 44.7 to 72.5 | 11.90 | -5.43 |
| 1.07 | 20.91 | 0.95 | 1.56 | 372 | 24530 | 57.0 | 42.7 to 69.9 | 11.83 | -5.76 |

Every row holds at both ends. The peak follows the resonances (62 and 57 GHz), and the droop stays below 1 dB because the staggered band is about 28 GHz wide. The ends were run at tt only, and slow_hot, where the droop is largest (1.36 dB in CI), was not run with a scaled winding.

## 8. Not Run

The following were not run, and nothing above stands for them.

- The function bench (gain and spurs under drive) at the crossings. The pcomp runs at fast_hot_low and skew_fast_hot print a spur figure under drive there.
- pcomp at the other crossings, and pcomp or function at any sweep point, so the strap, emitter-return and feed sweeps are quiescent only.
- The sweeps at corners other than fast_cold (and tt for the windings), and the winding scale at slow_hot.
- The loop and enable benches in the strap, emitter-return, feed and winding sweeps.
- Any run on extracted netlists, because no block is drawn.
