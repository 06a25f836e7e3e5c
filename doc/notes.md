# Krivane design notes

Each note gives a failure met during design, its cause and its fix, with the runs behind it. All figures are from the schematic. Scratch runs outside signoff used the same corner header, start-up file and cells that `signoff sim` writes.

## 1. Common-mode oscillation of the first cut

The first cut tied both halves' cascode bases to one node with a shared 30 pH strap, and its benches drove vcc from an ideal source. Transient runs at tt with en raised at 0.1 ns, no drive, 16 ns at a 0.25 ps step gave the results below (scratch ngspice runs of the first-cut netlist).

| Case | Collector mean of the output stage | CPU |
|---|---|---|
| ideal vcc, shared 30 pH strap | 0.88 V peak to peak at 9 ns, 2.4 to 2.6 V from 10 ns, line at 60.0 GHz | 47 s |
| ideal vcc, shared 1 pH strap | below 0.5 mV peak to peak, decaying | 30 s |
| vcc through 200 pH and 0.5 ohm, 30 pH, 100 fC kick into vcc at 12 ns | 247 mV peak, -61 dB at 0.2 ns, -134 dB at 0.5 ns | 29 s |
| vcc through 200 pH and 0.5 ohm, 1 pH, same kick | 245 mV peak, -72 dB at 0.2 ns, -144 dB at 0.5 ns | 30 s |

In common mode both halves' base currents share the strap, so each half sees twice its inductance, and the inductive base turns into a negative resistance at the cascode emitters. The collectors' common-mode tank, closed by the zero-impedance tap, sets the frequency. K_common was 2255 at tt because the loop closes inside the core. The fix splits the cascode bases and emitter returns by half, gives each half its own strap estimate and damped local bypass, puts a damped bypass and a 50 pH feed estimate at each collector tap, and feeds the vcc pin of every bench through 200 pH and 0.5 ohm. The idle bench's ring-down row and the shared-strap fault now guard it.

## 2. Gain set by gm in the first cut

The first cut gave 31.9 dB of Sdd21 at tt and 21.1 to 38.6 dB over the corners, with differential K of -0.03 at fast_cold. Both cascodes ran on high-impedance tuned loads, so the gain followed gm over temperature and every node was sharp. The driver now carries 10 ohm of degeneration a half, 200 ohm across its bases and 460 ohm across its collectors, and the output stage keeps only its ballast and emitter return. The sparam bench then gave 13.4 dB at slow_hot and 23.3 dB at fast_cold with the 400 uA output reference of that time, and the whole signoff run gives 14.5 and 24.5 dB with the present 600 uA (note 11).

The degeneration was swept with its mirror replica tracking (scratch runs of the sparam bench with the 400 uA output reference, straps at 5 pH unless stated). The table gives the figures.

| Degeneration | Sdd21 slow_hot | Droop slow_hot | Sdd21 fast_cold | K_diff fast_cold | K_diff fast_cold, 10 pH straps | mu_diff in the gain band, fast_cold |
|---|---|---|---|---|---|---|
| 5 ohm | 14.57 dB | 1.50 dB | 25.07 dB | 337 | 141 | 1.035 |
| 7.5 ohm | 13.99 dB | 1.39 dB | 24.16 dB | 365 | 152 | 1.036 |
| 10 ohm | 13.42 dB | 1.31 dB | 23.30 dB | 394 | 164 | 1.037 |
| 15 ohm | 12.36 dB | 1.18 dB | 21.76 dB | 455 | 189 | 1.040 |
| 20 ohm | 11.40 dB | 1.08 dB | 20.43 dB | 519 | 214 | 1.043 |

10 ohm is the value kept, the lowest that holds 13 dB at slow_hot with the 460 ohm collector load. The mu figure stays near 1.04 at every value, because it is set at the lower edge of the gain band (about 25 GHz), where both ports reflect almost all power. K is above 140 everywhere.

## 3. Differential negative resistance at the output cascode

With the cascode bases split, the first strap estimate of 10 pH a half reached its bypass of four 14 um cap_rfcmim, which carry about 16 pH each of their own feed inductance. With the straps at twice the estimate (20 pH), differential K at fast_cold fell to -86 between 55 and 76 GHz and Sdd22 rose above 0 dB (scratch sparam run). A probe of one output cell's emitter missed this, because one cell's base current alone flows in the strap, while in operation the three cells of a half share it. Driving the three emitters of a half together showed -3.8 ohm at 66 GHz with 20 pH.

More capacitors or a damper do not clear it (eight 10 um caps gave -2.1 ohm at 20 pH, and a damper moved it by 0.6 ohm). The strap estimate was lowered to 5 pH and 0.1 ohm a half, by placing the bypass on both sides of each cascode device, with eight 10 um cap_rfcmim a half and a damper of 2.7 ohm and 1.2 pF. The damper brings the strap and bypass resonance from a Q of 12 to 1.4. The negres bench (`make negres` at fast_cold, and at every corner in signoff run) gives the lowest real part from 1 to 150 GHz in the table.

| Strap a half | Driver, damped | Output half, damped | Output half, no damper |
|---|---|---|---|
| 5 pH | 11.6 ohm | 5.6 ohm | 5.9 ohm |
| 10 pH | 10.2 ohm | 4.1 ohm | 4.0 ohm |
| 20 pH | 6.2 ohm | -1.6 ohm | -2.2 ohm |
| 30 pH | 0.7 ohm | -13.6 ohm | -15.5 ohm |

These figures are from the 400 uA output reference. With the present 600 uA, the whole signoff run gives 2.56 ohm at twice the estimate at fast_cold and 4.2 to 6.0 ohm at the other corners, and K_diff at fast_cold with both straps at 10 pH is 126 (scratch sparam run). This is quiescent only, because an AC run linearises around the operating point. The case under drive is not run yet.

## 4. Stagger and transformer calibration

After the gain was set, the response peaked at 64 GHz at tt and 69 GHz at fast_cold, because the labels f1, f2 and f3 no longer matched the node resonances of the changed devices. Each transformer's 60 GHz values were then calibrated so that the node it tunes (driver bases, output bases, output collectors) has zero-phase differential impedance at 60 GHz at tt, in four iterations of a scratch impedance probe. Stagger points chosen inside 56 to 64 GHz then gave no 3 dB bandwidth over the synchronous baseline and a worst droop of 2.9 dB. The X1 node is loaded to a Q near 1 by the 200 ohm across the driver bases, so its point matters little, and the best response needed the points spread wider. A search over the four corners chose 80, 46 and 70 GHz, which give a worst droop of 1.31 dB (slow_hot) and 11.1 to 12.6 GHz of bandwidth gained (sparam bench).

## 5. Driver bias

The first driver carried 3.8 mA against 5 mA in its RF pair and about 0.9 mA with en low, because a resistor from vcc held the bias line up once the bleed was switched off. The driver now copies the output stage's mirror: a quarter-size reference at the RF devices' current density with a 46 ohm replica of their degeneration, a diode-connected bleed that stays on, and a switch that sinks the 1 mA reference with en low. It carries 3.86 mA a side at tt and 3.76 to 3.92 mA at the other corners (operating point of the PA, scratch run). With en low the vcc pin draws 0.5 mA at tt, most of it the two cascode-base networks (initial transient solution of the function bench).

## 6. Output-stage mirror replica

The output mirror reference sits at about 1.6 V of VCE and heats more than the RF cells, so a replica ballast scaled exactly by the area ratio gave only 22 times the reference current. The replica was raised from 20 ohm to 31 ohm. With the emitter returns split, the replica returns straight to ground and the RF cells through 0.3 ohm, which left 4.72 mA a half at tt with the 400 uA reference of that time (operating point of the PA, scratch run), about 5% under the budget. The reference is now 600 uA (note 11), which gives 7.25 mA a half at tt and 7.43 mA at slow_hot (same scratch operating point).

## 7. Interstage-retune fault context

Recalibrating the transformers changed the lines around the fault's hunk, so the planted patch no longer matched. It was written again against the present netlist. On a patched copy the sparam bench gives a droop of 4.79 dB at tt, 6.95 dB at fast_cold and 3.68 dB at slow_cold, against the 3 dB row.

## 8. AC analysis of the self-heating HBT

ngspice linearises the self-heating npn13G2 with wrong thermal terms. One npn13G2 (Nx = 1) at 1 mA and 1.7 V at tt has an output conductance of +180 uS from a DC sweep and +196 uS from a 10 mV transient step after 200 ns, but -105 uS from AC at 1 Hz and from .tf. The transconductance is 20.5 mS from the DC sweep and 12.6 mS from AC. With self-heating off, AC and DC agree. Below the thermal corner of about 15 to 30 MHz, every AC result of a heated HBT is therefore wrong, and the error can reverse a sign. The first loop run read a low-frequency loop gain of -115 and was rejected by the sign check of meas/loop.py.

The loop bench raises the thermal capacitance of every HBT to 1 F before its AC runs. The heated operating point is unchanged, and the AC is isothermal about it, which equals the true response above about 100 MHz. Both loops cross unity between 0.7 and 15 GHz, so the margin is taken where the AC is correct. The low-frequency loop gain that the bench prints (t0_1_db, t0_2_db) is the isothermal one. A test checks that every HBT of both blocks is in the bench's lists. The loop is broken at a 0 V source that the top places between each reference pin and its helper base.

## 9. Bias overshoot after en rises

After en rises, the collector current of each stage overshoots and decays with a time constant of about 13 ns, without ringing. The overshoot is thermal. Each mirror reference sits at about 1.7 V of VCE, more than twice the VCE of the RF devices, so it heats more and more slowly than they do. Until it is warm its VBE is high, and the bias line sits high. A scratch run with the thermal capacitance of both references raised to 1 nF (so they stay cold through the run) brought the overshoot at fast_cold from 10.2 % to 0.3 %.

