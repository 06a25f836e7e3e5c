# Krivane 60 GHz Differential Power Amplifier

## 1. Description

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. It has two npn13G2 cascode stages, a driver and an output stage, and each stage is biased by its own beta-helper current mirror from an external reference current. The stages are matched only by three centre-tapped transformers, the input transformer X1, the interstage transformer X2 and the output transformer X3. The output stage (output_core) is drawn and extracted. The driver, the transformers and the lumped estimates of the wiring between blocks are schematics.

The amplifier is widened by staggered tuning. Each transformer resonates with the device capacitance of the node it drives, and the three node resonances are set apart instead of all at 60 GHz. X1 tunes the driver bases to 60 GHz (f1), X2 tunes the output bases to 40 GHz (f2) and X3 tunes the output collectors to 70 GHz (f3). Both windings of a transformer are scaled by (60 GHz / f)^2 from values calibrated for a 60 GHz node resonance, so the product of the three responses stays flat across the band. The gain is set in the driver by 10 ohm of emitter degeneration a half, 200 ohm across its bases and 3 kohm across its collectors. Every tuned node therefore has a low loaded Q, and the stagger holds over process and temperature. The synchronously tuned baseline is the same netlist with f1 = f2 = f3 = 60 GHz. An enable input (en, 1.2 V logic) turns both stages on and off.

The key figures are given in the next table, from the CI run of 2026-12-23 (signoff run signoff/krivane.toml, extracted compact output_core) over the four corners tt, slow_hot, slow_cold and fast_cold.

| Parameter | Value | Condition |
|---|---|---|
| Sdd21 at 60 GHz | 14.0 to 24.0 dB | over the four corners, 50 ohm a side |
| 3 dB band | 37.8 to 70.0 GHz | tt |
| Bandwidth gained over the baseline | 17.7 to 21.0 GHz | over the four corners |
| Output P1dB at 60 GHz | 8.86 dBm | slow_hot |
| PAE at P1dB | 9.11 % | slow_hot |
| Quiescent DC power | 78.5 mW | tt |
| Model P1dB against transistors | within 0.18 dB | over the four corners (section 8) |
| Supply | 2.375 to 2.625 V | |
| Absolute maximum input power | +3 dBm | 2.375 to 2.625 V, -40 to 125 C (section 9) |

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

The driver is one npn13G2 cascode pair (Nx = 4 a device) with its gain-setting resistors and a beta-helper mirror that copies iref1 at the RF devices' current density. A VBE-multiplier follower sets its cascode bases.

X2 couples the driver collectors to the output bases. Its primary centre tap (tap2) is the driver's collector supply, and its secondary centre tap carries the output stage's bias line.

output_core holds three Nx = 4 cascode cells a half, each with a 5 ohm rppd ballast, and a beta-helper mirror that sets the cells at about 25.5 times iref2. Its cascode bases are fed by a follower like the driver's, with a 300 uA pull-down.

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
| iref2 | bias input | Output stage reference current, 830 uA sourced into the pin. |
| en | logic input | Enable, active high, 1.2 V logic. It drives the gate of an HV NMOS inverter in each stage. |

## 4. Operating Conditions

The IP is characterised under the conditions in the next table. The four corners of the CI run are tt (2.5 V, 27 C), slow_hot (2.375 V, 125 C), slow_cold (2.375 V, -40 C) and fast_cold (2.625 V, -40 C), with the kit's HBT, resistor and capacitor corners at wcs for the slow corners and bcs for fast_cold.

| Parameter | Min | Typical | Max | Unit | Note |
|---|---|---|---|---|---|
| vcc | 2.375 | 2.5 | 2.625 | V | |
| Temperature | -40 | 27 | 125 | C | |
| iref1 | 0.8 | 1 | 1.2 | mA | every row held over this range at slow_hot and skew_fast_hot (section 10.2) |
| iref2 | 747 | 830 | 996 | uA | every row held over this range at slow_hot and skew_fast_hot (section 10.2) |
| en high level | 1.08 | 1.2 | 1.32 | V | follows vcc (1.08 V at 2.375 V, 1.32 V at 2.625 V) |
| en low level | | 0 | | V | |
| Source impedance at vcc | | 200 pH and 0.5 ohm in series | | | used by every bench |
| Source inductance at vcc with every stability row held | 1 | | | nH | all four corners, top of the sweep |
| Port impedance | | 50 | | ohm | a side |

Both reference currents are sourced from the supply in every bench and are held at the same value at every corner. The en input is driven through 500 ohm with 100 ps edges in the benches. Its switching threshold was not characterised.

The vcc pin is specified against a source of 200 pH and 0.5 ohm, which every bench uses. The largest source inductance was found by `make sweep_supply`, which moved the inductance from 0 to 1 nH with the 0.5 ohm kept at all four corners, and `make feed_limit`, which reads that sweep (Krivane Runs Outside CI, section 6.1, 2026-12-23, compact core, on the netlist before Krivane design notes 28 and 29, not rerun on the present netlist). Every stability row held at every point at every corner, so the figure is at least 1 nH. It is the top of the sweep and a lower bound, and the true limit was not found. The sweep ran the sparam, idle, loop and enable benches, all without drive.

