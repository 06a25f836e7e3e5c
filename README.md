# Krivane

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. Two npn13G2 cascode stages, each with a beta-helper current-mirror bias, are matched only by three transformers (input X1, interstage X2, output X3). All gain setting is in the driver (10 ohm of emitter degeneration a half, 200 ohm across its bases and 3.9 kohm across its collectors), so every tuned node has a low loaded Q. The three transformers are tuned to staggered node resonances of 60, 40 and 70 GHz, with X2 and X3 rescaled for the drawn compact output core (Krivane design notes, notes 25 and 29). The product of their responses stays within 3 dB from 56 to 64 GHz at every corner, with a 3 dB band 18.3 to 20.4 GHz wider than the same netlist with every transformer retuned to 60 GHz (CI run, extracted output core). An enable pin (en, 1.2 V logic) turns both stages on and off.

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

The output stage core (output_core) is drawn and extracted, and every bench of the PA runs it as extracted (capacitance only, Magic), with the driver, the transformers and the lumped strap, return and feed estimates as schematics. Every locked row that has a bench is met at every corner of the specification (tt, slow_hot, slow_cold, fast_cold), and the PA is quiet with and without drive there. The table below gives the worst and best figures over those corners, from one CI run of `.ci/run` on a clean clone (`signoff run signoff/krivane.toml`, extracted compact output core, 760 uA output reference, 2026-12-24). The listed fault misses and the other open items stand in signoff/pending. The datasheet (Krivane 60 GHz Differential Power Amplifier, in doc/) gives every row at every corner. signoff writes the per-corner table of a whole run to build/signoff/krivane/spec/table.md.

| Figure | Worst (corner) | Best (corner) | Limit | Status |
|---|---|---|---|---|
| Sdd21 at 60 GHz (dB) | 14.24 (slow_hot) | 23.39 (fast_cold) | at least 10 | met |
| Gain droop, 56 to 64 GHz (dB) | 1.15 (slow_hot) | 0.65 (tt) | at most 3 | met |
| Output P1dB at 60 GHz (dBm) | 8.71 (slow_hot) | | at least 6 at slow_hot | met |
| PAE at P1dB (%) | 9.30 (slow_hot) | | at least 8 at slow_hot | met |
| Lowest differential K, 1 to 110 GHz | 279 (slow_cold) | 426 (slow_hot) | above 1 | met |
| Lowest common-mode K, 1 to 110 GHz | 139760 (fast_cold) | 482749 (slow_hot) | above 1 | met |
| Quiescent DC power (mW) | 69.45 (tt) | | at most 80 at tt | met |
| Model P1dB against transistors (dB) | 0.241 (slow_cold) | 0.024 (slow_hot) | at most 1 | met |
| Transient gain at 60 GHz, -20 dBm (dB) | 14.10 (slow_hot) | 23.25 (fast_cold) | at least 10 | met |
| Lower phase margin of the mirror loops (deg) | 80.3 (fast_cold) | 98.3 (slow_hot) | at least 45 | met |
| Bias overshoot after en (%) | 5.09 (fast_cold) | 1.15 (slow_hot) | at most 10 | met |
| Turn-on time (ns) | 6.93 (slow_cold) | 5.30 (slow_hot) | at most 200 | met |
| Psat (dBm) | 11.14 (slow_hot) | 13.93 (fast_cold) | stretch, at least 10 | met |
| Droop, 54 to 66 GHz (dB) | 2.22 (slow_hot) | 1.09 (fast_cold) | stretch, at most 3 | met |
| Highest Sdd11, 57 to 63 GHz (dB) | -6.55 (fast_cold) | -7.68 (slow_hot) | goal -8 | missed |
| Bandwidth gained over the baseline (GHz) | 18.29 (fast_cold) | 20.45 (slow_hot) | stretch | printed |
| Output imbalance, 20 mismatch samples at tt | 0.013 dB, 0.26 deg | | stretch, 0.5 dB and 5 deg | met |
| Quiescent DC power, 20 mismatch samples at tt (mW) | 78.24 (sample 7) | 61.34 (sample 13) | project, at most 80 on every sample | met |
| Output stage idle current, 20 mismatch samples at tt | 15.6 to 22.1 mA, sigma over mean 9.73 % | | stretch, no limit | printed |
| Ring-down after a kick, no drive (ns) | 0.266 (fast_cold) | 0.221 (slow_cold) | project, at most 1 | met |
| Idle supply drift (%) | 1.2e-5 (slow_hot) | | project, at most 0.1 | met |
| Largest spur beside the carrier (dBc) | -79.8 (fast_cold) | -83.7 (tt) | project, at most -40 | met |
| Gain change between the function windows (dB) | -0.038 (fast_cold) | | project, within 0.1 | met |
| Cascode-emitter real part, 1 to 300 GHz, driver strap at twice its estimate (ohm) | 4.22 (fast_cold) | 6.03 (slow_hot) | project, above 0 | met |
| Electrothermal loop gain of a unit cell, full drive | 0.159 (slow_hot) | | project, at most 0.4 at slow_hot | met |
| BVCBO less the highest peak VCB of any RF device, every pcomp level to +3 dBm (V) | 0.080 (fast_cold) | 0.992 (slow_hot) | project, at least 0 | met |
| Output P1dB of the fitted model at 60 GHz (dBm) | 8.69 (slow_hot) | | project, at least 6 at slow_hot | met |

