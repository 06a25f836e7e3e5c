# Krivane

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. Two npn13G2 cascode stages, each with a beta-helper current-mirror bias, are matched only by three transformers (input X1, interstage X2, output X3). All gain setting is in the driver (10 ohm of emitter degeneration a half, 200 ohm across its bases and 3 kohm across its collectors), so every tuned node has a low loaded Q. The three transformers are tuned to staggered node resonances of 60, 40 and 70 GHz, with X2 and X3 rescaled for the drawn compact output core (Krivane design notes, note 25). The product of their responses stays within 3 dB from 56 to 64 GHz at every corner, with a 3 dB band 8.2 to 9.3 GHz wider than the same netlist with every transformer retuned to 60 GHz (CI run, extracted output core). An enable pin (en, 1.2 V logic) turns both stages on and off.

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

Each half's cascode base reaches its own damped local bypass through a 5 pH strap estimate, each half's emitters return to ground through 10 pH and 0.3 ohm, and each collector centre tap has a damped bypass and a 50 pH feed estimate to the vcc pin. The vcc pin is specified against a source of 200 pH and 0.5 ohm, which every bench uses.

## 1. Status and results

The output stage core (output_core) is drawn and extracted, and every bench of the PA runs it as extracted (capacitance only, Magic), with the driver, the transformers and the lumped strap, return and feed estimates as schematics. Every locked row that has a bench is met at every corner of the specification (tt, slow_hot, slow_cold, fast_cold), and the PA is quiet with and without drive there. The table below gives the worst and best figures over those corners, from one CI run of `.ci/run` on a clean clone (`signoff run signoff/krivane.toml`, extracted compact output core, 830 uA output reference, 2026-12-23). The listed fault miss and the other open items stand in signoff/pending. The datasheet (Krivane 60 GHz Differential Power Amplifier, in doc/) gives every row at every corner. signoff writes the per-corner table of a whole run to build/signoff/krivane/spec/table.md.

| Figure | Worst (corner) | Best (corner) | Limit | Status |
|---|---|---|---|---|
| Sdd21 at 60 GHz (dB) | 12.52 (slow_hot) | 21.86 (fast_cold) | at least 10 | met |
| Gain droop, 56 to 64 GHz (dB) | 1.48 (slow_hot) | 1.00 (tt) | at most 3 | met |
| Output P1dB at 60 GHz (dBm) | 8.53 (slow_hot) | | at least 6 at slow_hot | met |
| PAE at P1dB (%) | 8.33 (slow_hot) | | at least 8 at slow_hot | met |
| Lowest differential K, 1 to 110 GHz | 486 (slow_cold) | 721 (fast_cold) | above 1 | met |
| Lowest common-mode K, 1 to 110 GHz | 31750 (fast_cold) | 205007 (slow_hot) | above 1 | met |
| Quiescent DC power (mW) | 78.0 (tt) | | at most 80 at tt | met |
| Model P1dB against transistors (dB) | 0.099 (slow_cold) | 0.002 (fast_cold) | at most 1 | met |
| Transient gain at 60 GHz, -20 dBm (dB) | 12.32 (slow_hot) | 21.83 (fast_cold) | at least 10 | met |
| Lower phase margin of the mirror loops (deg) | 90.1 (slow_cold) | 104.6 (slow_hot) | at least 45 | met |
| Bias overshoot after en (%) | 3.92 (fast_cold) | 1.14 (slow_hot) | at most 10 | met |
| Turn-on time (ns) | 6.53 (slow_cold) | 4.81 (slow_hot) | at most 200 | met |
| Psat (dBm) | 10.49 (slow_hot) | 13.60 (fast_cold) | stretch, at least 10 | met |
| Droop, 54 to 66 GHz (dB) | 2.78 (slow_hot) | 1.61 (tt) | stretch, at most 3 | met |
| Highest Sdd11, 57 to 63 GHz (dB) | -6.57 (fast_cold) | -7.64 (slow_hot) | goal -8 | missed |
| Bandwidth gained over the baseline (GHz) | 8.20 (fast_cold) | 9.32 (slow_cold) | stretch | printed |
| Output imbalance, 20 mismatch samples at tt | 0.013 dB, 0.25 deg | | stretch, 0.5 dB and 5 deg | met |
| Output stage idle current, 20 mismatch samples at tt | 17.3 to 22.1 mA, sigma over mean 4.99 % | | stretch, no limit | printed |
| Ring-down after a kick, no drive (ns) | 0.222 (fast_cold) | 0.167 (slow_cold) | project, at most 1 | met |
| Idle supply drift (%) | 6.3e-5 (slow_hot) | | project, at most 0.1 | met |
| Largest spur beside the carrier (dBc) | -78.5 (fast_cold) | -93.0 (slow_cold) | project, at most -40 | met |
| Gain change between the function windows (dB) | -0.027 (fast_cold) | | project, within 0.1 | met |
| Cascode-emitter real part, 1 to 300 GHz, driver strap at twice its estimate (ohm) | 4.05 (fast_cold) | 5.97 (slow_hot) | project, above 0 | met |
| Electrothermal loop gain of a unit cell, full drive | 0.147 (slow_hot) | | project, at most 0.4 at slow_hot | met |
| Output P1dB of the fitted model at 60 GHz (dBm) | 8.49 (slow_hot) | | project, at least 6 at slow_hot | met |