## 5. Electrical Characteristics

Every figure in this section is from the CI run of 2026-12-23 (`.ci/run` on a clean clone, signoff run signoff/krivane.toml, extracted compact output_core, 830 uA output reference), called the CI run below. It runs the PA with the extracted output_core (capacitance only, Magic) and with the driver, the transformers and the lumped estimates as schematics. The input power is the power available from a 100 ohm differential source.

### 5.1 Rows at every corner

The rows of the specification and the project's own rows are given in the next table. A blank cell means that the row is not judged at that corner. The margin is taken at the worst corner.

| Row | Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Worst (corner) | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| s21_60g | Sdd21 at 60 GHz (dB) | at least 10 | 20.02 | 14.03 | 19.34 | 24.03 | 14.03 (slow_hot) | 4.03 dB | met |
| gain_flatness | Peak Sdd21 over 1 to 110 GHz less the lowest from 56 to 64 GHz (dB) | at most 3 | 0.45 | 1.08 | 0.88 | 0.53 | 1.08 (slow_hot) | 1.92 dB | met |
| p1db_out | Output P1dB at 60 GHz (dBm) | at least 6 | | 8.86 | | | 8.86 (slow_hot) | 2.86 dB | met |
| pae_p1db | PAE at P1dB (%) | at least 8 | | 9.11 | | | 9.11 (slow_hot) | 1.11 points | met |
| k_diff | Lowest differential Rollett K, 1 to 110 GHz | at least 1 | 397.9 | 447.4 | 283.6 | 403.7 | 283.6 (slow_cold) | 282.6 | met |
| k_common | Lowest common-mode Rollett K, 1 to 110 GHz | at least 1 | 55646 | 153924 | 67597 | 24308 | 24308 (fast_cold) | 24307 | met |
| pdc_quiescent | Quiescent DC power, en high, no drive (mW) | at most 80 | 78.49 | | | | 78.49 (tt) | 1.51 mW | met |
| model_p1db | Model P1dB less transistor P1dB, magnitude (dB) | at most 1 | 0.083 | 0.052 | 0.044 | 0.177 | 0.177 (fast_cold) | 0.82 dB | met |
| function_tt | Transient gain at 60 GHz, -20 dBm input (dB) | at least 10 | 19.90 | | | | 19.90 (tt) | 9.90 dB | met |
| function_corners | Transient gain at 60 GHz, -20 dBm input (dB) | at least 10 | 19.90 | 13.87 | 19.18 | 23.89 | 13.87 (slow_hot) | 3.87 dB | met |
| bias_loop_margin | Lower phase margin of the two mirror loops (deg) | at least 45 | 93.5 | 104.3 | 90.1 | 92.1 | 90.1 (slow_cold) | 45.1 deg | met |
| bias_loop_overshoot | Larger collector-current overshoot after en rises (%) | at most 10 | 2.37 | 1.14 | 3.16 | 3.93 | 3.93 (fast_cold) | 6.07 points | met |
| enable_on | Turn-on time (ns) | at most 200 | 5.54 | 4.84 | 6.59 | 5.26 | 6.59 (slow_cold) | 193.4 ns | met |
| ringdown | Longest ring-down to 40 dB below peak after a kick, no drive (ns) | at most 1 | 0.189 | 0.208 | 0.165 | 0.219 | 0.219 (fast_cold) | 0.781 ns | met |
| idle_settled | Supply current change across the quiescent window (%) | at most 0.1 | 8.9e-7 | 2.9e-5 | 2.2e-5 | 2.5e-5 | 2.9e-5 (slow_hot) | 0.1 % | met |
| spur | Largest line beside the carrier and its harmonics (dBc) | at most -40 | -91.2 | -84.5 | -89.4 | -93.0 | -84.5 (slow_hot) | 44.5 dB | met |
| function_settled | Gain change between two windows 10 ns apart (dB) | -0.1 to 0.1 | -0.019 | -0.008 | -0.016 | -0.028 | -0.028 (fast_cold) | 0.072 dB | met |
| emitter_real_part | Lowest real part into the cascode emitters, 1 to 300 GHz, driver strap at twice its estimate (ohm) | above 0 | 4.82 | 5.83 | 4.89 | 3.92 | 3.92 (fast_cold) | 3.92 ohm | met |
| electrothermal_gain | Electrothermal loop gain of the worst output unit cell at the top pcomp level | at most 0.4 | | 0.159 | | | 0.159 (slow_hot) | 0.241 | met |
| breakdown_vcb | BVCBO (3.8 V) less the highest peak VCB of any RF device over every pcomp level to +3 dBm (V) | at least 0 | 0.530 | 1.054 | 1.030 | 0.119 | 0.119 (fast_cold) | 0.119 V | met |
| model_own_p1db | Output P1dB of the fitted model (dBm) | at least 6 | | 8.81 | | | 8.81 (slow_hot) | 2.81 dB | met |