The margins of the binding rows at their worst corner are 4.24 dB on Sdd21, 1.85 dB on the droop, 2.71 dB on P1dB, 1.30 points on PAE and 10.55 mW on quiescent power, which holds on every one of the twenty mismatch samples at tt with 1.76 mW to spare. Both stages' bias rises with temperature: the driver's reference has an rsil emitter resistor and the output core's replica an rsil leg, so the stages draw the current that PAE needs at slow_hot and less at tt, where quiescent power is judged (Krivane design notes, note 34). The cascode bases are set by three diodes and a share resistor in each stage, and each beta helper has a collector resistor, so no bias device runs past BVCEO from a high-impedance base, and only the output helper's base current turns slightly negative, at the +3 dBm top level at fast_cold (note 33). The driver keeps a light 3.9 kohm collector load and X3's secondary is 135 pH. The input is rated at +3 dBm (datasheet, section 9). With fast HBTs at 125 C and 2.625 V the output cascode passes BVCBO below +3 dBm into 50 ohm and at -3 dBm into VSWR 2:1, so these ratings fail there, and no rating is stated for fast HBTs at 125 C above 2.375 V. Of the planted faults, interstage_retune (droop 4.19 dB at fast_cold) and mirror_ratio (the model's own P1dB 5.44 dBm at slow_hot) are caught, and the two shared-strap slips are listed misses (signoff/pending): with the driver's current lower at the cold corners, the undamped slip rings down in 0.44 ns at fast_cold (83.5 GHz, Q 24), inside the 1 ns row. Two whole CI runs on clean clones, the second with the later document and test changes, took 12.4 and 12.8 minutes of wall time and 54 and 55 CPU-minutes on eight cores, with every figure the same. A third, which adds the drawn transformer windings and the PA with their fitted values (section 1.2), took 11.7 minutes and 49 CPU-minutes, with every figure of the lumped PA unchanged.

Outside CI, pcomp at slow_hot on ten fixed-seed mismatch samples reads a lowest PAE at P1dB of 8.59 % and a lowest P1dB of 8.12 dBm (`make mismatch-pcomp`). The crossings fast_hot_low, skew_fast_hot and skew_fast_cold keep 0.403, 0.377 and 0.072 V to BVCBO at every level (`make crossing_pcomp`). pcomp prints the peak VCE, peak VCB and least base current of every device class of both stages, bias devices and enable switches included, and every bias base current is positive at every level of every corner and crossing except the output helper's at the +3 dBm top level at fast_cold and skew_fast_cold (-0.06 uA, signoff/pending). Into a mismatched load at any phase of its reflection, every RF device stays within BVCBO up to +3 dBm at VSWR 1.1:1. Into 2:1 the output cascode at fast_cold passes BVCBO from about -2.3 dBm at phases near 45 degrees, so the input is rated at -3 dBm there (`make vswr`, datasheet, section 9.1). Each reference pin was run from 80 to 120 % of its nominal current through a PMOS mirror from the vcc pin at slow_hot and at tt (`make reftol` and `make reftol_tt`): on the nominal die with the other pin at nominal the rows hold for iref1 over -20 to +20 % and for iref2 over -10 to +20 %, with quiescent power at tt at most 79.6 mW and the pins at 1.74 V at most (datasheet, section 10.2); with both pins at the top of their ranges together, quiescent power at tt fails the specification's 80 mW. P1dB and PAE come from 1.5 ns levels, shorter than the thermal time constant, so they are partly isothermal; `make pcomp-long` read 0.015 dB and 0.013 points higher on the netlist before note 28 and has not been rerun. The output reference is 760 uA and the driver reference 1 mA at every corner. The benches run ngspice with the KLU solver, without which the extracted compact core's benches took up to ten times as long (note 27).

