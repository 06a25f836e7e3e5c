# =============================================================================
# Makefile  krivane build, typical run and sign-off
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/krivane.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sparam negres function idle loop enable pcomp imbalance model

.PHONY: all typical test check negres pcomp-long mismatch-pcomp model-records outside crossings sweeps feed_limit
.PHONY: reftol reftol_tt reftol_decks reftol_nominal reftol_driver reftol_output
.PHONY: reftol_tt_nominal reftol_tt_driver reftol_tt_output
.PHONY: mismatch-fitted
.PHONY: vswr touchstone plots layout layout-plot model paths percell xfmr-size xfmr-fit xfmr-plot

all: typical

# -----------------------------------------------------------------------------
# Typical corner, each built bench
# -----------------------------------------------------------------------------
typical: layout model
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Unit tests, then every configuration
# -----------------------------------------------------------------------------
# Configurations are the files that are not locked limits. signoff cannot
# extract a drawn winding, so the windings' own model prints their figures.
test:
	$(PYTHON) -m pytest -q tests

check: layout model test
	@status=0; \
	echo "drawn windings, quasi-static model (layout/xfmr_model.py):"; \
	$(PYTHON_EXE) layout/xfmr_model.py fit $(LAYOUT) layout/xfmr.toml || status=1; \
	for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# Runs outside CI, results recorded in doc/
# -----------------------------------------------------------------------------
# Cascode-emitter real part at fast_cold, strap 5 to 30 pH, damper in and out
negres: layout model
	signoff sim $(CONFIG) negres --corner fast_cold

# pcomp at slow_hot with 16 ns levels, against the 1.5 ns levels of CI
pcomp-long: layout model
	signoff sim runs/pcomp_long.toml pcomp_long --corner slow_hot --at lvl=16n

# pcomp at slow_hot on the nominal die and ten fixed-seed mismatch samples,
# four side by side; the rows of runs/mismatch_pcomp.toml judge every sample
MISMATCH := build/outside/mismatch_pcomp

mismatch-pcomp: layout model
	@mkdir -p $(dir $(MISMATCH)); \
	signoff sim -j 4 runs/mismatch_pcomp.toml pcomp --corner slow_hot --samples 10 \
		--out $(MISMATCH) > $(MISMATCH).log 2>&1; \
	status=$$?; cat $(MISMATCH).log; exit $$status

# The PA with the fitted windings: pcomp at slow_hot on ten samples and idle
# at tt on twenty, as the lumped PA's mismatch rows are read.
MISMATCH_FITTED := build/mismatch_fitted

mismatch-fitted: layout model
	@mkdir -p $(MISMATCH_FITTED); status=0; \
	signoff sim -j 8 runs/mismatch_fitted.toml pcomp --corner slow_hot --samples 10 \
		--out $(MISMATCH_FITTED)/pcomp > $(MISMATCH_FITTED)/pcomp.log 2>&1 || status=1; \
	signoff sim -j 8 runs/mismatch_fitted.toml idle --corner tt --samples 20 \
		--out $(MISMATCH_FITTED)/idle > $(MISMATCH_FITTED)/idle.log 2>&1 || status=1; \
	cat $(MISMATCH_FITTED)/pcomp.log $(MISMATCH_FITTED)/idle.log; exit $$status

# The model at every corner, fitted afresh, through 30 levels of AM-AM and
# AM-PM and through two tones. signoff sim shortens long lists of figures, so
# each corner's whole list is kept in build/records/CORNER.txt.
RECORDS := build/records
CORNERS := tt slow_hot slow_cold fast_cold

model-records: layout model
	@mkdir -p $(RECORDS); \
	signoff sim -j 2 runs/model_records.toml records --corner tt,slow_hot,slow_cold,fast_cold \
		--out $(RECORDS)/runs > $(RECORDS)/records.log 2>&1; \
	status=$$?; cat $(RECORDS)/records.log; \
	for corner in $(CORNERS); do \
		cp $(RECORDS)/runs/spec/records/$$corner/command.log $(RECORDS)/$$corner.txt || status=1; \
	done; \
	exit $$status