The rows from s21_60g to enable_on are the specification's, and the rows from ringdown on are the project's. P1dB and PAE are stated at slow_hot, the slow, hot corner at the lowest supply, and quiescent power at tt. P1dB and PAE come from 1.5 ns levels, shorter than the devices' thermal time constant; `make pcomp-long` repeats the bench at slow_hot with 16 ns levels (section 5.2). The emitter real part is quiescent only, because it comes from an AC run about the operating point. The electrothermal loop gain of a unit cell counts its own heating, its cascode's and its neighbours' at the 13 um pitch (pcomp bench).

The CI benches run the flat extracted core, which leaves out the inductance and resistance of each cell's own paths. On the netlist before Krivane design notes 28 and 29, a copy of the schematic core with those paths at their estimate and the extracted wiring capacitance read a PAE at P1dB 0.29 points lower and a P1dB 0.26 dB lower at slow_hot than the same copy with the paths at a thousandth of their estimate (8.04 % against 8.33 %, pcomp at slow_hot, scratch copies, 2026-12-23, note 26). That copy was not rerun on the present netlist. Taking the same cost off the CI figure leaves about 0.8 points on the PAE row.

### 5.2 Compression and supply at every corner

The pcomp and idle benches print their figures at every corner, although the rows above judge them at one corner only. These figures are given in the next table (CI run).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Gain at the first level, -30 dBm (dB) | 20.00 | 14.00 | 19.30 | 24.01 |
| Output P1dB (dBm) | 10.78 | 8.86 | 9.81 | 11.56 |
| Input power at P1dB (dBm) | -8.22 | -4.13 | -8.49 | -11.45 |
| PAE at P1dB (%) | 13.65 | 9.11 | 12.22 | 15.16 |
| DC power at P1dB (mW) | 86.6 | 80.2 | 77.1 | 94.0 |
| Collector swing at P1dB, peak differential (V) | 3.17 | 2.54 | 2.83 | 3.46 |
| Quiescent DC power (mW) | 78.49 | 75.30 | 72.85 | 81.98 |
| Quiescent supply current (mA) | 29.75 | 30.08 | 29.03 | 29.58 |
| Output stage quiescent current (mA) | 21.02 | 21.04 | 20.72 | 20.98 |
| Electrothermal loop gain, top level | 0.223 | 0.159 | 0.150 | 0.315 |
| Input rating, pin_rated_dbm (dBm) | +3 | +3 | +3 | +3 |

pcomp steps the drive through twelve levels of 1.5 ns: -30, -15, -12 and -10.5 dBm, then 1.5 dB steps from -9 to 0 dBm, and +3 dBm. The 16 ns form of the bench (`make pcomp-long`) was last run on the netlist before notes 28 and 29, where it read 0.015 dB and 0.013 points above the stepped figures (Krivane Runs Outside CI, section 8); it has not been rerun on the present netlist.

The input power at P1dB lies below the absolute maximum input power of section 9 at every corner.

Output power and PAE against available input power at slow_hot are plotted below (`make plots`, pcomp bench at slow_hot, 2026-12-23, PA with the extracted output_core, present netlist). The run gives the figures of the CI run.

![Output power and PAE at slow_hot](pcomp_slow_hot.png)

### 5.3 Stretch rows and goals

The stretch rows and goals are given in the next table (CI run). The imbalance and bias-spread rows are taken over 20 mismatch samples at tt and are given in the tt column.

| Row | Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Worst (corner) | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| psat | Psat at 60 GHz (dBm) | at least 10 | 13.34 | 11.34 | 11.91 | 14.32 | 11.34 (slow_hot) | 1.34 dB | met |
| band_54_66 | Peak Sdd21 less the lowest from 54 to 66 GHz (dB) | at most 3 | 1.05 | 2.04 | 1.75 | 0.78 | 2.04 (slow_hot) | 0.96 dB | met |
| input_match | Highest Sdd11 from 57 to 63 GHz (dB) | at most -8 | -7.12 | -7.65 | -7.39 | -6.58 | -6.58 (fast_cold) | -1.42 dB | missed |
| bandwidth_gained | 3 dB bandwidth gained over the baseline (GHz) | none | 19.82 | 21.03 | 19.83 | 17.75 | 17.75 (fast_cold) | | printed |
| imbalance_amplitude | Amplitude ratio of out_p to out_n at 60 GHz, magnitude (dB) | at most 0.5 | 0.018 | | | | 0.018 (tt sample 10) | 0.482 dB | met |
| imbalance_phase | Phase of out_p against out_n less 180 degrees, magnitude (deg) | at most 5 | 0.32 | | | | 0.32 (tt sample 10) | 4.68 deg | met |
| output_bias_spread | Output stage idle current, sigma over mean (%) | none | 6.10 | | | | 6.10 (tt) | | printed |

The input-match goal is missed at every corner, by 0.35 dB at slow_hot and by 1.42 dB at fast_cold. Psat is the highest output over the twelve pcomp levels, reached at the +3 dBm top level at every corner, which lies within the absolute maximum input power of section 9.

