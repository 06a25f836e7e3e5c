# Krivane 60 GHz Differential Power Amplifier

## 1. Description

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. It has two npn13G2 cascode stages, a driver and an output stage, and each stage is biased by its own beta-helper current mirror from an external reference current. The stages are matched only by three centre-tapped transformers, the input transformer X1, the interstage transformer X2 and the output transformer X3. The output stage (output_core) is drawn and extracted. The driver, the transformers and the lumped estimates of the wiring between blocks are schematics. The transformers are also drawn, as the specification's later work, and a variant of the PA runs with values fitted to their geometry (section 13).

The amplifier is widened by staggered tuning. Each transformer resonates with the device capacitance of the node it drives, and the three node resonances are set apart instead of all at 60 GHz. X1 tunes the driver bases to 60 GHz (f1), X2 tunes the output bases to 40 GHz (f2) and X3 tunes the output collectors to 70 GHz (f3). Both windings of a transformer are scaled by (60 GHz / f)^2 from values calibrated for a 60 GHz node resonance, so the product of the three responses stays flat across the band. The gain is set in the driver by 10 ohm of emitter degeneration a half, 200 ohm across its bases and 3.9 kohm across its collectors. Every tuned node therefore has a low loaded Q, and the stagger holds over process and temperature. The synchronously tuned baseline is the same netlist with f1 = f2 = f3 = 60 GHz. An enable input (en, 1.2 V logic) turns both stages on and off.

The key figures are given in the next table, from the CI run of 2026-12-24 (signoff run signoff/krivane.toml, extracted compact output_core) over the four corners tt, slow_hot, slow_cold and fast_cold.

| Parameter | Value | Condition |
|---|---|---|
| Sdd21 at 60 GHz | 14.2 to 23.4 dB | over the four corners, 50 ohm a side |
| 3 dB band | 38.6 to 69.5 GHz | tt |
| Bandwidth gained over the baseline | 18.3 to 20.4 GHz | over the four corners |
| Output P1dB at 60 GHz | 8.71 dBm | slow_hot |
| PAE at P1dB | 9.30 % | slow_hot |
| Lowest PAE at P1dB over ten mismatch samples | 8.59 % | slow_hot (section 10.1) |
| Quiescent DC power | 69.4 mW | tt |
| Highest quiescent DC power over 20 mismatch samples | 78.2 mW | tt |
| Model P1dB against transistors | within 0.25 dB | over the four corners (section 8) |
| Supply | 2.375 to 2.625 V | |
| Absolute maximum input power | +3 dBm | vcc 2.375 to 2.625 V, -40 to 125 C, except fast HBTs at 125 C above 2.375 V, 50 ohm load (section 9) |

## 2. Block Diagram

The signal path and the supply network are shown below.

```
            iref1   en                      iref2   en
              |      |                        |      |
 in_p --+   +-+------+-+   +------+   +-----+-+------+-+   +------+   +-- out_p
        |X1 | driver   |   |  X2  |   | output_core    |   |  X3  |   |
 in_n --+   | cascode  |---|      |---| cascode, rppd  |---|      |---+-- out_n
   f1       | + bias   |   |  f2  |   | ballast + bias |   |  f3  |
            +--+----+--+   +--+---+   +----+------+----+   +--+---+
          cb1_p    cb1_n      | tap2    cb2_p    cb2_n        | tap3
          strap    strap    damped      strap    strap      damped
          bypass   bypass   bypass      bypass   bypass     bypass
                              |                               |
                             feed ----------- vcc ---------- feed
```

X1 takes the 100 ohm differential input to the driver bases. Its primary centre tap is grounded and its secondary centre tap carries the driver's bias line.

The driver is one npn13G2 cascode pair (Nx = 4 a device) with its gain-setting resistors and a beta-helper mirror that copies iref1 at the RF devices' current density. The mirror's reference has an rsil emitter resistor, so the driver's current rises with temperature, from about 6.1 mA at fast_cold to 6.9 mA at tt and 7.8 mA at slow_hot. A follower on three diodes and a share resistor sets its cascode bases.

X2 couples the driver collectors to the output bases. Its primary centre tap (tap2) is the driver's collector supply, and its secondary centre tap carries the output stage's bias line.

output_core holds three Nx = 4 cascode cells a half, each with a 5 ohm rppd ballast, and a beta-helper mirror whose replica ballast is an rppd and an rsil in series. The rsil raises the mirror ratio with temperature, from about 22.7 at fast_cold to 24.1 at tt and 25.5 at slow_hot, so the stage draws about 18.3 mA at tt and 19.4 mA at slow_hot from the 760 uA reference. Its cascode bases are fed by a follower like the driver's, with a 300 uA pull-down. Each beta helper has a 2.4 kohm collector resistor, which keeps its VCB below avalanche.

X3 steps the 100 ohm differential load up to the output collectors. Its primary centre tap (tap3) is the output stage's collector supply, and its secondary centre tap is grounded.

Each half's cascode base (cb1_p, cb1_n, cb2_p, cb2_n) reaches its own damped local bypass through a strap estimate. Each half's emitters return to ground through their own return estimate, and each collector tap has a damped bypass and a feed estimate to the vcc pin. These estimates are listed in section 11.

## 3. Ports

The ports of the krivane subcircuit are listed in the next table.

| Port | Type | Description |
|---|---|---|
| in_p, in_n | RF input | Differential input, 100 ohm differential (50 ohm a side). The pins are DC-grounded through the X1 primary, so no DC may be applied. |
| out_p, out_n | RF output | Differential output into 100 ohm differential (50 ohm a side). The pins are DC-grounded through the X3 secondary. |
| vcc | supply | Collector supply of both stages through the tap feeds, and supply of the bias networks. |
| gnd | ground | Emitter returns, bypasses and transformer centre taps. |
| iref1 | bias input | Driver reference current, 1 mA sourced into the pin. |
| iref2 | bias input | Output stage reference current, 760 uA sourced into the pin. |
| en | logic input | Enable, active high, 1.2 V logic. It drives the gate of an HV NMOS inverter in each stage. |

## 4. Operating Conditions

The IP is characterised under the conditions in the next table. The four corners of the CI run are tt (2.5 V, 27 C), slow_hot (2.375 V, 125 C), slow_cold (2.375 V, -40 C) and fast_cold (2.625 V, -40 C), with the kit's HBT, resistor and capacitor corners at wcs for the slow corners and bcs for fast_cold.

| Parameter | Min | Typical | Max | Unit | Note |
|---|---|---|---|---|---|
| vcc | 2.375 | 2.5 | 2.625 | V | |
| Temperature | -40 | 27 | 125 | C | |
| iref1 | 0.8 | 1 | 1.2 | mA | every row held over this range at tt and slow_hot with the other reference at nominal (section 10.2); with both references at the top of their ranges together, quiescent power at tt fails the specification's 80 mW |
| iref2 | 684 | 760 | 912 | uA | every row held over this range at tt and slow_hot with the other reference at nominal (section 10.2); with both references at the top of their ranges together, quiescent power at tt fails the specification's 80 mW |
| en high level | 1.08 | 1.2 | 1.32 | V | follows vcc (1.08 V at 2.375 V, 1.32 V at 2.625 V) |
| en low level | | 0 | | V | |
| Source impedance at vcc | | 200 pH and 0.5 ohm in series | | | used by every bench |
| Source inductance at vcc with every stability row held | 1 | | | nH | all four corners, top of the sweep |
| Port impedance | | 50 | | ohm | a side |

Both reference currents are sourced from the supply in every bench and are held at the same value at every corner. The en input is driven through 500 ohm with 100 ps edges in the benches. Its switching threshold was not characterised.

The vcc pin is specified against a source of 200 pH and 0.5 ohm, which every bench uses. The largest source inductance was found by `make sweep_supply`, which moved the inductance from 0 to 1 nH with the 0.5 ohm kept at all four corners, and `make feed_limit`, which reads that sweep (Krivane Runs Outside CI, section 6.1, 2026-12-23, compact core, on the netlist before Krivane design notes 28 and 29, not rerun on the present netlist). Every stability row held at every point at every corner, so the figure is at least 1 nH. It is the top of the sweep and a lower bound, and the true limit was not found. The sweep ran the sparam, idle, loop and enable benches, all without drive.

## 5. Electrical Characteristics

Every figure in this section is from the CI run of 2026-12-24 (`.ci/run` on a clean clone, signoff run signoff/krivane.toml, extracted compact output_core, 760 uA output reference), called the CI run below. It runs the PA with the extracted output_core (capacitance only, Magic) and with the driver, the transformers and the lumped estimates as schematics. The input power is the power available from a 100 ohm differential source.

### 5.1 Rows at every corner

