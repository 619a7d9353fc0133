SHELL := /bin/bash
CELLS := pga_bias pga_input_buffer pga_dcoc pga_gain16 pga_gain8 pga_fine pga_output_buffer pga_detector pga_level_up
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_NETLIST := xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pga.toml
RECORDED := benches/recorded.toml
, := ,

.PHONY: all netlists rtl layout extracted layout-png schematic-png typical datasheet blocks test check spread crossings soa steps tone rhigh model-sweep shape headroom schematics-compare agc-gains agc-steps agc-long agc-blocks clean

all: netlists rtl typical

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends as comments; they are restored
# so that the block testbenches can include the netlists as they are.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_NETLIST) -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

# AGC LOGIC
# The logic behind its d_cosim wrapper, compiled for the whole-circuit testbenches
RTL := rtl/pga_agc_logic.sv rtl/pga_agc_cosim.sv

rtl: build/rtl/pga_agc.vvp

build/rtl/pga_agc.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s pga_agc_cosim -o $@ $(RTL)

# DRAWN BLOCKS
# Each drawn cell has its Magic script in layout/ and its own configuration in signoff/.
# Scripts run from the repository root, so that their paths are relative.
DRAWN := pga_fine pga_input_buffer pga_gain16 pga_gain8 pga_output_buffer
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@if grep -q '^Error' $(@D)/$*.log || [ ! -s $@ ]; then tail -20 $(@D)/$*.log; rm -f $@; exit 1; fi
	@grep '^centroid' $(@D)/$*.log || true

# Magic's netlist with the parallel units merged, which the benches simulate
extracted: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds $(NETLISTS) layout/parallel.py
	signoff extract signoff/$*.toml $* -D netlist= --to build/magic
	@mkdir -p $(@D)
	python3 layout/parallel.py build/magic/$*.spice $@ build/xschem/$*.spice

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(or $(PYTHON_EXE),python3) layout/png.py $< $@

# SCHEMATIC PICTURES
# ImageMagick's own SVG reader gives up on xschem's CSS classes over a full
# sheet, so the classes are written out as inline styles first. The kit's rhigh
# symbol prints its value as an unevaluated expression, which is left out.
# xschem sizes the page from its own font metrics, and text at the right edge
# runs past it in DejaVu, so the page is widened before the margins are trimmed.
SCHEMATIC_PNG ?= pga_dcoc pga_gain8
SVG_INLINE = '/^<svg / && match($$0, /width="[0-9]+"/) { \
    width = substr($$0, RSTART + 7, RLENGTH - 8); \
    sub(/width="[0-9]+"/, "width=\"" int(width * 1.25) "\"") } \
  /^\.l[0-9]+\{/ { name = substr($$0, 2, index($$0, "{") - 2); style = ""; inside = 1; next } \
  inside && /^\}/ { styles[name] = style; inside = 0; next } \
  inside { sub(/^ +/, ""); style = style $$0; next } \
  />R=expr_eng/ { next } \
  match($$0, /class="l[0-9]+"/) { \
    name = substr($$0, RSTART + 7, RLENGTH - 8); \
    $$0 = substr($$0, 1, RSTART - 1) "style=\"" styles[name] "\"" substr($$0, RSTART + RLENGTH); \
    sub(/;" style="/, ";") } \
  { print }'

schematic-png: $(SCHEMATIC_PNG:%=doc/%_schematic.png)

doc/%_schematic.png: xschem/%.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	rm -f build/schematic/$*.svg build/schematic/$*.png
	xschem --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' -q -x \
	  --svg --plotfile $(CURDIR)/build/schematic/$*.svg $<
	test -s build/schematic/$*.svg
	awk $(SVG_INLINE) build/schematic/$*.svg > build/schematic/$*.inline.svg
	convert -limit thread 1 -font DejaVu-Sans -density 300 build/schematic/$*.inline.svg \
	  -background white -flatten -trim +repage -bordercolor white -border 20 -colors 64 -strip \
	  PNG8:build/schematic/$*.png 2> build/schematic/$*.log || { cat build/schematic/$*.log; exit 1; }
	@if [ -s build/schematic/$*.log ] || [ ! -s build/schematic/$*.png ]; then cat build/schematic/$*.log; exit 1; fi
	cp build/schematic/$*.png $@

# typical whole-chain run, with the gain curves drawn into build/plots/
typical: netlists extracted
	signoff sim $(CONFIG) gain hp bandwidth noise power --corner tt --samples 0 -j 4 --out build/typical
	cat build/typical/spec/gain/tt/post.log
	python3 -m pga.plots build/typical/spec build/plots gain_frequency step_error