## 6. Bandwidth Gained over the Baseline

The sparam bench runs the staggered PA and the synchronously tuned baseline side by side, with the same supply, references and estimates. The 3 dB band is taken down from the peak of Sdd21. The figures are given in the next table (CI run, sparam bench).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Peak of Sdd21, staggered (GHz) | 60.5 | 59 | 59 | 62 |
| 3 dB band, staggered (GHz) | 37.82 to 69.97 | 34.56 to 67.71 | 36.99 to 68.31 | 40.40 to 72.08 |
| 3 dB bandwidth, staggered (GHz) | 32.14 | 33.15 | 31.32 | 31.68 |
| 3 dB bandwidth, baseline (GHz) | 12.32 | 12.12 | 11.49 | 13.93 |
| Bandwidth gained (GHz) | 19.82 | 21.03 | 19.83 | 17.75 |
| Sdd21 at 60 GHz, staggered (dB) | 20.02 | 14.03 | 19.34 | 24.03 |
| Sdd21 at 60 GHz, baseline (dB) | 20.91 | 13.15 | 19.63 | 25.21 |
| Droop 56 to 64 GHz, staggered (dB) | 0.45 | 1.08 | 0.88 | 0.53 |
| Droop 54 to 66 GHz, staggered (dB) | 1.05 | 2.04 | 1.75 | 0.78 |

Sdd21 of the staggered PA and of its baseline at every corner is plotted below (`make plots`, sparam bench at every corner, 2026-12-23, PA with the extracted compact output_core, present netlist).

![Sdd21 at every corner](sdd21_corners.png)

The stagger widens the band by 17.7 to 21.0 GHz. With the light 3 kohm load on the driver's collectors the X2 node is less damped, and the staggered band reaches down to 35 to 40 GHz. The bench prints the baseline's bandwidth only, so the baseline's band edges and droop are not available.

## 7. Enable Timing

After en rises, each stage's collector current settles with a small overshoot and no ringing. The overshoot is thermal, from the mirror reference warming more slowly than the RF devices, and decays with a time constant of about 13 ns (Krivane design notes, note 9). The turn-on time runs from en crossing half swing to the supply current settling within 5 % of its final value. The enable bench raises en at 50 ns. The loop bench breaks each mirror loop at the 0 V source between the reference pin and the helper base, and raises the thermal capacitance of every HBT to 1 F before its AC runs. ngspice linearises the self-heating HBT with wrong thermal terms, so the loop response is taken isothermal about the heated operating point, which is correct above about 100 MHz where both loops cross unity (Krivane design notes, note 8). The figures are given in the next table (CI run, enable and loop benches).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Turn-on time (ns) | 5.48 | 4.81 | 6.53 | 5.20 |
| Overshoot, driver (%) | 2.37 | 1.14 | 3.16 | 3.92 |
| Overshoot, output stage (%) | 2.03 | 0.81 | 2.51 | 3.57 |
| Phase margin, driver loop (deg) | 97.8 | 104.7 | 93.5 | 93.9 |
| Phase margin, output loop (deg) | 93.5 | 104.6 | 90.1 | 91.9 |
| Unity-gain frequency, driver loop (GHz) | 10.23 | 7.03 | 10.50 | 13.72 |
| Unity-gain frequency, output loop (GHz) | 4.18 | 3.01 | 4.40 | 5.05 |
| Low-frequency loop gain, driver, isothermal (dB) | 65.8 | 56.8 | 67.7 | 71.9 |
| Low-frequency loop gain, output, isothermal (dB) | 65.4 | 53.9 | 67.3 | 72.4 |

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
| rin1 (ohm) | differential input resistance | 105.1 | 97.5 | 107.8 | 105.9 |
| fa (GHz), qa | X1 tank | 45.5, 0.64 | 41.6, 0.72 | 45.1, 0.68 | 48.2, 0.58 |
| gain1 | driver voltage gain | 5.79 | 5.34 | 6.27 | 6.80 |
| vsat1 (V), p1 | driver Rapp curve | 1.46, 1.22 | 1.78, 1.51 | 1.15, 1.95 | 1.29, 1.10 |
| fb (GHz), qb | X2 tank | 36.5, 1.73 | 25.7, 1.74 | 36.0, 1.87 | 40.5, 1.70 |
| rout1 (ohm) | driver output resistance at the output-stage bases | 16.3 | 11.7 | 17.7 | 17.9 |
| rin2 (ohm) | output-stage input resistance | 17.7 | 16.6 | 16.3 | 20.3 |
| gain2 | output-stage voltage gain | 15.45 | 17.15 | 18.23 | 14.04 |
| vsat2 (V), p2 | output-stage Rapp curve | 3.87, 3.98 | 4.22, 2.42 | 4.08, 3.56 | 3.62, 4.32 |
| fc (GHz), qc | X3 tank | 63.3, 3.28 | 60.9, 3.65 | 62.0, 3.42 | 64.9, 2.98 |
| rout2 (ohm) | differential output resistance | 107.1 | 167.6 | 150.6 | 69.6 |

