# =============================================================================
# Makefile  krivane build, typical run and sign-off
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/krivane.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sparam negres function idle loop enable pcomp imbalance

.PHONY: all typical test check negres

all: typical

# -----------------------------------------------------------------------------
# Typical corner, each built bench
# -----------------------------------------------------------------------------
typical:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Unit tests, then every configuration
# -----------------------------------------------------------------------------
# Configurations are the files that are not locked limits.
test:
	$(PYTHON) -m pytest -q tests

check: test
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
negres:
	signoff sim $(CONFIG) negres --corner fast_cold