The overshoot is largest at the cold corners, where VT is smallest and a given VBE shift moves the current most, and it misses the 10 % row at fast_cold (driver 10.2 %, output stage 9.1 %). A resistor in series with each reference collector brings its VCE down to that of the RF devices (850 ohm in the driver, 1.9 kohm in the output stage), and the replica ballast is then lowered to keep the stage currents (driver 46 ohm to 39 ohm, output stage 31 ohm to 23 ohm). The loop and enable benches gave the results below (signoff sim at each corner, the figures before the fix from a netlist that copied the top with the loop opened), with the stage currents at every corner within 0.7 % of their values before.

| Corner | Overshoot before (%) | Overshoot after (%) | Turn-on before (ns) | Turn-on after (ns) | Lower margin before (deg) | Lower margin after (deg) |
|---|---|---|---|---|---|---|
| tt | 7.7 | 2.4 | 17.1 | 10.3 | 110 | 98 |
| slow_hot | 5.6 | 1.1 | 9.5 | 10.1 | 117 | 105 |
| slow_cold | 8.6 | 3.2 | 20.1 | 12.3 | 107 | 93 |
| fast_cold | 10.2 | 4.1 | 20.7 | 9.8 | 107 | 94 |

The fix is in both blocks. After it, signoff sim gave 4.09 % at fast_cold and 2.40 % at tt for the overshoot, and 93.8 and 97.7 degrees for the lower margin, with the 400 uA output reference of that time. With the present 600 uA the whole signoff run gives 3.92 % at fast_cold and 93.4 degrees at slow_cold at worst (schematic).

## 10. Shared cascode-base strap with the damped bypass

The planted fault that joins the output stage's cascode bases on one node behind one 30 pH strap was first written into the present bypass (both halves' caps and dampers merged). With the 400 uA output reference of that time, the idle bench read 0.273 ns at tt (a common-mode mode at 64 GHz with a Q of 12) and 0.584 ns at fast_cold (66 GHz, Q 26), so the 1 ns row passed and the fault was not caught. Written as the first cut had it, behind one undamped 30 um cap_rfcmim, the same slip rang at 57.8 GHz with a Q of 148 and read the whole 3.5 ns window at tt. Both forms are planted faults. With the 600 uA output reference, the whole `signoff run` catches both, as the table shows.

| Fault | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| shared_strap (undamped) | 3.5 ns, Q -320 at 56.4 GHz | 0.62 ns | 3.5 ns, Q -164 | 3.5 ns, Q -21208 at 60.2 GHz |
| shared_strap_damped | 0.35 ns | 0.24 ns | 0.31 ns | 2.13 ns, Q 95 at 65.0 GHz |

## 11. Output power at slow_hot

The pcomp bench misses both power rows at slow_hot on the schematic: P1dB is 5.10 dBm against 6 dBm and PAE at P1dB is 5.73 % against 8 %, with a Psat of 10.81 dBm (`signoff sim ... pcomp --corner slow_hot`). At tt the same bench gives 7.49 dBm and 9.22 %. The gain sags from the lowest levels on, while the driver has compressed by only 0.12 dB at the 1 dB point and the output collectors still swing only 1.91 V peak differential. The output stage's current rises from 9.6 mA to only 12.1 mA at P1dB, with a fundamental of 6.9 mA a side against the 11 mA of the power budget. The load sweep and the gain-placement variants in doc/pcomp_sweeps.md show that the load cannot close the rows and that gain setting must stay in the driver, so the output stage's current is the lever left. The output reference was then raised, with these results at slow_hot (`signoff sim ... pcomp --corner slow_hot` in scratch copies).

| Output reference | P1dB | PAE at P1dB | Psat | Supply at idle | Result |
|---|---|---|---|---|---|
| 400 uA | 5.10 dBm | 5.73 % | 10.81 dBm | 18.3 mA | both rows missed |
| 600 uA | 7.75 dBm | 8.58 % | 11.21 dBm | 23.6 mA | both rows met |
| 800 uA | | | | | no run: the first time point of the transient failed to converge in the driver's reference transistor |

The output reference was then 600 uA at every corner, with a PAE margin of 0.58 points on the schematic. The drawn core took it to 650 uA (note 15).

The output cascode stands at about 1.9 V of VCE at idle, above BVCEO (1.4 V), which its low-impedance base allows. At the +3 dBm top level its peak VCB reaches 3.88 V at tt and about 4.6 V at fast_cold, beyond BVCBO (3.8 V), so the absolute maximum input power must be stated below that level.

## 12. CPU time per bench and corner

The time of each run of the CI run on a clean clone (`bash .ci/run` with an empty HOME, eight cores) is given below, taken from the timestamps of each run's deck and log in build/signoff/krivane/spec. Each run is one ngspice thread, so these are close to its CPU time, and they include the wait for a free core. The whole CI run, with the unit tests and the three faults, took about 10 minutes of wall time, while one more scratch run shared the machine.

| Bench | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| sparam | 6 s | 70 s | 4 s | 4 s |
| negres | 5 s | 23 s | 3 s | 3 s |
| loop | 3 s | 8 s | 2 s | 2 s |
| enable | 6 s | 9 s | 3 s | 4 s |
| function | 296 s | 352 s | 134 s | 138 s |
| idle | 148 s | 197 s | 61 s | 61 s |
| pcomp | 134 s | 106 s | 125 s | 189 s |
| imbalance | under 1 s a sample, 20 samples at tt | | | |

The slow_hot runs spend most of their time in the first operating point, and function at slow_hot is the longest chain. function and idle exceed their planned 240 s and 160 s at tt and slow_hot.

## 13. Lines from the time step in the function bench

The whole signoff run showed the largest spur at slow_hot at -69.9 dBc, a comb of lines at multiples of 15 GHz (a quarter of the carrier) from -70 to -85 dBc in the differential output. The same bench at slow_hot with the maximum step halved from 0.5 ps to 0.25 ps (scratch copy, `signoff sim ... function --corner slow_hot`) gives -93.0 dBc with no comb, and 14.44 dB of gain against 14.29 dB. The comb is therefore the solver's step pattern, and the 0.5 ps step reads the gain about 0.15 dB low at slow_hot. At tt the whole run showed sidebands at 60 GHz plus and minus 5.55 GHz at -82 dBc. The same 0.25 ps run at tt reads -93.0 dBc with no sidebands and 20.49 dB of gain against 20.42 dB, so those lines are the step's too. The bench keeps 0.5 ps to hold its CPU time, because both of its rows keep more than 4 dB and 29 dB of margin.

## 14. Drawn output core and the band

output_core is drawn by layout/output_core.tcl from the kit's PCells (npn13G2 with Nx = 4 and Nx = 1, rppd, rhigh, cmim, the HV NMOS and ptap1), written by layout/devices.py and read into Magic after `gds readonly true`. The npn13G2 devices come from the KLayout PCell rather than the fixed cell of the kit's GDS, because that cell has one emitter only. An Nx = 4 device from the PCell extracts and matches in LVS as one device with nx = 4, so no schematic device changed. The halves are mirror images about the differential axis, the six ballasts are one cell placed with one orientation, and the reference device and its replica ballast sit on the axis. The bias devices stand in one row under a channel of Metal3 tracks, which is not symmetric, so cb_n carries 35.9 fF against 30.1 fF on cb_p. The area is 27,728 um2, and signoff run on signoff/output_core.toml is clean in DRC and LVS.

The first drawing carried the signal busses on Metal1, which put 23 fF on out_p and 21 fF on in_p against the 3 fF wire-load estimates of the schematic, and the droop reached 6.8 dB at tt. On narrow Metal4 they fell to 13.1 and 13.6 fF, and the PA on the extracted core gave a droop of 2.49 dB and a wide droop of 3.46 dB at tt, with the peak at 55 GHz (`signoff sim ... sparam --corner tt`), which misses the 54 to 66 GHz stretch row. The busses were then sized for current: every segment that carries the cells' DC is held to 1 mA of DC per um of width on Metal1 to Metal5 at 4 mA a cell, and every via between such segments is a cut array across the full width. The output busses are 4.4 um of Metal4 and the emitter busses 6.3 um of Metal1. Metal4 extracted lower than Metal5 (19.2 fF), TopMetal1 (22.0 fF) or Metal4 stacked on Metal5 (22.0 fF), because the extra via pads and the thicker fringe cost more than the lower area capacitance saves. With 16.5 fF on out_p and 15.4 fF on in_p, the droop at tt rose to 3.90 dB with the peak at 53 GHz, so the transformers were retuned. The 1 mA per um sizing is the project's own, and the kit's electromigration rules and per-cut via ratings are not checked (signoff/pending).

The node resonances of the extracted core were first brought back to those of the schematic (a scratch impedance probe at the driver bases, output bases and output collectors at tt). That asked for X2 scaled by 0.898 and X3 by 0.688, and gave a worst droop of 2.44 dB at fast_cold (peak 68 GHz), because the added capacitance also changes the loaded Q. A search over the four corners in scratch copies (`signoff sim` of sparam at each corner, extracted core) then chose X2 unchanged and X3 scaled by 0.78, with a worst droop of 1.26 dB.

## 15. Output power on the extracted core

With X3 scaled by 0.78 and the 600 uA output reference, pcomp at slow_hot on the extracted core gave 7.18 dBm and 7.63 %, so the PAE row was missed (`signoff sim ... pcomp --corner slow_hot`). The schematic, once its wire-load estimates were removed, gave 7.55 dBm and 8.16 %, against 8.58 % with them, so PAE at slow_hot moves by tenths of a point with a few femtofarads at the output collectors. The extracted collectors swing 2.36 V peak differential at P1dB with 8.4 mA of fundamental a side, against 2.52 V and 9.9 mA on the schematic. Three attempts followed, each run as pcomp at slow_hot in scratch copies on the extracted core.

