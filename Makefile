PYTHON ?= python3
KITS := sky130 sg13g2
CELLS := diffpair mirror_p3 mirror_n3 caparray_c1 caparray_pga
SCHEMATICS := $(CELLS) scamp
MATCHED := diffpair mirror_p3 mirror_n3     # cells with matched devices, a guard ring and end dummies
ARRAYS := caparray_c1 caparray_pga          # capacitor arrays, common-centroid by terminal
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SOURCES := $(shell find sagprim -name '*.py')
LAYOUTS := $(foreach k,$(KITS),build/$(k)/gds/.built)
NETLISTS := $(foreach k,$(KITS),$(foreach c,$(SCHEMATICS),build/$(k)/netlist/$(c).spice))
STANDINS := $(foreach k,$(KITS),build/$(k)/netlist/scamp_split.spice)

# xschem wants a writable ~/.xschem; keep it inside build/
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM_RC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_RC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PDK_sky130 := sky130A
PDK_sg13g2 := ihp-sg13g2

.PHONY: all layouts netlists standins schematics test pytest check-layout sizing sizing-tables signoff capratio \
	crossings standin-times clean
.DELETE_ON_ERROR:

all: layouts netlists standins

layouts: $(LAYOUTS)
netlists: $(NETLISTS)
standins: $(STANDINS)

# LAYOUTS
# one generator run per kit draws every cell
build/%/gds/.built: $(SOURCES) $(wildcard sagprim/blocks/scamp/sizes/*.csv)
	$(PYTHON) -m sagprim.build --kit $* --out build $(CELLS)
	@touch $@

# NETLISTS
define netlist_rule
build/$(1)/netlist/%.spice: xschem/$(1)/%.sch xschem/$(1)/%.sym $(wildcard xschem/$(1)/*.sch xschem/$(1)/*.sym)
	@mkdir -p $$(@D) $(XSCHEM_HOME)/.xschem
	rm -f $$@
	cd xschem/$(1) && HOME=$(XSCHEM_HOME) PDK=$(PDK_$(1)) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem/$(1) \
		xschem --rcfile $(XSCHEM_RC_$(1)) -n -s -q -x \
		--tcl 'set undo_type memory' -o $(CURDIR)/$$(@D) -N $$(@F) $$*.sch > $(CURDIR)/$$@.log 2>&1
	@test -s $$@ || { cat $$@.log; echo "xschem wrote no $$@"; exit 1; }
endef
$(foreach k,$(KITS),$(eval $(call netlist_rule,$(k))))

# FINGER-SPLIT STAND-IN
# the amplifier with one transistor per finger, as signoff extracts it, to cost the benches before the layout
build/%/netlist/scamp_split.spice: build/%/netlist/scamp.spice $(SOURCES)
	$(PYTHON) -m sagprim.blocks.scamp.standin --kit $* $< $@

# LAYOUT CHECKS
# every check runs, so that one failure does not hide another
check-layout: layouts
	@status=0; \
	for kit in $(KITS); do for cell in $(MATCHED); do \
		$(PYTHON) -m sagprim.checks.centroid --kit $$kit --cell $$cell build/$$kit/gds/$$cell.gds || status=1; \
		$(PYTHON) -m sagprim.checks.rings --kit $$kit --cell $$cell build/$$kit/gds/$$cell.gds || status=1; \
	done; for cell in $(ARRAYS); do \
		$(PYTHON) -m sagprim.checks.centroid --kit $$kit --cell $$cell build/$$kit/gds/$$cell.gds || status=1; \
	done; done; \
	$(PYTHON) -m sagprim.checks.ihp_rules --kit sg13g2 $(foreach c,$(CELLS),build/sg13g2/gds/$(c).gds) || status=1; \
	if [ $$status -ne 0 ]; then echo "check-layout: FAIL"; fi; exit $$status

# SIZING
# the hand design at every corner and crossing, from the committed gm/Id tables
sizing:
	$(PYTHON) -m sagprim.blocks.scamp.sizing

# regenerate the gm/Id tables by ngspice sweeps, then the sizes tables
sizing-tables:
	$(PYTHON) -m sagprim.sizing.gmid --out sagprim/sizing/tables
	$(PYTHON) -m sagprim.blocks.scamp.sizing --write sagprim/blocks/scamp/sizes > /dev/null
	$(PYTHON) -m sagprim.blocks.scamp.schematic --out xschem > /dev/null
	$(PYTHON) -m sagprim.cells --out xschem > /dev/null

# SCHEMATICS
# the amplifier's xschem cells and the test cells from the sizes tables; committed, so run it after a resize
schematics:
	$(PYTHON) -m sagprim.blocks.scamp.schematic --out xschem
	$(PYTHON) -m sagprim.cells --out xschem

# CROSSINGS
# the shortest benches at the crossings, on the schematic, outside CI; figures in build/crossings/KIT.txt
CROSSING_BENCHES := ac hold kick
CROSSING_CORNERS := ss_cold,ff_hot,ff_cold_slow_rc,ss_hot_fast_rc
crossings: netlists
	@mkdir -p build/crossings
	@status=0; for kit in $(KITS); do \
		echo "== crossings of scamp on $$kit"; \
		signoff sim signoff/crossings/scamp_$$kit.toml $(CROSSING_BENCHES) --schematic --samples 0 \
			--corner $(CROSSING_CORNERS) -j $(or $(JOBS),2) > build/crossings/$$kit.txt 2>&1 || status=1; \
		cat build/crossings/$$kit.txt; \
	done; exit $$status

# STAND-IN TIMES
# every bench at tt on the schematic, the stand-in and the stand-in with KLU, one run at a time on one core per
# kit (CORES); tables in build/standin/KIT.txt, outside CI
CORES ?= 2 3
standin-times: netlists standins
	@mkdir -p build/standin
	@set -- $(CORES); status=0; for kit in $(KITS); do \
		$(PYTHON) -m sagprim.blocks.scamp.standin_times --kit $$kit --core $$1 > build/standin/$$kit.txt & \
		shift; done; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat build/standin/*.txt; exit $$status

# CAPACITOR RATIOS
# each array terminal's extracted capacitance in units, from the netlists of the last signoff run
capratio:
	@status=0; for kit in $(KITS); do for cell in $(ARRAYS); do \
		$(PYTHON) -m sagprim.checks.capratio --kit $$kit --cell $$cell \
			build/signoff/scamp_$$kit/netlists/$$cell.spice || status=1; \
	done; done; exit $$status

# TESTS
test: pytest check-layout sizing signoff
	$(MAKE) capratio

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