The margins of the binding rows at their worst corner are 2.52 dB on Sdd21, 1.52 dB on the droop, 2.53 dB on P1dB and 0.33 points on PAE. The PAE margin is smaller than what the cells' own paths take: a copy of the schematic core with every cell's estimated path inductance and resistance, which the flat extraction leaves out, reads 8.04 % (Krivane design notes, note 26). At the +3 dBm top level of pcomp at slow_hot the output cascode keeps 0.98 V to BVCBO (3.8 V) and stands 1.99 V above BVCEO (1.4 V), which its low-impedance base allows. Of the planted faults, interstage_retune (droop 3.94 dB at fast_cold), shared_strap (ring-down 3.5 ns at fast_cold, 84.3 GHz) and mirror_ratio (the model's own P1dB 5.36 dBm at slow_hot) are caught, and shared_strap_damped is a listed miss on the compact core (signoff/pending). Two whole CI runs of this version on a clean clone took 20.3 and 24.0 minutes of wall time and 96 and 134 CPU-minutes on eight cores, with the same figures; the machine ran each bench slower in the second (Krivane design notes, note 27).

P1dB and PAE come from 1.5 ns levels, shorter than the thermal time constant, so they are partly isothermal; `make pcomp-long` repeats pcomp at slow_hot with 16 ns levels and reads 0.015 dB and 0.013 points higher (Krivane Runs Outside CI, section 8), so the CI figure is the lower one. The output reference is 830 uA and the driver reference 1 mA at every corner. The benches run ngspice with the KLU solver, without which the extracted compact core's benches took up to ten times as long (Krivane design notes, note 27).

A Verilog-A model of the PA (model/krivane_pa.va, compiled by OpenVAF) is a cascade of two stages, each with a resistive input and output, a gain, a Rapp curve on the instantaneous voltage and one tank a transformer. The model bench fits it at each corner from AC runs and a short stepped sweep of the whole PA, then runs the model and the transistors through the pcomp drive. Their P1dB figures agree within 0.10 dB at every corner. The model carries almost no AM-PM, while the transistor PA turns its phase by -22 to -60 degrees at the +3 dBm top level (CI run, model bench, PA with the extracted output core), so the model's AM-PM and two-tone records (`make model-records`) do not stand for the transistors there (datasheet, section 8).

Sdd21 of the staggered PA and of its synchronously tuned baseline at every corner is plotted below (`make plots`, PA with the extracted output core).

![Sdd21 at every corner](doc/sdd21_corners.png)

The runs outside CI (crossings of the specification's ranges, sweeps of the lumped estimates and of the supply source, and the per-cell paths) are recorded in Krivane Runs Outside CI and the datasheet. The vcc pin holds every stability row with at least 1 nH of source inductance at all four corners (sweep_supply on the compact core, 2026-12-23).

### 1.1 Drawn output core

The output core is drawn by layout/output_core.tcl from the kit's PCells and signed off alone by signoff/output_core.toml (kind analog): DRC clean with the kit's KLayout deck, LVS clean with netgen, its mirror ratio held between 22.5 and 26 at every corner (met in `signoff run signoff/output_core.toml`, 2026-12-23, with the 830 uA reference), and the inductance and resistance of every unit cell's path to each port held to 6.5 pH and 0.6 ohm by layout/estimate.py on the built GDS. The cells stand at a 13 um pitch, each with its ballast as four short rppd segments under it and its own cascode-base bypass (a 16 um cap_rfcmim with its damper) beside it, and the busses are fed from the middle cell on thick metal. The two halves are mirror images about the differential axis and the mirror reference sits on the axis. The area is 39,200 um2. The wiring capacitance that extraction puts on the nets that the transformers tune, and the estimated leads between the busses and the port pins, are given in the next table (`signoff extract signoff/output_core.toml` and `make paths`, 2026-12-23).

| Net | Wiring capacitance (fF) | Lead to the port (layout/estimate.py) |
|---|---|---|
| out_p, out_n (output collectors, X3 primary) | 41.9 each | 12.71 pH, 0.039 ohm |
| in_p, in_n (output bases, X2 secondary) | 36.7 each | 4.41 pH, 0.030 ohm |
| emit_p, emit_n | 63.9 each | |
| cb_p, cb_n | 95.9, 90.9 (with the cells' bypass leads) | |

The worst unit-cell paths are 6.46 pH and 0.60 ohm (the outer cells' collectors). Extraction is capacitance only, so krivane.spice takes the leads as lumped elements, and `make percell` puts every cell's paths, at their estimate and at twice it, into a copy of the schematic core with the extracted wiring capacitance, where idle at fast_cold decays in 0.227 and 0.2225 ns (datasheet, section 11.1). Four rsil resistors of about 25 ohm join the lower bases of neighbouring cells, so that the outer cells of a half cannot ring against each other through their own paths. The busses that carry the cells' DC are sized by the project's own rule, because the kit's electromigration rules are not checked here (signoff/pending). The npn13G2 devices are the kit's KLayout PCells (Nx = 4 and Nx = 1), because the kit's fixed npn13G2 cell has one emitter only.

![output_core layout](doc/output_core_layout.png)

## 2. Commands

The project needs the sign-off command `signoff`, installed on the design machine, ngspice and OpenVAF. The last line of `signoff run` is the verdict, and only SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the layout and the model and runs each bench at the typical corner, printing its figures |
| `make check` | runs the unit tests (pytest), builds the layout and the model, then runs `signoff run` on every configuration in signoff/, and prints the pending list |
| `make layout` | draws output_core into build/layout/output_core.gds (Magic, the kit's PCells through $PYTHON_EXE with the klayout module) |
| `make layout-plot` | writes doc/output_core_layout.png from the built GDS |
| `make model` | compiles model/krivane_pa.va with OpenVAF into build/model/krivane_pa.osdi |
| `make pcomp-long` | pcomp at slow_hot with 16 ns levels, outside CI |
| `make model-records` | fits the model at every corner and runs it through 30 levels of AM-AM and AM-PM and through two tones, outside CI, keeping each corner's figures in build/records/CORNER.txt |
| `make negres` | the cascode-emitter bench at fast_cold, outside CI |
| `make -k -j3 outside` | the crossings and sweeps outside CI (runs/outside.toml), recorded in Krivane Runs Outside CI |
| `make touchstone` | sparam at every corner of the specification, written as build/touchstone/krivane_CORNER.s4p and baseline_CORNER.s4p, outside CI |
| `make plots` | runs `make touchstone` and pcomp at slow_hot, and draws doc/sdd21_corners.png and doc/pcomp_slow_hot.png from them, outside CI |

Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest). OpenVAF, Magic, netgen and KLayout come from the design machine.

## 3. Files

The project tree is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | xfmr, driver, output_core and the krivane top, one subcircuit a file |
| benches/ | ngspice decks, one a bench |
| meas/ | measurement code for the bench figures |
| model/ | the Verilog-A model, its fit, the model bench and the long records, with their decks |
| plots/ | plot scripts of the datasheet figures, one a plot |
| tests/ | unit tests of the measurement code and of the transformer model, test inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the Magic script of output_core, the device script and the layout plot script |
| runs/ | configurations of the runs outside CI |
| signoff/ | krivane.toml, the locked limits copy krivane.limits.toml, output_core.toml, and the pending list |
| doc/ | the datasheet, design review table, design notes, the record of the runs outside CI and the plots |
