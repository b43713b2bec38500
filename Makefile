PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)
SIGNOFF ?= signoff
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DRAWN = lulad_vtoi lulad_mirror lulad_fshift lulad_railgen lulad_sinkgate lulad_shift3 lulad_outstage
GDS = $(patsubst %,build/gds/%.gds,$(DRAWN))
MERGED = $(patsubst %,build/merged/%.spice,$(DRAWN))
CELLS = $(filter-out $(patsubst %,spice/%.spice,$(DRAWN)),$(sort $(wildcard spice/*.spice))) $(MERGED) build/seq/lulad_seq.spice $(KIT_CELLS)
SAVES = $(patsubst %,build/soa/%.save,drive rails_first vdd_first vdd_absent vdd_fast together supply_order rails_reapplied stage)
SAVES6 = $(patsubst %,build/soa/lulad6/%.save,drive rails_first vdd_first)
RUN = build/signoff/lulad.sim.drive/spec/drive/tt_27C_1v80
ROUTED = build/flow/results/sky130hd/lulad_seq/base/6_final.odb

.PHONY: all deps build seq seq6 flow gds netlists pictures test drive crossings crossings6 reltol mismatch-trim mismatch-vdd-absent clean

# keep the layouts and extractions that the sign-off reads
.SECONDARY:

all: build

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build: seq seq6 flow netlists $(SAVES) $(SAVES6)

seq: build/seq/lulad_seq.spice

seq6: build/seq6/lulad6_seq.spice

gds: $(GDS)

build/gds/%.gds: layout/%.py
	$(KLAYOUT_PYTHON) $< $@

# the drawn blocks are simulated from their extraction with parallel fingers merged
netlists: $(MERGED)

build/extracted/%.spice: build/gds/%.gds spice/%.spice layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml $*

build/merged/%.spice: build/extracted/%.spice lulad/merge.py
	$(PYTHON) -m lulad.merge $< $@

# the layout pictures in doc/ are made by this target
pictures: $(GDS)
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

build/seq/lulad_seq.spice: rtl/lulad_seq.sv rtl/synth.sh
	bash rtl/synth.sh lulad_seq build/seq

build/seq6/lulad6_seq.spice: rtl/lulad6_seq.sv rtl/synth.sh
	bash rtl/synth.sh lulad6_seq build/seq6

# the sequencer placed and routed by the kit's stock ORFS flow, about two minutes
flow: $(ROUTED)

$(ROUTED): rtl/lulad_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc
	bash flow/run.sh

# every MOS terminal of a whole-circuit bench, for the safe-operating-area check
build/soa/%.save: benches/%.sp build/seq/lulad_seq.spice $(wildcard spice/*.spice) $(MERGED) lulad/netlist.py
	$(PYTHON) -m lulad.netlist $@ $< $(CELLS)

build/soa/lulad6/%.save: benches/lulad6/%.sp build/seq6/lulad6_seq.spice $(wildcard spice/*.spice) $(MERGED) lulad/netlist.py
	$(PYTHON) -m lulad.netlist $@ $< $(CELLS) build/seq6/lulad6_seq.spice

# The stage bench drives its shifters from kit buffers, which signoff simulates as Magic extracts them,
# so their inner nodes are named as in that extraction and not as in the kit's netlist.
BUFFER = build/extracted/sky130_fd_sc_hd__buf_2.spice

$(BUFFER):
	$(SIGNOFF) extract signoff/lulad_blocks.toml sky130_fd_sc_hd__buf_2

build/soa/stage.save: benches/stage.sp $(wildcard spice/*.spice) $(MERGED) $(BUFFER) lulad/netlist.py
	$(PYTHON) -m lulad.netlist $@ $< $(filter-out $(KIT_CELLS),$(CELLS)) $(BUFFER)

test: deps build
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m lulad.hvi $(GDS)
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; done
	$(PYTHON) -m lulad.mismatch spread build/signoff/lulad6

drive: deps build
	$(SIGNOFF) sim signoff/lulad.toml drive --corner tt_27C_1v80
	$(PYTHON) -m lulad.plot $(RUN)/drive.raw build/drive_tt.png

# the datasheet's plots and electrical table in doc/, from the folder of a sign-off run
.PHONY: plots
plots: RUN = build/signoff/lulad
plots:
	$(PYTHON) -m lulad.figures $(RUN) doc
	$(PYTHON) -m lulad.datasheet $(RUN) doc/electrical.rst

# long runs outside CI, each recorded in doc/
crossings: deps build
	$(PYTHON) -m lulad.crossings 8

# lulad6's benches at crossings of its ranges, recorded in doc/lulad6_crossings.rst
crossings6: deps build
	$(PYTHON) -m lulad.crossings6 8

reltol: deps build
	$(SIGNOFF) sim signoff/lulad.toml drive --corner tt_27C_1v80 -D reltol=1e-5 --out build/reltol

mismatch-trim: deps build
	$(SIGNOFF) sim signoff/lulad.toml trim --corner tt_27C_1v80 --samples 200 --out build/mismatch/trim
	$(PYTHON) -m lulad.mismatch trim build/mismatch/trim

mismatch-vdd-absent: deps build
	$(SIGNOFF) sim benches/mismatch/lulad_mismatch.toml vdd_absent --corner tt_27C_1v80 --samples 30 --out build/mismatch/vdd_absent
	$(PYTHON) -m lulad.mismatch vdd_absent build/mismatch/vdd_absent

clean:
	rm -rf build