The tank fits hold each transfer within 0.04 to 0.07 dB rms for X1, 1.01 to 1.56 dB for X2 and 0.50 to 0.58 dB for X3 from 30 to 90 GHz. The compression fits hold the sweep within 0.02 to 0.24 dB rms for stage 1 and 0.05 to 0.12 dB for stage 2. The driver's output resistance is the real part of its output impedance seen from the output-stage bases through X2; with no collector load on the driver it turned negative (-7.9 ohm at slow_hot), which the model cannot take, so the driver keeps a 3 kohm collector load (Krivane design notes, note 28).

### 8.3 Agreement with the transistors

The model's P1dB is compared with that of the transistor PA under the pcomp drive in the next table (same runs as section 8.2). The transistor figure equals that of the pcomp bench in the CI run at every corner.

| Corner | Transistors (dBm) | Model (dBm) | Difference (dB) | Limit (dB) | Status |
|---|---|---|---|---|---|
| tt | 10.78 | 10.70 | 0.083 | at most 1 | met |
| slow_hot | 8.86 | 8.81 | 0.052 | at most 1 | met |
| slow_cold | 9.81 | 9.85 | 0.044 | at most 1 | met |
| fast_cold | 11.56 | 11.38 | 0.177 | at most 1 | met |

The model's own P1dB at slow_hot is 8.81 dBm against the 6 dBm of the specification's P1dB row, which a row of the project (model_own_p1db) holds. The planted mirror-ratio fault draws the output mirror's reference device with two emitters, so the output stage's idle current falls. With it the model bench at slow_hot gives a model P1dB of 5.87 dBm, refitted from the faulty blocks, so the row model_own_p1db fails and the fault is caught, by 0.13 dB (faults of the CI run).

The model carries almost no AM-PM, because its Rapp curves are real and memoryless. At the +3 dBm top level of the comparison the transistor PA turns its output phase by -42, -22, -46 and -59 degrees at tt, slow_hot, slow_cold and fast_cold, and the model by 0.6 to 1.9 degrees. The model is therefore fit for output power and AM-AM work, and not for work that depends on AM-PM. A tank capacitance rising with drive followed the phase on the first core but moved the model's P1dB by up to 2.2 dB, and was not kept (Krivane design notes, note 21).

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
| Available input power at 60 GHz, 100 ohm differential | +3 dBm | vcc 2.375 to 2.625 V, -40 to 125 C |

The rating is the highest pcomp level up to which the peak VCB of every RF device stays below BVCBO (3.8 V) at every corner of the CI run and at the crossings fast_hot_low and skew_fast_hot (`make crossing_pcomp`, 2026-12-23), all on the PA with the extracted compact output_core. pcomp's top level is +3 dBm, and every corner and crossing holds there, so the rating is +3 dBm (pin_rated_dbm). The least margin is 0.119 V at fast_cold, where the output cascode peaks at 3.68 V at +3 dBm; a row of the project (breakdown_vcb) holds the margin at or above zero at every corner. Drive above +3 dBm was not run, so no higher rating is stated. The rating lies above the input at P1dB at every corner and crossing (-4.13 dBm at slow_hot, -6.99 dBm at fast_hot_low and -7.10 dBm at skew_fast_hot). No supply or en overvoltage was run, so no rating is stated for them.

The peak VCB of the output cascode at every level is given in the next table. The first four columns are from the CI run and the last two from `make crossing_pcomp`, all on the PA with the extracted compact output_core.

| Input (dBm) | tt | slow_hot | slow_cold | fast_cold | fast_hot_low | skew_fast_hot |
|---|---|---|---|---|---|---|
| -30 | 1.14 | 1.09 | 1.05 | 1.22 | 1.13 | 1.17 |
| -15 | 1.79 | 1.43 | 1.66 | 2.24 | 1.72 | 1.78 |
| -12 | 2.09 | 1.59 | 1.94 | 2.68 | 1.99 | 2.07 |
| -10.5 | 2.28 | 1.69 | 2.11 | 2.93 | 2.16 | 2.25 |
| -9 | 2.48 | 1.80 | 2.28 | 3.14 | 2.37 | 2.46 |
| -7.5 | 2.69 | 1.94 | 2.45 | 3.29 | 2.60 | 2.70 |
| -6 | 2.87 | 2.09 | 2.57 | 3.38 | 2.82 | 2.90 |
| -4.5 | 3.01 | 2.25 | 2.64 | 3.44 | 2.99 | 3.05 |
| -3 | 3.09 | 2.40 | 2.69 | 3.50 | 3.10 | 3.15 |
| -1.5 | 3.15 | 2.54 | 2.72 | 3.55 | 3.19 | 3.23 |
| +0 | 3.20 | 2.63 | 2.74 | 3.60 | 3.25 | 3.29 |
| +3 | 3.27 | 2.75 | 2.77 | 3.68 | 3.35 | 3.37 |