# the datasheet's curves and characteristics, from the folder that make check leaves
SIGNOFF_OUT ?= build/signoff/pga

datasheet:
	python3 -m pga.plots $(SIGNOFF_OUT)/spec doc/plots
	python3 -m pga.datasheet $(SIGNOFF_OUT) "$$(git -C $(SIGNOFF_OUT) describe --always --dirty)" doc/datasheet.md

# block testbenches at tt, outside sign-off
blocks: netlists extracted
	signoff sim $(RECORDED) gain_stages offset_loop output_buffer detector level_up --corner tt --samples 0 -j 3 --out build/blocks

test:
	python3 -m pytest -q tests

# Each configuration prints its own CPU time, children included.
check: netlists extracted rtl test
	TIMEFORMAT="cpu time of $(CONFIG): %U s user, %S s system, %R s elapsed"; time signoff run $(CONFIG)
	for cell in $(DRAWN); do \
	  TIMEFORMAT="cpu time of signoff/$$cell.toml: %U s user, %S s system, %R s elapsed"; \
	  time signoff run signoff/$$cell.toml || exit 1; \
	done

# RECORDED RUNS
# Runs too long for CI. Each one writes its figures, failures included, into
# doc/runs/ through pga/record.py, with the command and revision that made them.
RUNS := build/runs
CORNERS := tt,slow_cold,slow_hot,fast_hot
JOBS ?= 8

# $(call record,NAME,SIM ARGUMENTS,TITLE,DOC)
define record
	status=0; signoff sim $(2) -j $(JOBS) --out $(RUNS)/$(1) > $(RUNS)/$(1).log 2>&1 || status=$$?; \
	python3 -m pga.record "$(3)" "signoff sim $(2)" $(RUNS)/$(1) $$status >> $(4)
endef

# mismatch at every corner, the ends of the input common-mode range, skewed passives, and each
# stage's high-state gain spread in the block testbench
spread: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Mismatch and input common mode\n\nGenerated by `make spread` (pga/record.py).\n\n' > $(RUNS)/spread.md
	$(call record,gain_mismatch,$(CONFIG) gain --corner $(CORNERS) --samples 20,Gain under mismatch at every corner,$(RUNS)/spread.md)
	$(call record,offset_mismatch,$(CONFIG) offset --corner $(CORNERS) --samples 30,Offset under mismatch at every corner,$(RUNS)/spread.md)
	$(call record,common_mode,$(CONFIG) gain bandwidth offset --corner slow_cold$(,)fast_hot --at vicm=0.6$(,)1.2,Input common mode of 0.6 and 1.2 V,$(RUNS)/spread.md)
	$(call record,common_mode_mismatch,$(CONFIG) gain --corner $(CORNERS) --samples 20 --at vicm=0.6$(,)1.1$(,)1.2,Gain under mismatch at 0.6$(,) 1.1 and 1.2 V of input common mode at every corner,$(RUNS)/spread.md)
	$(call record,passives,$(RECORDED) gain --corner slow_passives_fast --samples 20 --at vicm=1.2,Gain under mismatch with ss MOS and bcs passives at 1.2 V of input common mode,$(RUNS)/spread.md)
	$(call record,stage_spread,$(RECORDED) gain_stages --corner tt$(,)slow_cold --samples 20,High-state gain of each stage under mismatch in the block testbench,$(RUNS)/spread.md)
	cp $(RUNS)/spread.md doc/runs/spread.md

# each block's shortest testbench at the crossings of the ranges
CROSSINGS := fast_cold,fast_hot_low,slow_cold_high,fast_passives_slow,slow_passives_fast
crossings: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Crossings\n\nGenerated by `make crossings` (pga/record.py).\n\n' > $(RUNS)/crossings.md
	$(call record,crossings,$(RECORDED) gain bandwidth hp stability noise power offset function --corner $(CROSSINGS) --samples 0,Short testbenches at the crossings without mismatch,$(RUNS)/crossings.md)
	cp $(RUNS)/crossings.md doc/runs/crossings.md

# gate and junction voltages against the kit's ratings at 3.63 V, on the schematics so that
# every device keeps its name, with the start-up and settled windows apart
SOA_WINDOWS := code31_startup code31_settled code31_clipped code0_startup code0_settled

