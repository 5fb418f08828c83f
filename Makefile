# Legar: size, draw and sign off ambient_tia

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
DESIGN := designs/ambient_tia.toml
CONFIG := signoff/ambient_tia.toml
# The binary is copied out of cargo's target folder, wherever CARGO_TARGET_DIR or a
# cargo configuration puts it, so that signoff's commands find it in the project.
LEGAR := build/bin/legar
SIZING := build/ambient_tia/sizing.json
STANDIN := models/res_xhigh_po.spice

PDK_ROOT ?= /opt/pdk
KIT := sky130A

.PHONY: all size build views tables signoff test clean gmid gmid-tables thesis-plot

all: signoff

$(LEGAR): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs src/*/*/*.rs)
	@mkdir -p $(@D)
	cargo build --release --locked -q --message-format=json-render-diagnostics > build/cargo.json
	@built=$$(sed -n 's/.*"executable":"\([^"]*\/legar\)".*/\1/p' build/cargo.json | tail -n 1); \
	    [ -x "$$built" ] || { echo "make: cargo reported no legar binary, see build/cargo.json" >&2; exit 1; }; \
	    cp "$$built" $@

# every amplifier size comes from the sizer, which reads the committed gm/ID tables
size: $(LEGAR)
	$(LEGAR) size $(DESIGN) $(SIZING)

build: size
	$(LEGAR) build $(SIZING) build

# committed copies of the generated netlists, held equal by the rebuilt check
views: build
	mkdir -p views
	cp build/spice/tia_amp.spice build/spice/servo_amp.spice build/spice/sc_servo.spice views/

# the gm/ID tables swept again, which the rebuilt check holds equal to the committed ones
tables:
	$(MAKE) --no-print-directory -j$$(nproc) gmid-tables

signoff: build tables
	signoff run $(CONFIG)

# Each step prints its time, and the pending list is printed whatever signoff says.
test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory build; \
	now=$$(date +%s); echo "time: build $$((now - start)) s"; start=$$now; \
	$(MAKE) --no-print-directory tables; \
	now=$$(date +%s); echo "time: gm/ID tables $$((now - start)) s"; start=$$now; \
	cargo test --release --locked -q; \
	now=$$(date +%s); echo "time: cargo test $$((now - start)) s"; start=$$now; \
	status=0; signoff run $(CONFIG) || status=$$?; \
	now=$$(date +%s); echo "time: signoff run $$((now - start)) s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# gm/ID tables: one ngspice run for each device, process and temperature, each in
# its own folder, so that make -j spreads them over the cores. Each folder's
# .spiceinit holds ngspice to one thread, since OMP_NUM_THREADS does not. Names end in the
# temperature, with m for minus (nfet_01v8_ss_m40).
GMID_TABLES := $(foreach device,nfet_01v8 pfet_01v8,$(foreach process,tt ss ff,$(foreach celsius,m40 27 85,$(device)_$(process)_$(celsius))))
gmid_word = $(word $(1),$(subst _, ,$(2)))

GMID_BUILD ?= build/gmid

# res_xhigh_po and cap_mim_m3_1 at each corner of the specification: resistor set,
# capacitor set, the kit's file of both, temperature
PASSIVE_CORNERS := tt slow_cold fast_hot
passives_tt := nom nom res_typical__cap_typical 27
passives_slow_cold := high high res_high__cap_high -40
passives_fast_hot := low low res_low__cap_low 85

# switch conductance against source-body voltage, and the drain junction, at each
# corner of the specification: process, temperature
switch_tt := tt 27
switch_slow_cold := ss -40
switch_fast_hot := ff 85
SWITCH_TABLES := $(foreach corner,$(PASSIVE_CORNERS),switch_$(corner) junction_$(corner))

gmid-tables: $(GMID_TABLES:%=$(GMID_BUILD)/tables/%.csv) $(PASSIVE_CORNERS:%=$(GMID_BUILD)/tables/passives_%.csv) $(SWITCH_TABLES:%=$(GMID_BUILD)/tables/%.csv)

# one run writes both tables of a corner
$(GMID_BUILD)/tables/switch_%.csv $(GMID_BUILD)/tables/junction_%.csv: gmid/switch.sp
	@rm -rf $(GMID_BUILD)/switch_$* && mkdir -p $(GMID_BUILD)/switch_$* $(GMID_BUILD)/tables
	@set -- $(switch_$*); cd $(GMID_BUILD)/switch_$* && echo 'set num_threads=1' > .spiceinit && ngspice -b -D pdk_root=$(PDK_ROOT) -D kit=$(KIT) \
	    -D corner=$* -D process=$$1 -D celsius=$$2 $(CURDIR)/gmid/switch.sp > switch.log 2>&1 || \
	    { grep -m3 -iE 'error|not found' switch.log >&2; echo "gmid: ngspice failed for the switches at $* with kit $(KIT)" >&2; exit 1; }
	@if grep -E '^(Error|ERROR)|Warning from checkvalid|[Ee]rror:' $(GMID_BUILD)/switch_$*/switch.log; then \
	    echo "gmid: ngspice reported an error for the switches at $*" >&2; exit 1; fi
	@grep -q '^switch done' $(GMID_BUILD)/switch_$*/switch.log || { echo "gmid: switches at $* did not finish" >&2; exit 1; }
	@cp $(GMID_BUILD)/switch_$*/switch.csv $(GMID_BUILD)/tables/switch_$*.csv
	@cp $(GMID_BUILD)/switch_$*/junction.csv $(GMID_BUILD)/tables/junction_$*.csv