# Crossings and sweeps, one ngspice thread a run. Use make -k -j3 outside so
# that a failed run does not stop the others. Each target keeps its runs in
# build/outside/TARGET and its printed figures in build/outside/TARGET.log.
OUTSIDE   := runs/outside.toml
RUNS      := build/outside
CROSSINGS := slow_cold fast_hot_low skew_slow_hot skew_slow_cold skew_fast_cold skew_fast_hot
SHORT     := sparam loop enable idle
SWEEPS    := strap strap_edge emitter supply feed winding

outside: crossings sweeps

$(CROSSINGS:%=crossing_%) crossing_pcomp $(SWEEPS:%=sweep_%): layout model

# -----------------------------------------------------------------------------
# Crossings of the specification's ranges
# -----------------------------------------------------------------------------
crossings: $(CROSSINGS:%=crossing_%) crossing_pcomp

crossing_%:    ARGS = $(SHORT) --corner $*

# Avalanche base current is largest fast and hot at the lowest supply, and
# skew_fast_hot adds the weakest pull-down of the cascode-base followers.
# skew_fast_cold has the most gain at the highest supply, so the deepest
# saturation at the top level.
crossing_pcomp: ARGS = pcomp --corner fast_hot_low,skew_fast_hot,skew_fast_cold

# -----------------------------------------------------------------------------
# Estimate sweeps
# -----------------------------------------------------------------------------
sweeps: $(SWEEPS:%=sweep_%)

# each half's driver cascode-base strap (the output stage's bypasses are drawn
# inside its core), then finer where its rows are first missed
sweep_strap:      ARGS = sparam idle --corner fast_cold --at strap_l=0,10p,20p,30p,40p,60p
sweep_strap_edge: ARGS = sparam idle --corner fast_cold --at strap_l=12.5p,15p,17.5p,35p

# each half's emitter return, the source at the vcc pin (the bias loops are
# run too, because the source and tap bypass ring near 2 GHz), each tap's feed
# inside the IP, every winding inductance
sweep_emitter: ARGS = sparam idle --corner fast_cold --at return_l=0,10p,20p --at return_r=0,1,2
sweep_supply:  ARGS = sparam idle loop enable --corner tt,slow_hot,slow_cold,fast_cold \
                      --at supply_l=0,200p,400p,700p,1n
sweep_feed:    ARGS = sparam idle --corner fast_cold --at supply_l=0 --at feed_l=0,25p,100p,200p
sweep_winding: ARGS = sparam --corner tt --at winding_scale=0.93,1,1.07

# -----------------------------------------------------------------------------
# Reference pins through a real source
# -----------------------------------------------------------------------------
# Each reference at 80 to 120 % of nominal, the other at nominal, fed by the
# PMOS mirror of benches/reference_source.inc from the vcc pin. runs/reftol.py
# writes the decks from the CI decks, and stops the target if one of them no
# longer holds the lines that it replaces. The driver has no mirror bench of
# its own. Each target tables its figures, pin voltages and reference VCE in
# build/outside/TARGET.md, and fails when a point printed none of them
# (make -k reftol SIMJ=3 runs three simulations side by side).
REFTOL_CONFIG     := runs/reftol.toml
REFTOL_BENCHES    := ref_mirror ref_idle ref_sparam ref_pcomp
REFTOL_CORNERS    ?= slow_hot,skew_fast_hot
REFTOL_SCALES     ?= 0.8,0.9,1.1,1.2
REFTOL_TARGETS    := reftol_nominal reftol_driver reftol_output

# At tt only quiescent power and the output core's mirror ratio are wanted,
# so the tt targets run the mirror and idle benches alone, and leave out
# sparam and pcomp. runs/reftol_tt.toml judges quiescent power there against
# the 80 mW row. make reftol_tt runs the tt targets only.
REFTOL_TT_CONFIG  := runs/reftol_tt.toml
REFTOL_TT_BENCHES := ref_mirror ref_idle
REFTOL_TT_TARGETS := reftol_tt_nominal reftol_tt_driver reftol_tt_output

reftol: $(REFTOL_TARGETS) $(REFTOL_TT_TARGETS)

