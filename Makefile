SIGNOFF ?= signoff
CONFIG := signoff/atrivo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODE ?= fast
CORNERS := tt ss_cold ss_hot ff_hot
INPUTS := 0,0.3,-0.5

.PHONY: typ corners mc switches fdcm layout extract decim sndr datasheet test pytest signoff

# WHOLE MODULATOR AT TYPICAL
# OTA1 is drawn, so these runs simulate its extracted netlist and first draw it.
typ: layout
	$(SIGNOFF) sim $(CONFIG) main_$(MODE) --corner tt --at uin=$(INPUTS)

# OVER CORNERS AND MISMATCH
corners: layout
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) main_$(MODE) --corner $$corner || exit 1; \
	done

# Each whole-modulator record takes about 10 CPU-minutes on the extracted OTA1, and the samples run next to the
# mismatch-free record at each input. A sample more than 0.03 FS off its input is marked.
# MC_FLAGS=--schematic keeps a drawn block on its schematic.
MC_SAMPLES ?= 5
MC_JOBS ?= 2
MC_FLAGS ?=
MC_OUT := build/mc

mc: layout
	@$(SIGNOFF) sim $(CONFIG) main_$(MODE) --corner tt --at uin=$(INPUTS) --samples $(MC_SAMPLES) \
	  -j $(MC_JOBS) $(MC_FLAGS) --out $(MC_OUT)/main; status=$$?; \
	echo "bitstream means, main_$(MODE) at tt"; \
	for run in $(MC_OUT)/main/spec/main_$(MODE)/tt_*; do \
	  cat $$run/post.log 2>/dev/null | awk -v run=$$(basename $$run) \
	    '/^mean_fs =/ {mean = $$3} /^mean_error_fs =/ {error = $$3} \
	    END {if (mean == "") {printf "  %-24s no bitstream mean\n", run; exit 1} \
	    printf "  %-24s mean %8.4f FS  error %.4f FS%s\n", run, mean, error, \
	    (error > 0.03 ? "  over 0.03 FS" : "")}' || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) ota1_offset --corner tt --samples 20 -j $(MC_JOBS) $(MC_FLAGS) \
	  --out $(MC_OUT)/ota1_offset && exit $$status

# DESIGN BENCHES
switches:
	$(SIGNOFF) sim $(CONFIG) switches --corner ss_cold

fdcm: layout
	$(SIGNOFF) sim $(CONFIG) fdcm_compare --corner tt -j 1 --out $(FDCM_OUT)

# LAYOUT AND EXTRACTION
# Each drawn cell: its GDS and picture, then Magic's netlist (signoff extract, with the configuration's
# own netlist switched off) and the netlist with merged fingers that every bench simulates.
# The kit's PCell library writes its preprocessed sources under a fixed name in the temporary folder and
# removes them, so two drawings at once (faults build in parallel copies) must not share that folder.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := ota1 ota2 int1 int2 comparator
DRAW = folder=$$(mktemp -d) && env TMPDIR=$$folder "$$(echo $* | tr a-z A-Z)_PNG=doc/$*_layout.png" $(KLAYOUT)

layout: $(DRAWN:%=build/merged/%.spice)

build/layout/ota1.gds build/layout/ota2.gds: build/layout/%.gds: layout/ota.py layout/draw.py
	$(DRAW) -r layout/ota.py -rd cell=$*; status=$$?; rm -rf $$folder; exit $$status

build/layout/int1.gds build/layout/int2.gds build/layout/comparator.gds: build/layout/%.gds: layout/%.py layout/draw.py
	$(DRAW) -r layout/$*.py; status=$$?; rm -rf $$folder; exit $$status

build/merged/ota1.spice build/merged/ota2.spice: ip/cmfb.sp
build/merged/%.spice: build/layout/%.gds ip/%.sp signoff/%.toml layout/merge.py
	$(SIGNOFF) extract signoff/$*.toml $* -D netlist= --to build/extracted
	@mkdir -p build/merged
	python3 layout/merge.py build/extracted/$*.spice $@

extract: layout
	$(SIGNOFF) sim $(CONFIG) main_$(MODE) --corner tt --at uin=$(INPUTS)

# REAL-NUMBER MODEL
# The sndr bench simulates the blocks at tt and runs the model; the sweep then reuses its parameters for the
# -6 dBFS spectrum and SNDR against level. Without MODE on the command line both modes run. signoff sim
# exits non-zero when a row of the bench is missed (the dead band is), so the sweep runs whenever the bench
# has left its parameters, and fails when it has not.
SNDR_OUT ?= build/sndr
SNDR_MODES := $(if $(filter command line,$(origin MODE)),$(MODE),fast slow)

sndr: layout
	@for mode in $(SNDR_MODES); do \
	  rm -rf $(SNDR_OUT)/$$mode; \
	  $(SIGNOFF) sim $(CONFIG) sndr_$$mode --corner tt --out $(SNDR_OUT)/$$mode/signoff; \
	  python3 -m model.sweep $(SNDR_OUT)/$$mode/signoff/spec/sndr_$$mode/tt $(SNDR_OUT)/$$mode --mode $$mode \
	    || exit 1; \
	done

# DECIMATOR
# RTL bench in Icarus and Verilator around the model, then the OpenROAD flow at the slow and fast corners
decim:
	$(SIGNOFF) sim $(CONFIG) decim_bench --corner tt
	$(SIGNOFF) sim $(CONFIG) decim_flow --corner tt

# DATASHEET
# The sign-off run takes over two CPU-hours, so the datasheet reads the last one and never starts it.
# REPORT, SNDR_OUT and FDCM_OUT may point at the folders of another run.
REPORT ?= build/signoff/atrivo
FDCM_OUT ?= build/fdcm

datasheet: $(REPORT)/report.json $(SNDR_OUT)/fast/sndr.txt $(SNDR_OUT)/slow/sndr.txt \
  $(FDCM_OUT)/spec/fdcm_compare/tt/run.log layout
	python3 doc/datasheet.py --report $(REPORT) --sndr $(SNDR_OUT) --fdcm $(FDCM_OUT)

$(REPORT)/report.json:
	@echo "make datasheet: no sign-off report in $(REPORT); run 'signoff run $(CONFIG)' first" \
	  "(over two CPU-hours)" >&2
	@exit 1

$(SNDR_OUT)/%/sndr.txt:
	$(MAKE) sndr MODE=$*

# Without --out the run would empty build/signoff/atrivo, the report that the datasheet reads.
$(FDCM_OUT)/spec/fdcm_compare/tt/run.log: benches/fdcm_compare.sp benches/fixtures/ota1_plain.sp \
  $(wildcard ip/*.sp) layout/ota.py | layout
	$(SIGNOFF) sim $(CONFIG) fdcm_compare --corner tt -j 1 --out $(FDCM_OUT)

# TESTS
pytest:
	python3 -m pytest -q tests

# Every configuration runs, and the target fails at the end if any of them failed.
signoff: layout
	@failed=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed" >&2; exit 1; fi

test: pytest signoff