$(GMID_BUILD)/tables/passives_%.csv: gmid/passives.sp $(STANDIN)
	@rm -rf $(GMID_BUILD)/passives_$* && mkdir -p $(GMID_BUILD)/passives_$* $(GMID_BUILD)/tables
	@set -- $(passives_$*); cd $(GMID_BUILD)/passives_$* && echo 'set num_threads=1' > .spiceinit && ngspice -b -D pdk_root=$(PDK_ROOT) -D kit=$(KIT) \
	    -D corner=$* -D res=$$1 -D cap=$$2 -D rescap=$$3 -D celsius=$$4 -D standin=$(CURDIR)/$(STANDIN) \
	    $(CURDIR)/gmid/passives.sp > passives.log 2>&1 || \
	    { grep -m3 -iE 'error|not found' passives.log >&2; echo "gmid: ngspice failed for the passives at $* with kit $(KIT)" >&2; exit 1; }
	@if grep -E '^(Error|ERROR)|Warning from checkvalid|[Ee]rror:' $(GMID_BUILD)/passives_$*/passives.log; then \
	    echo "gmid: ngspice reported an error for the passives at $*" >&2; exit 1; fi
	@grep -q '^passives done' $(GMID_BUILD)/passives_$*/passives.log || { echo "gmid: passives at $* did not finish" >&2; exit 1; }
	@cp $(GMID_BUILD)/passives_$*/passives.csv $@

$(GMID_BUILD)/tables/%.csv: gmid/sweep.sp gmid/table.awk
	@rm -rf $(GMID_BUILD)/$* && mkdir -p $(GMID_BUILD)/$* $(GMID_BUILD)/tables
	@cd $(GMID_BUILD)/$* && echo 'set num_threads=1' > .spiceinit && ngspice -b -D pdk_root=$(PDK_ROOT) -D kit=$(KIT) \
	    -D device=$(call gmid_word,1,$*)_$(call gmid_word,2,$*) -D process=$(call gmid_word,3,$*) \
	    -D celsius=$(subst m,-,$(call gmid_word,4,$*)) $(CURDIR)/gmid/sweep.sp > sweep.out 2> sweep.log || \
	    { grep -h -m3 -iE 'error|not found' sweep.out sweep.log >&2; echo "gmid: ngspice failed for $* with kit $(KIT)" >&2; exit 1; }
	@if grep -h -E '^(Error|ERROR)|Warning from checkvalid|[Ee]rror:' $(GMID_BUILD)/$*/sweep.out $(GMID_BUILD)/$*/sweep.log; then \
	    echo "gmid: ngspice reported an error for $*, see $(GMID_BUILD)/$*/sweep.log" >&2; exit 1; fi
	@grep -q '^sweep done' $(GMID_BUILD)/$*/sweep.out || { echo "gmid: sweep of $* did not finish" >&2; exit 1; }
	@awk -v folder=$(GMID_BUILD)/$* -v drains=$$(sed -n 's/^drains = //p' $(GMID_BUILD)/$*/sweep.out) \
	    -v lengths=$$(sed -n 's/^lengths = //p' $(GMID_BUILD)/$*/sweep.out) -f gmid/table.awk \
	    $(GMID_BUILD)/$*/header.csv > $(GMID_BUILD)/$*/table.csv
	@cp $(GMID_BUILD)/$*/table.csv $@

gmid:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory gmid-tables; \
	cp $(GMID_TABLES:%=build/gmid/tables/%.csv) $(PASSIVE_CORNERS:%=build/gmid/tables/passives_%.csv) $(SWITCH_TABLES:%=build/gmid/tables/%.csv) gmid/tables/; \
	python3 gmid/plot.py gmid/tables doc/gmid; \
	echo "time: gmid $$(( $$(date +%s) - start )) s"

# the thesis's transfer, equations against the ideal deck, for the design note
thesis-plot: $(LEGAR)
	rm -rf build/thesis && mkdir -p build/thesis
	cd build/thesis && echo 'set num_threads=1' > .spiceinit && ngspice -b $(CURDIR)/tests/cases/thesis_discrete.sp > deck.log 2>&1
	$(LEGAR) thesis build/thesis/equations.csv
	python3 doc/plots/thesis_transfer.py build/thesis doc/thesis_transfer.png

clean:
	rm -rf build
