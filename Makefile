SIGNOFF ?= signoff
CONFIG := signoff/atrivo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODE ?= fast
CORNERS := tt ss_cold ss_hot ff_hot
INPUTS := 0,0.3,-0.5

.PHONY: typ corners mc switches fdcm layout extract sndr datasheet test pytest signoff

# WHOLE MODULATOR AT TYPICAL
typ:
	$(SIGNOFF) sim $(CONFIG) main_$(MODE) --corner tt --at uin=$(INPUTS)

# OVER CORNERS AND MISMATCH
corners:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) main_$(MODE) --corner $$corner || exit 1; \
	done

mc:
	$(SIGNOFF) sim $(CONFIG) ota1_offset --corner tt --samples 20

# DESIGN BENCHES
switches:
	$(SIGNOFF) sim $(CONFIG) switches --corner ss_cold

fdcm:
	$(SIGNOFF) sim $(CONFIG) fdcm_compare --corner tt

# NOT BUILT YET
layout extract sndr datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

# TESTS
pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff
