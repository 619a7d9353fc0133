CELLS := pga_bias pga_input_buffer pga_dcoc pga_gain16 pga_gain8 pga_fine pga_output_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pga.toml

.PHONY: all netlists layout layout-png typical blocks test check clean

all: netlists typical

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends as comments; they are restored
# so that the block testbenches can include the netlists as they are.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

# fine-stage layout, from the repository root so that the script's paths are relative
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pga_fine.gds

build/layout/pga_fine.gds: layout/pga_fine.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pga_fine.tcl < /dev/null > $(@D)/magic.log 2>&1
	@if grep -q '^Error' $(@D)/magic.log || [ ! -s $@ ]; then tail -20 $(@D)/magic.log; rm -f $@; exit 1; fi

layout-png: build/layout/pga_fine.gds
	$(or $(PYTHON_EXE),python3) layout/png.py $< doc/pga_fine_layout.png

# typical whole-chain run
typical: netlists
	signoff sim $(CONFIG) gain --corner tt --samples 0
	cat build/signoff/pga.sim.gain/spec/gain/tt/post.log
	signoff sim $(CONFIG) bandwidth --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0
	signoff sim $(CONFIG) power --corner tt --samples 0

# block testbenches at tt, outside sign-off
blocks: netlists
	@mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/xschem/.spiceinit
	for deck in benches/blocks/*.sp; do \
	  name=$$(basename $$deck .sp); \
	  (cd build/xschem && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$$deck) > build/blocks/$$name.log 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$name.log; \
	done

test:
	python3 -m pytest -q tests

check: netlists test
	signoff run $(CONFIG)

clean:
	rm -rf build