| Attempt | Range | Best P1dB | Best PAE at P1dB | Psat | Result |
|---|---|---|---|---|---|
| 1. X3 scale, 600 uA | 0.69 to 0.90 | 7.21 dBm (0.82) | 7.73 % (0.82) | 10.78 dBm | PAE missed |
| 2. X3 secondary alone at X3 scale 0.80, 600 uA | 0.7 to 1.3 | 7.32 dBm (0.8) | 7.98 % (0.8) | 10.51 dBm | PAE missed |
| 3. output reference 650 uA, X3 0.78, secondary 0.9 | 650 and 700 uA | 8.12 dBm | 8.68 % | 10.88 dBm | both rows met |

At 700 uA the first time point of the transient did not converge (in the driver's reference transistor), as at 800 uA on the schematic. The X3 values (354.4 pH and 135.6 pH at 60 GHz) and the 650 uA reference were taken. The same values give a worst droop of 1.51 dB (fast_cold), a lowest Sdd21 of 14.30 dB (slow_hot) and at least 8.62 GHz of bandwidth gained over the four corners (scratch `signoff sim` runs of sparam).

## 16. Bias spread over mismatch

The imbalance bench prints the output stage's idle current through its tap feed for each of its 20 mismatch samples at tt, and a stretch row of the project prints its spread. The kit's mismatch model draws the area of every npn13G2 instance with a 10 % sigma whatever its Nx, so the one Nx = 1 reference device sets most of the spread, and a larger reference device would not narrow it. On the schematic with the 600 uA reference the samples ran from 12.4 to 17.9 mA (sigma over mean 10.8 %). On the extracted core with the 650 uA reference they run from 14.7 to 18.6 mA (sigma over mean 7.2 %, `signoff sim ... imbalance --corner tt`). The two sets of draws differ because the extracted netlist names its devices anew. The amplitude and phase imbalance of the outputs stay below 0.01 dB and 0.6 degrees.

## 17. Electrothermal loop gain

pcomp prints the loop gain (dVBE/dT) Rth VCE IC / (NF VT) / (1 + gm R) of the worst output unit cell at every level, from its averages over the level's window, with Rth of 3.26 K/mW for Nx = 4, dVBE/dT at constant current from the model's saturation-current law and the 5 ohm ballast. A row of the project holds it to 0.4 at slow_hot at the top level. It reads 0.098 there on the extracted core (`signoff sim ... pcomp --corner slow_hot`), because the lower device runs at only about 0.6 V of VCE.

## 18. Settled levels against the stepped levels

A level of 1.5 ns is shorter than the thermal time constant of the devices, so `make pcomp-long` repeats pcomp at slow_hot with levels of 16 ns. The results are given in the next table (`signoff sim` at slow_hot, runs/pcomp_long.toml against signoff/krivane.toml).

| Netlist | Level | P1dB | PAE at P1dB | Psat |
|---|---|---|---|---|
| schematic, 600 uA | 1.5 ns | 7.75 dBm | 8.58 % | 11.21 dBm |
| schematic, 600 uA | 16 ns | 7.81 dBm | 8.66 % | 11.21 dBm |
| extracted core, 650 uA | 1.5 ns | 8.12 dBm | 8.68 % | 10.88 dBm |
| extracted core, 650 uA | 16 ns | 8.18 dBm | 8.76 % | 10.90 dBm |

The settled levels read about 0.06 dB and 0.08 points higher, so the stepped figure of CI is the lower one and no further margin is taken off it.

## 19. Output reference in saturation at slow_hot

The first CI run with the 650 uA output reference missed two rows at slow_hot: idle_settled read 0.204 % against 0.1 % (the supply current still rising by 0.3 mA over the first 4 ns of the idle record), and the output core's mirror ratio read 26.4 against its band of 22.5 to 26. The same 650 uA at skew_fast_hot outside CI gave 0.311 % and an output mirror loop gain of only 5.6 dB. The reference device was in saturation there. At slow_hot its VBE is lowest and rppd highest, so the 1.9 kohm collector resistor left it only 0.18 V of VCE at 650 uA (0.13 V at skew_fast_hot). The resistor was cut to 1.4 kohm, which leaves 0.55 V at slow_hot and gives a mirror ratio of 23.2 to 24.0 over the corners on the schematic (`signoff sim` of the core's mirror bench in scratch copies).

The saturated reference had raised the output current at slow_hot by about 10 %, and without it PAE at slow_hot fell to 8.10 %. The replica ballast was then raised from 23 to 28 ohm (8.33 %) and to 31 ohm, which sets the mirror ratio at 25.3 to 25.6 over the corners on the extracted core. pcomp at the same time showed the output cascodes' reverse base current reaching about 230 uA at skew_fast_hot, above the 200 uA pull-down of the cascode-base follower, so the pull-down was raised to 300 uA (4.7 kohm). With both changes, pcomp at slow_hot gives 7.83 dBm, 8.31 % and a Psat of 10.82 dBm, idle_settled at slow_hot reads 1.6e-5 %, and the quiescent power at tt is 66.9 mW (`signoff sim` on the extracted core). The figures of notes 15, 16, 17 and 18 were taken before these changes.

## 20. Planted faults and CI time on the extracted core

The CI run of `.ci/run` on a clean clone with the extracted output core caught interstage_retune and shared_strap, and the ballast-contact fault of signoff/output_core.toml was caught by LVS. shared_strap_damped was not caught: with the drawn core's capacitance on the cascode bases and the 650 uA reference, its slowest mode rings at 62.4 GHz with a Q of 20 at fast_cold and reads 0.48 ns against the 1 ns row (0.25 to 0.34 ns at the other corners). It stays in as a listed miss in signoff/pending. The whole CI run took 27 minutes on eight cores, of which `signoff run signoff/krivane.toml` spent 17 minutes on its rows and then 10 minutes on its faults, while the crossings outside CI shared the machine for its first 15 minutes.

## 21. Behavioural model fit

The model bench fits the Verilog-A model at each corner from block runs of the PA and compares the model's P1dB with that of the transistor PA under the pcomp drive. Three things went wrong on the way to the present fit, each found with `signoff sim signoff/krivane.toml model` at one corner.

The first fit took both tanks of the first stage from the one transfer from the source to the output-stage bases. The X1 tank ran to the bound of the fit (150 GHz and then 300 GHz, with a Q of 0.1 to 0.26), because that transfer has one clear resonance near 40 GHz and a broad slope. Each tank is now fitted on its own node pair (source to driver bases for X1, driver bases to output-stage bases for X2, output-stage bases to the load for X3). X1 then fits to 0.01 dB rms with a Q near 0.6.

The first compression fit left the stage gain free. It traded the gain of the lowest level against the middle levels, so the model's small-signal gain sat 0.1 to 0.2 dB below the transistors' and its 1 dB point moved out. The model's P1dB read 0.12, 0.42, 0.43 and 0.52 dB above the transistors' at slow_hot, tt, slow_cold and fast_cold. The gain is now held to the lowest level, where a P1dB is referred, and only vsat and p are fitted. The same block runs then give 0.02, 0.10 and 0.28 dB at slow_hot, tt and fast_cold.

The transistor PA turns its output phase with drive, mostly in the output stage, by -4.1 degrees at -6 dBm and -26 degrees at +3 dBm at slow_hot, and by -72 degrees at +3 dBm at fast_cold. A Rapp curve is real and memoryless, so the model carries almost none (below 1.5 degrees at the top level at every corner). A capacitance rising as C0 (1 + kpm v^2) on the X2 and X3 tanks was tried, fitted by its describing function to the magnitude and phase of each stage. It gave -20 degrees against -26 at slow_hot and -51 against -72 at fast_cold at the top level, but the time-domain model's P1dB then differed from the transistors' by 2.2 dB at fast_cold and 0.6 dB at tt, although the describing-function fit itself matched the block runs within 0.2 dB. The gap between the describing function and the time-domain tank was not traced further, and the capacitance was not kept. The model bench prints the AM-PM of both at the top level, and the datasheet states that the model carries no AM-PM.

## 22. Bus inductance of the first core's outer cells

The first drawn core set its cells 42 um apart, because each cell's ballast was one 40 um wide rppd, so each outer cell reached its ports through 42 um of thin metal, and capacitance-only extraction kept none of that metal's inductance or resistance. To reproduce the failure, the outer cells' estimates of the plan's review (cascode-base bar 33 pH and 2.1 ohm, base bus 38 pH and 3.7 ohm, emitter bus 26 pH and 0.7 ohm, collector bus 28 pH and 0.8 ohm) were put on the outer cells of the schematic output_core in a scratch copy of the first core's project, with the extracted wiring capacitance of the first core lumped on the nets, and idle was run at fast_cold (`signoff sim signoff/krivane.toml idle --corner fast_cold --schematic`).

| Estimates on the outer cells | Ring-down (ns) | Slowest mode | idle drift (%) |
|---|---|---|---|
| all four | 3.5 of 3.5, never decays | 210.9 GHz, sustained, 0.78 to 0.82 V peak to peak on the output cascode emitters, fitted Q -18,537 (saturated) | 0.160 |
| cascode-base bar alone | 3.5 of 3.5, never decays | 259.8 GHz, sustained, 1.04 to 1.16 V peak to peak | 0.097 |
| base bus alone | 0.193 | decays | 2.3e-7 |
| emitter bus alone | 0.198 | decays | 2.3e-7 |
| collector bus alone | 0.195 | decays | 2.3e-7 |
| none (wiring capacitance only) | 0.197 | decays | 2.3e-7 |

