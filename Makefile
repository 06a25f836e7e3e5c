# =============================================================================
# Makefile  krivane build, typical run and sign-off
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/krivane.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sparam negres function idle loop enable pcomp imbalance

.PHONY: all typical test check negres pcomp-long layout layout-plot

all: typical

# -----------------------------------------------------------------------------
# Typical corner, each built bench
# -----------------------------------------------------------------------------
typical: layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Unit tests, then every configuration
# -----------------------------------------------------------------------------
# Configurations are the files that are not locked limits.
test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@status=0; \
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
negres: layout
	signoff sim $(CONFIG) negres --corner fast_cold

# pcomp at slow_hot with 16 ns levels, against the 1.5 ns levels of CI
pcomp-long: layout
	signoff sim runs/pcomp_long.toml pcomp --corner slow_hot --at lvl=16n

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# output_core is drawn by Magic from the kit's PCells. Magic starts from the
# kit's start-up file only, so nothing is read from HOME.
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout

layout: $(LAYOUT)/output_core.gds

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