The rows of the specification and the project's own rows are given in the next table. A blank cell means that the row is not judged at that corner. The margin is taken at the worst corner.

| Row | Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Worst (corner) | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| s21_60g | Sdd21 at 60 GHz (dB) | at least 10 | 19.79 | 14.24 | 19.26 | 23.39 | 14.24 (slow_hot) | 4.24 dB | met |
| gain_flatness | Peak Sdd21 over 1 to 110 GHz less the lowest from 56 to 64 GHz (dB) | at most 3 | 0.65 | 1.15 | 0.90 | 0.78 | 1.15 (slow_hot) | 1.85 dB | met |
| p1db_out | Output P1dB at 60 GHz (dBm) | at least 6 |  | 8.71 |  |  | 8.71 (slow_hot) | 2.71 dB | met |
| pae_p1db | PAE at P1dB (%) | at least 8 |  | 9.30 |  |  | 9.30 (slow_hot) | 1.30 points | met |
| k_diff | Lowest differential Rollett K, 1 to 110 GHz | at least 1 | 379.9 | 426.3 | 279.1 | 390.3 | 279.1 (slow_cold) | 278.1 | met |
| k_common | Lowest common-mode Rollett K, 1 to 110 GHz | at least 1 | 243782 | 482749 | 292952 | 139760 | 139760 (fast_cold) | 139759 | met |
| pdc_quiescent | Quiescent DC power, en high, no drive (mW) | at most 80 | 69.45 |  |  |  | 69.45 (tt) | 10.55 mW | met |
| model_p1db | Model P1dB less transistor P1dB, magnitude (dB) | at most 1 | 0.076 | 0.024 | 0.241 | 0.038 | 0.241 (slow_cold) | 0.759 dB | met |
| function_tt | Transient gain at 60 GHz, -20 dBm input (dB) | at least 10 | 19.69 |  |  |  | 19.69 (tt) | 9.69 dB | met |
| function_corners | Transient gain at 60 GHz, -20 dBm input (dB) | at least 10 | 19.69 | 14.10 | 19.09 | 23.25 | 14.10 (slow_hot) | 4.10 dB | met |
| bias_loop_margin | Lower phase margin of the two mirror loops (deg) | at least 45 | 87.0 | 98.3 | 80.5 | 80.3 | 80.3 (fast_cold) | 35.3 deg | met |
| bias_loop_overshoot | Larger collector-current overshoot after en rises (%) | at most 10 | 2.72 | 1.15 | 3.53 | 5.09 | 5.09 (fast_cold) | 4.91 points | met |
| enable_on | Turn-on time (ns) | at most 200 | 5.81 | 5.30 | 6.93 | 5.47 | 6.93 (slow_cold) | 193.1 ns | met |
| ringdown | Longest ring-down to 40 dB below peak after a kick, no drive (ns) | at most 1 | 0.261 | 0.265 | 0.221 | 0.266 | 0.266 (fast_cold) | 0.734 ns | met |
| idle_settled | Supply current change across the quiescent window (%) | at most 0.1 | 3.7e-06 | 1.2e-05 | 2.3e-06 | 1.0e-05 | 1.2e-05 (slow_hot) | 0.1 % | met |
| spur | Largest line beside the carrier and its harmonics (dBc) | at most -40 | -83.7 | -83.3 | -81.5 | -79.8 | -79.8 (fast_cold) | 39.8 dB | met |
| function_settled | Gain change between two windows 10 ns apart (dB) | -0.1 to 0.1 | -0.024 | -0.010 | -0.022 | -0.038 | -0.038 (fast_cold) | 0.062 dB | met |
| emitter_real_part | Lowest real part into the cascode emitters, 1 to 300 GHz, driver strap at twice its estimate (ohm) | above 0 | 5.08 | 6.03 | 5.17 | 4.22 | 4.22 (fast_cold) | 4.22 ohm | met |
| electrothermal_gain | Electrothermal loop gain of the worst output unit cell at the top pcomp level | at most 0.4 |  | 0.159 |  |  | 0.159 (slow_hot) | 0.241 | met |
| breakdown_vcb | BVCBO (3.8 V) less the highest peak VCB of any RF device over every pcomp level to +3 dBm (V) | at least 0 | 0.498 | 0.992 | 0.962 | 0.080 | 0.080 (fast_cold) | 0.080 V | met |
| model_own_p1db | Output P1dB of the fitted model (dBm) | at least 6 |  | 8.69 |  |  | 8.69 (slow_hot) | 2.69 dB | met |
| pdc_quiescent_mismatch | Quiescent DC power on every one of 20 mismatch samples (mW) | at most 80 | 78.24 |  |  |  | 78.24 (tt sample 7) | 1.76 mW | met |

The rows from s21_60g to enable_on are the specification's, and the rows from ringdown on are the project's. P1dB and PAE are stated at slow_hot, the slow, hot corner at the lowest supply, and quiescent power at tt. P1dB and PAE come from 1.5 ns levels, shorter than the devices' thermal time constant; `make pcomp-long` repeats the bench at slow_hot with 16 ns levels (section 5.2). The emitter real part is quiescent only, because it comes from an AC run about the operating point. The electrothermal loop gain of a unit cell counts its own heating, its cascode's and its neighbours' at the 13 um pitch (pcomp bench).

The CI benches run the flat extracted core, which leaves out the inductance and resistance of each cell's own paths. On the netlist before Krivane design notes 28 and 29, a copy of the schematic core with those paths at their estimate and the extracted wiring capacitance read a PAE at P1dB 0.29 points lower and a P1dB 0.26 dB lower at slow_hot than the same copy with the paths at a thousandth of their estimate (8.04 % against 8.33 %, pcomp at slow_hot, scratch copies, 2026-12-23, note 26). That copy was not rerun on the present netlist. Taking the same cost off the CI figure leaves about 1.0 point on the PAE row.

### 5.2 Compression and supply at every corner

The pcomp and idle benches print their figures at every corner, although the rows above judge them at one corner only. These figures are given in the next table (CI run).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Gain at the first level, -30 dBm (dB) | 19.78 | 14.21 | 19.23 | 23.38 |
| Output P1dB (dBm) | 10.01 | 8.71 | 8.78 | 10.22 |
| Input power at P1dB (dBm) | -8.76 | -4.50 | -9.44 | -12.16 |
| PAE at P1dB (%) | 12.82 | 9.30 | 11.26 | 13.19 |
| DC power at P1dB (mW) | 77.2 | 76.0 | 66.1 | 79.3 |
| Collector swing at P1dB, peak differential (V) | 3.07 | 2.64 | 2.66 | 3.14 |
| Quiescent DC power (mW) | 69.45 | 71.15 | 61.90 | 68.05 |
| Quiescent supply current (mA) | 26.16 | 28.38 | 24.44 | 24.28 |
| Output stage quiescent current (mA) | 18.28 | 19.37 | 17.34 | 17.21 |
| Least VCE of the output lower devices at P1dB (V) | 0.464 | 0.381 | 0.414 | 0.555 |
| Electrothermal loop gain, top level | 0.229 | 0.159 | 0.181 | 0.328 |
| Input rating, pin_rated_dbm (dBm) | +3 | +3 | +3 | +3 |

pcomp steps the drive through twelve levels of 1.5 ns: -30, -15, -12 and -10.5 dBm, then 1.5 dB steps from -9 to 0 dBm, and +3 dBm. The 16 ns form of the bench (`make pcomp-long`) was last run on the netlist before notes 28 and 29, where it read 0.015 dB and 0.013 points above the stepped figures (Krivane Runs Outside CI, section 8); it has not been rerun on the present netlist.

The input power at P1dB lies below the absolute maximum input power of section 9 at every corner.

Output power and PAE against available input power at slow_hot are plotted below (`make plots`, pcomp bench at slow_hot, 2026-12-24, PA with the extracted output_core, present netlist). The run gives the figures of the CI run.

![Output power and PAE at slow_hot](pcomp_slow_hot.png)

### 5.3 Stretch rows and goals

The stretch rows and goals are given in the next table (CI run). The imbalance and bias-spread rows are taken over 20 mismatch samples at tt and are given in the tt column.