Cause: the cascode base of an outer cell sat behind 33 pH of bar from its only bypass, which lifts the base off ground above 200 GHz, where npn13G2 still has gain, and the cell's collector-base capacitance closes the loop. The AC and S-parameter benches stopped at 110 and 150 GHz, so only the idle kicks reached the mode. The idle measurement first reported the second and third harmonics of the grown oscillation (421.9 and 519.6 GHz); it now picks the kick response whose late envelope is largest and reports its fundamental.

Fix: the compact core of note 23, whose every cell reaches each port within about 6 pH and 0.6 ohm by layout/estimate.py and whose every cascode base has its own bypass beside it; the negres bench spans 1 to 300 GHz and idle prints the frequency of its slowest mode.

## 23. The compact core

Each cell is 10.4 um wide at a 13 um pitch (cells at 40, 53 and 66 um from the axis), with its ballast as four 10 um wide, 0.5 um long rppd segments of 20 ohm under the lower device, alternate rows flipped so that facing contacts share a net, and the cascode device flipped so that its base faces up into a stack to TopMetal1 a few micrometres from the cell's own bypass. The output bus runs on Metal3 to TopMetal2 between the devices and is fed from the middle cell, the input bus on Metal4 to TopMetal1 along the lower bases, and the emitter bus on Metal1 to Metal3 under the ballasts. The side cells' bypasses stand beside them and the middle cell's above it; each is a 16 um cap_rfcmim with a 10 ohm rppd and 10 um cap_rfcmim damper. The area is 39,200 um2.

Bypass size was chosen on the schematic core with lumped wiring capacitance (`signoff sim ... pcomp --corner slow_hot --schematic` and sparam at tt in scratch copies): per-cell plates of 7, 10, 16 and 20 um gave a PAE at slow_hot of 6.34, 7.12, 7.93 and 8.09 % and Sdd21 at tt of 11.9, 12.6, 13.5 and 13.8 dB, against 7.83 % and 13.58 dB with the first core's shared bypass. 16 um was taken; with or without the damper the figures moved little.

Three faults were met on the way, each in `signoff extract` of the core and sparam, idle or pcomp in scratch copies.

- Output to input coupling. The first compact drawing left about 3 fF between the output bus and the input bus, which face each other across the lower devices, and that cost over 3 dB of Sdd21 at slow_hot. A ground shield on Metal3 to TopMetal1 between them, tied to the side bypasses' ground rings, leaves 0.26 fF.
- A collector to cascode-base loop at 335 GHz. With the earlier collector bus (7.25 pH to the middle) and cascode-base bar (3.77 pH), the per-cell run at twice the estimates oscillated at 334.9 GHz at fast_cold, with either path alone at twice its estimate quiet. A cascode-base stopper of 3 ohm or more also quieted it, but a 20 ohm stopper cost about a quarter of the PAE, so instead the bus was widened on TopMetal2 and the bar shortened, to 6.46 pH and 3.42 pH.
- Collector capacitance and PAE. See note 25.

Per-cell figures in the simulation: the extracted netlist is flat, so layout/percell.py writes a copy of the schematic core with each cell's estimated path inductance and resistance (collector, base, emitter link, emitter and cascode base) in series with its device terminals at 1 and 2 times the estimate, and the extracted wiring capacitance on its nets; `make percell` runs idle and negres at fast_cold on both. The results are in the datasheet's section on lumped estimates.

## 24. Dampers at the kit's minimum length

The cascode-base dampers of the driver (w = 50 um) and the tap dampers (w = 20 um) were drawn at l = 0.25 um, half the kit's minimum rppd length, so they could not be built, and at 0.5 um they are 3.9 and 9.75 ohm, not the simulated 2.65 and 6.6 ohm. They are now 75 um and 30 um wide at 0.5 um, which gives the intended resistance, and tests/test_kit_minima.py reads every netlist of the project against the kit's minimum device dimensions (with a netlist below the minima that must fail).

## 25. Collector capacitance and PAE on the compact core

