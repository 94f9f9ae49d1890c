# tsuga-lna
CORNER ?= tt
TEMP ?=
SCHEMATIC ?=
CONFIG := signoff/tsuga_lna.toml
LONG := benches/long.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
AT := $(if $(TEMP),--at temp=$(TEMP),)
VIEW := $(if $(SCHEMATIC),--schematic,)
BENCHES := stability function wake compress startup release power package_range
GDS := build/gds/lna_core.gds
export PDK_ROOT ?= /opt/pdk

.PHONY: venv gmid layout plot rules antenna test check signoff sparams model touchstone gain_sweep two_tone ideal_return cycling $(BENCHES)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# gm/ID tables in build/gmid, made from the kit at tt, 27 C
gmid: venv
	mkdir -p build/gmid
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gmid/
	echo "set num_threads=1" >> build/gmid/.spiceinit
	cd build/gmid && PDK=ihp-sg13g2 ngspice -b ../../benches/gmid.sp > gmid.log 2>&1 || { cat gmid.log; exit 1; }
	$(PYTHON) -m tsuga_lna.gmid build/gmid

# the drawn core, from the kit's PCells and the schematic's sizes
layout: $(GDS)

$(GDS): layout/lna_core.py layout/pcells.py $(wildcard spice/*.spice) | venv
	$(PYTHON) layout/lna_core.py

# doc/layout.png, rendered from the drawn core
plot: layout
	$(PYTHON) layout/plot.py

# LU.b and the wide-metal spacing rules, measured on the drawn core
rules: layout
	$(PYTHON) -m tsuga_lna.layout_rules $(GDS) --cell lna_core

# the kit's antenna rules (which signoff does not run) on the drawn core, one thread, in build/antenna;
# tsuga_lna.antenna reads the deck's report and log and fails on any violation or on a run it cannot read
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
ANTENNA_RUN := build/antenna/$(basename $(notdir $(GDS)))_lna_core_antenna
antenna: venv layout
	rm -rf build/antenna
	mkdir -p build/antenna
	$(PYTHON) $(ANTENNA_DECK) --path=$(GDS) --topcell=lna_core --run_dir=build/antenna \
		--antenna_only --mp=1 --density_thr=1 > build/antenna/run_drc.out 2>&1; \
	status=$$?; \
	$(PYTHON) -m tsuga_lna.antenna $(ANTENNA_RUN).lyrdb --cell lna_core --deck-log $(ANTENNA_RUN).log \
		--log build/antenna/run_drc.out --status $$status || \
		{ echo "antenna: the deck's output is in build/antenna/run_drc.out" >&2; exit 1; }

# the extracted core unless SCHEMATIC=1
$(BENCHES): venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT) $(VIEW)

# nominal only (the spread rows' mismatch samples run in CI); the band table after the figures
sparams: venv layout
	rm -rf build/sparams
	@signoff sim $(CONFIG) sparams --corner $(CORNER) $(AT) $(VIEW) --samples 0 --out build/sparams; \
	status=$$?; cat build/sparams/spec/sparams/*/table.txt; exit $$status

# ten enable cycles from benches/long.toml, about 80 minutes a corner at a 25 ps step and never run by CI
# slow_cold and fast unless CORNER is given (make -j2 cycling runs the two at once)
CYCLING_CORNERS := $(if $(filter file,$(origin CORNER)),slow_cold fast,$(CORNER))
CYCLING_RUNS := $(addprefix cycling-,$(CYCLING_CORNERS))
.PHONY: $(CYCLING_RUNS)

cycling: $(CYCLING_RUNS)

$(CYCLING_RUNS): cycling-%: venv layout
	signoff sim $(LONG) cycling --corner $* --samples 0 $(AT) $(VIEW) --out build/cycling/$*

# outside CI: the two-port as a Touchstone file in build/touchstone, and gain against input power
touchstone: venv layout
	signoff sim $(LONG) touchstone --corner $(CORNER) --samples 0 $(AT) $(VIEW) --out build/long/touchstone/$(CORNER)

gain_sweep: venv layout
	signoff sim $(LONG) gain_sweep --corner $(CORNER) --samples 0 $(AT) $(VIEW) --out build/long/gain_sweep/$(CORNER)

# two tones 10 MHz apart at two levels, IIP3 from the transistors beside the model's
two_tone: venv layout
	signoff sim $(LONG) two_tone --corner $(CORNER) --samples 0 $(AT) $(VIEW) --out build/long/two_tone/$(CORNER)

# S21 with ideal ground returns, ten mismatch samples at the corner (slow_cold is at -40 C)
ideal_return: venv layout
	signoff sim $(LONG) ideal_return --corner $(CORNER) --samples 10 $(AT) $(VIEW) --out build/long/ideal_return/$(CORNER)

# the model from block runs at the corner, held to the extracted core; its band table after the figures
model: venv layout
	rm -rf build/model
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) $(VIEW) --samples 0 --out build/model
	@cat build/model/spec/model/*/table.txt

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	signoff run $(CONFIG)

# the README's test command: the tests, the layout rules, then every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: test rules antenna
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; begin=$$(date +%s); signoff run $$config || exit 1; echo "$$config: $$(( $$(date +%s) - begin )) s"; done