reftol_tt: $(REFTOL_TT_TARGETS)

$(REFTOL_TARGETS): OUTSIDE = $(REFTOL_CONFIG)
reftol_nominal: ARGS = $(REFTOL_BENCHES) --corner $(REFTOL_CORNERS) --at ref2_scale=1
reftol_driver:  ARGS = $(filter-out ref_mirror,$(REFTOL_BENCHES)) --corner $(REFTOL_CORNERS) \
                       --at ref1_scale=$(REFTOL_SCALES)
reftol_output:  ARGS = $(REFTOL_BENCHES) --corner $(REFTOL_CORNERS) --at ref2_scale=$(REFTOL_SCALES)

$(REFTOL_TT_TARGETS): OUTSIDE = $(REFTOL_TT_CONFIG)
reftol_tt_nominal: ARGS = $(REFTOL_TT_BENCHES) --corner tt --at ref2_scale=1
reftol_tt_driver:  ARGS = $(filter-out ref_mirror,$(REFTOL_TT_BENCHES)) --corner tt \
                          --at ref1_scale=$(REFTOL_SCALES)
reftol_tt_output:  ARGS = $(REFTOL_TT_BENCHES) --corner tt --at ref2_scale=$(REFTOL_SCALES)

# The decks are written afresh on every make, once for all the targets.
reftol_decks:
	$(PYTHON) runs/reftol.py --config $(REFTOL_CONFIG) --config $(REFTOL_TT_CONFIG)

$(REFTOL_TARGETS) $(REFTOL_TT_TARGETS): layout model reftol_decks
	$(SIMULATE); \
	$(PYTHON) runs/reftol.py --summary $(RUNS)/$@/spec > $(RUNS)/$@.md || status=1; \
	cat $(RUNS)/$@.md; \
	exit $$status

# -----------------------------------------------------------------------------
# Mismatched load
# -----------------------------------------------------------------------------
# pcomp into a differential load of VSWR 2 (make vswr VSWR="2 1.5" for more)
# at eight phases of its reflection at 60 GHz, at every corner of the
# specification (VSWR_CORNERS), three runs side by side. runs/vswr.py writes
# the decks from benches/pcomp.sp with a short drive through the same
# stepped-drive include (five levels from -9 to +3 dBm, 3 dB apart, 1.5 ns
# each), and stops the target if pcomp no longer holds its two load lines.
# The post script prints stress figures only, because it reads output power
# into 50 ohm. The table of every point and of the worst phases goes to
# build/outside/vswr.md, and the target fails when a point printed no margin
# or rating. One VSWR at four corners takes about 35 CPU-minutes.
VSWR         ?= 2
VSWR_CORNERS ?= $(SPEC_CORNERS)
VSWR_CONFIG  := runs/vswr.toml
VSWR_J       ?= 3

vswr: layout model
	@mkdir -p $(RUNS); status=0; \
	for vswr in $(VSWR); do \
		benches=$$($(PYTHON) -m runs.vswr --vswr $$vswr) || exit 1; \
		signoff sim -j $(VSWR_J) -D vswr=$$vswr $(VSWR_CONFIG) $$benches --corner $(VSWR_CORNERS) \
			--out $(RUNS)/vswr_$$vswr > $(RUNS)/vswr_$$vswr.log 2>&1 || status=1; \
		cat $(RUNS)/vswr_$$vswr.log; \
	done; \
	$(PYTHON) -m runs.vswr --summary $(VSWR:%=$(RUNS)/vswr_%/spec) > $(RUNS)/vswr.md || status=1; \
	cat $(RUNS)/vswr.md; \
	exit $$status

# -----------------------------------------------------------------------------
# One recipe for every run
# -----------------------------------------------------------------------------
# signoff sim exits non-zero when a row is missed. The sweeps then print the
# output reflection and the idle spectra of every point, which show where a
# missed row comes from. SIMJ runs of one target go side by side, each one
# ngspice thread (make SIMJ=4 sweep_supply).
SIMJ ?= 1
SIMULATE = @mkdir -p $(RUNS); \
	signoff sim -j $(SIMJ) $(OUTSIDE) $(ARGS) --out $(RUNS)/$@ > $(RUNS)/$@.log 2>&1; \
	status=$$?; cat $(RUNS)/$@.log

