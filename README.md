# Krivane

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. Two npn13G2 cascode stages, each with a beta-helper current-mirror bias, are matched only by three transformers (input X1, interstage X2, output X3). All gain setting is in the driver (10 ohm of emitter degeneration a half, 200 ohm across its bases and 460 ohm across its collectors), so every tuned node has a low loaded Q. The three transformers are tuned to staggered node resonances of 80, 46 and 70 GHz, calibrated at tt on the schematic, with X3 rescaled for the drawn output core (doc/notes.md). The product of their responses stays within 3 dB from 56 to 64 GHz at every corner, with a 3 dB band @BWLO@ to @BWHI@ GHz wider than the same netlist with every transformer retuned to 60 GHz (CI run, extracted output core). An enable pin (en, 1.2 V logic) turns both stages on and off.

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

The output stage core (output_core) is drawn and extracted, and every bench of the PA runs it as extracted (capacitance only, Magic), with the driver, the transformers and the lumped strap, return and feed estimates as schematics. Every locked row that has a bench is met at every corner of the specification (tt, slow_hot, slow_cold, fast_cold), and the PA is quiet with and without drive there. The table below gives the worst and best figures over those corners, all from one CI run of `.ci/run` on a clean clone (`signoff run signoff/krivane.toml`, extracted output core). The model row stands in signoff/pending. signoff writes the per-corner table of a whole run to build/signoff/krivane/spec/table.md.

@TABLE@

P1dB and PAE come from 1.5 ns levels, shorter than the thermal time constant, so they are partly isothermal. `make pcomp-long` repeats pcomp at slow_hot with 16 ns levels, and reads 0.06 dB and 0.08 points higher (doc/notes.md), so the CI figure is the lower one. The output reference is 650 uA and the driver reference 1 mA at every corner.

The runs outside CI (crossings of the specification's ranges, sweeps of the lumped estimates and of the supply source) are recorded in doc/outside_ci.md. The vcc pin holds every stability row with at least 1 nH of source inductance at fast_cold.

### 1.1 Drawn output core

The output core is drawn by layout/output_core.tcl from the kit's PCells and signed off alone by signoff/output_core.toml (kind analog): DRC clean with the kit's KLayout deck, LVS clean with netgen, and its mirror ratio held between 22.5 and 26 at every corner (@MIRROR@ in the CI run). The two halves are mirror images about the differential axis, the ballast resistors are one cell with one orientation, and the mirror reference sits on the axis. The area is 27,728 um2, and the extracted wiring capacitance on the nets that the transformers tune is given in the next table.

| Net | Wiring capacitance (fF) |
|---|---|
| out_p, out_n (output collectors, X3 primary) | 16.5 each |
| in_p, in_n (output bases, X2 secondary) | 15.4 each |
| emit_p, emit_n | 56.9, 54.7 |
| cb_p, cb_n | 30.1, 35.9 |

The busses that carry the cells' DC are sized at 1 mA per um of width on Metal1 to Metal5, a rule of the project's own, because the kit's electromigration rules are not checked here (signoff/pending). The npn13G2 devices are the kit's KLayout PCells (Nx = 4 and Nx = 1), because the kit's fixed npn13G2 cell has one emitter only.

![output_core layout](doc/output_core_layout.png)

## 2. Commands

The project needs the sign-off command `signoff`, installed on the design machine, and ngspice. The last line of `signoff run` is the verdict, and only SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the layout and runs each bench at the typical corner, printing its figures |
| `make check` | runs the unit tests (pytest), builds the layout and then runs `signoff run` on every configuration in signoff/, and prints the pending list |
| `make layout` | draws output_core into build/layout/output_core.gds (Magic, the kit's PCells through $PYTHON_EXE with the klayout module) |
| `make layout-plot` | writes doc/output_core_layout.png from the built GDS |
| `make pcomp-long` | pcomp at slow_hot with 16 ns levels, outside CI |
| `make negres` | the cascode-emitter bench at fast_cold, outside CI |
| `make -k -j3 outside` | the crossings and sweeps outside CI (runs/outside.toml), recorded in doc/outside_ci.md |

Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, pytest). Magic, netgen and KLayout come from the design machine.

## 3. Files

The project tree is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | xfmr, driver, output_core and the krivane top, one subcircuit a file |
| benches/ | ngspice decks, one a bench |
| meas/ | measurement code for the bench figures |
| tests/ | unit tests of the measurement code and of the transformer model, test inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the Magic script of output_core, the device script and the layout plot script |
| runs/ | configurations of the runs outside CI |
| signoff/ | krivane.toml, the locked limits copy krivane.limits.toml, output_core.toml, and the pending list |
| doc/ | design review table, design notes, the record of the runs outside CI and the layout plot |