soa: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Safe operating area\n\nGenerated by `make soa` (pga/record.py and pga/runs.py).\n\n' > $(RUNS)/soa.md
	$(call record,soa,$(RECORDED) soa --corner fast_hot$(,)fast_cold --schematic,Kit check at 3.63 V on the schematics,$(RUNS)/soa.md)
	for where in fast_hot fast_cold; do for window in $(SOA_WINDOWS); do \
	  file=$(RUNS)/soa/spec/soa/$$where/soa_$$window.txt; test -f $$file || exit 1; \
	  printf '\n### Gate and channel past 3.0 V, %s, %s\n\n```\n' $$where $$window; \
	  awk '($$2 == "Vgs" || $$2 == "Vgd" || $$2 == "Vds") && ($$3 > 3.0 || $$3 < -3.0)' $$file; \
	  printf '```\n\nBody reports (Vgb, Vdb, Vsb against the model cards'"'"' 3.0 and 1.6 V): %s\n' \
	    "$$(grep -cE ' V(gb|db|sb) ' $$file)"; \
	done; done >> $(RUNS)/soa.md
	cp $(RUNS)/soa.md doc/runs/soa.md

# settling of code steps, and the mean output shift under a 1 MHz tone
steps: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Code steps\n\nGenerated by `make steps` (pga/record.py and pga/runs.py).\n\n' > $(RUNS)/steps.md
	$(call record,steps,$(RECORDED) steps --corner slow_cold$(,)fast_hot --schematic,Settling after code steps,$(RUNS)/steps.md)
	cp $(RUNS)/steps.md doc/runs/steps.md

tone: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Tone at 1 MHz\n\nGenerated by `make tone` (pga/record.py and pga/runs.py).\n\n' > $(RUNS)/tone.md
	$(call record,tone,$(RECORDED) tone --corner slow_cold$(,)fast_hot,Mean output shift under a 1 MHz tone,$(RUNS)/tone.md)
	cp $(RUNS)/tone.md doc/runs/tone.md

# hp and stability with each long rhigh of the offset OTA in 10 and in 20 pieces
rhigh: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Long rhigh in pieces\n\nGenerated by `make rhigh` (pga/split.py and pga/record.py).\n\n' > $(RUNS)/rhigh.md
	$(call record,rhigh_1,$(CONFIG) hp stability --corner $(CORNERS) --samples 0,Each rhigh as one instance,$(RUNS)/rhigh.md)
	for pieces in 10 20; do \
	  mkdir -p build/rhigh/$$pieces; \
	  python3 -m pga.split build/xschem/pga_dcoc.spice $$pieces build/rhigh/$$pieces/pga_dcoc.spice || exit 1; \
	done
	$(call record,rhigh_10,benches/rhigh.toml -D pieces=10 hp stability --corner $(CORNERS) --samples 0,Each long rhigh in 10 pieces,$(RUNS)/rhigh.md)
	$(call record,rhigh_20,benches/rhigh.toml -D pieces=20 hp stability --corner $(CORNERS) --samples 0,Each long rhigh in 20 pieces,$(RUNS)/rhigh.md)
	cp $(RUNS)/rhigh.md doc/runs/rhigh.md

# the model's block simulations over temperature and supply at tt
SWEEP := $(shell sed -n 's/^name = "\(t[m0-9]*_v[0-9p]*\)"/\1/p' benches/model_sweep.toml | paste -sd,)

model-sweep: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Model over temperature and supply\n\nGenerated by `make model-sweep` (model/ and pga/record.py). Every figure comes from the model, fed by block simulations at each point (fine stage extracted).\n\n' > $(RUNS)/model_sweep.md
	$(call record,model_sweep,benches/model_sweep.toml model_blocks --corner $(SWEEP),Block simulations and model at tt,$(RUNS)/model_sweep.md)
	cp $(RUNS)/model_sweep.md doc/runs/model_sweep.md

# the redrawn schematics against the revision before the redraw, netlist by netlist
REDRAWN_FROM ?= dd942ec
REDRAWN_TO ?= a565d20

