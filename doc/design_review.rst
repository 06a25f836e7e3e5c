=============================
Krivane design review results
=============================

The plan was reviewed against the specification before design work, and the
first transistor-level cut and the revised plan were reviewed again. The table
gives each failing case, its severity, the fix taken and the run or test that
covers it. Benches named here are those of signoff/krivane.toml and run at
every corner of the specification in ``signoff run``; runs outside CI are
make targets. A case whose covering run is not built yet stands in
signoff/pending. Figures are from the schematic, from the whole ``signoff
run`` unless a row names another run.

1. Plan
=======

The first review read the plan alone and worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Output power and PAE did not close at slow_hot (4.1 to 6.6 dBm, 4 to 8.2 %)
     - high
     - Output stage worked back from PAE: three Nx = 4 cells a side in deep class AB, about 200 ohm differential load, X3 with its own Lp and Ls
     - pcomp bench at slow_hot (rows p1db_out, pae_p1db, met at 7.75 dBm and 8.58 % with a 600 uA output reference); the load sweep in doc/pcomp_sweeps.md, which found 180 to 230 ohm out of reach at k = 0.74
   * - X3 at 1:1 could not step 100 ohm up to the collector load
     - high
     - Every transformer has its own primary and secondary inductance
     - tests/test_xfmr.py (Q, coupling and best loss of the model)
   * - Beta-helper loop with 1 to 4 degrees of margin and one-sided drive
     - high
     - Bleed at the helper emitter and compensation at the reference node
     - loop bench (row bias_loop_margin) and the per-stage overshoot of the enable bench (row bias_loop_overshoot)
   * - Capacitance-only extraction removes the inductance that sets stability
     - high
     - Strap, emitter-return and feed estimates kept as lumped elements in the top netlist, outside the blocks
     - sparam and negres benches; strap and return sweeps outside CI (not run yet)
   * - Common-mode instability invisible to K
     - medium to high
     - Current kicks at internal nodes, difference and mean of each pair watched for 3 ns, ring-down row of 1 ns
     - idle bench (row ringdown) and the shared-strap fault
   * - Breakdown check could not fail and the cascode-base network was one-sided
     - medium
     - Cascode-base follower with a 200 uA pull-down that sources and sinks base current
     - pcomp bench printing cascode-base current and voltage and peak VCE and VCB at every level
   * - Staggered resonances too sharp for the corner shift
     - medium
     - Gain set by degeneration and resistive loading, so every node has a low loaded Q; stagger skewed upward
     - sparam bench (row gain_flatness); inductance scaled by 0.93 and 1.07 outside CI (not run yet)
   * - Function bench ended before the bias settled
     - medium
     - en raised at 1 ns, drive from 27 to 40 ns, two gain windows 10 ns apart
     - function bench (row function_settled, at most 0.1 dB between the windows)
   * - CPU budget and mirror-ratio fault caught on the wrong row
     - medium
     - Short block sweeps and a row on the model's own P1dB
     - model bench at every corner (model_p1db, 152 s at slow_hot); fault mirror_ratio on the row model_own_p1db at slow_hot (model 4.94 dBm, transistors 4.44 dBm)
   * - Stepped levels shorter than the thermal time constant
     - low
     - A make target repeats pcomp at slow_hot with 16 ns levels
     - ``make pcomp-long`` (7.86 dBm and 8.34 % against 7.83 dBm and 8.31 % with 1.5 ns levels)
   * - Reference currents counted twice in DC power
     - low
     - Current into the vcc pin through its own 0 V source, each reference added once
     - tests/test_idle.py on a resistor network with known currents
   * - Driver sized for too little drive
     - medium
     - Driver at about 4 mA a side, its own P1dB above the drive that the output stage needs
     - pcomp bench printing driver swing and compression at every level (0.12 dB of driver compression at the output's 1 dB point, slow_hot, 400 uA output reference)

2. First cut
============

The second review read the first transistor-level cut as at a design review.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first cut oscillates in common mode at tt with no drive (2.4 V peak to peak at 60 GHz in the output collector mean, shared 30 pH strap, ideal supply)
     - high
     - Cascode bases split by half, each with a 5 pH strap estimate to its own damped local bypass; damped bypass and feed estimate at each collector tap; every bench feeds vcc through 200 pH and 0.5 ohm
     - idle bench (row ringdown), function bench (row spur), shared-strap fault; the reproduction is recorded in the Krivane design notes
   * - Gain read from the 60 GHz line while a 58.2 GHz line stood 2 dB below the carrier
     - high
     - Spur figure over the differential output, the output mean and the collector mean
     - function bench (row spur, -40 dBc)
   * - Gain set by gm (21 to 39 dB over the corners, differential K of -0.03 at fast_cold)
     - high
     - Driver degeneration of 10 ohm and resistive loads across the X1 secondary and X2 primary
     - sparam bench (rows s21_60g, gain_flatness, k_diff); degeneration sweep in the Krivane design notes
   * - Input return loss of 1.3 to 2.5 dB
     - medium
     - 200 ohm across the driver bases and X1 recalibrated against the new driver input
     - sparam bench (stretch row input_match, -4.97 to -6.19 dB over the corners, still short of the -8 dB goal and listed in signoff/pending)
   * - The stagger gave almost no bandwidth (0.47 GHz at tt)
     - medium
     - Transformer values calibrated so that 60 GHz means a node resonance at 60 GHz, stagger at 80, 46 and 70 GHz
     - sparam bench (bw_gain_ghz, 10.6 to 13.3 GHz over the corners) with the baseline's droop printed beside the staggered one
   * - Cascode-base and emitter inductance absent from the differential mode
     - high
     - Cascode bases and emitter returns are block ports a half, each with its own estimate
     - negres bench (row emitter_real_part); sparam at fast_cold with the straps at 10 and 20 pH, recorded in the Krivane design notes
   * - Ring-down probed only virtual grounds
     - high
     - Difference and mean of each p/n pair at the bases, cascode emitters, collectors and outputs
     - idle bench; tests/test_idle.py with a slow differential decay that must fail
   * - Common-mode stability shown only with an ideal supply
     - high
     - Damped tap bypasses, 50 pH feed estimates, 200 pH and 0.5 ohm at the vcc pin in every bench
     - every bench; feed sweep from 0 to 1 nH outside CI (not run yet)

3. Revised plan
===============

The third review read the revised plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A gain window of 14 to 20 dB could not be met over temperature
     - high
     - No upper gain bound; Sdd21 at least 13 dB at slow_hot, K well above 1 at fast_cold with the straps at twice their estimate
     - sparam bench; degeneration sweep at slow_hot and fast_cold in the Krivane design notes
   * - Gain setting at the output stage would cost P1dB and PAE
     - high
     - All gain setting in the driver; the output stage keeps only its ballast and emitter return
     - pcomp bench at slow_hot; the output-stage variant in doc/pcomp_sweeps.md
   * - A carrier switched on inside a short record fails the spur row
     - medium to high
     - 13 ns of drive with both gain windows and the spur record inside it, Blackman-Harris window, lines within 0.5 GHz of 60 GHz and its harmonics left out, and a record whose carrier moves by more than 0.5 dB is refused
     - tests/test_function.py (a clean tone gated on reads below -60 dBc, a record across the gate is refused); function bench
   * - The ring-down figure could pass a growing oscillation
     - high
     - At least 3 ns a kick, ring-down as the last time above 40 dB below the peak, fitted Q printed
     - tests/test_idle.py (a tone growing from 55 dB down must fail); idle bench
   * - Damping the bypass does not remove the negative resistance
     - medium
     - Strap estimate lowered to 5 pH a half by placing bypass on both sides of each device; the damper stays for the strap resonance (Q 1.4 with it, 12 without)
     - negres bench (row emitter_real_part at every corner, with and without the damper)

4. Drawn output core
====================

The runs of the PA on the extracted output_core found the cases below. The
figures are from ``signoff sim`` runs on the extracted core and the schematic
driver, described in the Krivane design notes, unless a row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Wiring capacitance of the drawn core (16.5 fF on each output collector, 15.4 fF on each output base, against 3 fF estimates) moved the gain peak to 53 GHz, with a droop of 3.90 dB at tt
     - high
     - Signal busses on Metal4, the lowest-capacitance layer in the extraction; X3 scaled by 0.78, chosen over the four corners on the extracted core
     - sparam bench at every corner on the extracted core (gain_flatness, band_54_66)
   * - PAE at slow_hot fell to 7.63 % on the extracted core
     - high
     - Output reference raised to 650 uA and the X3 secondary lowered by 0.9, after two attempts by tuning alone (best 7.98 %); the output mirror ratio set near 25.5 by its replica ballast
     - pcomp bench at slow_hot (pae_p1db, 8.31 % in the CI run)
   * - With the 650 uA reference the output mirror's reference device saturated at slow_hot and skew_fast_hot (0.18 and 0.13 V of VCE), so the output bias was unregulated and idle_settled was missed there
     - high
     - Reference collector resistor cut from 1.9 to 1.4 kohm, which leaves 0.55 V at slow_hot
     - idle bench at every corner (idle_settled); the output core's mirror_ratio row at every corner; the crossings outside CI
   * - The output cascodes' reverse base current reached about 230 uA at skew_fast_hot, above the 200 uA pull-down of the cascode-base follower
     - medium
     - Pull-down raised to 300 uA (4.7 kohm)
     - pcomp at fast_hot_low and skew_fast_hot outside CI (crossing_pcomp)
   * - The busses of the first drawing were drawn for connectivity (1 um of Metal4 for up to 4 mA a cell)
     - medium
     - Every segment that carries the cells' DC held to 1 mA per um of width on the thin metals, with full-width via arrays
     - not covered by a check: the kit's electromigration rules are not read here (signoff/pending)

5. Behavioural model
====================

The runs of the model bench on the PA with the extracted output_core found the
cases below (``signoff sim signoff/krivane.toml model`` at one corner,
described in note 21 of the Krivane design notes).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Both first-stage tanks fitted to one transfer: the X1 tank ran to the fit's bound (150 and 300 GHz, Q 0.1 to 0.26)
     - medium
     - One tank a transformer, each fitted on its own node pair
     - tests/test_model_fit.py (tanks and ports recovered from synthetic sweeps); band rms errors printed by the model bench
   * - Free stage gain in the compression fit: the model's P1dB read 0.12 to 0.52 dB above the transistors'
     - medium
     - Gain held to the lowest level, where P1dB is referred; only vsat and p fitted
     - model bench at every corner (model_p1db, 0.004 to 0.29 dB)
   * - The model carries no AM-PM, while the transistor PA turns by -26 to -72 degrees at the +3 dBm top level
     - medium
     - None kept: a tank capacitance rising with v^2 followed the phase but moved the model's P1dB by up to 2.2 dB; the datasheet states the limit
     - model bench printing both phases at every corner

6. Review of the drawn and modelled IP
======================================

The review of the drawn and modelled IP found the cases below; the fixes are
described in notes 22 to 31 of the Krivane design notes. Figures are from
``signoff sim`` runs on the extracted compact core unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 26: the first core's outer cells reached their ports through 42 um of thin metal (about 33 pH on the cascode-base bar), which no simulation held; with the estimates in a copy of the schematic core, idle at fast_cold never decayed (a sustained mode at 210.9 GHz, 259.8 GHz with the cascode-base bar alone)
     - high
     - Compact core: cells at a 13 um pitch with segmented ballasts under them, busses fed from the middle cell on thick metal, each cascode base bypassed beside its cell; layout/estimate.py gives each cell's paths and the core's leads from the GDS, krivane.spice takes the leads, and layout/percell.py puts the cells' paths into a copy of the schematic core
     - the reproduction in note 22; the output core's rows cell_path_inductance and cell_path_resistance; tests/test_estimate.py (a bar and two parallel bars against their closed forms, a missing and a garbled GDS); ``make percell`` (idle and negres at fast_cold at 1, 2 and 3 times the estimates); idle, sparam and negres at every corner
   * - Finding 29: the driver's cascode-base dampers and the tap dampers were drawn at 0.25 um, half the kit's minimum rppd length
     - medium
     - 75 um and 30 um wide at 0.5 um, which keeps their resistance
     - tests/test_kit_minima.py (every netlist against the kit's minima, and a netlist below them that must fail); idle and sparam at every corner
   * - Finding 31: stability was checked to 110 GHz (K) and 150 GHz (emitter real part), and the ring of finding 26 sat at 210 GHz
     - medium
     - The emitter real part spans 1 to 300 GHz; idle prints the frequency and Q of its slowest mode and picks a grown oscillation's fundamental, not its harmonics
     - negres and idle at every corner (rows emitter_real_part and ringdown); tests/test_negres.py and tests/test_idle.py
   * - Finding 33: with the bypasses inside the core, the paths inside it sat in no simulation, and a port-level inductor could not stand for them
     - high
     - The cells' paths are small by construction (at most 6.46 pH and 0.60 ohm by layout/estimate.py) and are put once, at their estimate and at twice it, into a copy of the schematic core with the extracted wiring capacitance; odd-mode rsil resistors between neighbouring cells' lower bases keep the outer cells from ringing against each other at twice the estimates (note 26)
     - ``make percell`` outside CI, recorded in the datasheet's section on lumped estimates; tests/test_percell.py
   * - The compact core put 43.6 fF on each output collector against 16.5 fF, and PAE at P1dB at slow_hot fell to 7.17 % at best by tuning X3
     - high
     - A 1 um cascode-emitter riser (1.7 fF less), the output reference raised to 830 uA with a 29 ohm replica and a 1.2 kohm reference collector resistor, X2, X3 and the stagger searched again over the four corners
     - pcomp at slow_hot (pae_p1db); idle at tt (pdc_quiescent); the output core's mirror_ratio row at every corner
   * - With every cell's path estimates at twice their figures, the outer cells of a half rang against each other at 346.6 GHz, with the busses at a null where no bypass or load damps them
     - high
     - Four rsil resistors of about 25 ohm join the lower bases of neighbouring cells; in phase they carry nothing (note 26)
     - ``make percell`` (idle and negres at fast_cold, estimates at 1, 2 and 3 times); tests/test_percell.py checks on the built GDS that each resistor's leads reach two neighbouring base strips
   * - On the extracted compact core, ngspice's default solver took up to 30 minutes for one function run, and the CI run failed its time-outs at 320 CPU-minutes
     - high
     - The configurations' spice options carry klu, which gives the same figures at tt to every printed digit (note 27)
     - the whole CI run on a clean clone: 20.3 and 24.0 minutes of wall time and 96 and 134 CPU-minutes on eight cores in two runs
   * - Finding 27: at fast_cold the output cascode's peak VCB passed BVCBO (3.8 V) at the +3 dBm top level of pcomp, so the input could not be rated at the drive of the datasheet's own Psat
     - high
     - A cascode-base multiplier of about 3.1 VBE fed through 7.5 kohm, which raises the base by about 0.1 V at fast_cold and 0.04 V at slow_hot; 33 ohm cascode-base feeds, so the base no longer sags as the cascodes saturate; X3's secondary at 155 pH, a lower collector load (note 29)
     - pcomp at every corner (row breakdown_vcb, at every level up to +3 dBm, and pin_rated_dbm); ``make crossing_pcomp`` at fast_hot_low and skew_fast_hot
   * - Finding 28: PAE at P1dB at slow_hot kept 0.33 points against the 8 % row, less than one sigma of the output bias spread
     - high
     - The driver's 460 ohm collector load is cut to 3 kohm, because it took the drive that the output stage needs at its P1dB; PAE at P1dB is 9.11 % at slow_hot in the CI run (note 28). Over ten mismatch samples the lowest is 7.73 %, on a sample with 22 % less output current, so the row over mismatch stays open
     - pcomp at slow_hot (pae_p1db); ``make mismatch-pcomp`` (runs/mismatch_pcomp.toml, ten fixed-seed samples at slow_hot, rows pae_p1db_mismatch and p1db_mismatch on every sample, output_idle_spread printed)
   * - Finding 30: the reference inputs had no stated tolerance or compliance, and an output reference above about 700 uA once stopped the first time point
     - medium
     - Each reference is characterised from 80 to 120 % of nominal through a PMOS mirror from the vcc pin; the datasheet states the tolerance and the pin voltage (note 31)
     - ``make reftol`` (runs/reftol.toml: mirror, idle, sparam and pcomp at slow_hot and skew_fast_hot)
   * - The input ratings covered fast HBTs at 125 C and 2.625 V, and the reference tolerance both references high together; each fails there
     - medium
     - Conditions narrowed; the failing cases stated in words
     - not run by the project; datasheet, sections 1, 4, 9 and 10.2, and README
   * - Finding 32: repeated reference instances would move the mirror ratio with temperature or cost about 0.5 points of PAE
     - high
     - No change to the single reference; the spread is met by PAE margin, judged on the lowest of ten mismatch samples at slow_hot
     - ``make mismatch-pcomp``; the output core's mirror_ratio row at every corner
   * - Finding 34: a short at the collector tap or a cascode base that follows vcc acts too little on the peak VCB
     - high
     - Neither is used; the cascode base rises at the cold corners and holds under drive, and the collector load is lower, each judged with PAE at slow_hot on the same netlist (note 29)
     - pcomp at every corner and at fast_hot_low and skew_fast_hot; the collectors' common-mode impedance at 120 GHz was not probed by a bench of its own
   * - pcomp stepped 3 dB from -21 dBm, so P1dB and the input rating were interpolated across 3 dB
     - medium
     - Twelve levels, 1.5 dB apart from -9 to 0 dBm, the model bench on the same levels (note 30)
     - pcomp and model at every corner; tests/test_pcomp.py (the rating against levels that pass BVCBO)
   * - Finding 37: quiescent power at tt held on the nominal die only (78.49 mW), while six of the twenty mismatch samples drew more than 80 mW, and PAE at slow_hot read 7.73 % on the lowest of ten samples
     - high
     - Both stages' bias rises with temperature (an rsil emitter resistor on the driver's reference, an rsil leg in the output core's replica), the output reference is 760 uA, X3's secondary 135 pH and the driver's collector load 3.9 kohm. Lowering the idle current alone, and a stiffer bias line for a class-AB rise, were tried and recorded (note 34)
     - the imbalance bench (quiescent power of every sample from a transient, row pdc_quiescent_mismatch with samples = 20); ``make mismatch-pcomp``; ``make reftol_tt`` (row 6 at tt with each reference at 80 to 120 %)
   * - Finding 38: the cascode-base multipliers ran past BVCEO from a 50 kohm base source with avalanche base current, and the stress table left out every bias device
     - medium
     - Three diode-connected devices and a share resistor in place of each multiplier, and a collector resistor in each beta helper, whose base the reference loop holds at about 100 ohm (note 33)
     - pcomp at every corner and ``make crossing_pcomp`` print the peak VCE, peak VCB and least base current of every device class, bias devices and enable switches included (tests/test_pcomp.py)
   * - Finding 39: the per-cell copy joined each cell's three bypasses at one node through the cell's own path, left out the TopMetal1 bar between the cascode bases and the coupling of the collector plate above it, and kicked only the busses, which sit at the null of the mode between the outer cells
     - low
     - Each bypass and damper on its own cell's cascode base, the bar segments (5.72 pH, 0.072 ohm) between the stacks, K elements for each outer collector over its bar segment (k = +0.348) and for every other pair of paths at \|k\| of 0.2 or more, and a kick into one outer collector in every idle run of the copy. Without the couplings the copy oscillates at twice the estimates (note 32)
     - ``make percell`` at 1, 2 and 3 times the estimates, 1 and 2 times quiet; tests/test_estimate.py (two coupled bars in both senses against Grover's closed form, the pieces of the cascode base against the cell path on the built GDS); tests/test_percell.py (each bypass on its own cascode base, the bar, the K elements and their signs, missing and garbled figures)
   * - Finding 40: the specification's later works were absent from the pending list
     - medium
     - signoff/pending lists the transformer model fitted to drawn geometry and the power-combined variant under keys with no colon
     - reading signoff/pending against the specification

7. Drawn transformer windings
=============================

The later work of the specification drew the three transformers and fitted
their values to the drawn geometry. The finding of the plan's review that
bears on it, and the faults that the drawn windings showed, are given below;
notes 35 and 36 of the Krivane design notes describe them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 36: a conductor-only quasi-static model gives a Q near 50 for one TopMetal2 turn and would credit the PA with about 3 dB of gain that substrate and proximity losses take back
     - high
     - The model has no substrate or proximity loss, so the PA with the fitted windings keeps the specification's Q of 10; the conductor-only Q (43 to 64 for the drawn set) is printed as an upper bound with the frequency up to which each winding is a tenth of a wavelength
     - tests/test_xfmr_model.py (a bar's partial inductance and two parallel bars in both senses against their closed forms, a square loop within 5 % of Grover's, a bar's resistance at DC and at 60 GHz, missing and garbled GDS); the fit's table in ``make check``
   * - Single turns at the PA's tuned inductances are 130 to 210 um across and carry 100 to 440 fF between the windings and to the substrate against the lumped 15 to 30 fF; the PA with them peaked at 30.5 GHz with 0.96 dB of Sdd21 at 60 GHz, and the windings' common modes, coupled by 0.6 to 0.8, took its common-mode K below 1
     - high
     - X2 a two-turn primary, X3's secondary slotted, each winding sized for a searched share of its tuned inductance (0.55, 0.7 and 0.85 of X1, X2 and X3); the xfmr subcircuit carries the geometry's common-mode coupling (kcm) and each winding's own half-winding coupling
     - signoff/krivane_fitted.toml (sparam and idle at every corner, pcomp at slow_hot); tests/test_xfmr.py (kcm in the subcircuit)
   * - The first sized secondaries of X2 and X3 were 88 and 36 um wide, past Slt.c (30 um of TopMetal1 without slits)
     - medium
     - X2's two-turn primary needs a narrower secondary, and X3's secondary carries a row of 3 by 8 um slits along its centre line and one at each corner
     - drc of signoff/xfmr.toml on the three windings
   * - signoff cannot extract a drawn winding (Magic shorts its ports, and an own netlist with an inductor or an xfmr subcircuit is refused), so lvs, pex and the windings' rows cannot run
     - medium
     - The model reads each winding from the GDS as a chain of drawn paths and vias between its port labels with its tap at the midpoint, and fails otherwise; tool rows in signoff/pending
     - tests/test_xfmr_model.py (a missing via, a broken bridge, a slanted segment, a moved tap, a stray polygon, a missing label)