| Row | Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Worst (corner) | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| psat | Psat at 60 GHz (dBm) | at least 10 | 12.97 | 11.14 | 11.85 | 13.93 | 11.14 (slow_hot) | 1.14 dB | met |
| band_54_66 | Peak Sdd21 less the lowest from 54 to 66 GHz (dB) | at most 3 | 1.11 | 2.22 | 1.87 | 1.09 | 2.22 (slow_hot) | 0.78 dB | met |
| input_match | Highest Sdd11 from 57 to 63 GHz (dB) | at most -8 | -7.10 | -7.68 | -7.22 | -6.55 | -6.55 (fast_cold) | -1.45 dB | missed |
| bandwidth_gained | 3 dB bandwidth gained over the baseline (GHz) | none | 19.82 | 20.45 | 19.57 | 18.29 | 18.29 (fast_cold) | | printed |
| imbalance_amplitude | Amplitude ratio of out_p to out_n at 60 GHz, magnitude (dB) | at most 0.5 | 0.013 | | | | 0.013 (tt sample 12) | 0.487 dB | met |
| imbalance_phase | Phase of out_p against out_n less 180 degrees, magnitude (deg) | at most 5 | 0.26 | | | | 0.26 (tt sample 2) | 4.74 deg | met |
| output_bias_spread | Output stage idle current, sigma over mean (%) | none | 9.73 | | | | 9.73 (tt) | | printed |

The input-match goal is missed at every corner, by 0.32 dB at slow_hot and by 1.45 dB at fast_cold. Psat is the highest output over the twelve pcomp levels, reached at the +3 dBm top level at every corner, which lies within the absolute maximum input power of section 9.

## 6. Bandwidth Gained over the Baseline

The sparam bench runs the staggered PA and the synchronously tuned baseline side by side, with the same supply, references and estimates. The 3 dB band is taken down from the peak of Sdd21. The figures are given in the next table (CI run, sparam bench).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Peak of Sdd21, staggered (GHz) | 61 | 59 | 59.5 | 62.5 |
| 3 dB band, staggered (GHz) | 38.61 to 69.52 | 35.79 to 67.28 | 37.96 to 67.93 | 40.88 to 71.63 |
| 3 dB bandwidth, staggered (GHz) | 30.91 | 31.49 | 29.97 | 30.75 |
| 3 dB bandwidth, baseline (GHz) | 11.10 | 11.04 | 10.40 | 12.45 |
| Bandwidth gained (GHz) | 19.82 | 20.45 | 19.57 | 18.29 |
| Sdd21 at 60 GHz, staggered (dB) | 19.79 | 14.24 | 19.26 | 23.39 |
| Sdd21 at 60 GHz, baseline (dB) | 20.55 | 13.01 | 19.27 | 24.83 |
| Droop 56 to 64 GHz, staggered (dB) | 0.65 | 1.15 | 0.90 | 0.78 |
| Droop 54 to 66 GHz, staggered (dB) | 1.11 | 2.22 | 1.87 | 1.09 |

Sdd21 of the staggered PA and of its baseline at every corner is plotted below (`make plots`, sparam bench at every corner, 2026-12-24, PA with the extracted compact output_core, present netlist).

![Sdd21 at every corner](sdd21_corners.png)

The stagger widens the band by 18.3 to 20.4 GHz. With the light 3.9 kohm load on the driver's collectors the X2 node is less damped, and the staggered band reaches down to 36 to 41 GHz. The bench prints the baseline's bandwidth only, so the baseline's band edges and droop are not available.

## 7. Enable Timing

After en rises, each stage's collector current settles with a small overshoot and no ringing. The overshoot is thermal, from the mirror reference warming more slowly than the RF devices, and decays with a time constant of about 13 ns (Krivane design notes, note 9). The turn-on time runs from en crossing half swing to the supply current settling within 5 % of its final value. The enable bench raises en at 50 ns. The loop bench breaks each mirror loop at the 0 V source between the reference pin and the helper base, and raises the thermal capacitance of every HBT to 1 F before its AC runs. ngspice linearises the self-heating HBT with wrong thermal terms, so the loop response is taken isothermal about the heated operating point, which is correct above about 100 MHz where both loops cross unity (Krivane design notes, note 8). The figures are given in the next table (CI run, enable and loop benches).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Turn-on time (ns) | 5.81 | 5.30 | 6.93 | 5.47 |
| Overshoot, driver (%) | 2.72 | 1.15 | 3.53 | 5.09 |
| Overshoot, output stage (%) | 2.29 | 1.01 | 2.73 | 4.08 |
| Phase margin, driver loop (deg) | 87.0 | 98.3 | 80.5 | 80.3 |
| Phase margin, output loop (deg) | 88.6 | 104.3 | 82.7 | 84.2 |
| Unity-gain frequency, driver loop (GHz) | 9.91 | 6.53 | 10.12 | 13.59 |
| Unity-gain frequency, output loop (GHz) | 3.93 | 2.70 | 4.18 | 4.85 |
| Low-frequency loop gain, driver, isothermal (dB) | 67.0 | 57.6 | 69.2 | 71.8 |
| Low-frequency loop gain, output, isothermal (dB) | 65.6 | 55.1 | 68.1 | 70.7 |

With en low, the inverter of each stage turns on a switch that sinks that stage's reference current to ground, so both mirrors and both stages are off. The reference currents still flow into iref1 and iref2 and are sunk inside the IP. Resistors of 1 Mohm from vcc keep a trickle of a few microamperes in each bias line and reference, because the self-heating HBT model stalls when a run starts from zero current. The cascode-base networks stay biased. An earlier schematic run drew 0.5 mA from vcc at tt with en low (Krivane design notes, note 5), and it has not been repeated on the present netlist. The enable bench lowers en at 300 ns but prints no turn-off figure, so the turn-off time is not characterised.

## 8. Behavioural Model

The PA has a Verilog-A model, model/krivane_pa.va, which OpenVAF compiles into build/model/krivane_pa.osdi (`make model`). ngspice loads it as an N element with the ports in_p, in_n, out_p and out_n, and with a model card of the parameters below. The model is a cascade of two stages. Stage 1 stands for X1, the driver and X2, and stage 2 for output_core and X3. Each stage has a resistive input and output, a voltage gain, a Rapp curve y = x / (1 + (x/vsat)^(2p))^(1/2p) on the instantaneous voltage, and one tank a transformer. A tank is a unit-peak second-order resonator on two internal nodes, written with ddt. The X1 tank stands ahead of the driver's Rapp curve, and the X2 and X3 tanks after the Rapp curve of their stage, where the transformers stand in the PA. The model has no supply, bias, enable or temperature of its own. It is fitted afresh at each corner.

### 8.1 Characterisation

The model bench (bench model of signoff/krivane.toml, model/characterise.py) lists driver and output_core in its cells and runs the whole PA at its corner through the configuration's header and netlist, so every block is loaded by its next stage. It then fits the model and runs the model and the transistor PA through the same stepped drive. The runs are given in the next table.

| Run | Drive | Gives |
|---|---|---|
| AC, forward | 2 V EMF at the input, 20 to 110 GHz | input resistance, and the X1, X2 and X3 tanks, each from its own node pair |
| AC, interstage | 1 A into the output-stage bases | driver output resistance, with the output-stage input taken from the X2 secondary current |
| AC, reverse | 2 V EMF at the output | output resistance |
| Stepped sweep | -30 dBm, then eleven levels from -13.5 to +2.25 dBm, each between two levels of the comparison, 1 ns levels | each stage's compression, read at the EMF, the output-stage bases and the output |
| Comparison | the pcomp drive (twelve levels of 1.5 ns, section 5.2) | P1dB of the model and of the transistor PA |

The resistances are the real parts at 60 GHz. The tanks are fitted to the shape of each transfer from 30 to 90 GHz. Each stage's gain is held to the lowest level of the sweep, where P1dB is referred, and vsat and p are fitted to the fundamental of the stage's output over the levels within 6 dB of compression. The sweep's levels lie between those of the comparison, so the model is not judged on the points it was fitted to.

### 8.2 Parameters

The fitted parameters are given in the next table (model bench of the CI run, PA with the extracted compact output_core).

| Parameter | Meaning | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| rin1 (ohm) | differential input resistance | 105.2 | 97.1 | 108.9 | 106.0 |
| fa (GHz), qa | X1 tank | 45.5, 0.64 | 41.5, 0.73 | 45.8, 0.67 | 48.3, 0.58 |
| gain1 | driver voltage gain | 5.26 | 4.20 | 5.68 | 6.26 |
| vsat1 (V), p1 | driver Rapp curve | 1.46, 1.05 | 1.41, 1.42 | 1.39, 1.22 | 1.31, 0.99 |
| fb (GHz), qb | X2 tank | 36.8, 1.86 | 27.5, 1.76 | 36.5, 2.02 | 40.6, 1.88 |
| rout1 (ohm) | driver output resistance at the output-stage bases | 11.9 | 7.0 | 13.5 | 13.5 |
| rin2 (ohm) | output-stage input resistance | 16.9 | 16.2 | 15.7 | 19.1 |
| gain2 | output-stage voltage gain | 14.45 | 15.95 | 16.88 | 13.26 |
| vsat2 (V), p2 | output-stage Rapp curve | 3.47, 3.48 | 3.64, 2.61 | 3.58, 2.98 | 3.36, 3.09 |
| fc (GHz), qc | X3 tank | 63.3, 3.67 | 60.9, 4.05 | 61.9, 3.82 | 65.0, 3.37 |
| rout2 (ohm) | differential output resistance | 92.4 | 145.5 | 131.3 | 59.7 |