On the compact core the output collectors carry 43.6 fF a side of wiring capacitance (17.8 fF to ground, 15.1 fF to the cascode bases, 3.4 fF to each cell's cascode emitter), against 16.5 fF on the first core, and the input bases 35.7 fF against 15.4 fF. With X3 tuned down for it, the tank inductance falls and its loss rises: pcomp at slow_hot on the extracted core gave PAE at P1dB of at most 7.17 %, against the 8 % row, with the first core's 650 uA reference. A copy of the schematic core with the first core's collector capacitance (about 16.5 fF, percell figures otherwise) gave 9.0 to 9.4 %, so about 0.09 points of PAE go with each femtofarad on the collectors. Three attempts, each pcomp at slow_hot on the extracted core in scratch copies (`signoff sim signoff/krivane.toml pcomp --corner slow_hot --at ...`):

| Attempt | Range | Best PAE at P1dB | Result |
|---|---|---|---|
| 1. X3 retune, 650 uA | primary 0.55 to 0.66 of its earlier value, secondary 1.0 to 1.6 of that, X3 stagger 62 and 70 GHz | 7.17 % (0.60, 1.2, 70 GHz), P1dB 7.26 dBm | missed |
| 2. less collector metal, 650 uA | TopMetal2 plate cut to the bus, a 3 um lead, no TopMetal1 bus, a 1 um riser, the shield thinned | 7.89 % at 33.5 fF (plate and TopMetal1 bus gone), but the cells' collector paths then reach 9.6 pH and 1.03 ohm; the 1 um riser alone saves 1.7 fF with no path change, and the shield cannot be thinned (0.78 to 1.66 fF of output to input coupling without it) | missed; riser kept |
| 3. output current | output reference 650 to 950 uA, driver 0.7 to 1.2 mA | 8.43 % at 850 uA, but the quiescent power at tt reaches 81.7 mW; 950 uA does not converge at the first time point | met at 830 uA |

With 830 uA the mirror ratio read 26.16 at slow_hot with the 31 ohm replica (band 22.5 to 26), so the replica was widened to 29 ohm, which gives 24.7 to 25.2 over the corners (`signoff sim signoff/output_core.toml mirror`), and the reference's collector resistor was cut to 1.2 kohm, so that it drops about what 1.4 kohm did at 650 uA. X2 and X3 and the stagger were then searched over the four corners (sparam at every corner and pcomp at slow_hot): X2 at 0.75 of its earlier values, X3's primary at 0.63 and its secondary at 1.35 of that share, X1 at 60 GHz, X2 at 40 GHz and X3 at 70 GHz. On the extracted core this gives a PAE at P1dB of 8.39 % and a P1dB of 8.56 dBm at slow_hot, a worst droop of 1.49 dB (slow_hot), a lowest Sdd21 of 12.57 dB (slow_hot) and 8.05 to 9.25 GHz of bandwidth gained, with 78.0 mW of quiescent power at tt (`signoff sim` of pcomp, sparam and idle on the project, one bench at a time). The PAE margin is 0.39 points, still below one sigma of the output bias spread.

## 26. The outer cells ringing against each other at twice their paths

With every cell's path estimates at twice their figures (`make percell`, idle at fast_cold, with the 830 uA reference and the tuning of note 25), the PA rang at 346.6 GHz and never decayed (3.5 of 3.5 ns, fitted Q -252); at the estimate it decayed in 0.225 ns. The same copy was run again in a scratch folder with every cell's internal nodes saved, and the response to the first kick was read at its fundamental (321.9 GHz, in the 1 ns after 5 ns): the collectors of cells 1 and 3 of each half swing with equal amplitude and opposite phase, with the cascode bases, lower bases and cascode emitters of the two cells likewise opposed, while the middle cell and the shared nodes (out_col, cb1, cb2 and out_in) stay below 1 % of the outer collectors' amplitude.

Cause: the outer cells reach the busses through the longest paths of the core (6.46 pH to the collector feed, 5.06 pH to the base feed and 3.42 pH to the cascode-base bypass, at the estimate). In this odd mode the bus nodes are virtual grounds, so the bypasses, their dampers and the transformers, which damp every mode in which the cells move together, see none of it, and each outer cell rings on its own paths as a common-base stage with an inductive base.

Attempts, each idle at fast_cold on the copy at twice the estimates and pcomp at slow_hot on the copy at the estimate, in scratch folders:

| Change | Ring-down at twice the estimates | PAE at P1dB at slow_hot, copy at the estimate |
|---|---|---|
| none | 3.5 ns, 346.6 GHz | 8.03 % |
| a stopper of three Via1 cuts (4.5 ohm) in each cascode-base path, drawn in a copy of the core | not run: the output core's cell_path_resistance row fails at 4.99 ohm | |
| an rsil stopper of 1.25 ohm (w = 10 um, l = 0.5 um) in each cascode-base path | 0.221 ns, quiet | 7.73 %, under the 8 % row |
| ideal odd-mode resistors: 50 ohm between the collectors of cells 1 and 3, 50 ohm or 20 ohm between neighbouring cells' collectors, cascode bases or lower bases, 100 ohm between neighbouring lower bases | 0.221 ns each, quiet | |
| an rsil of 25 ohm (w = l = 0.5 um) between neighbouring cells' lower bases | 0.221 ns, quiet | 8.03 % |

Fix: four rsil resistors of w = l = 0.5 um (about 25 ohm), one in each gap between two ballast columns, just under the lower devices. Each lies rotated with its heads facing the two cells, and a Metal2 lead takes each head to its cell's base stack. When the cells move together these resistors carry nothing; their Metal2 leads add 1.0 fF to each input bus (36.7 fF against 35.7 fF), and PAE at P1dB at slow_hot on the extracted core went from 8.39 % (single bench before them) to 8.33 % (CI run with them). In the odd mode each outer cell sees about 25 ohm across its base paths. The schematic draws every cell's base on in_p, so both ends of each resistor are in_p there and in the extraction, and netgen drops such a device from LVS; layout/percell.py puts each between the base terminals of the two cells that it joins, and tests/test_percell.py checks on the built GDS that each drawn resistor's leads reach the base strips of two neighbouring cells. With them, `make percell` (2026-12-23) gives a ring-down of 0.227 ns at the estimate and 0.2225 ns at twice it, both the 10 GHz bias mode, with the lowest cascode-emitter real part at 3.99 and 3.88 ohm.

The idle bench kicks the busses, which sit at this mode's null, so its kicks reach the mode only through the numerical asymmetry from which it grew. In a scratch copy of the run at twice the estimates, a 0.25 fC kick was put into the collector of cell 1 of the p half alone, at 4.2 ns, and the difference of the collectors of cells 1 and 3 was read at its fundamental in 0.2 ns windows: without the odd-mode resistors it grew from 2.5 mV to 0.44 V by 5.2 ns and stayed there, at 347 GHz; with them it fell from 0.65 mV to 2 pV by 5.2 ns at 334 GHz, about 34 dB in each 0.2 ns, a fitted Q of about 54. The margin is finite: with the estimates at three times their figures, the copy with the resistors rings at 300.6 GHz and never decays (idle at fast_cold, scratch folder, 2026-12-23).

The copy also shows what the paths cost under drive. pcomp at slow_hot on the copy with the odd-mode resistors gives a PAE at P1dB of 8.04 % and a P1dB of 8.27 dBm with the paths at their estimate, against 8.33 % and 8.53 dBm with them at a thousandth of it (scratch folders, 2026-12-23), so the cells' path resistance and inductance take about 0.29 points of PAE and 0.26 dB of P1dB that the CI benches, on the flat extracted core, do not see.

## 27. CI time on the compact core, and the KLU solver

The first whole CI run of the compact core with its odd-mode resistors (`.ci/run` on a clean clone with an empty HOME, eight cores, 2026-12-23, with a few scratch runs sharing the machine) failed: the function bench had not finished after 30 minutes at tt, slow_hot and fast_cold, and took 28 minutes at slow_cold, while idle took 10 to 17 minutes a corner. The run took 58.8 minutes of wall time and 320 CPU-minutes. On the first core, the schematic-era runs of note 12 took 134 to 352 s for function and 61 to 197 s for idle.

Cause: the flat extracted compact core brings 488 wiring capacitors and 124 devices into every bench, 24 of them ballast segments, and ngspice's default sparse solver then spends about 16 ms on each time point. In a scratch copy of the function deck at tt, run for 1 ns, the same deck with the option klu took 3.4 s against 48.2 s, with identical output to 1e-13 V. The odd-mode resistors are not the cause: 3 ns of the deck took 187 s with them and 198 s without.

Fix: the spice options of the project's configurations carry klu. Single benches at tt with it (`signoff sim signoff/krivane.toml BENCH --corner tt`, 2026-12-23) took 165 s for function, 95 s for idle and 316 s for pcomp, and gave the failed CI run's idle and pcomp figures at tt to every printed digit. KLU breaks .noise in ngspice, and no bench of the project runs .noise.

With klu, the whole CI run on a clean clone (`.ci/run` with an empty HOME, eight cores, 2026-12-23) passed in 20.3 minutes of wall time and 96 CPU-minutes, with the spec group in 782 s and the faults in 296 s. The time of each run, from the timestamps of its deck and log, is given in the next table.

| Bench | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| sparam | 4 s | 5 s | 13 s | 13 s |
| negres | 5 s | 6 s | 10 s | 13 s |
| loop | 2 s | 2 s | 6 s | 3 s |
| enable | 3 s | 6 s | 4 s | 5 s |
| function | 194 s | 164 s | 198 s | 197 s |
| idle | 99 s | 96 s | 103 s | 102 s |
| pcomp | 345 s | 224 s | 320 s | 511 s |
| imbalance | at most 4 s a sample, 20 samples at tt | | | |

pcomp at fast_cold is now the longest run and sets the spec group's time. A second whole CI run on a clean clone of the next commit, which changed only documents, the pending list and one test, passed in 24.0 minutes of wall time and 134 CPU-minutes with the same figures to every printed digit that was compared (P1dB and PAE at slow_hot); each bench ran 1.3 to 2 times longer there (pcomp 408 to 635 s, function 259 to 448 s, idle 120 to 218 s), with nothing else on the machine, so these times vary from run to run by that much.

The whole CI run of the breakdown and PAE changes (notes 28 to 30), with twelve pcomp levels, passed on a clean clone (`.ci/run` with an empty HOME, eight cores, 2026-12-23) in 23.6 minutes of wall time and 99 CPU-minutes, with the spec group in 1009 s and the faults in 263 s. Two scratch runs and one reference-tolerance run of the earlier netlist shared the machine for the first minutes. pcomp took 361 to 587 s a corner and the model bench, which runs the PA through the same twelve levels, 420 to 781 s; at fast_cold the model bench is now the longest run. A second run on a clean clone of the next commits, which changed documents, plots, the pending list and the tolerance-deck script only, with the locked limits beside the clone, passed in 19.4 minutes and 91 CPU-minutes with every row's figure the same and its lock check passed.

## 28. PAE margin at slow_hot

PAE at P1dB at slow_hot was 8.33 % against the 8 % row (CI run of 2026-12-23), while one sigma of the output bias spread is worth about 0.3 to 0.4 points. At P1dB the supply split was 22.3 mA in the output stage, 8.5 mA in the driver and 2.9 mA in references, helpers and cascode-base networks (79.6 mW), and the driver had already compressed by 0.36 dB of the 1 dB. The output stage's fundamental stood at 0.93 of its DC current, so it was limited by current, not by swing. Three attempts followed, each pcomp at slow_hot on the extracted core in scratch copies (`signoff sim signoff/krivane.toml pcomp --corner slow_hot`). The first two used the ten-level drive of that time, under which the unchanged netlist read 8.33 %; the third used the twelve-level drive of note 30, under which it reads 8.38 %.

| Attempt | Range | PAE at P1dB | P1dB | Result |
|---|---|---|---|---|
| 1. driver reference | 0.8 mA, 0.8 mA with 880 uA output reference, 1.2 mA | 7.39 %, 7.50 %, 8.56 % | 7.81, 8.06, 8.86 dBm | missed: the driver limits the drive, and 1.2 mA costs 4.3 mW |
| 2. X3 secondary | 100 pH and 130 pH against 115.3 pH | 8.40 %, 8.11 % | 8.55, 8.44 dBm | missed |
| 3. resistor across the X2 primary | 700, 1000 and 1500 ohm, and none, against 460 ohm | 8.78 %, 8.99 %, 9.21 %, 9.71 % | 8.72, 8.80, 8.89, 9.08 dBm | met with none |

Cause: the 460 ohm gain-setting load across the driver's collectors took much of the drive that the output stage needs at its P1dB. Without it the driver reaches the same drive at less compression, the gain at slow_hot rises from 12.5 to 14.4 dB, and the sparam rows improve at every corner (worst droop 1.22 dB, band from 54 to 66 GHz within 2.38 dB, lowest differential K 257, all at the four corners in a scratch copy). A lower driver reference without the load (0.8 mA) gave 9.20 %, so the driver keeps its 1 mA. Gain setting stays in the driver's degeneration and the 200 ohm across its bases.

With no load at all the model bench failed at slow_hot: the driver's output, seen from the output bases through X2, had a real part of -7.9 ohm at 60 GHz (-0.37 mS), which the model's resistive stage cannot take. The PA stayed stable (its idle, sparam and function rows held at fast_cold and tt), because the output stage's input conductance there is about 15 mS, but a driver whose output conductance turns negative is a fragile stage, so a light load stays: 3 kohm gives +0.52 mS at slow_hot and +1.0 mS at fast_cold (1.5 kohm gives 1.23 and 1.79 mS). With the breakdown changes of note 29, PAE at P1dB at slow_hot is 9.37 % with no load, 9.11 % with 3 kohm and 8.80 % with 1.5 kohm (scratch copies, 2026-12-23), and 3 kohm is kept. The CI run then reads 9.11 % and 8.86 dBm at slow_hot.

Over ten fixed-seed mismatch samples at slow_hot (`make mismatch-pcomp`, 2026-12-23), the lowest PAE at P1dB is 7.73 %, on a sample whose output idle current lies 22 % below the nominal die's; the other nine read 8.50 to 9.26 %. The same seeds on the netlist without the 3 kohm load drew other samples, whose lowest was 8.69 %. The PAE row over mismatch is therefore missed by 0.27 points on one sample and stays open (signoff/pending). Holding it needs either more PAE on the nominal die (about 0.3 points at this spread) or a narrower output current spread, which repeated reference instances give only at about 0.5 points of PAE (design review table, finding 32). One attempt was run in a scratch copy with X3's secondary at 135 pH and the 3 kohm load: PAE at P1dB at slow_hot reads 9.39 % on the nominal die and 8.03 % at its lowest over the same ten seeds (sample 7), while the breakdown margin falls to 0.056 V at fast_cold and 0.361 V at skew_fast_hot (`signoff sim` of pcomp with `--samples 10`, and at fast_cold and skew_fast_hot, 2026-12-23). Both rows would then hold, each by a few hundredths, and the change was not taken into the netlist.

## 29. Output cascode past BVCBO at +3 dBm

At fast_cold the output cascode's peak VCB reached 3.85 V at the +3 dBm top level of pcomp, and 3.94 V once the driver's collector load was removed (note 28), against BVCBO (3.8 V). At that level the output collector swings from 0.41 to 5.35 V about a 2.59 V average, with 2.52 V of fundamental, 0.44 V of second harmonic in common mode and 0.21 V of third; without the second harmonic its peak would be 0.33 V lower. The cascode saturates at the bottom of the swing (0.07 V of VCE), and its base fell by 57 mV under the drive as the forward-biased base-collector junctions drew current through the 100 ohm feeds. Peak VCB moves by about one volt for each volt of cascode-base voltage at fast_cold.

Each attempt below is pcomp at fast_cold and at slow_hot on the extracted core, in scratch copies, with the twelve-level drive and without the driver's collector load unless stated. The cascode-base voltages are quiescent.

| Attempt | Cascode base, fast_cold and slow_hot | Peak VCB at fast_cold, +3 dBm | PAE at P1dB at slow_hot | Result |
|---|---|---|---|---|
| multiplier's upper leg 48 um, with the 460 ohm load | +0.047 V, +0.039 V | 3.80 V | 8.49 % | missed |
| driver reference 0.8 mA | unchanged | 3.93 V | 9.20 % | missed |
| multiplier's upper leg 52 um, driver 0.8 mA | about +0.06 V, +0.05 V | 3.86 V | 9.16 % | missed |
| 7.5 kohm feed, upper leg 52 um | +0.15 V, +0.17 V | 3.81 V | a time-step failure at the top level in the driver; 8.58 % with 33 ohm cascode-base feeds | missed |
| 7.5 kohm feed, 1.5 kohm share, upper leg 52 um | +0.098 V, +0.04 V | 3.85 V | 9.85 % | missed |
| the same, X3 secondary 135 pH | as above | 3.78 V | 9.79 % | met by 0.02 V |
| the same, X3 secondary 155 pH | as above | 3.71 V | 9.50 % | met |
| the same, 155 pH, 33 ohm cascode-base feeds | as above | 3.69 V | 9.43 % | met, kept |
| the same, 170 pH, 33 ohm feeds | as above | 3.65 V | 9.17 % | met |

Cause: the cascode base falls with VBE and rises only about 0.22 V from slow_hot to fast_cold, while the gain rises by 10 dB, so at +3 dBm the fast_cold collector is driven deep into saturation. Raising the base at slow_hot by 0.17 V cost about 1.1 points of PAE there, because the cascode then saturates earlier, so the base could only rise where it is not needed for PAE. A DC sweep of the network in the output core's mirror bench (`signoff sim signoff/output_core.toml mirror --schematic`, scratch copy) showed that the vcc share of the old divider moves both corners alike, and that a larger multiplier fed from a smaller resistor gives the widest spread before it runs short of current at the cold corners.

Fix: the cascode-base multiplier is about 3.1 VBE, fed through 7.5 kohm and a 1.5 kohm rppd in place of the 15 and 11 kohm divider, which raises the base by about 0.1 V at fast_cold and 0.04 V at slow_hot. The halves' feeds are 33 ohm, so the base falls only 35 mV under the drive, and X3's secondary is 155 pH, which lowers the collector load. With no driver collector load (`signoff sim signoff/krivane.toml pcomp`, 2026-12-23) the peak VCB at fast_cold was 3.70 V at +3 dBm (margin 0.104 V), and PAE at P1dB at slow_hot 9.37 % at 8.97 dBm; the 3 kohm load of note 28 takes PAE to 9.11 %. The feed resistors grew by 4 um, which moved the core's enable switches more than 20 um from their substrate tie (KLayout LU.b), so a tie was added after them. A row of the project, breakdown_vcb, holds BVCBO less the highest peak VCB of every RF device over every pcomp level at or above zero at every corner.

A short at the X3 tap was not tried, because each collector sees its half-winding before the tap. A common-mode trap at the collectors was not tried either, because it would add capacitance at 60 GHz, which costs about 0.09 points of PAE per femtofarad (note 25).

## 30. pcomp levels

pcomp stepped the drive through -30 dBm and then from -21 to +3 dBm in 3 dB steps, so P1dB and the input rating were interpolated across 3 dB where they matter. The drive now has twelve levels: -30, -15, -12 and -10.5 dBm, then 1.5 dB steps from -9 to 0 dBm, and +3 dBm, each still 1.5 ns. The bench prints pin_rated_dbm, the highest level up to which every RF device's peak VCB stays below BVCBO, and the model bench compares the model and the transistors on the same twelve levels, with its own characterisation sweep placed between them. With the netlist unchanged, PAE at P1dB at slow_hot read 8.38 % and P1dB 8.57 dBm on the twelve levels, against 8.33 % and 8.53 dBm on the ten.

## 31. Reference tolerance and the failed first time point

Every bench feeds the reference pins from ideal current sources. `make reftol` instead feeds each pin from a 1:1 sg13_hv_pmos mirror whose output device hangs on the vcc pin (benches/reference_source.inc), programmed by an ideal current, and runs each reference at 80, 90, 110 and 120 % of nominal with the other at nominal, at slow_hot and skew_fast_hot, through the mirror, idle, sparam and pcomp benches. runs/reftol.py writes these decks from the CI decks, replacing only the reference-source lines, and stops if one of those lines is missing. At nominal the real source gives the ideal source's figures (mirror ratio 25.307 against 25.308 at slow_hot). Without a nodeset on the mirror's gate the operating point once failed with NaN from the HBT self-heating (driver pin at 110 %, skew_fast_hot), so the bench's source starts its gate at 1.45 V; the solved points are unchanged by it.

Raising the output reference to about 950 uA earlier stopped the first time point of pcomp. Cause: the output core's reference device saturates. Its 1.2 kohm collector resistor leaves it 0.21 V of VCE at 1.1 mA and 0.18 V at 1.15 mA at slow_hot, with its base-collector junction forward by 0.69 V; its base current rises from 3.8 uA at 830 uA to 18 uA, the helper lifts the bias line, and the output stage draws 39 mA instead of about 29 mA (mirror ratio 34). From that operating point the transient cannot take its first step at any step size from 1 fs to 2 ps, with KLU or the sparse solver, with gear or trap integration, or with more iterations, while a transient that ramps the reference from 1.1 to 1.2 mA passes the same state. Self-heating off, the enable state, the ideal source and the driver's reference (which ngspice names) were ruled out one by one, and a 1.03 kohm collector resistor at 1.15 mA gives 0.33 V of VCE and converges. `signoff sim runs/outside.toml pcomp --corner skew_fast_hot,slow_hot --at iref_output=1.05m,1.1m,1.15m` (scratch copies of the netlist before notes 28 and 29, whose mirror is the present one, 2026-12-23) completes at 1.05 and 1.1 mA and fails at the first time point at 1.15 mA (138 %) at both corners. At 120 % (996 uA) the reference keeps 0.31 V of VCE at slow_hot and 0.24 V at skew_fast_hot, so the failure lies about 15 % above the characterised range.

The tolerance is set by two rows: PAE at P1dB at slow_hot falls with either reference below nominal, and the output core's mirror ratio rises with the output reference towards the top of its 22.5 to 26 band. The figures of the present netlist are in Krivane Runs Outside CI, section 11, and the stated tolerance is in the datasheet, section 10. The reference collector resistor was not changed.

## 32. The per-cell copy as drawn

The per-cell copy of note 23 joined each cell's bypass and damper to one node of its half through the cell's whole cascode-base path, carried no coupling between paths, and was kicked only on the busses. The drawing differs in three ways. Each cell's bypass and damper hang on its own cascode base, a few micrometres from the top of its stack. The three stacks of a half meet on one TopMetal1 bar, 3.25 um wide, with 13 um of it between each outer cell and the middle one. The TopMetal2 collector plate runs directly over that bar. In the mode in which the outer cells of a half ring against each other the busses sit at a null, so the kicks on them reach that mode only through numerical asymmetry.

layout/percell.py now splits each cell's cascode-base path into its via stack and its strap to the bypass, joins the outer cells' stacks to the middle one through the bar (new link paths of layout/paths.toml, 5.72 pH and 0.072 ohm a segment), and puts each bypass and damper at the end of its own cell's strap. layout/estimate.py prints the mutual inductance and coupling factor of every pair of paths (`--couplings`), and the copy carries a K element for each outer collector over its bar segment (2.12 pH, k = +0.348) and for every other pair of its paths at |k| of 0.2 or more. Each inductor of the copy has its first node at its path's far end, so that k keeps the sign of the estimated M. A two-inductor ngspice deck confirmed the convention: with a positive k, a rising current into the first node of one inductor raises the first node of the other. The copy itself carries a 0.25 fC kick into the collector of cell 1 of the p half at 18 ns, and benches/idle_percell.sp, a copy of the idle bench that runs to 21.5 ns, records the difference of the outer collectors and of the outer cascode bases of that half. Every device outside the unit cells is taken from spice/output_core.spice as it stands, so the copy follows the bias network as it changes.

With these, `make percell` (2026-12-24, present netlist) decays in 0.2255, 0.2233 and 0.2215 ns at one, two and three times the estimates, each time on the 10 GHz bias mode, and the outer collectors' difference falls by 40 dB within 26 ps of the kick. Without its couplings, though, the copy as drawn oscillates at twice the estimates, where the earlier copy was quiet. Scratch copies of the run, idle at fast_cold, gave the results in the next table.

| Copy | 1x | 2x | 3x |
|---|---|---|---|
| as drawn, with the couplings (`make percell`) | 0.2255 ns | 0.2233 ns | 0.2215 ns |
| as drawn, no K element | 0.22425 ns | oscillates, 342.8 GHz | oscillates, 292.6 GHz |
| as drawn, collector-to-bar couplings reversed in sign | 0.22575 ns | oscillates, 329.2 GHz | oscillates, 301.3 GHz |
| as drawn, collector-to-bar couplings only | | 0.22025 ns | |
| as drawn, collector-to-bar couplings at half their k | | 0.2235 ns | |
| earlier copy, bypasses joined at one node, with the same kick | | | oscillates, 300.6 GHz |

So the quiet run at twice the estimates rests on the coupling of each outer collector to the bar beneath it, with the sign that the geometry gives. That coupling is a closed-form estimate of a plate over a bar. The plate is taken as a uniform bar as wide as the plate at the middle of the segment (15.3 um), and the bar is capped at 3.25 um where it merges into the middle bypass's lead. An electromagnetic solver would be the check of both, and none is installed here. The middle cell's strap (0.02 pH) is a short run across the full bar, which the estimate takes as 51 um wide.

## 33. Bias devices in avalanche

Both stages set their cascode base from a VBE multiplier, a single npn13G2 with a 155 or 178 kohm upper leg and a 75 kohm lower leg. The multiplier device sat at 1.9 to 2.4 V of VCE, above BVCEO, from a base source of about 50 kohm, and its base current was reversed by avalanche at every corner (-0.18 to -0.63 uA), which lowered the cascode base by 28 to 97 mV through the upper leg. No corner of the kit spreads the avalanche parameters, so that setting had no stated tolerance. The stress table of pcomp, which now covers every device class, also showed the beta helpers of both stages at 1.54 to 1.80 V of VCE, with a VCB of 0.78 to 0.91 V and their base current reversed at fast_cold (-0.10 uA in the driver, -0.20 uA in the output core, window averages, `signoff sim signoff/krivane.toml pcomp` on the netlist before this note).

Each multiplier is now three diode-connected npn13G2 Nx=1 devices under a share resistor (0.72 kohm rppd in the output core, 16 kohm rhigh in the driver), fed from vcc through the existing 7.5 and 15 kohm feeds. A diode has its collector on its base, so it has no VCB and no avalanche, and its setting does not depend on a base current. The share resistors were chosen so that each cascode base keeps its earlier voltage at slow_hot and fast_cold, where PAE and the breakdown margin were tuned (note 29). Each helper has a 2.4 kohm rppd in its collector, which takes its VCB down to 0.06 to 0.54 V and its VCE to 1.40 V at most. The helper's base hangs on the reference pin, which the mirror loop holds at 94 ohm (driver) and 104 ohm (output core) at fast_cold (AC impedance at 1 kHz to 1 MHz, scratch run), so BVCBO applies to it rather than BVCEO. The cascode-base followers run at about 1 V of VCE from base sources of a few kohm, below BVCEO.

The operating point of the PA with the new networks is given in the next table (operating points of the present netlist, extracted output core, `signoff sim` of a scratch bench, 2026-12-24). The least base current is that of every bias bipolar of both stages.

| Corner | Output cascode base (V) | Driver cascode base (V) | Helper VCB, driver and output (V) | Helper VCE, driver and output (V) | Least bias base current (nA) |
|---|---|---|---|---|---|
| tt | 1.490 | 1.564 | 0.30, 0.37 | 1.11, 1.18 | 211 |
| slow_hot | 1.333 | 1.447 | 0.08, 0.11 | 0.82, 0.86 | 733 |
| slow_cold | 1.487 | 1.493 | 0.06, 0.13 | 0.94, 1.01 | 178 |
| fast_cold | 1.612 | 1.666 | 0.48, 0.54 | 1.34, 1.40 | 38 |
| fast_hot_low | 1.350 | 1.460 | 0.32, 0.42 | 1.04, 1.13 | 227 |
| skew_fast_cold | 1.600 | 1.666 | 0.43, 0.50 | 1.29, 1.36 | 39 |
| skew_fast_hot | 1.325 | 1.458 | 0.25, 0.36 | 0.96, 1.06 | 208 |

The output cascode base is within 5 mV of its earlier value at tt, slow_hot and fast_cold, and 55 mV higher at slow_cold, where the diodes still conduct a little while the multiplier had run out of current. The output core was redrawn with the diodes, the helper resistor and the reference of note 34, and is SIGNOFF PASS in its own configuration. The first redraw stopped in layout/output_core.tcl with a ground riser meeting the cb_p riser: the two extra diodes and the helper resistor lengthen the bias row by 12.6 um, which moved the substrate tie after the bleed onto the inner cascode-base feed at x = -21.8 um. The helper resistor now stands after that tie, before the compensation capacitor, so the tie lands 4.5 um clear.

Under drive, the stress table of pcomp shows one case left. At the +3 dBm top level at fast_cold and skew_fast_cold, the output helper's base current, averaged over the level's window, falls below zero, while it stays positive at every lower level and at every level of the other corners and crossings. Three attempts were run on scratch copies (pcomp at fast_cold and skew_fast_cold, 2026-12-24), each recorded in the next table.

| Attempt | Helper's peak VCB at the top level (V) | Least helper base current (uA) | Cost |
|---|---|---|---|
| 1.5 kohm in the helper's collector | 0.59 | -0.077 | |
| 2.4 kohm (kept) | 0.46 to 0.59 | -0.060 | none seen |
| 3.5 kohm | 0.39 to 0.46 | -0.051 | the helper's VCE falls to 0.16 V at the top level at slow_hot |
| 2.4 kohm with the output core's bleed doubled (230 ohm) | | -0.033 | PAE at slow_hot 0.04 points lower |

At -40 C the helper's current gain is so high that its base current at the top level, where the cells' rectified base current lifts the bias line and its own current falls, is only a few tens of nanoamperes, and a small avalanche current at a VCB of 0.4 to 0.6 V outweighs it. The base sits on the reference pin at about 100 ohm, so the leak moves the bias by microvolts, and BVCBO is the limit that applies. The shortfall is listed in signoff/pending, and 2.4 kohm is kept without the larger bleed.

The output lower devices keep 0.381 V of VCE at the negative peak at the P1dB drive at slow_hot (CI run of 2026-12-24), against the 0.4 V of the output stage's budget, and 0.414 V at slow_cold, where the diodes now hold the cascode base 55 mV higher than the multiplier did. A share resistor of 5 um in place of 2.5 um in the output core raises the cascode base by 17 mV at slow_hot and gives 0.398 V, with P1dB 0.03 dB and PAE 0.06 points lower (8.68 dBm and 9.25 %, pcomp at slow_hot on a scratch copy with the core redrawn and extracted, 2026-12-24). The 0.4 V would therefore cost about 0.04 dB and 0.07 points, and the shortfall is kept.

## 34. Quiescent power and PAE over mismatch

Quiescent power at tt read 78.49 mW against the 80 mW of row 6, and the imbalance bench's twenty fixed-seed samples at tt put it between 66.8 and 82.9 mW, seven of them above 80 mW. PAE at P1dB at slow_hot read 7.73 % on the lowest of ten samples of `make mismatch-pcomp`. Both follow the output stage's current, which PAE needs and row 6 caps, and whose spread of 6 to 10 % is set mostly by the single reference device (the kit draws the area of every instance with a 10 % sigma). The attempts below were each run in scratch copies with `signoff sim` on the extracted core, pcomp at slow_hot and the imbalance bench at tt with its twenty samples, 2026-12-24.

| Attempt | Quiescent power at tt | Highest of 20 samples at tt | PAE at P1dB, slow_hot | P1dB, slow_hot | Result |
|---|---|---|---|---|---|
| 1. output reference at 600 and 700 uA, against 830 uA | | | 7.06 %, 8.22 % | 6.87, 7.94 dBm | missed: PAE falls with the idle current |
| 2. a 100 pF capacitor on the output bias line (ideal, scratch only), 600 and 830 uA | | | 7.11 %, 9.10 % | 6.90, 8.86 dBm | no change: the bias line's impedance does not hold the current back |
| 3. driver reference at 0.8 mA | | | 8.34 % | 8.25 dBm | missed: the driver limits the drive |
| 4. X3 secondary 135 pH, driver collector load about 5.3 kohm | 78.49 mW | | 9.62 % | 9.07 dBm | PAE gained; breakdown margin at fast_cold 0.045 V |
| 5. bias rising with temperature in both stages, diode stacks, 135 pH, 3.9 kohm load, 830 uA | 74.17 mW | 83.76 mW, four samples above 80 | 9.56 % | 9.08 dBm | missed on the samples; lowest PAE of ten samples 9.12 % |
| 6. as 5, output reference 790 uA | | 80.60 mW | | | missed |
| 7. as 5, output reference 760 uA | 69.45 mW | 78.24 mW | 9.30 % | 8.71 dBm | met; lowest PAE of ten samples 8.59 %, lowest P1dB 8.12 dBm, kept |

The output stage behaves as a class-A stage at these levels. With a 600 uA reference its supply current rose only from 14.9 to 16.6 mA by P1dB, and its gain fell steadily from the lowest level on, so a lower idle current with the DC rising under drive, the lever that the plan named, lost PAE in proportion to the current (attempts 1 and 2). A stiff bias line changed nothing, so the helper's impedance is not what limits the rise.

What holds both rows is the temperature of the bias. The driver's reference now has an rsil emitter resistor, and the output core's replica an rsil leg in series with its rppd. The rsil's 3100 ppm/K raises each replica's drop with temperature, so each stage's current rises from the cold to the hot corners. The current that PAE needs at slow_hot is kept while the current at 27 C, where row 6 is judged, falls (the driver from 7.7 to about 6.9 mA, the output stage from 21.0 to 18.3 mA with the 760 uA reference). The output core's mirror ratio, held by its own row within 22.5 and 26, now reads about 22.7 at fast_cold, 24.1 at tt and 25.5 at slow_hot, so that band bounds how far the tilt can go. Gain at the cold corners falls too, which lowers the overdrive at +3 dBm there and leaves room for the higher collector load of X3's 135 pH secondary within BVCBO.

The twenty samples of the extracted core at tt spread wider than those of the schematic core with the same seeds (9.6 % against 7.0 % sigma over mean of the output current with the 830 uA reference), because the extracted netlist orders its devices differently and so draws other samples. With 760 uA the highest sample reads 78.24 mW, a margin of 1.76 mW; with 790 uA one sample passes 80 mW. The kept netlist's figures in the table are those of the CI run of 2026-12-24 and of `make mismatch-pcomp` on it, which add each beta helper's 2.4 kohm collector resistor of note 33.

## 35. Transformer windings drawn on the kit

The lumped transformers of the specification (k = 0.74, Q = 10, 15 to 20 fF between windings and 4 to 10 fF to the substrate) were drawn in KLayout as broadside windings, TopMetal2 over TopMetal1 2.8 um below it, and modelled from the drawn paths (layout/xfmr.py, layout/xfmr_model.py, datasheet, section 13). Each step below was sized by `layout/xfmr_model.py size`, fitted by `layout/xfmr_model.py fit` and run through the variant configuration signoff/krivane_fitted.toml with `signoff sim` on the extracted output core, 2026-12-24.

| Attempt | Windings | k of X1, X2, X3 | Capacitance between windings, to the substrate (fF) | PA with the fitted values | Result |
|---|---|---|---|---|---|
| 1. one turn each, at the PA's tuned values, k nearest 0.74 | X1 209 um outer, 16 um over 12 um; X2 213 um, 12 um over an 88 um secondary; X3 106 um, 16 um over 36 um | 0.746, 0.612, 0.609 | 186, 82 and 113; 225, 14 and 436; 116, 10 and 87 | Sdd21 0.96 dB at tt, peak at 30.5 GHz; common-mode K -2.17 at tt and -25.0 at fast_cold, Scc21 up to 29.5 dB; ring-down 0.89 ns at fast_cold at 30.0 GHz | missed; the secondaries of X2 and X3 also fail Slt.c (TopMetal1 wider than 30 um without slits) |
| 2. X2 a two-turn primary over one turn, X3's secondary slotted, DRC clean, at the tuned values | X1 193 um; X2 107 um, two 6 um turns over 10 um; X3 106 um, 16 um over a slotted 37 um | 0.738, 0.601, 0.602 | 170, 70 and 109; 77, 40 and 57; 131, 10 and 95 | Sdd21 12.6 dB at tt and 17.2 dB at fast_cold, peak at 39 to 41 GHz, droop 9.07 dB at tt; common-mode K above 1000 | missed on the droop |
| 3. as 2, each winding's inductance scaled (0.55, 0.7 and 0.85 of the tuned values for X1, X2 and X3, the best of about 40 sets) | X1 128 um, 12 um over 13.6 um; X2 88 um, two 6 um turns over 14 um; X3 96 um, 16 um over a slotted 34 um | 0.719, 0.573, 0.576 | 132, 8 and 78; 64, 33 and 54; 117, 10 and 76 | lowest Sdd21 13.55 dB (slow_hot), highest droop 2.35 dB, common-mode K above 1100, ring-down 0.245 ns; P1dB 7.31 dBm and PAE 6.76 % at slow_hot | missed on PAE; X1 and X2 kept, X3 resized in note 36 |

Attempt 1 failed on capacitance. A broadside pair is a plate capacitor of 2.8 um of oxide, about 0.015 fF/um2, and a single turn of 450 to 540 pH is 200 um across, so each winding carried 100 to 440 fF against the 15 to 20 fF of the lumped form, and the node resonances that the stagger sets fell from 40 to 70 GHz to about 30 GHz. The geometry also couples the windings' common modes by 0.6 to 0.8, because each half of a single-turn primary lies over the matching half of the secondary, while the lumped form has none. With both, the common mode of the PA lost its margin (K below 1, a 30 GHz common-mode ring of Q 19 at fast_cold).

A single turn cannot reach the 2.5 to 1 ratio of X2 at k = 0.74. Its secondary must be much wider or much smaller than its primary, and the coupling then falls to about sqrt(Ls/Lp), 0.61 at best. The two-turn primary of attempt 2 reaches the same coupling (0.60) in half the size, with a quarter of the capacitance, and because each of its halves runs on both sides of the turn, its common-mode coupling to the secondary falls to about 0.3. Its turns swap at the top on a TopMetal1 bridge inside the secondary's port gap. X3's secondary needs 34 to 37 um to hold 1.65 to 1 under a 16 um primary, which the output stage's DC (14 mA a half at P1dB, at the project's 1 mA/um) sets, so it is slotted with a row of 3 by 8 um slits along its centre line and one at each corner, which Slt.a, Slt.b and Slt.c accept.

