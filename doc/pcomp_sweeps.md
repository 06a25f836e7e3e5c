# Output Load and Gain Placement at slow_hot

## 1. Design

The output transformer X3 sets the load at the output collectors, and the gain-setting network decides which stage compresses first. Both were recorded at slow_hot with the pcomp bench before further work builds on one load. Every figure in this note is from the schematic and comes from `signoff sim signoff/krivane.toml pcomp --corner slow_hot`, run in a private copy of the project. Each copy holds the netlist with the stagger at 80, 46 and 70 GHz, 10 ohm of driver degeneration a half and X3 at lp3_60 = 454.4 pH over ls3_60 = 193.1 pH, and changes only what its run names in section 2. The drive is that of the pcomp bench (ten levels of 1.5 ns, the first at -30 dBm and the rest from -21 to +3 dBm in 3 dB steps), so every figure is partly isothermal.

## 2. Presented Load

The presented load is the parallel resistance across the X3 primary at 60 GHz. It is 1/Re(Y), where Y is the differential admittance into the primary of the X3 model alone (spice/xfmr.spice with the values and f3 tuning of spice/krivane.spice). The secondary ends are loaded by 50 ohm each to ground and the primary centre tap is grounded, and Y comes from an ngspice AC run of that network. The resonance is held by keeping the parallel inductance of the same admittance at f3 (70 GHz) at its present 363 pH, so the node still resonates with the unchanged device capacitance at f3. For each load, lp3_60 and ls3_60 were solved for both conditions together.

The present windings present 354 ohm. Their ratio times the 100 ohm load gives only 235 ohm, because the leakage inductance of a transformer with k = 0.74 lies in series with the reflected load and raises its parallel equivalent. With the resonance held, the lowest load that the ratio can present is about 240 ohm (ls3_60 near 700 pH). Loads from 180 to 230 ohm cannot be reached through the ratio at k = 0.74 and Q = 10, so the sweep covers 240 to 400 ohm.

The collectors see less than the presented load at 60 GHz, because the node resonates at 70 GHz. The magnitude that they see is read from the first level of each run, as the differential collector swing over the fundamental collector current of one side.

The runs, their changes and their CPU time are listed in the next table.

| Run | Change in the copy | Presented load at 60 GHz (ohm) | Load seen by the collectors (ohm) | CPU (s) |
|---|---|---|---|---|
| L240 | lp3_60 = 595.8 pH, ls3_60 = 700.0 pH (ratio 0.85) | 240 | 210 | 85 |
| L260 | lp3_60 = 508.6 pH, ls3_60 = 391.6 pH (ratio 1.30) | 260 | 223 | 90 |
| L300 | lp3_60 = 473.0 pH, ls3_60 = 268.8 pH (ratio 1.76) | 300 | 247 | 85 |
| L354 | none (ratio 2.35) | 354 | 276 | 92 |
| L400 | lp3_60 = 446.4 pH, ls3_60 = 153.7 pH (ratio 2.90) | 400 | 298 | 92 |
| G1 | driver degeneration bypassed, 1 kohm across the X3 primary | 261 with the resistor | 221 | 96 |
| G2 | driver degeneration bypassed, 38 ohm in each output emitter return | 354 | 276 | 86 |

## 3. Load Sweep

The figures of the load sweep are given in the next table (schematic, runs of section 2). Swing, current ratio, supply currents and DC power are interpolated at the 1 dB point. The collector swing is the peak differential fundamental. The current ratio is the fundamental over the average collector current of one side, summed over its three cells. The supply current is split into the output stage (X3 tap feed), the driver (X2 tap feed) and the rest (references, helpers and cascode-base networks). The VCB margin is that of the output cascode against BVCBO (3.8 V), taken over all levels up to +3 dBm.