The tank fits hold each transfer within 0.04 to 0.08 dB rms for X1, 1.09 to 1.71 dB for X2 and 0.49 to 0.58 dB for X3 from 30 to 90 GHz. The compression fits hold the sweep within 0.02 to 0.29 dB rms for stage 1 and 0.05 to 0.15 dB for stage 2. The driver's output resistance is the real part of its output impedance seen from the output-stage bases through X2; with no collector load on the driver it turned negative (-7.9 ohm at slow_hot), which the model cannot take, so the driver keeps a 3.9 kohm collector load, which leaves 7.0 ohm at slow_hot (Krivane design notes, note 28).

### 8.3 Agreement with the transistors

The model's P1dB is compared with that of the transistor PA under the pcomp drive in the next table (same runs as section 8.2). The transistor figure equals that of the pcomp bench in the CI run at every corner.

| Corner | Transistors (dBm) | Model (dBm) | Difference (dB) | Limit (dB) | Status |
|---|---|---|---|---|---|
| tt | 10.01 | 9.94 | 0.076 | at most 1 | met |
| slow_hot | 8.71 | 8.69 | 0.024 | at most 1 | met |
| slow_cold | 8.78 | 9.03 | 0.241 | at most 1 | met |
| fast_cold | 10.22 | 10.26 | 0.038 | at most 1 | met |

The model's own P1dB at slow_hot is 8.69 dBm against the 6 dBm of the specification's P1dB row, which a row of the project (model_own_p1db) holds. The planted mirror-ratio fault draws the output mirror's reference device with two emitters, so the output stage's idle current falls. With it the model bench at slow_hot gives a model P1dB of 5.44 dBm (5.27 dBm on the transistors), refitted from the faulty blocks, so the row model_own_p1db fails and the fault is caught, by 0.56 dB (faults of the CI run).

The model carries almost no AM-PM, because its Rapp curves are real and memoryless. At the +3 dBm top level of the comparison the transistor PA turns its output phase by -43, -25, -43 and -58 degrees at tt, slow_hot, slow_cold and fast_cold, and the model by 0.7 to 1.7 degrees. The model is therefore fit for output power and AM-AM work, and not for work that depends on AM-PM. A tank capacitance rising with drive followed the phase on the first core but moved the model's P1dB by up to 2.2 dB, and was not kept (Krivane design notes, note 21).

### 8.4 Long records

`make model-records` runs the model, fitted afresh at each corner, through 30 levels 1 dB apart from -25 dBm and through two tones at 59.8 and 60.2 GHz (Krivane Runs Outside CI, section 9). The results are given in the next table (model fitted to the PA with the extracted compact output_core on the netlist before Krivane design notes 28 and 29, 2026-12-23, not rerun on the present netlist).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| P1dB on the 1 dB grid (dBm) | 10.63 | 8.50 | 9.14 | 11.84 |
| Gain change at +4 dBm (dB) | -9.82 | -5.86 | -10.87 | -12.38 |
| Phase change at +4 dBm (deg) | 1.61 | 0.69 | 1.21 | 1.64 |
| Output a tone where IM3 is -30 dBc (dBm) | 4.55 | 2.55 | 3.24 | 5.91 |
| Rise of IM3 at the lowest levels (dB/dB) | 3.99 | 4.43 | 5.44 | 4.48 |

The products of a Rapp curve rise by 2p + 1 dB for every dB of tone, so no third-order intercept is given. The two-tone figures come from the model alone and were not run on the transistors. `make touchstone` writes the 4-port S-parameters of the PA and of its baseline at every corner into build/touchstone (sparam bench, PA with the extracted output_core).

## 9. Absolute Maximum Ratings

The absolute maximum input power is given in the next table.

| Parameter | Rating | Condition |
|---|---|---|
| Available input power at 60 GHz, 100 ohm differential, into 50 ohm a side | +3 dBm | vcc 2.375 to 2.625 V, -40 to 125 C, except fast HBTs at 125 C above 2.375 V |
| Available input power into a load of VSWR up to 1.1:1, any phase | +3 dBm | vcc 2.375 to 2.625 V, -40 to 125 C, except fast HBTs at 125 C above 2.375 V (section 9.1) |
| Available input power into a load of VSWR up to 2:1, any phase | -3 dBm | vcc 2.375 to 2.625 V, -40 to 125 C, except fast HBTs at 125 C above 2.375 V (section 9.1) |

The rating is the highest pcomp level up to which the peak VCB of every RF device stays below BVCBO (3.8 V) at every corner of the CI run and at the crossings fast_hot_low, skew_fast_hot and skew_fast_cold (`make crossing_pcomp`, 2026-12-24), all on the PA with the extracted compact output_core. pcomp's top level is +3 dBm, and every corner and crossing holds there, so the rating is +3 dBm (pin_rated_dbm). The least margin is 0.080 V at fast_cold and 0.072 V at skew_fast_cold, where the output cascode peaks at 3.72 and 3.73 V at +3 dBm; a row of the project (breakdown_vcb) holds the margin at or above zero at every corner. Drive above +3 dBm was not run, so no higher rating is stated. The rating lies above the input at P1dB at every corner and crossing (-4.50 dBm at slow_hot, -7.33 dBm at fast_hot_low and -7.55 dBm at skew_fast_hot). No supply or en overvoltage was run, so no rating is stated for them.

With fast HBTs at 125 C and 2.625 V the output cascode passes BVCBO below +3 dBm into 50 ohm and at -3 dBm into VSWR 2:1, so these ratings fail there, and no rating is stated for fast HBTs at 125 C above 2.375 V.

The peak VCB of the output cascode at every level is given in the next table. The first four columns are from the CI run and the last three from `make crossing_pcomp`, all on the PA with the extracted compact output_core.

| Input (dBm) | tt | slow_hot | slow_cold | fast_cold | fast_hot_low | skew_fast_hot | skew_fast_cold |
|---|---|---|---|---|---|---|---|
| -30.0 | 1.14 | 1.10 | 1.01 | 1.22 | 1.14 | 1.17 | 1.25 |
| -15.0 | 1.81 | 1.46 | 1.64 | 2.21 | 1.76 | 1.83 | 2.29 |
| -12.0 | 2.12 | 1.63 | 1.92 | 2.62 | 2.06 | 2.14 | 2.72 |
| -10.5 | 2.30 | 1.74 | 2.08 | 2.86 | 2.24 | 2.34 | 2.96 |
| -9.0 | 2.50 | 1.87 | 2.25 | 3.07 | 2.46 | 2.57 | 3.15 |
| -7.5 | 2.71 | 2.01 | 2.41 | 3.23 | 2.70 | 2.81 | 3.29 |
| -6.0 | 2.88 | 2.17 | 2.55 | 3.33 | 2.90 | 3.00 | 3.38 |
| -4.5 | 3.01 | 2.34 | 2.65 | 3.39 | 3.06 | 3.13 | 3.43 |
| -3.0 | 3.10 | 2.49 | 2.72 | 3.47 | 3.16 | 3.22 | 3.51 |
| -1.5 | 3.17 | 2.62 | 2.76 | 3.54 | 3.24 | 3.29 | 3.57 |
| +0.0 | 3.22 | 2.70 | 2.79 | 3.61 | 3.30 | 3.34 | 3.63 |
| +3.0 | 3.30 | 2.81 | 2.84 | 3.72 | 3.40 | 3.42 | 3.73 |

The stress of every device class over every level of those seven runs is given in the next table. VCE and VCB are peak values, and the base current is averaged over each level's 0.5 ns window, so that the charging current of the junctions drops out, and taken at the worst level and run. The en switches' figures are their peak VDS and VGS.