The peak VCE and VCB of each device class at the two top levels are given in the next table (same runs, in volts). The driver's classes are its lower RF devices and its cascodes, and the output stage's classes are the lower devices and the cascodes of its six cells.

| Run | Input (dBm) | Driver lower VCE | Driver lower VCB | Driver cascode VCE | Driver cascode VCB | Output lower VCE | Output lower VCB | Output cascode VCE | Output cascode VCB |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0 | 0.82 | 0.09 | 2.27 | 1.51 | 1.00 | 0.20 | 3.66 | 3.20 |
| slow_hot | +0 | 0.77 | 0.10 | 1.98 | 1.29 | 0.73 | 0.04 | 3.21 | 2.63 |
| slow_cold | +0 | 0.58 | -0.22 | 2.15 | 1.33 | 0.72 | -0.11 | 3.42 | 2.74 |
| fast_cold | +0 | 0.85 | 0.08 | 2.59 | 1.77 | 1.38 | 0.49 | 3.89 | 3.60 |
| fast_hot_low | +0 | 0.83 | 0.19 | 2.14 | 1.48 | 0.94 | 0.24 | 3.62 | 3.25 |
| skew_fast_hot | +0 | 0.83 | 0.20 | 2.16 | 1.49 | 0.88 | 0.20 | 3.66 | 3.29 |
| tt | +3 | 0.86 | 0.19 | 2.41 | 1.65 | 1.06 | 0.25 | 3.67 | 3.27 |
| slow_hot | +3 | 0.81 | 0.20 | 2.08 | 1.42 | 0.76 | 0.09 | 3.27 | 2.75 |
| slow_cold | +3 | 0.61 | -0.14 | 2.19 | 1.38 | 0.74 | -0.10 | 3.44 | 2.77 |
| fast_cold | +3 | 0.89 | 0.18 | 2.78 | 1.96 | 1.42 | 0.54 | 3.93 | 3.68 |
| fast_hot_low | +3 | 0.87 | 0.30 | 2.33 | 1.67 | 1.03 | 0.32 | 3.64 | 3.35 |
| skew_fast_hot | +3 | 0.87 | 0.31 | 2.32 | 1.66 | 0.96 | 0.27 | 3.67 | 3.37 |

Only the output cascode comes near BVCBO. The highest VCB of the other classes over every level and run is 1.96 V (driver cascode), 0.54 V (output lower device) and 0.31 V (driver lower device). The output lower devices reach 1.42 V of VCE at fast_cold and +3 dBm, 0.02 V above BVCEO (1.4 V), because the cascode base is higher at the cold corners (Krivane design notes, note 29). Their bases are held at low impedance by the X2 secondary and the mirror's helper, and their VCB stays at or below 0.54 V. Both cascodes stand above BVCEO even at idle (1.67 to 2.11 V at -30 dBm) and reach 3.93 V (output) and 2.78 V (driver). This is allowed because each cascode base is held at low impedance by its follower, its feed and its local bypass, so the limit that applies is BVCBO (Krivane design notes, note 11). A negative peak VCB means that the base-collector junction stays forward-biased through the whole cycle. The figures cover the RF devices only, and the bias devices (references, helpers, bleeds, VBE multipliers and followers) are not included.

## 10. Mismatch

The imbalance bench was run on 20 mismatch samples with fixed seeds at tt (CI run). It gives the amplitude and phase balance of the outputs at 60 GHz and the output stage's idle current through its tap feed, with the results in the next table.

| Figure | Least | Mean | Greatest | Spread |
|---|---|---|---|---|
| Amplitude imbalance, magnitude (dB) | 0.0004 | | 0.0179 (sample 10) | |
| Phase imbalance, magnitude (deg) | 0.002 | | 0.318 (sample 10) | |
| Output stage idle current (mA) | 16.6 | | 22.8 | sigma over mean 6.10 % |

The kit's mismatch model draws the area of every npn13G2 instance with a 10 % sigma whatever its Nx. The single Nx = 1 reference device of the output mirror therefore sets most of the current spread, and a larger reference device would not narrow it (Krivane design notes, note 16).

The mirror ratio of the drawn core is held by its own bench (signoff run signoff/output_core.toml in the same CI run), which runs the extracted output_core alone with the DC resistance of its surrounding windings and emitter returns, en high and 830 uA into the reference. The ratio is the collector current of the six RF cells over the reference, averaged from 50 to 60 ns. The results are given in the next table. Mismatch was not simulated in this run.

| Corner | Mirror ratio | RF current (mA) | Drift between the last two 10 ns windows (%) |
|---|---|---|---|
| tt | 25.37 | 21.05 | -0.14 |
| slow_hot | 25.38 | 21.06 | -0.06 |
| slow_cold | 25.03 | 20.78 | -0.15 |
| fast_cold | 25.34 | 21.03 | -0.22 |

The band of the row is 22.5 to 26, and every corner is met with at least 0.62 of margin to its upper limit (slow_hot). The ratio rose by up to 0.3 with the higher cascode base of Krivane design notes, note 29.

### 10.1 PAE over mismatch at slow_hot