| Run | Gain, first level (dB) | P1dB (dBm) | PAE (%) | Psat (dBm) | Collector swing (V) | I1/I0 | Output stage (mA) | Driver (mA) | Rest (mA) | DC power (mW) | VCB margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| L240 | 11.51 | 3.58 | 3.86 | 9.51 | 1.42 | 1.10 | 12.3 | 8.1 | 2.4 | 53.8 | 1.31 |
| L260 | 12.41 | 4.40 | 4.76 | 10.35 | 1.51 | 1.11 | 12.2 | 8.1 | 2.4 | 53.7 | 1.20 |
| L300 | 12.97 | 4.85 | 5.34 | 10.76 | 1.69 | 1.12 | 12.2 | 8.1 | 2.4 | 53.5 | 1.01 |
| L354 | 13.39 | 5.10 | 5.73 | 10.81 | 1.91 | 1.14 | 12.1 | 8.1 | 2.4 | 53.3 | 0.80 |
| L400 | 13.58 | 5.17 | 5.85 | 10.61 | 2.09 | 1.16 | 12.0 | 8.1 | 2.3 | 53.1 | 0.66 |

P1dB and PAE rise with the load up to 400 ohm, and Psat is highest near 354 ohm. Going from 354 to 400 ohm adds 0.07 dB of P1dB and 0.12 points of PAE, but costs 0.2 dB of Psat and 0.14 V of VCB margin (runs L354 and L400). Below 300 ohm the first-level gain falls with the load, to 11.5 dB at 240 ohm (run L240), because the output stage drives X3 as a current source.

At the 1 dB point of run L354 the collectors swing 1.91 V peak differential, while the same run reaches 3.66 V at its top level. The output cascode then keeps about 0.9 V of VCE, and the driver has compressed by only 0.12 dB. The fundamental collector current (6.9 mA a side) already exceeds the average (6.0 mA a side), and the output stage has risen only from 9.6 mA at the first level to 12.1 mA. The gain is already 0.2 dB below the first level at -15 dBm. The compression is therefore set by the output stage's current in deep class AB, not by the collector headroom. A larger load raises the swing at nearly the same fundamental current (6.9 to 7.0 mA a side from L354 to L400), which is why P1dB barely moves.

## 4. Gain Placement

Both variants put the gain-setting element once in the output stage and take it out of the driver. The driver's 10 ohm degeneration is bypassed at RF by 10 pF across each resistor, which leaves its bias unchanged and raises Sdd21 at 60 GHz from 13.44 to 15.79 dB (sparam bench at slow_hot, schematic). G1 adds an ideal 1 kohm resistor across the X3 primary. G2 adds 38 ohm in series with each half's output emitter return, with an ideal 5 nH choke across it so that the output bias is unchanged. Each value was chosen on the sparam bench at slow_hot to restore Sdd21 at 60 GHz (13.49 and 13.42 dB, schematic). The output stage is driven from a tuned node, so its current gain is close to fT over f and its emitter degeneration sets little gain (about 0.06 dB an ohm).

The figures of both variants are given in the next table beside the present netlist (schematic, runs of section 2). Driver compression is the driver's gain at the 1 dB point against its gain at the first level.

| Run | Gain, first level (dB) | P1dB (dBm) | PAE (%) | Psat (dBm) | Collector swing (V) | I1/I0 | Output stage (mA) | DC power (mW) | Driver compression (dB) |
|---|---|---|---|---|---|---|---|---|---|
| L354 | 13.39 | 5.10 | 5.73 | 10.81 | 1.91 | 1.14 | 12.1 | 53.3 | -0.12 |
| G1 | 13.42 | 2.88 | 3.44 | 9.55 | 1.48 | 1.11 | 12.1 | 53.3 | -0.21 |
| G2 | 13.35 | 2.66 | 3.49 | 8.02 | 1.44 | 0.98 | 10.6 | 49.8 | -0.82 |

Moving the gain setting costs 2.2 to 2.4 dB of P1dB and 2.2 to 2.3 points of PAE. In G1 the resistor takes power that X3 would deliver, and the collectors see 221 instead of 276 ohm. In G2 the output stage needs more drive, so the driver compresses by 0.82 dB at the 1 dB point, and Psat falls by 2.8 dB.

## 5. Conclusion

X3 keeps its present windings (ratio 2.35, 354 ohm presented, 276 ohm seen by the collectors at 60 GHz). They are within 0.07 dB of the best P1dB of the sweep, give the highest Psat and keep 0.14 V more VCB margin than the 400 ohm point. Gain setting stays in the driver.

The load cannot close the slow_hot rows. At the chosen load P1dB is 5.10 dBm against 6 dBm and PAE is 5.73 % against 8 % (run L354). Because the output stage compresses while its collectors still have headroom, its current (quiescent bias or cell count) is the lever that remains, and it is not recorded in this note.