| Device class | Peak VCE (V) | Peak VCB (V) | Least base current (uA) | Worst run for VCB |
|---|---|---|---|---|
| Driver lower devices | 0.94 | 0.30 | 1.28 (fast_cold) | skew_fast_hot |
| Driver cascodes | 2.80 | 1.97 | -2.18 (skew_fast_cold) | fast_cold |
| Output lower devices | 1.46 | 0.57 | 1.2 (fast_cold) | fast_cold |
| Output cascodes | 3.97 | 3.73 | -28.4 (skew_fast_hot) | skew_fast_cold |
| Driver mirror reference | 1.15 | 0.24 | 0.313 (skew_fast_cold) | fast_cold |
| Driver beta helper | 1.38 | 0.51 | 0.0525 (fast_cold) | fast_cold |
| Driver bleed diode | 0.89 | 0.00 | 0.0428 (skew_fast_cold) | |
| Driver cascode-base diodes | 0.79 | 0.00 | 0.00162 (slow_cold) | |
| Driver cascode-base follower | 1.04 | 0.29 | 0.0543 (skew_fast_cold) | skew_fast_hot |
| Output mirror reference | 1.18 | 0.28 | 0.223 (skew_fast_cold) | fast_cold |
| Output beta helper | 1.47 | 0.59 | -0.0602 (skew_fast_cold) | fast_cold |
| Output bleed diode | 0.88 | 0.00 | 0.0223 (skew_fast_cold) | |
| Output cascode-base diodes | 0.82 | 0.00 | -0.00305 (fast_cold) | |
| Output cascode-base follower | 1.13 | 0.42 | 0.0337 (skew_fast_cold) | skew_fast_hot |
| en switches (HV NMOS) | VDS 1.87 | VGS 1.32 | | |

Only the output cascode comes near BVCBO. Both cascodes stand above BVCEO even at idle and reach 3.97 V (output) and 2.80 V (driver). This is allowed because each cascode base is held at low impedance by its follower, its feed and its local bypass, so the limit that applies is BVCBO (Krivane design notes, note 11); their base current reverses under drive by avalanche, which the followers' pull-downs take. The output lower devices reach 1.46 V of VCE at fast_cold and +3 dBm, 0.06 V above BVCEO (1.4 V), with their bases held at low impedance by the X2 secondary and the mirror's helper, and their VCB stays at or below 0.57 V. They keep 0.38 V of VCE at the negative peak at the P1dB drive at slow_hot, 0.02 V short of the 0.4 V of the output stage's budget, and 0.41 V at slow_cold. A cascode base 17 mV higher at slow_hot gave 0.398 V at a cost of 0.03 dB of P1dB and 0.06 points of PAE (pcomp at slow_hot on a scratch copy of the drawn core with a longer share resistor, 2026-12-24), so the shortfall is kept and listed in signoff/pending.

Every bias device stays below BVCEO where its base source is high: the cascode-base followers run at 1.13 V at most from base sources of a few kohm, and the diodes of the cascode-base stacks and the bleeds have no VCB. The beta helpers reach 1.47 V of VCE at fast_cold, but their bases sit on the reference pins, which the mirror loops hold at about 94 ohm (driver) and 104 ohm (output stage), so BVCBO applies to them, and their VCB stays at or below 0.59 V. Each helper has a 2.4 kohm collector resistor for that (Krivane design notes, note 33). Every bias base current is positive at every level of every run, except two. The output helper's falls to -0.060 uA at the +3 dBm top level at fast_cold and skew_fast_cold, where the cells' rectified base current lifts the bias line and the helper's own base current, at its high current gain at -40 C, is outweighed by a small avalanche current; its base sits on the reference pin, which absorbs it, and it is listed in signoff/pending. The output stack's last diode reads -0.003 uA there, which is the charge of its node settling within the window, because a diode has no VCB and so no avalanche. The en switches are thick-oxide NMOS devices, whose ratings are 3.3 V, and they stay at or below 1.87 V of VDS and 1.32 V of VGS.

### 9.1 Load mismatch

The PA was driven into a mismatched differential load at eight phases of its reflection, 45 degrees apart at 60 GHz, with the top of pcomp's drive (five levels from -9 to +3 dBm, 3 dB apart), and the peak VCB of every RF device was read at each level (`make vswr`). Each side of the load is a resistor of 50 ohm times the VSWR behind an ideal 50 ohm line, whose delay sets the phase. The worst phase at fast_cold, the only corner that comes near BVCBO, is given in the next table (present netlist, PA with the extracted compact output_core, 2026-12-24).

| VSWR | Least margin to BVCBO over phase (V) | Phase (deg) | Highest level within BVCBO there (dBm) | Input at which BVCBO is reached, interpolated (dBm) |
|---|---|---|---|---|
| 1.1 | 0.034 | 45 | +3 | not reached |
| 1.2 | -0.006 | 45 | 0 | +2.8 |
| 1.5 | -0.100 | 45 | 0 | +0.1 |
| 2 | -0.199 | 45 | -3 | -2.3 |

The +3 dBm rating holds into a load of VSWR up to 1.1:1 at any phase. Into 2:1 the output cascode passes BVCBO from about -2.3 dBm at phases near 45 degrees at fast_cold, so the input is rated at -3 dBm there, and into 1.2:1 and 1.5:1 at 0 dBm. At tt, slow_hot and slow_cold every RF device stays within BVCBO at +3 dBm into 2:1 at every phase, with at least 0.200 V to spare (the same target on the netlist before Krivane design notes 33 and 34, with the 830 uA output reference; not rerun on the present netlist). The output power into a mismatched load was not taken.

## 10. Mismatch

The imbalance bench was run on 20 mismatch samples with fixed seeds at tt (CI run). It gives the amplitude and phase balance of the outputs at 60 GHz, and the quiescent DC power and the output stage's idle current through its tap feed from a short transient with en high and no drive, with the results in the next table.

| Figure | Least | Mean | Greatest | Spread | Row |
|---|---|---|---|---|---|
| Amplitude imbalance, magnitude (dB) | 0.0013 | 0.0055 | 0.0130 (sample 12) | | at most 0.5, met |
| Phase imbalance, magnitude (deg) | 0.006 | 0.115 | 0.264 (sample 2) | | at most 5, met |
| Quiescent DC power (mW) | 61.34 (sample 13) | 70.09 | 78.24 (sample 7) | sigma 4.43 mW | at most 80 on every sample, met |
| Output stage idle current (mA) | 15.58 | 18.44 | 22.09 (sample 7) | sigma over mean 9.73 % | printed |

The kit's mismatch model draws the area of every npn13G2 instance with a 10 % sigma whatever its Nx. The single Nx = 1 reference device of the output mirror therefore sets most of the current spread, and a larger reference device would not narrow it (Krivane design notes, note 16). The quiescent power is held on every sample by margin: the bias of both stages rises with temperature, so the current at tt is lower than the current that PAE needs at slow_hot, and the output reference is 760 uA (Krivane design notes, note 34). The same seeds draw other samples when the netlist's devices change, and these twenty spread wider than those of the schematic core (sigma over mean 7.0 % with the 830 uA reference of an earlier cut).

The mirror ratio of the drawn core is held by its own bench (signoff run signoff/output_core.toml in the same CI run), which runs the extracted output_core alone with the DC resistance of its surrounding windings and emitter returns, en high and 760 uA into the reference. The ratio is the collector current of the six RF cells over the reference, averaged from 50 to 60 ns. The results are given in the next table. Mismatch was not simulated in this run.

| Corner | Mirror ratio | RF current (mA) | Drift between the last two 10 ns windows (%) |
|---|---|---|---|
| tt | 24.09 | 18.31 | -0.16 |
| slow_hot | 25.51 | 19.39 | -0.08 |
| slow_cold | 22.87 | 17.38 | -0.18 |
| fast_cold | 22.71 | 17.26 | -0.26 |

The band of the row is 22.5 to 26. The replica's rsil leg raises the ratio with temperature by design, so it uses most of the band, and the least margins are 0.21 to the lower limit at fast_cold and 0.49 to the upper limit at slow_hot.

### 10.1 PAE over mismatch at slow_hot

pcomp at slow_hot was run on ten mismatch samples with fixed seeds outside CI (`make mismatch-pcomp`, runs/mismatch_pcomp.toml, 2026-12-24, PA with the extracted compact output_core). The results are given in the next table.

| Figure | Nominal die | Lowest sample | Highest sample | Spread | Row |
|---|---|---|---|---|---|
| PAE at P1dB (%) | 9.30 | 8.59 | 9.61 | sigma 0.32 points | at least 8 on every sample, met |
| Output P1dB (dBm) | 8.71 | 8.12 | 9.34 | sigma 0.37 dB | at least 6 on every sample, met |
| Output stage idle current (mA) | 19.37 | 17.32 | 23.54 | sigma over mean 9.2 % | printed |

The lowest PAE comes from a sample with 9 % less output idle current than the nominal die, because PAE at P1dB at slow_hot follows the output stage's current (Krivane Runs Outside CI, section 10).

### 10.2 Reference tolerance

Each reference pin was fed from a PMOS mirror whose output device hangs on the vcc pin, in place of the ideal sources of the CI benches, and run at 80, 90, 110 and 120 % of nominal with the other pin at nominal. At slow_hot it ran through the mirror, idle, sparam and pcomp benches, and at tt through the mirror and idle benches, with quiescent power judged there (`make reftol` and `make reftol_tt`, 2026-12-24, PA with the extracted compact output_core; Krivane Runs Outside CI, section 11). The tolerance over which the rows hold, and the voltage that each pin needs, are given in the next table.