pcomp at slow_hot was run on ten mismatch samples with fixed seeds outside CI (`make mismatch-pcomp`, runs/mismatch_pcomp.toml, 2026-12-23, PA with the extracted compact output_core). The results are given in the next table.

| Figure | Nominal die | Lowest sample | Highest sample | Spread | Row |
|---|---|---|---|---|---|
| PAE at P1dB (%) | 9.11 | 7.73 | 9.26 | sigma 0.43 points | at least 8 on every sample, missed on one |
| Output P1dB (dBm) | 8.86 | 7.48 | 8.96 | sigma 0.43 dB | at least 6 on every sample, met |
| Output stage idle current (mA) | 21.04 | 16.4 | 23.0 | sigma over mean 8.8 % | printed |

The lowest PAE comes from the sample with the lowest output idle current, 22 % below the nominal die's, because PAE at P1dB at slow_hot follows the output stage's current. The single Nx = 1 reference device of the output mirror sets most of that spread; repeated reference instances would narrow it only at a cost in reference current and PAE (Krivane design notes, note 16). The row on every sample is open in the pending list (Krivane Runs Outside CI, section 10).

### 10.2 Reference tolerance

Each reference pin was fed from a PMOS mirror whose output device hangs on the vcc pin, in place of the ideal sources of the CI benches, and run at 80, 90, 110 and 120 % of nominal with the other pin at nominal, at slow_hot and skew_fast_hot, through the mirror, idle, sparam and pcomp benches (`make reftol`, 2026-12-23, PA with the extracted compact output_core; Krivane Runs Outside CI, section 11). The tolerance over which the rows hold, and the voltage that each pin needs, are given in the next table.

| Pin | Nominal | Tolerance with every row held | Highest pin voltage | Voltage the source must leave across itself |
|---|---|---|---|---|
| iref1 (driver) | 1 mA | -20 % to +20 % | 1.65 V (slow_hot, 120 %, under drive) | at least 0.71 V below vcc was available in every run |
| iref2 (output stage) | 830 uA | -10 % to +20 % | 1.63 V (slow_hot, 120 %, under drive) | at least 0.73 V below vcc was available in every run |

The low end of iref2 is set by PAE at P1dB at slow_hot, which reads 8.74 % at 90 % and 7.81 % at 80 %. The output core's mirror ratio, which a row of the project holds within 22.5 to 26 at the four corners of the specification, reads 26.00 at slow_hot at 120 %, and at the crossing skew_fast_hot it reads 26.01 at nominal and up to 27.27 at 120 %, so that band is not held there. The output reference device saturates, and the first time point of the transient fails, from about 138 % of iref2, because its 1.2 kohm collector resistor leaves it too little VCE (Krivane design notes, note 31). The tolerance runs did not cover slow_cold or fast_cold, where VBE and the pin voltages are higher. One operating point at slow_cold with both pins at 120 % (sparam deck of `make reftol`, scratch run on the netlist before Krivane design notes 28 and 29, whose mirrors are the present ones) put the pins at 1.89 V and 1.86 V, leaving 0.47 V and 0.50 V below vcc, so a user's source needs about 0.45 V of compliance below vcc.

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
| X3 at 60 GHz calibration | 223.3 pH primary, 155 pH secondary | tuned to f3 = 70 GHz, 164.1 pH and 113.9 pH |
| lscale | 1 | factor on every winding inductance |

X2 and X3 and the stagger were searched on the extracted compact core over the four corners (Krivane design notes, note 25). X3's secondary was then raised from 115.3 to 155 pH, which lowers the collector load, so that the output cascode stays within BVCBO at +3 dBm at fast_cold (note 29).

### 11.1 Paths inside the output core

layout/estimate.py sums, for each drawn path of layout/paths.toml, the partial self-inductance of each straight segment (the closed form of a rectangular bar), the mutual inductance of the parallel segments of one path, and the sheet and via resistance of the kit's typical extraction stack. Each unit cell's path runs from its device terminal to where its half's port is fed: the middle of the output and input busses, the emitter bus under the cell, and the feed of the cell's own bypass. The worst figures on the built GDS (`make paths`, 2026-12-23) are given in the next table; the output core's configuration holds the worst path to 6.5 pH and 0.6 ohm.

| Path | Outer cells (1 and 3) | Middle cell (2) |
|---|---|---|
| Collector to the output bus feed | 6.46 pH, 0.60 ohm | 3.00 pH, 0.50 ohm |
| Lower base to the input bus feed | 5.06 pH, 0.50 ohm | 1.07 pH, 0.45 ohm |
| Lower emitter to its ballast | 1.50 pH, 0.36 ohm | 1.50 pH, 0.36 ohm |
| Ballast to the emitter bus | 4.78 pH, 0.48 ohm | 4.78 pH, 0.48 ohm |
| Cascode base to its bypass | 3.42 pH, 0.58 ohm | 1.31 pH, 0.54 ohm |

The resistance is at DC; most of it is in the via stacks. The estimate leaves out the return current's own path, the skin effect and the coupling between different paths.

