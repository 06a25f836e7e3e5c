# Krivane

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. Two npn13G2 cascode stages, each with a beta-helper current-mirror bias, are matched only by three transformers (input X1, interstage X2, output X3). All gain setting is in the driver (10 ohm of emitter degeneration a half, 200 ohm across its bases and 460 ohm across its collectors), so every tuned node has a low loaded Q. The three transformers are then tuned to staggered node resonances of 80, 46 and 70 GHz at tt (a scratch impedance probe of the schematic, doc/notes.md), and the product of their responses stays within 3 dB from 56 to 64 GHz at every corner, with a 3 dB band 10.6 to 13.3 GHz wider than the same netlist with every transformer retuned to 60 GHz (whole signoff run, schematic). An enable pin (en, 1.2 V logic) turns both stages on and off.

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

The design is a first cut on the schematic, since no block is drawn yet. Every locked row that has a bench is met at every corner of the specification (tt, slow_hot, slow_cold, fast_cold), and the PA is quiet with and without drive there. The table below gives the worst and best figures over those corners, all from one whole `signoff run signoff/krivane.toml` on the schematic. The model row, the drawn core and the runs outside CI stand in signoff/pending. signoff writes the per-corner table of a whole run to build/signoff/krivane/spec/table.md.

| Figure | Worst (corner) | Best (corner) | Limit | Status |
|---|---|---|---|---|
| Sdd21 at 60 GHz (dB) | 14.49 (slow_hot) | 24.52 (fast_cold) | at least 10 | met |
| Gain droop, 56 to 64 GHz (dB) | 1.36 (slow_hot) | 0.40 (tt) | at most 3 | met |
| Output P1dB at 60 GHz (dBm) | 7.75 (slow_hot) | 9.91 (fast_cold) | at least 6 at slow_hot | met |
| PAE at P1dB (%) | 8.58 (slow_hot) | 12.57 (fast_cold) | at least 8 at slow_hot | met |
| Lowest differential K, 1 to 110 GHz | 275 (slow_cold) | 447 (slow_hot) | above 1 | met |
| Lowest common-mode K, 1 to 110 GHz | 9391 (fast_cold) | 81023 (slow_hot) | above 1 | met |
| Quiescent DC power (mW) | 61.4 (tt) | | at most 80 at tt | met |
| Model P1dB against transistors (dB) | | | at most 1 | not built |
| Transient gain at 60 GHz, -20 dBm (dB) | 14.29 (slow_hot) | 24.28 (fast_cold) | at least 10 | met |
| Lower phase margin of the mirror loops (deg) | 93.4 (slow_cold) | 104.6 (slow_hot) | at least 45 | met |
| Bias overshoot after en (%) | 3.92 (fast_cold) | 1.14 (slow_hot) | at most 10 | met |
| Turn-on time (ns) | 8.58 (slow_cold) | 6.81 (fast_cold) | at most 200 | met |
| Psat (dBm) | 11.21 (slow_hot) | 14.40 (fast_cold) | stretch, at least 10 | met |
| Droop, 54 to 66 GHz (dB) | 2.06 (slow_hot) | 0.82 (tt) | stretch, at most 3 | met |
| Highest Sdd11, 57 to 63 GHz (dB) | -4.97 (fast_cold) | -6.19 (slow_hot) | goal -8 | missed |
| Bandwidth gained over the baseline (GHz) | 10.55 (fast_cold) | 13.28 (slow_hot) | stretch | printed |
| Output imbalance, 20 mismatch samples at tt | 0.020 dB, 1.61 deg | | stretch, 0.5 dB and 5 deg | met |
| Ring-down after a kick, no drive (ns) | 0.214 (slow_hot) | 0.151 (slow_cold) | project, at most 1 | met |
| Largest spur beside the carrier (dBc) | -69.9 (slow_hot) | -92.9 (fast_cold) | project, at most -40 | met |
| Cascode-emitter real part, straps at twice the estimate (ohm) | 2.56 (fast_cold) | 5.98 (slow_hot) | project, above 0 | met |

P1dB and PAE come from 1.5 ns levels, shorter than the thermal time constant, so they are partly isothermal. The PAE margin at slow_hot is 0.58 points, and the 16 ns record outside CI that must confirm it is not run yet. The output reference is 600 uA and the driver reference 1 mA at every corner.

## 2. Commands

The project needs the sign-off command `signoff`, installed on the design machine, and ngspice. The last line of `signoff run` is the verdict, and only SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | runs each bench at the typical corner and prints its figures |
| `make check` | runs the unit tests (pytest) and then `signoff run` on every configuration in signoff/, and prints the pending list |

`make negres` runs the cascode-emitter bench at fast_cold, one of the runs outside CI whose results doc/notes.md records. Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, pytest).

## 3. Files

The project tree is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | xfmr, driver, output_core and the krivane top, one subcircuit a file |
| benches/ | ngspice decks, one a bench |
| meas/ | measurement code for the bench figures |
| tests/ | unit tests of the measurement code and of the transformer model, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | krivane.toml, the locked limits copy krivane.limits.toml, and the pending list |
| doc/ | design review table and design notes |
