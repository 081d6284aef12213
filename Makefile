# oveldo: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER_HEADERS := build/corners/tt.spice build/corners/ss.spice build/corners/ff.spice
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := build/layout/error_amp.gds build/layout/feedback_divider.gds build/layout/pass_stage.gds \
           build/layout/release_clamp.gds

.PHONY: sim test check signoff corners lock clean plots layout layout_plots model

# main bench at the typical corner, both ranges
sim:
	signoff sim signoff/oveldo.toml regulate --corner tt --at sel=0,1

test:
	$(PYTHON) -m pytest tests -q

# every configuration, whole; the last line of each run is its verdict
signoff: layout model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# Verilog-A model, compiled from source
model: build/model/oveldo.osdi

build/model/oveldo.osdi: model/oveldo.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# model headers for the plain-ngspice block benches in benches/blocks
corners: $(CORNER_HEADERS)

build/corners/%.spice: tools/corner_header.py
	@mkdir -p build/corners
	$(PYTHON) tools/corner_header.py $* $@
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/corners/.spiceinit

lock:
	signoff lock

# drawn blocks, each from its own Magic script
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log

# layout picture for the datasheet; the PNG is committed with tools/layout_png.py
layout_plots: doc/plots/error_amp_layout.png doc/plots/feedback_divider_layout.png doc/plots/pass_stage_layout.png \
              doc/plots/release_clamp_layout.png

doc/plots/%_layout.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

clean:
	rm -rf build

# datasheet plots from typical-corner runs, the loop at ff_hot and the ripple records of
# make ripple; the PNGs are committed with tools/plots.py
# signoff sim exits 1 when a row misses; the plot script fails on a missing run instead
plots:
	-signoff sim signoff/oveldo.toml startup --corner tt --at sel=0,1
	-signoff sim signoff/oveldo.toml load_step --corner tt --at sel=0,1
	-signoff sim signoff/oveldo.toml psrr --corner tt --at sel=0,1
	-signoff sim signoff/oveldo.toml model --corner tt --at sel=0,1
	-signoff sim signoff/oveldo.toml loop --corner ff_hot --at sel=0,1 --at temp=-40,125
	$(PYTHON) tools/plots.py

# long rectifier-ripple records on the model fitted at each corner; not in CI, may miss
.PHONY: ripple
ripple: layout model
	@status=0; for corner in tt ss_cold ff_hot; do \
	  signoff sim tools/ripple.toml ripple --corner $$corner --at sel=0,1 --out build/ripple/$$corner || status=1; \
	done; exit $$status

# crossings of the specification's ranges, by hand before closing the corners; not in CI, may end FAIL
.PHONY: crossings
crossings:
	signoff run tools/crossings.toml