schematics-compare:
	@mkdir -p build/compare doc/runs $(HOME)/.xschem
	printf '# Redrawn schematics\n\nGenerated by `make schematics-compare` (Makefile). Each leaf schematic at revision $(REDRAWN_FROM), before the redraw, and at revision $(REDRAWN_TO), after it, is netlisted by xschem, and the lines of the two netlists are sorted and compared, leaving out the sch_path comment.\n\n| Cell | Device lines before | Device lines after | Lines that differ |\n|---|---|---|---|\n' > doc/runs/schematics.md
	for cell in $(CELLS); do \
	  for revision in $(REDRAWN_FROM) $(REDRAWN_TO); do \
	    mkdir -p build/compare/$$revision/xschem build/compare/$$revision/netlists; \
	    git show $$revision:xschem/$$cell.sch > build/compare/$$revision/xschem/$$cell.sch || exit 1; \
	    $(XSCHEM_NETLIST) -o $(CURDIR)/build/compare/$$revision/netlists --netlist_filename $$cell.spice \
	      build/compare/$$revision/xschem/$$cell.sch || exit 1; \
	    grep -v '^\*\* sch_path' build/compare/$$revision/netlists/$$cell.spice | sort > build/compare/$$revision/$$cell.sorted; \
	  done; \
	  printf '| %s | %s | %s | %s |\n' $$cell "$$(grep -c '^X' build/compare/$(REDRAWN_FROM)/$$cell.sorted)" \
	    "$$(grep -c '^X' build/compare/$(REDRAWN_TO)/$$cell.sorted)" \
	    "$$(diff build/compare/$(REDRAWN_FROM)/$$cell.sorted build/compare/$(REDRAWN_TO)/$$cell.sorted | grep -c '^[<>]')" >> doc/runs/schematics.md; \
	done

# shape error of one pseudo-exponential stage against the drawn fine stage, from the model
shape:
	@mkdir -p doc/runs
	printf '# Shape error of a pseudo-exponential stage\n\nGenerated by `make shape` (model/shape.py) from the model with ideal units (beta 1, no output conductance).\n\n' > doc/runs/shape.md
	python3 -m model.shape >> doc/runs/shape.md

# room under a directly cascaded diode-loaded stage in sg13_lv at 1.2 V
headroom:
	@mkdir -p $(RUNS) doc/runs
	printf '# Headroom in sg13_lv at 1.2 V\n\nGenerated by `make headroom` (pga/record.py).\n\n' > $(RUNS)/headroom.md
	$(call record,headroom,$(RECORDED) lv_headroom --corner slow_cold$(,)tt,An sg13_lv diode load feeding an sg13_lv input device,$(RUNS)/headroom.md)
	cp $(RUNS)/headroom.md doc/runs/headroom.md

# AGC RECORDS
# The model's gain tables that the logic testbench reads, generated at every corner
agc-gains: netlists extracted
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(RUNS)/agc_gains
	python3 -m model.gains agc/gains.json "$$(git describe --always --dirty)" \
	  $(foreach corner,$(subst $(,), ,$(CORNERS)),$(corner) $(RUNS)/agc_gains/spec/model/$(corner))

# the detector and the level shifters' block testbenches at every corner and under mismatch
agc-blocks: netlists
	@mkdir -p $(RUNS) doc/runs
	printf '# AGC blocks\n\nGenerated by `make agc-blocks` (pga/record.py).\n\n' > $(RUNS)/agc_blocks.md
	$(call record,detector,$(RECORDED) detector --corner $(CORNERS) --samples 20,Detector under mismatch at every corner,$(RUNS)/agc_blocks.md)
	$(call record,detector_crossings,$(RECORDED) detector --corner fast_cold$(,)slow_cold_high --samples 0,Detector at the crossings,$(RUNS)/agc_blocks.md)
	$(call record,level_up,$(RECORDED) level_up --corner $(CORNERS)$(,)$(CROSSINGS) --samples 0,Level shifter at every corner and crossing,$(RUNS)/agc_blocks.md)
	cp $(RUNS)/agc_blocks.md doc/runs/agc_blocks.md

# settling after single and coarse code steps at slow_cold, from which the blanking time is set
agc-steps: netlists extracted
	@mkdir -p $(RUNS) doc/runs
	printf '# Settling after code steps under a tone\n\nGenerated by `make agc-steps` (pga/record.py and pga/runs.py).\n\n' > $(RUNS)/agc_steps.md
	$(call record,agc_steps,$(RECORDED) agc_steps --corner slow_cold$(,)fast_hot,Envelope settling after code steps,$(RUNS)/agc_steps.md)
	cp $(RUNS)/agc_steps.md doc/runs/agc_steps.md

# the AGC loop on transistors: larger tones, 20 dB steps, a blocker and mode changes
agc-long: netlists extracted rtl
	@mkdir -p $(RUNS) doc/runs
	printf '# AGC sequences on transistors\n\nGenerated by `make agc-long` (pga/record.py and pga/runs.py).\n\n' > $(RUNS)/agc_long.md
	$(call record,agc_long,$(RECORDED) agc_long --corner slow_cold$(,)fast_hot --at case=1$(,)2$(,)3$(,)4$(,)5,AGC sequences at slow_cold and fast_hot,$(RUNS)/agc_long.md)
	cp $(RUNS)/agc_long.md doc/runs/agc_long.md

clean:
	rm -rf build