| Pin | Nominal | Tolerance with every row held, nominal die | Quiescent power at tt over that range | Highest pin voltage | Voltage the source must leave across itself |
|---|---|---|---|---|---|
| iref1 (driver) | 1 mA | -20 % to +20 % | 65.3 to 73.4 mW | 1.65 V (slow_hot, 120 %, under drive) | at least 0.71 V below vcc was available in every run |
| iref2 (output stage) | 760 uA | -10 % to +20 % | 64.3 to 79.6 mW | 1.62 V (slow_hot, 120 %, under drive) | at least 0.74 V below vcc was available in every run |

With both references at the top of their ranges together, quiescent power at tt fails the specification's 80 mW.

The low end of iref2 is set by PAE at P1dB at slow_hot, which reads 8.47 % at 90 % and 7.57 % at 80 %, and its high end by quiescent power at tt, which reads 79.6 mW at 120 % on the nominal die. At 80 % of iref1, PAE at slow_hot reads 8.56 %. The output core's mirror ratio stays within its band of 22.5 to 26 at slow_hot (25.11 to 25.94) and at tt (23.77 to 24.46) over the whole range. The quiescent power on the mismatch samples was taken at the nominal references only, so the 1.76 mW that the highest of the twenty samples leaves at tt (section 10) is all the margin that a reference above nominal may take from that row. The crossing skew_fast_hot was not rerun on this netlist; on the netlist before Krivane design notes 33 and 34 the mirror ratio read 26.01 there at nominal, outside the band (signoff/pending). The output reference device saturates, and the first time point of the transient fails, from about 138 % of the earlier 830 uA reference (Krivane design notes, note 31); at 120 % of 760 uA it keeps 0.38 V of VCE under drive at slow_hot. The tolerance runs did not cover slow_cold or fast_cold, where VBE and the pin voltages are higher. One operating point at slow_cold with both pins at 120 % (sparam deck of `make reftol`, scratch run on the netlist before Krivane design notes 28 and 29) put the pins at 1.89 V and 1.86 V, leaving 0.47 V and 0.50 V below vcc, so a user's source needs about 0.45 V of compliance below vcc.

## 11. Lumped Estimates

Capacitance-only extraction gives no inductance and no transformer, so the driver's strap, the emitter-return and feed wiring and the transformers are lumped estimates in spice/krivane.spice and spice/xfmr.spice, and the drawn leads of the output core between its busses and its port pins are estimated from the GDS by layout/estimate.py (`make paths`), which writes spice/output_paths.spice for krivane.spice. All are used unchanged in the CI run. The estimates are given in the next table.

| Estimate | Value | Note |
|---|---|---|
| Driver cascode-base strap, each half | 5 pH, 0.1 ohm | the bypass is placed on both sides of each cascode device |
| Driver cascode-base bypass, each half | eight 10 um by 10 um cap_rfcmim, damper of rppd (w 75 um, l 0.5 um, about 2.6 ohm) and 1.2 pF | damper from Krivane design notes, notes 3 and 24 |
| Output cascode-base bypass, each cell | one 16 um by 16 um cap_rfcmim beside the cell, damper of rppd (w 20 um, l 0.5 um) and a 10 um by 10 um cap_rfcmim | drawn inside output_core and extracted |
| Output collector lead, each half, bus to port | 12.71 pH, 0.039 ohm | layout/estimate.py on the built GDS |
| Output base lead, each half, port to bus | 4.41 pH, 0.030 ohm | layout/estimate.py on the built GDS |
| Emitter return, each half of each stage | 10 pH, 0.3 ohm | |
| Tap feed to vcc, tap2 and tap3 | 50 pH, 0.2 ohm | |
| Tap bypass, tap2 and tap3 | rppd damper (w 30 um, l 0.5 um) and four 20 um by 20 um cap_rfcmim | |
| Winding resistance at DC, end to end, X1 | 0.28 ohm primary, 0.45 ohm secondary | top-metal estimate |
| Winding resistance at DC, end to end, X2 and X3 | 0.56 ohm primary, 0.45 ohm secondary | top-metal estimate |
| Winding Q and coupling | Q 10 at 60 GHz, k 0.74, half-winding coupling 0.2 | a skin branch sets Q at 60 GHz |
| Interwinding capacitance | 15 fF (X1, X2), 20 fF (X3) | |
| Substrate capacitance, primary | 4 fF (X1, X2, X3) | |
| Substrate capacitance, secondary | 8 fF (X1, X2), 10 fF (X3) | |
| X1 at 60 GHz calibration | 458.5 pH primary, 458.5 pH secondary | tuned to f1 = 60 GHz |
| X2 at 60 GHz calibration | 240.9 pH primary, 96.4 pH secondary | tuned to f2 = 40 GHz, 542.0 pH and 216.9 pH |
| X3 at 60 GHz calibration | 223.3 pH primary, 135 pH secondary | tuned to f3 = 70 GHz, 164.1 pH and 99.2 pH |
| lscale | 1 | factor on every winding inductance |

X2 and X3 and the stagger were searched on the extracted compact core over the four corners (Krivane design notes, note 25). X3's secondary was then raised from 115.3 to 155 pH, which lowers the collector load, so that the output cascode stays within BVCBO at +3 dBm at fast_cold (note 29). With both stages' bias rising with temperature, the gain at the cold corners fell, and the secondary came back to 135 pH for PAE at slow_hot, with the output cascode still within BVCBO at fast_cold (note 34).

### 11.1 Paths inside the output core

layout/estimate.py sums, for each drawn path of layout/paths.toml, the partial self-inductance of each straight segment (the closed form of a rectangular bar), the mutual inductance of the parallel segments of one path, and the sheet and via resistance of the kit's typical extraction stack. Each unit cell's path runs from its device terminal to where its half's port is fed: the middle of the output and input busses, the emitter bus under the cell, and the feed of the cell's own bypass. The worst figures on the built GDS (`make paths`, 2026-12-23) are given in the next table; the output core's configuration holds the worst path to 6.5 pH and 0.6 ohm.

| Path | Outer cells (1 and 3) | Middle cell (2) |
|---|---|---|
| Collector to the output bus feed | 6.46 pH, 0.60 ohm | 3.00 pH, 0.50 ohm |
| Lower base to the input bus feed | 5.06 pH, 0.50 ohm | 1.07 pH, 0.45 ohm |
| Lower emitter to its ballast | 1.50 pH, 0.36 ohm | 1.50 pH, 0.36 ohm |
| Ballast to the emitter bus | 4.78 pH, 0.48 ohm | 4.78 pH, 0.48 ohm |
| Cascode base to its bypass | 3.42 pH, 0.58 ohm | 1.31 pH, 0.54 ohm |

The resistance is at DC, and most of it is in the via stacks. The estimate leaves out the return current's own path and the skin effect.

The extracted netlist is flat, so these figures cannot sit in it. `make percell` writes a copy of the schematic core in which every RF unit cell reaches its nets through its drawn paths, with the extracted wiring capacitance lumped on the nets that the schematic names, and runs idle and negres at fast_cold on it at one, two and three times the estimates. Every device outside the unit cells is taken from spice/output_core.spice as it stands, and the odd-mode resistors sit between the base terminals of the cells that they join. Each cascode base is modelled as drawn. The cell's via stack rises to the TopMetal1 bar, the cell's own bypass and damper hang on a strap from that point, and the bar, 3.25 um wide, joins the stacks of cells 1 and 3 to that of cell 2, where the cb port lies. These pieces are given in the next table. The stack and strap of a cell add up to its cascode-base path in the table above.

| Piece of the cascode base | Cells 1 and 3 | Cell 2 |
|---|---|---|
| Via stack, device to the bar | 1.29 pH, 0.54 ohm | 1.29 pH, 0.54 ohm |
| Strap, bar to the cell's bypass | 2.13 pH, 0.037 ohm | 0.02 pH, 0.0003 ohm |
| Bar segment, to the stack of cell 2 | 5.72 pH, 0.072 ohm | |

layout/estimate.py also gives the mutual inductance of every pair of paths from their parallel segments. The copy couples each outer cell's collector path to the bar segment beneath it, where the TopMetal2 collector plate runs over the bar, and every other pair of its paths whose coupling factor is 0.2 or more in size, 50 K elements in all. The couplings of cell 1 are given in the next table (cell 3 is its mirror image along the bar). A positive k means that currents flowing from each path's device end to its far end aid each other.