The extracted netlist is flat, so these figures cannot sit in it. `make percell` writes a copy of the schematic core with every cell's figures in series with its device terminals, at their estimate and at twice it, its odd-mode resistors between the base terminals of the cells that they join, and the extracted wiring capacitance lumped on its nets, and runs idle and negres at fast_cold on both (`make percell`, 2026-12-23, schematic core with the estimates, present netlist). At the estimate the PA decays in 0.225 ns and the lowest cascode-emitter real part is 3.89 ohm; at twice the estimate it decays in 0.220 ns and the real part is 3.81 ohm. In both the slowest mode is the 10 GHz bias mode. The kick into one outer collector and the run at three times the estimates below were made on the netlist before Krivane design notes 28 and 29 and were not repeated. Without the odd-mode resistors the copy at twice the estimate rang at 346.6 GHz, with the outer cells of each half opposed and the busses at a null. The idle bench's kicks land on the busses, at that mode's null; a kick into one outer cell's collector alone, in a scratch copy at twice the estimate, decays at 334 GHz with a fitted Q of about 54 with the resistors, and grows to a sustained 0.44 V without them. At three times the estimate the copy rings at 300.6 GHz, so the margin on the path estimates lies between two and three (Krivane design notes, note 26).

The estimates were swept outside CI on the PA with the extracted compact output_core and the schematic driver (Krivane Runs Outside CI, sections 4 to 7, 2026-12-23), on the netlist before Krivane design notes 28 and 29 (460 ohm driver collector load, the earlier cascode-base network, X3's secondary at 115.3 pH); the sweeps have not been rerun on the present netlist. The sweeps ran at fast_cold, except the supply source at all four corners and the winding scale at tt, and without drive, so they say nothing of P1dB, PAE or stress. Their results are summarised in the next table.

| Target | Benches | What was moved | Result |
|---|---|---|---|
| `sweep_strap`, `sweep_strap_edge` | sparam, idle | the driver's strap a half, 0 to 60 pH | Every locked row and every row of the project holds to 60 pH, twelve times the estimate; K_diff falls from 704 to 196 and the stretch droop stays within 2.12 dB. |
| `sweep_emitter` | sparam, idle | each half's return, 0 to 20 pH and 0 to 2 ohm | Every locked row and every row of the project holds. The idle supply current falls by 6.4 mA from 0 to 2 ohm. |
| `sweep_supply`, `feed_limit` | sparam, idle, loop, enable | source inductance at vcc, 0 to 1 nH, all four corners | Every stability row holds, so the limit is at least 1 nH. |
| `sweep_feed` | sparam, idle | each tap feed, 0 to 200 pH, ideal source at vcc | Every stability row holds, down to taps tied straight to the source. |
| `sweep_winding` | sparam | every winding inductance, scaled by 0.93 and 1.07 | Every locked row of the bench holds at tt, with droops of 1.78 dB (0.93) and 1.37 dB (1.07). |

No estimate reaches a locked row within its sweep. The quiescent power read at fast_cold (81.2 mW) is printed as missed at every point, a row that the specification judges at tt only, and the input-match goal is missed at every point of every sweep.

## 12. Layout

output_core is drawn by layout/output_core.tcl in Magic from the kit's PCells. The npn13G2 devices are the kit's KLayout PCells (Nx = 4 and Nx = 1), because the kit's fixed npn13G2 cell has one emitter only. Each half has three unit cells at a 13 um pitch (40, 53 and 66 um from the axis), each a lower device with its ballast of four 10 um wide, 0.5 um long rppd segments under it and a flipped cascode device above it, whose base rises on a stack to TopMetal1 a few micrometres from the cell's own bypass (a 16 um cap_rfcmim with an rppd and cap_rfcmim damper). Four rsil resistors of about 25 ohm join the lower bases of neighbouring cells (Krivane design notes, note 26). The output bus runs on Metal3 to TopMetal2 and the input bus on Metal4 to TopMetal1, both fed from the middle cell, the emitter bus on Metal1 to Metal3 under the ballasts, and a ground shield lies between the output and input busses. The two halves are mirror images about the differential axis, and the mirror reference and its replica ballast sit on the axis. The driver and the transformers are not drawn.

The sign-off of the core in the CI run (signoff run signoff/output_core.toml) gave the results in the next table.

| Check | Result |
|---|---|
| Area | 39,200 um2 |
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

The extracted capacitance on the core's main nets is given in the next table. It is summed from the extracted output_core netlist of `signoff extract signoff/output_core.toml` (2026-12-23) and includes coupling to other nets.

| Net | Capacitance (fF) |
|---|---|
| out_p, out_n (output collectors, X3 primary) | 41.9 each |
| in_p, in_n (output bases, X2 secondary) | 36.7 each |
| emit_p, emit_n | 63.9 each |
| cb_p, cb_n (with the cells' bypass leads) | 96.5, 92.4 |
| bias | 17.8 |
| ref | 25.8 |
| vcc | 24.9 |

The layout of output_core is shown below.

![output_core layout](output_core_layout.png)