A Verilog-A model of the PA (model/krivane_pa.va, compiled by OpenVAF) is a cascade of two stages, each with a resistive input and output, a gain, a Rapp curve on the instantaneous voltage and one tank a transformer. The model bench fits it at each corner from AC runs and a short stepped sweep of the whole PA, then runs the model and the transistors through the pcomp drive. Their P1dB figures agree within 0.25 dB at every corner. The model carries almost no AM-PM, while the transistor PA turns its phase by -25 to -58 degrees at the +3 dBm top level (CI run, model bench, PA with the extracted output core), so the model's AM-PM and two-tone records (`make model-records`) do not stand for the transistors there (datasheet, section 8).

Sdd21 of the staggered PA and of its synchronously tuned baseline at every corner is plotted below (`make plots`, PA with the extracted output core, present netlist, 2026-12-24).

![Sdd21 at every corner](doc/sdd21_corners.png)

The runs outside CI (crossings of the specification's ranges, sweeps of the lumped estimates and of the supply source, the per-cell paths, the mismatch samples, the reference tolerance and the load mismatch) are recorded in Krivane Runs Outside CI and the datasheet. The sweeps were run on the netlist before notes 28 and 29 and have not been rerun; there the vcc pin held every stability row with at least 1 nH of source inductance at all four corners.

### 1.1 Drawn output core

The output core is drawn by layout/output_core.tcl from the kit's PCells and signed off alone by signoff/output_core.toml (kind analog): DRC clean with the kit's KLayout deck, LVS clean with netgen, its mirror ratio held between 22.5 and 26 at every corner (22.71 at fast_cold to 25.51 at slow_hot in `signoff run signoff/output_core.toml`, 2026-12-24, with the 760 uA reference), and the inductance and resistance of every unit cell's path to each port held to 6.5 pH and 0.6 ohm by layout/estimate.py on the built GDS. The cells stand at a 13 um pitch, each with its ballast as four short rppd segments under it and its own cascode-base bypass (a 16 um cap_rfcmim with its damper) beside it, and the busses are fed from the middle cell on thick metal. The two halves are mirror images about the differential axis and the mirror reference sits on the axis. The area is 39,948 um2. The wiring capacitance that extraction puts on the nets that the transformers tune, and the estimated leads between the busses and the port pins, are given in the next table (`signoff extract signoff/output_core.toml`, 2026-12-24, and `make paths`, 2026-12-23).

| Net | Wiring capacitance (fF) | Lead to the port (layout/estimate.py) |
|---|---|---|
| out_p, out_n (output collectors, X3 primary) | 41.9 each | 12.71 pH, 0.039 ohm |
| in_p, in_n (output bases, X2 secondary) | 36.7 each | 4.41 pH, 0.030 ohm |
| emit_p, emit_n | 63.9 each | |
| cb_p, cb_n | 96.6, 93.9 (with the cells' bypass leads) | |

The worst unit-cell paths are 6.46 pH and 0.60 ohm (the outer cells' collectors). Extraction is capacitance only, so krivane.spice takes the leads as lumped elements, and `make percell` puts every cell's paths into a copy of the schematic core with the extracted wiring capacitance, at one, two and three times their estimate. In that copy each cell's bypass and damper hang on its own cascode base, the TopMetal1 bar joins the cascode bases of a half, the collector plate couples to the bar beneath it, and one outer collector is kicked. Idle at fast_cold decays in 0.278, 0.275 and 0.272 ns, each time on the 10 GHz bias mode (`make percell`, 2026-12-24, present netlist, datasheet, section 11.1). The run at twice the estimates is quiet only with the couplings between paths in it (Krivane design notes, note 32). Four rsil resistors of about 25 ohm join the lower bases of neighbouring cells, so that the outer cells of a half cannot ring against each other through their own paths. The busses that carry the cells' DC are sized by the project's own rule, because the kit's electromigration rules are not checked here (signoff/pending). The npn13G2 devices are the kit's KLayout PCells (Nx = 4 and Nx = 1), because the kit's fixed npn13G2 cell has one emitter only.

![output_core layout](doc/output_core_layout.png)

### 1.2 Drawn transformer windings

As the specification's later work, the three transformers are drawn by layout/xfmr.py in KLayout, TopMetal2 over TopMetal1, and modelled from the drawn paths by layout/xfmr_model.py: partial self and mutual inductance of every bar, sheet and skin-effect resistance and plate and fringe capacitance from the kit's layer stack. X1 and X3 are one turn over one turn and X2 a two-turn primary over one turn. They are DRC clean (signoff/xfmr.toml), and signoff cannot extract a winding, so its lvs, pex and rows stand as tool rows in signoff/pending, with the model's own checks in their place. The windings couple by 0.719, 0.573 and 0.638 against the specification's 0.74, and carry 64 to 132 fF between the windings, against the lumped 15 to 20 fF, so each is sized for a searched share of its tuned inductance. The PA with the fitted values keeps the specification's Q of 10, because the model has no substrate or proximity loss (its conductor-only Q of 43 to 64 is an upper bound). Its rows beside the lumped PA's are given in the next table (CI run, signoff run signoff/krivane_fitted.toml, sparam and idle at every corner, pcomp at slow_hot, extracted output core, schematic driver and the transformers' fitted lumped form). The datasheet, section 13, and Krivane design notes, notes 35 and 36, give the geometry, the model's figures and the attempts.

| Figure | Lumped PA | PA with the fitted windings | Limit | Status |
|---|---|---|---|---|
| Sdd21 at 60 GHz, worst corner (dB) | 14.24 (slow_hot) | 13.76 (slow_hot) | at least 10 | met |
| Droop, 56 to 64 GHz, worst corner (dB) | 1.15 (slow_hot) | 1.50 (fast_cold) | at most 3 | met |
| Lowest common-mode K, 1 to 110 GHz | 139760 (fast_cold) | 1214 (fast_cold) | above 1 | met |
| Output P1dB at slow_hot (dBm) | 8.71 | 8.39 | at least 6 | met |
| PAE at P1dB at slow_hot (%) | 9.30 | 8.53 | at least 8 | met |
| PAE at P1dB at slow_hot, lowest of ten mismatch samples (%) | 8.59 | 7.84 (nine ran) | at least 8 | missed on the variant |

![Drawn transformer windings](doc/xfmr_layout.png)

## 2. Commands

The project needs the sign-off command `signoff`, installed on the design machine, ngspice and OpenVAF. The last line of `signoff run` is the verdict, and only SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the layout and the model and runs each bench at the typical corner, printing its figures |
| `make check` | runs the unit tests (pytest), builds the layout and the model, then runs `signoff run` on every configuration in signoff/, and prints the pending list |
| `make layout` | draws output_core into build/layout/output_core.gds (Magic, the kit's PCells through $PYTHON_EXE with the klayout module) and the transformer windings into build/layout/xfmr_x1.gds to xfmr_x3.gds (KLayout) |
| `make layout-plot` | writes doc/output_core_layout.png from the built GDS |
| `make xfmr-size` | searches each transformer's geometry for its share of the tuned inductances (`XFMR_SCALE`) and writes layout/xfmr.toml, outside CI |
| `make xfmr-fit` | fits the transformer values to the drawn windings and writes spice/xfmr_fitted.spice |
| `make xfmr-plot` | writes doc/xfmr_layout.png of the three drawn windings |
| `make model` | compiles model/krivane_pa.va with OpenVAF into build/model/krivane_pa.osdi |
| `make pcomp-long` | pcomp at slow_hot with 16 ns levels, outside CI |
| `make mismatch-pcomp` | pcomp at slow_hot on the nominal die and ten fixed-seed mismatch samples (runs/mismatch_pcomp.toml), outside CI |
| `make mismatch-fitted` | the PA with the fitted windings over the same samples: pcomp at slow_hot on ten and idle at tt on twenty (runs/mismatch_fitted.toml), outside CI |
| `make -k -j3 reftol SIMJ=2` | each reference pin at 80 to 120 % of nominal through a PMOS mirror from the vcc pin, mirror, idle, sparam and pcomp at slow_hot and skew_fast_hot (runs/reftol.toml), and mirror and idle at tt with quiescent power judged there (runs/reftol_tt.toml, also `make reftol_tt`), outside CI |
| `make model-records` | fits the model at every corner and runs it through 30 levels of AM-AM and AM-PM and through two tones, outside CI, keeping each corner's figures in build/records/CORNER.txt |
| `make vswr` | pcomp into a differential load of VSWR 2 (`VSWR="2 1.5"` for more) at eight phases of its reflection at every corner of the specification, with a short drive from -9 to +3 dBm, printing the BVCBO margin and the input rating of every point and the worst phase (runs/vswr.toml), outside CI |
| `make negres` | the cascode-emitter bench at fast_cold, outside CI |
| `make percell` | the schematic core with the drawn paths of layout/estimate.py at 1, 2 and 3 times their estimate, idle and negres at fast_cold, outside CI (only 1x and 2x set the exit status) |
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
| layout/ | the Magic script of output_core, the device script, the path estimates, the transformer windings' drawing script, geometry and quasi-static model, and the layout plot scripts |
| runs/ | configurations of the runs outside CI |
| signoff/ | krivane.toml, the locked limits copy krivane.limits.toml, output_core.toml, xfmr.toml (the drawn windings), krivane_fitted.toml (the PA with the fitted windings), and the pending list |
| doc/ | the datasheet, design review table, design notes, the record of the runs outside CI and the plots |