| Pair of paths | M (pH) | k |
|---|---|---|
| Collector and the bar segment beneath it | 2.12 | +0.348 |
| Collector and its own via stack | 1.02 | +0.352 |
| Collector and the lower base | 1.52 | +0.266 |
| Collector and the collector of cell 2 | 1.17 | +0.266 |
| Collector and the strap | -0.76 | -0.204 |
| Collector and the bar segment of cell 3 | -1.25 | -0.205 |
| Strap and the bar segment | -1.12 | -0.322 |
| Bar segments of cells 1 and 3 | -1.67 | -0.292 |
| Lower bases of cells 1 and 3 | -1.35 | -0.266 |
| Ballast-to-bus paths of cells 1 and 2 | 1.50 | +0.313 |
| Via stacks of cells 1 and 2 | 0.31 | +0.243 |

Cell 2 adds the couplings of its collector to its own stack (0.99 pH, k = +0.506), to the stacks of cells 1 and 3 (0.52 pH, +0.265) and to its lower base (0.65 pH, +0.362), and of its lower base to its stack (0.26 pH, +0.223).

The idle bench of the copy (benches/idle_percell.sp) adds a fifth kick of 0.25 fC at 18 ns into the collector of cell 1 of the p half, and records the difference of the collectors, and of the cascode bases, of cells 1 and 3. The busses' own kicks land at the null of that mode. The results are given in the next table (`make percell`, schematic core with the extracted wiring capacitance and the GDS path estimates, present netlist, 2026-12-24, idle and negres at fast_cold).

| Path estimates | Ring-down (ns) | Slowest mode (GHz) | Q | Outer collectors against each other, to -40 dB (ns) | Lowest cascode-emitter real part (ohm) |
|---|---|---|---|---|---|
| 1x | 0.278 | 10.0 | 2.93 | 0.024 | 4.30 |
| 2x | 0.275 | 10.0 | 2.86 | 0.026 | 4.38 |
| 3x | 0.272 | 10.0 | 2.80 | 0.025 | 4.46 |

The runs at one and two times the estimates must be quiet, and the run at three times is a record of the margin. In every run the slowest mode is the 10 GHz bias mode. The margin rests on the couplings between paths. In scratch copies at twice the estimates, on the netlist before Krivane design notes 33 and 34, the copy with no K element oscillates at 343 GHz, and with the collector-to-bar coupling reversed in sign at 329 GHz, while the collector-to-bar coupling alone, or at half its estimate, keeps it quiet (0.220 and 0.224 ns). At three times the estimates the copy with no K element oscillates at 293 GHz, and so does the earlier copy, which joined the three bypasses of a half at one node through each cell's whole cascode-base path (300.6 GHz with the same kick). Without the odd-mode resistors the earlier copy at twice the estimates rang at 346.6 GHz, with the outer cells of each half opposed (Krivane design notes, notes 26 and 32).

