PYTHON ?= python3
SIGNOFF ?= signoff
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS = $(sort $(wildcard spice/*.spice)) build/seq/lulad_seq.spice $(KIT_CELLS)
SAVES = $(patsubst %,build/soa/%.save,drive rails_first vdd_first vdd_absent)
RUN = build/signoff/lulad.sim.drive/spec/drive/tt_27C_1v80

.PHONY: all deps build seq test drive clean

all: build

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build: seq $(SAVES)

seq: build/seq/lulad_seq.spice

build/seq/lulad_seq.spice: rtl/lulad_seq.sv rtl/synth.sh
	bash rtl/synth.sh build/seq

# every MOS terminal of a whole-circuit bench, for the safe-operating-area check
build/soa/%.save: benches/%.sp build/seq/lulad_seq.spice $(wildcard spice/*.spice) lulad/netlist.py
	$(PYTHON) -m lulad.netlist $@ $< $(CELLS)

test: deps build
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; done

drive: deps build
	$(SIGNOFF) sim signoff/lulad.toml drive --corner tt_27C_1v80
	$(PYTHON) -m lulad.plot $(RUN)/drive.raw build/drive_tt.png

clean:
	rm -rf build