Two slips of the model were found on the way and mended. Attempt 2 ran on a version that lost the slits when it read them back from the GDS, so X3's secondary was taken as solid there. The search of attempt 3 ran on a version that counted the edges of those slits as fringe from X3's primary to the substrate (24 fF against 10 fF once the slits' outline is used). The kept set's figures in the datasheet are from the mended model, and tests/test_xfmr_model.py now reads a slotted winding back from the GDS against its geometry.

Attempt 3 tunes the PA for the windings' own capacitance. Each winding is sized for a fraction of its tuned inductance, which moves its resonance back up, and the fractions were searched over the four corners by sparam on the variant. Smaller X1 windings gained the most, because X1's capacitance loads the driver's input, whose device capacitance alone sets 458 pH. The search kept the fractions with the largest margin on both the lowest Sdd21 and the highest droop over the corners, and PAE at slow_hot was judged afterwards (note 36). The drawn set still couples by 0.57 to 0.72 against the specification's 0.74, and the variant keeps the specification's Q of 10, because the model has no substrate or proximity loss and its conductor-only Q of 43 to 64 is only an upper bound.

## 36. PAE at slow_hot with the fitted windings

With the shares of note 35 (X3 at 0.85 of both its tuned inductances) the PA with the fitted windings met every small-signal row, but pcomp at slow_hot read a P1dB of 7.31 dBm and a PAE at P1dB of 6.76 %, under the 8 % of the PAE row. X3 then coupled by 0.576, and a winding pair with a lower coupling leaves more of its magnetising current in the collectors' load, which lowers the real part that the collectors see. Each attempt below changed X3's shares alone, sized by `layout/xfmr_model.py size` and run through `signoff run signoff/krivane_fitted.toml` in a scratch copy, on the extracted output core, 2026-12-24.

| X3 shares, primary and secondary | k | Lowest Sdd21 (dB) | Highest droop (dB) | P1dB at slow_hot (dBm) | PAE at P1dB at slow_hot (%) | Result |
|---|---|---|---|---|---|---|
| 0.85, 0.85 | 0.576 | 13.55 | 2.35 | 7.31 | 6.76 | missed |
| 0.85, 0.75 | 0.151 | 5.39 | 6.21 | -3.81 | 0.37 | missed; the secondary needs more than 60 um, so the search falls back to a small inset turn |
| 0.85, 0.65 | | | | | | no geometry meets both inductances |
| 0.80, 0.75 | 0.129 | 1.90 | 7.63 | -3.94 | 0.12 | missed, as above |
| 0.90, 0.80 | 0.379 | 11.69 | 5.50 | 2.35 | 2.14 | missed |
| 0.85, 0.95 | 0.613 | 13.76 | 1.65 | 7.79 | 7.53 | missed |
| 0.85, 1.05 | 0.638 | 13.76 | 1.50 | 8.39 | 8.53 | met, kept |
| 0.85, 1.15 | 0.650 | 13.70 | 1.08 | 8.26 | 8.29 | met |
| 0.90, 1.05 | 0.634 | 13.98 | 2.33 | 7.60 | 7.27 | missed |
| 0.80, 1.00 | 0.631 | 12.91 | 2.21 | 8.14 | 7.82 | missed |
| 0.87, 1.05 | 0.637 | 13.89 | 1.42 | 8.02 | 7.94 | missed |
| 0.83, 1.05 | 0.639 | 13.44 | 1.72 | 8.34 | 8.34 | met, less margin |
| 0.85, 1.00 | 0.628 | 13.74 | 1.53 | 8.09 | 8.01 | met, less margin |
| 0.85, 1.10 | 0.645 | 13.68 | 1.39 | 8.39 | 8.51 | met, less margin |

A larger secondary against the primary raises X3's coupling and, with the primary near 0.85 of its tuned value, restores the collectors' load. The kept set's secondary is 28.8 um wide, so it needs no slits. Its PAE at P1dB at slow_hot is 8.53 % against the lumped PA's 9.30 %, and P1dB 8.39 dBm against 8.71 dBm, on the same netlist otherwise. `make mismatch-fitted` (runs/mismatch_fitted.toml, 2026-12-24, extracted output core) then read the variant over the same fixed-seed samples as the lumped PA. Quiescent power at tt holds on all twenty samples (78.24 mW at most, the lumped PA's figure, because the windings change no DC but their few hundred milliohms). PAE at P1dB at slow_hot does not: of ten samples, nine ran, with the lowest at 7.84 % (sample 10) and 8.00 % (sample 5), and P1dB at 7.81 dBm at the lowest. The lumped PA's lowest sample reads 8.59 %, from a nominal 9.30 %, so the variant's 0.53 points of nominal margin are less than the 0.69 points that the samples take. The four nearby shares of X3 in the table, the last four rows, were run after this to find nominal margin, and none passed 8.53 %. The row stays unmet on the variant (signoff/pending).

The operating point of sample 4 does not converge on the variant. ngspice's gmin and source stepping fail, with singular-matrix warnings at the output core's cascode-base follower node (cb_dc) and at the driver helper's thermal node, and the transient's first point then fails. The same sample's deck converges with the lumped PA's winding values (fitted = 0), and also with the fitted values but the lumped windings' DC resistances in place of the drawn ones (0.28 to 0.56 ohm against 0.23 to 1.32 ohm), while setting the common-mode coupling to zero does not help (scratch runs of the sample's deck, 2026-12-24). So a change of a few hundred milliohms in the windings moves the stepping path of this sample's operating point from a solution to none. The cause inside the stepping was not found, and the sample is listed as not measured.

