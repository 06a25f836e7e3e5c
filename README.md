# Krivane

Krivane is a wideband 60 GHz differential power amplifier IP on IHP SG13G2. Two npn13G2 cascode stages, each with a beta-helper current-mirror bias, are matched only by three transformers (input X1, interstage X2, output X3). All gain setting is in the driver (10 ohm of emitter degeneration a half, 200 ohm across its bases and 460 ohm across its collectors), so every tuned node has a low loaded Q. The three transformers are then tuned to staggered node resonances of 80, 46 and 70 GHz at tt, and the product of their responses stays within 3 dB from 56 to 64 GHz at every corner, 11 to 12.6 GHz wider than the same netlist with every transformer retuned to 60 GHz. An enable pin (en, 1.2 V logic) turns both stages on and off.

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

The design is a first cut that is quiet with and without drive at every corner run so far. The table below gives the worst and best figures over the four corners of the specification (tt, slow_hot, slow_cold, fast_cold), from the benches of `signoff sim` on the schematic, since no block is drawn yet. Rows without a bench, and rows still missed, stand in signoff/pending with their best figures. signoff writes the per-corner table of a whole run to build/signoff/krivane/spec/table.md.

| Figure | Worst (corner) | Best (corner) | Limit | Status |
|---|---|---|---|---|
| Sdd21 at 60 GHz (dB) | 13.4 (slow_hot) | 23.3 (fast_cold) | at least 10 | met |
| Gain droop, 56 to 64 GHz (dB) | 1.31 (slow_hot) | 0.37 (tt) | at most 3 | met |
| Lowest differential K, 1 to 110 GHz | 316 (slow_cold) | 486 (slow_hot) | above 1 | met |
| Lowest common-mode K, 1 to 110 GHz | 9813 (fast_cold) | 85967 (slow_hot) | above 1 | met |
| Bandwidth gained over the baseline (GHz) | 11.1 (fast_cold) | 12.6 (slow_hot) | stretch | printed |
| Droop, 54 to 66 GHz (dB) | 1.99 (slow_hot) | 0.77 (tt) | stretch, at most 3 | met |
| Highest Sdd11, 57 to 63 GHz (dB) | -4.98 (fast_cold) | -6.18 (slow_hot) | goal -8 | missed |
| Transient gain at 60 GHz, -20 dBm (dB) | 13.2 (slow_hot) | 22.9 (fast_cold) | at least 10 | met at tt, slow_hot, fast_cold |
| Largest spur beside the carrier (dBc) | -86.0 (fast_cold) | -92.7 (tt) | at most -40 | met at tt, slow_hot, fast_cold |
| Lower phase margin of the mirror loops (deg) | 93.8 (fast_cold) | 97.7 (tt) | at least 45 | met at tt, fast_cold |
| Bias overshoot after en (%) | 4.09 (fast_cold) | 2.40 (tt) | at most 10 | met at tt, fast_cold |
| Cascode-emitter real part, straps at twice the estimate (ohm) | 3.9 (fast_cold) | 8.0 (slow_hot) | above 0 | met |
| Output imbalance, 20 mismatch samples at tt | 0.013 dB, 1.08 deg | | stretch, 0.5 dB and 5 deg | met |

The sparam, negres and imbalance figures come from one `signoff sim` run at each corner, the others from the runs named in doc/notes.md. The whole sign-off, with every corner, is the figure of record.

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