DETAIL = $(PYTHON) -m meas.detail $(RUNS)/$@/spec/*/* > $(RUNS)/$@.detail 2>&1 || status=1; \
	cat $(RUNS)/$@.detail

crossing_%:
	$(SIMULATE); exit $$status

$(filter-out sweep_supply,$(SWEEPS:%=sweep_%)):
	$(SIMULATE); $(DETAIL); exit $$status

# The supply sweep also gives the largest feed inductance, also when one of
# its points misses a row.
sweep_supply:
	$(SIMULATE); $(DETAIL); \
	$(PYTHON) -m meas.feedlimit $(RUNS)/$@/spec/values.csv || status=1; \
	exit $$status

# signoff sim shortens a long list of figures, so every level's are printed
crossing_pcomp:
	$(SIMULATE); \
	for corner in fast_hot_low skew_fast_hot skew_fast_cold; do \
		echo "pcomp $$corner, every figure:"; \
		cat $(RUNS)/$@/spec/pcomp/$$corner/post.log || status=1; \
	done; \
	exit $$status

# largest supply inductance of the last supply sweep, without running it again
feed_limit:
	$(PYTHON) -m meas.feedlimit $(RUNS)/sweep_supply/spec/values.csv

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------
MODEL := build/model/krivane_pa.osdi

model: $(MODEL)

$(MODEL): model/krivane_pa.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# -----------------------------------------------------------------------------
# Touchstone files and datasheet plots, outside CI
# -----------------------------------------------------------------------------
# signoff sim exits non-zero when a row is missed. Each target still writes
# its files from the runs, and then fails with that status.
comma        := ,
SPEC_CORNERS := tt,slow_hot,slow_cold,fast_cold
TOUCHSTONE   := build/touchstone
SPARAM_RUN    = signoff sim $(CONFIG) sparam --corner $(SPEC_CORNERS) -j 2 --out $(TOUCHSTONE)/runs
PLOTS        := build/plots
PCOMP_RUN     = signoff sim $(CONFIG) pcomp --corner slow_hot -j 1 --out $(PLOTS)/pcomp

touchstone: layout model
	@mkdir -p $(TOUCHSTONE); \
	$(SPARAM_RUN) > $(TOUCHSTONE)/runs.log 2>&1; \
	status=$$?; cat $(TOUCHSTONE)/runs.log; \
	for corner in $(subst $(comma), ,$(SPEC_CORNERS)); do \
		for design in krivane:sp baseline:bl; do \
			$(PYTHON) -m meas.touchstone --dir $(TOUCHSTONE)/runs/spec/sparam/$$corner \
				--prefix $${design#*:} --run "$(SPARAM_RUN)" \
				--out $(TOUCHSTONE)/$${design%:*}_$$corner.s4p || status=1; \
		done; \
	done; \
	exit $$status

plots: touchstone
	@mkdir -p $(PLOTS); \
	$(PCOMP_RUN) > $(PLOTS)/pcomp.log 2>&1; \
	status=$$?; cat $(PLOTS)/pcomp.log; \
	$(PYTHON) -m plots.sdd21 $(TOUCHSTONE)/runs/spec/sparam doc/sdd21_corners.png || status=1; \
	$(PYTHON) -m plots.pcomp $(PLOTS)/pcomp/spec/pcomp/slow_hot doc/pcomp_slow_hot.png || status=1; \
	exit $$status

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# output_core is drawn by Magic from the kit's PCells. Magic starts from the
# kit's start-up file only, so nothing is read from HOME.
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout
XFMR_GDS   := $(LAYOUT)/xfmr_x1.gds $(LAYOUT)/xfmr_x2.gds $(LAYOUT)/xfmr_x3.gds

layout: $(LAYOUT)/output_core.gds $(XFMR_GDS)

$(LAYOUT)/devices.gds: layout/devices.py
	@mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/devices.py $@

# Magic exits normally after a script error, so the GDS is removed first and
# looked for afterwards.
$(LAYOUT)/output_core.gds: layout/output_core.tcl $(LAYOUT)/devices.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/output_core.tcl \
		> $(LAYOUT)/output_core.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/output_core.log; exit 1; }

layout-plot: $(LAYOUT)/output_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/output_core_layout.png

# -----------------------------------------------------------------------------
# Transformer windings
# -----------------------------------------------------------------------------
# layout/xfmr.py draws X1, X2 and X3 from layout/xfmr.toml, which xfmr-size
# writes by a search for each winding's tuned inductance times its scale. The
# scales were searched on the PA with the fitted windings (Krivane design
# notes, notes 35 and 36).
# xfmr-fit writes the fitted values that krivane.spice takes with fitted = 1;
# both generated files are committed, and a unit test checks that the fit of
# the drawn windings still gives the committed values.
XFMR_SCALE           := 0.55,0.7,0.85
XFMR_SECONDARY_SCALE := 0.55,0.7,1.05

$(XFMR_GDS) &: layout/xfmr.py layout/xfmr.toml
	@mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/xfmr.py layout/xfmr.toml $(LAYOUT)

xfmr-size:
	$(PYTHON_EXE) layout/xfmr_model.py size layout/xfmr.toml --scale $(XFMR_SCALE) \
		--secondary-scale $(XFMR_SECONDARY_SCALE)

xfmr-fit: $(XFMR_GDS)
	$(PYTHON_EXE) layout/xfmr_model.py fit $(LAYOUT) layout/xfmr.toml --spice spice/xfmr_fitted.spice

xfmr-plot: $(XFMR_GDS)
	$(PYTHON_EXE) layout/plot_xfmr.py layout/xfmr.toml doc/xfmr_layout.png

# -----------------------------------------------------------------------------
# Drawn path estimates
# -----------------------------------------------------------------------------
# Extraction keeps capacitance only. layout/estimate.py gives the inductance
# and DC resistance of the drawn paths from the GDS; krivane.spice takes the
# port paths from spice/output_paths.spice, which this target writes.
paths: $(LAYOUT)/output_core.gds
	python3 layout/estimate.py $< layout/paths.toml --spice spice/output_paths.spice \
		--table $(LAYOUT)/output_paths.md > $(LAYOUT)/output_paths.txt
	@cat $(LAYOUT)/output_paths.txt

# The schematic core with every cell's paths, their couplings and the
# extracted wiring capacitance, through idle and negres at fast_cold at 1, 2
# and 3 times the estimates. Only 1x and 2x must be quiet, and 3x is kept as
# a record of the margin that does not set the exit status. The copy carries
# the outer-collector kick at 18 ns that runs/percell.toml names.
PERCELL        := build/percell
PERCELL_SCALES := 1 2 3
PERCELL_QUIET  := 1 2

percell: layout model
	@mkdir -p $(PERCELL)
	python3 layout/estimate.py $(LAYOUT)/output_core.gds layout/paths.toml --couplings 0.1 > $(PERCELL)/figures.txt
	signoff extract signoff/output_core.toml
	@status=0; \
	for scale in $(PERCELL_SCALES); do \
		python3 layout/percell.py --extracted build/extracted/output_core.spice \
			--figures $(PERCELL)/figures.txt --scale $$scale --kick-ns 18 \
			--out $(PERCELL)/x$$scale/output_core.spice || exit 1; \
		result=0; \
		signoff sim -D scale=$$scale -j 2 runs/percell.toml idle negres --corner fast_cold \
			--out $(PERCELL)/runs_x$$scale > $(PERCELL)/x$$scale.log 2>&1 || result=1; \
		cat $(PERCELL)/x$$scale.log; \
		case " $(PERCELL_QUIET) " in *" $$scale "*) [ $$result = 0 ] || status=1;; esac; \
	done; \
	for scale in $(PERCELL_SCALES); do \
		printf 'x%s: ' $$scale; \
		grep -o 'ringdown_ns=[^,]*\|ringdown_ghz=[^,]*\|ringdown_q=[^,]*\|re_out_ohm=[^,]*' \
			$(PERCELL)/x$$scale.log | tr '\n' ' '; \
		echo; \
	done; \
	exit $$status