The estimates were swept outside CI on the PA with the extracted compact output_core and the schematic driver (Krivane Runs Outside CI, sections 4 to 7, 2026-12-23), on the netlist before Krivane design notes 28 and 29 (460 ohm driver collector load, the earlier cascode-base network, X3's secondary at 115.3 pH, the 830 uA output reference and bias flat over temperature); the sweeps have not been rerun on the present netlist. The sweeps ran at fast_cold, except the supply source at all four corners and the winding scale at tt, and without drive, so they say nothing of P1dB, PAE or stress. Their results are summarised in the next table.

| Target | Benches | What was moved | Result |
|---|---|---|---|
| `sweep_strap`, `sweep_strap_edge` | sparam, idle | the driver's strap a half, 0 to 60 pH | Every locked row and every row of the project holds to 60 pH, twelve times the estimate; K_diff falls from 704 to 196 and the stretch droop stays within 2.12 dB. |
| `sweep_emitter` | sparam, idle | each half's return, 0 to 20 pH and 0 to 2 ohm | Every locked row and every row of the project holds. The idle supply current falls by 6.4 mA from 0 to 2 ohm. |
| `sweep_supply`, `feed_limit` | sparam, idle, loop, enable | source inductance at vcc, 0 to 1 nH, all four corners | Every stability row holds, so the limit is at least 1 nH. |
| `sweep_feed` | sparam, idle | each tap feed, 0 to 200 pH, ideal source at vcc | Every stability row holds, down to taps tied straight to the source. |
| `sweep_winding` | sparam | every winding inductance, scaled by 0.93 and 1.07 | Every locked row of the bench holds at tt, with droops of 1.78 dB (0.93) and 1.37 dB (1.07). |

No estimate reaches a locked row within its sweep. The quiescent power read at fast_cold (81.2 mW) is printed as missed at every point, a row that the specification judges at tt only, and the input-match goal is missed at every point of every sweep.

## 12. Layout

output_core is drawn by layout/output_core.tcl in Magic from the kit's PCells. The npn13G2 devices are the kit's KLayout PCells (Nx = 4 and Nx = 1), because the kit's fixed npn13G2 cell has one emitter only. Each half has three unit cells at a 13 um pitch (40, 53 and 66 um from the axis), each a lower device with its ballast of four 10 um wide, 0.5 um long rppd segments under it and a flipped cascode device above it, whose base rises on a stack to TopMetal1 a few micrometres from the cell's own bypass (a 16 um cap_rfcmim with an rppd and cap_rfcmim damper). Four rsil resistors of about 25 ohm join the lower bases of neighbouring cells (Krivane design notes, note 26). The output bus runs on Metal3 to TopMetal2 and the input bus on Metal4 to TopMetal1, both fed from the middle cell, the emitter bus on Metal1 to Metal3 under the ballasts, and a ground shield lies between the output and input busses. The two halves are mirror images about the differential axis, and the mirror reference and its replica ballast, an rppd over an rsil, sit on the axis. The bias devices stand in one row under the cells, with the cascode-base diodes and the beta helper's collector resistor among them. The driver and the transformers are not drawn.

The sign-off of the core in the CI run (signoff run signoff/output_core.toml) gave the results in the next table.

| Check | Result |
|---|---|
| Area | 39,948 um2 |
| DRC, the kit's KLayout deck | clean |
| LVS, netgen | clean; the four odd-mode rsil resistors have both ends on one net in the schematic and the extraction, so netgen drops them, and tests/test_percell.py checks their leads on the built GDS |
| Extraction | capacitance only (Magic), passed |
| Mirror ratio at every corner | met (section 10) |
| Worst unit-cell path, layout/estimate.py | 6.46 pH and 0.596 ohm, against the project's rows of 6.5 pH and 0.6 ohm (section 11.1) |
| Planted ballast-contact fault | caught by LVS |
| Density rules | not run |
| Antenna rules | not run |
| Electromigration | not checked |

The busses that carry the cells' DC were sized by the project's own rule of 1 mA of DC per um of width, but the compact core's stacked busses have not been rechecked segment by segment against it, and the kit's electromigration rules and per-cut via ratings could not be read on the design machine and were not checked (signoff/pending).

The extracted capacitance on the core's main nets is given in the next table. It is summed from the extracted output_core netlist of `signoff extract signoff/output_core.toml` (2026-12-24) and includes coupling to other nets.

| Net | Capacitance (fF) |
|---|---|
| out_p, out_n (output collectors, X3 primary) | 41.9 each |
| in_p, in_n (output bases, X2 secondary) | 36.7 each |
| emit_p, emit_n | 63.9 each |
| cb_p, cb_n (with the cells' bypass leads) | 96.6, 93.9 |
| bias | 17.8 |
| ref | 26.6 |
| vcc | 27.1 |

The layout of output_core is shown below.

![output_core layout](output_core_layout.png)

## 13. Drawn Transformer Windings

The three transformers are drawn by layout/xfmr.py in KLayout as broadside windings, the primary on TopMetal2 over the secondary on TopMetal1, 2.8 um below it, and modelled from the drawn paths by layout/xfmr_model.py. This is the specification's later work. The PA of sections 1 to 12 keeps the lumped transformers, and the PA with the fitted windings is a variant of its own (signoff/krivane_fitted.toml). Every figure in this section is from the CI run of 2026-12-24 on a clean clone unless it names another run, with the drawn windings of layout/xfmr.toml and the extracted output core.

### 13.1 Geometry

Each winding is square and centre tapped, and each primary's ports leave downwards through a gap in its outer turn. X1 and X3 are one turn over one turn. X2's primary has two turns over a one-turn secondary, which its 2.5 to 1 ratio needs, and its turns swap at the top on a TopMetal1 bridge through two 3 by 3 arrays of TopVia2 cuts, inside the gap through which the secondary's ports leave upwards. Every secondary's ports leave upwards, beside the primary's tap or around the bridge, and its tap leaves downwards. A secondary wider than 30 um would carry a row of slits along its centre line (Slt.c); the drawn set needs none. The primary widths follow the DC that each carries at the project's 1 mA of DC per um: none in X1, the driver's 4 mA a half in X2, the output stage's 14 mA a half at P1dB in X3, whose tap carries both halves on 28 um.

Each winding pair was sized by `make xfmr-size`, which solves the outer size and the secondary width for a share of the PA's tuned inductances and picks the secondary's offset for the coupling nearest 0.74. The shares (0.55 of X1's, 0.7 of X2's, and 0.85 of X3's primary with 1.05 of its secondary) were searched on the PA with the fitted windings, because the drawn windings carry far more capacitance than the lumped ones (section 13.3). The geometry and the sign-off areas are given in the next table.

| Transformer | Turns | Outer size (um) | Primary width (um) | Secondary width (um) | Secondary offset inwards (um) | Lp, Ls drawn (pH) | Share of the tuned Lp, Ls | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| X1 | 1 over 1 | 127.79 | 12 | 13.59 | 0 | 252.2, 252.2 | 0.55, 0.55 | 19,327 |
| X2 | 2 over 1 | 88.49 | 6 | 13.96 | -8 (under the outer turn) | 379.5, 151.8 | 0.70, 0.70 | 11,232 |
| X3 | 1 over 1 | 95.98 | 16 | 28.80 | 4 | 139.4, 104.1 | 0.85, 1.05 | 12,172 |

The windings are DRC clean in the kit's KLayout deck (`signoff run signoff/xfmr.toml`). signoff cannot extract a drawn winding, because Magic takes it as one wire and shorts its ports, and it refuses an own netlist that holds an inductor or the xfmr subcircuit, so lvs, pex and the configuration's rows are open with tool rows in signoff/pending. In their place the model reads each winding from the GDS as one chain of drawn paths from its plus to its minus port label, changing layer only at TopVia2 cuts, with its tap at the chain's midpoint, and it fails on anything else.

![Drawn transformer windings, X1, X2 and X3 from left to right](xfmr_layout.png)

### 13.2 Model

The model is quasi-static. Each straight piece of a winding is a rectangular bar with uniform current, every via a vertical bar, and the inductance is the sum of the partial self-inductance of every bar and the mutual inductance of every pair of parallel bars, by the exact rectangular-bar forms of layout/estimate.py (Hoer and Love, and Grover's filament form for distant bars). Each winding is cut at its midpoint, which gives the coupling between its two halves, and the windings' couplings give k and the coupling between their common modes. The resistance is the kit's sheet resistance over each piece's length and width, less any slits, with a skin-effect area at 60 GHz from the kit's thickness and resistivity, and TopVia2's resistance a cut. The capacitance is a plate and fringe form over the kit's oxide (Sakurai and Tamaru), between the windings' overlap and from each winding's exposed area to the substrate. The layer stack is read from the kit's typical ITF file.

The model's figures for the drawn set are given in the next table (`make xfmr-fit`, also printed by `make check`).

| Figure | X1 | X2 | X3 |
|---|---|---|---|
| Lp, Ls (pH) | 252.2, 252.2 | 379.5, 151.8 | 139.4, 104.1 |
| k, against the specification's 0.74 | 0.719 | 0.573 | 0.638 |
| Half-winding coupling, primary and secondary | -0.069, -0.070 | 0.260, -0.095 | -0.124, -0.196 |
| Common-mode coupling between the windings | -0.747 | -0.331 | -0.699 |
| DC resistance, primary and secondary (ohm) | 0.439, 0.655 | 1.323, 0.440 | 0.233, 0.259 |
| Resistance at 60 GHz, primary and secondary (ohm) | 1.485, 1.539 | 3.356, 1.034 | 0.820, 0.622 |
| Conductor-only Q at 60 GHz, primary and secondary, an upper bound | 64.0, 61.8 | 42.6, 55.4 | 64.1, 63.1 |
| Capacitance between the windings (fF) | 132.4 | 63.8 | 116.7 |
| Capacitance to the substrate, primary and secondary (fF) | 7.5, 78.1 | 32.9, 53.9 | 10.8, 77.1 |
| Longest winding at 60 GHz (wavelengths in the oxide) | 0.196 | 0.234 | 0.137 |
| Frequency up to which the longest winding is a tenth of a wavelength (GHz) | 31 | 26 | 44 |

The xfmr subcircuit takes Lp, Ls, k, each winding's half-winding coupling, the common-mode coupling, the DC resistances and the capacitances from spice/xfmr_fitted.spice, which `make xfmr-fit` writes. A unit test checks that the fit of the drawn windings still gives the committed values. Q stays at the specification's 10, because the model has no loss in the lossy substrate (capacitive or eddy current) and no current crowding on the facing surfaces of the broadside pair. Its conductor-only Q of 43 to 64 is an upper bound, and fitting it would credit the PA with gain that those losses take back. The model also leaves out radiation and the phase along a winding. The windings are 0.14 to 0.23 of a wavelength long at 60 GHz, so the lumped form holds strictly only up to 26 to 44 GHz, and an electromagnetic solver, which is not installed here, would be the check above that. The capacitance is a closed-form estimate and is placed as the lumped form places it (a quarter at each end pair and half between the taps), while on the drawn X1 and X3 the secondary's ends lie under the primary's tap side.

The drawn set reaches k = 0.74 only for X1. A single turn cannot hold 2.5 to 1 at that coupling, and X2's two-turn primary over a secondary under its outer turn couples by 0.57 to 0.60. X3, whose primary must be 16 um wide for its DC, reached 0.65 at most over the shares tried (Krivane design notes, note 36, and signoff/pending).

### 13.3 The PA with the fitted windings

The variant runs the PA with every transformer value from the fitted windings: sparam and idle at every corner and pcomp at slow_hot, where the specification states P1dB and PAE (signoff/krivane_fitted.toml, rows of the project at the specification's limits). Its rows beside those of the lumped PA (section 5.1) are given in the next table.

| Row | Limit | Corner | Lumped PA | PA with the fitted windings |
|---|---|---|---|---|
| Sdd21 at 60 GHz (dB) | at least 10 | tt, slow_hot, slow_cold, fast_cold | 19.79, 14.24, 19.26, 23.39 | 19.10, 13.76, 18.81, 22.55 |
| Droop, 56 to 64 GHz (dB) | at most 3 | tt, slow_hot, slow_cold, fast_cold | 0.65, 1.15, 0.90, 0.78 | 1.42, 1.12, 1.04, 1.50 |
| Lowest differential K, 1 to 110 GHz | above 1 | worst (corner) | 279.1 (slow_cold) | 339.7 (slow_cold) |
| Lowest common-mode K, 1 to 110 GHz | above 1 | worst (corner) | 139760 (fast_cold) | 1214 (fast_cold) |
| Ring-down after a kick, no drive (ns) | at most 1 | worst (corner) | 0.266 (fast_cold) | 0.245 (fast_cold), the 10 GHz bias mode |
| Output P1dB (dBm) | at least 6 | slow_hot | 8.71 | 8.39 |
| PAE at P1dB (%) | at least 8 | slow_hot | 9.30 | 8.53 |
| Psat (dBm) | stretch, at least 10 | slow_hot | 11.14 | 10.45 |
| BVCBO less the highest peak VCB, every pcomp level (V) | at least 0 | slow_hot | 0.992 | 0.939 |

Every row holds on the variant's nominal die, with 3.76 dB on Sdd21, 1.50 dB on the droop, 2.39 dB on P1dB and 0.53 points on PAE at the worst corner. Over the fixed-seed mismatch samples (`make mismatch-fitted`, 2026-12-24, extracted output core) quiescent power at tt holds on all twenty (78.24 mW at most), but PAE at P1dB at slow_hot falls to 7.84 % on the lowest of the nine samples that ran, under the 8 % of the row, and the operating point of sample 4 does not converge (Krivane design notes, note 36, and signoff/pending). The breakdown row at fast_cold, where it binds on the lumped PA, was not run on the variant, because pcomp runs there at slow_hot only. The common-mode K is smaller than the lumped PA's, because the drawn windings couple their common modes by 0.33 to 0.75 where the lumped form has none, but it stays above 1000. At the output collectors that coupling and X3's own half-winding coupling of -0.12 move the common-mode resonance of the collectors and X3 from 98.5 GHz (125 ohm) to 45.5 GHz (34 ohm), and the common-mode impedance at 120 GHz falls from 41 to 6 ohm (a scratch ngspice run of X3 alone, collectors joined with 42 fF each, tap grounded, 50 ohm on each output, 2026-12-24). The pcomp transient of the variant at slow_hot is quiet before the drive (below 1 pV peak to peak at the output), and in each driven window no line away from the carrier's harmonics rises above -59 dB of the carrier, the window's own skirt (scratch spectrum of the CI run's waveform). The attempts that led to this set, including those that missed, are in Krivane design notes, notes 35 and 36.

