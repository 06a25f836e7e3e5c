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

The output reference is now 600 uA at every corner. The PAE margin is 0.58 points, and the 1.5 ns levels are partly isothermal, which the review put at about 0.4 points of optimism, so the 16 ns record outside CI must confirm it.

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
