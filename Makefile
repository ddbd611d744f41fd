# LDO hard macro, IHP SG13G2

PYTHON ?= python3
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := ldo_bgea ldo_buffer ldo_pass ldo_divider ldo_startup ldo_enable
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/ldo.toml
SIM := signoff sim $(CONFIG)
CORNERS := tt ss_cold ff_hot
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all netlists generated steptable layout extract model rules main check test signoff pending records clean \
	record-bgea-temp record-bgea-ac record-load-sweep record-pm-sweep record-crossings record-trim-300 \
	record-datasheet record-model

all: netlists steptable layout extract model main

# Netlists
# xschem needs $HOME/.xschem, and undo in memory for parallel runs
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@test -s $@

# Schematics typed out by script, rebuilt here and compared with the committed ones by signoff
generated: build/gen/ldo_divider.sch build/gen/ldo_buffer.sch build/gen/ldo_bgea.sch

build/gen/ldo_divider.sch: xschem/make_divider.py
	@mkdir -p build/gen
	$(PYTHON) xschem/make_divider.py --output $@

build/gen/ldo_buffer.sch: xschem/place_buffer.py
	@mkdir -p build/gen
	$(PYTHON) xschem/place_buffer.py $@

build/gen/ldo_bgea.sch: xschem/make_bgea.py
	@mkdir -p build/gen
	$(PYTHON) xschem/make_bgea.py $@

# Trim step table, rebuilt here and compared with the committed one by signoff
steptable: build/trim/step_table.csv

build/trim/step_table.csv: build/xschem/ldo_divider.spice ldo_trim/steps.py
	$(PYTHON) -m ldo_trim.steps $< $@

ldo_trim/step_table.csv: build/trim/step_table.csv
	cp $< $@

# Drawn core and its picture for the documents; the extraction is a target of its own
layout: build/layout/ldo_core.gds doc/ldo_core_layout.png

build/layout/ldo_core.gds: layout/ldo_core.py spice/ldo_core.spice build/xschem/ldo_bgea.spice build/xschem/ldo_buffer.spice
	$(KLAYOUT) -r layout/ldo_core.py

# Magic's extraction is edited in four ways before the regulator benches simulate it:
# - Each rppd and rhigh body comes out as a net of its own, held only by a 1e15 ohm Rfloat and its
#   capacitors. The kit's resistor models already carry the body capacitance, and these nearly
#   floating nets made Newton fail on some mismatch samples, so they go with their capacitors.
# - Dummies with every terminal on one net are dropped, as LVS drops them. They carry no current,
#   and the internal nodes of the grounded npn13G2 are nearly floating too.
# - selft=0 goes back on every npn13G2, because Magic drops it and the HBT self-heating node at
#   30 nA stalls the operating point.
# - Magic flattens xbgea/x to xbgea_x, and signoff maps a probe such as xcore.xbgea.x onto that only
#   where a deck instantiates ldo_core itself. The regulator benches reach the core through ldo and
#   ldo_loop, so the dots go back in and their probes find the same nets as on the schematic.
CORE_BLOCKS := $(shell sed -n 's/^\(x[a-z0-9]*\) .*/\1/Ip' spice/ldo_core.spice | tr 'A-Z' 'a-z')
DUMMY := ^X\S+ (\S+)( \1)+ (npn13g2|sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh)\s
FLOATING := NR == FNR { if ($$1 ~ /^Rfloat/) body[$$2] = 1; next } \
	$$1 ~ /^Rfloat/ || $$1 ~ /^C/ && ($$2 in body || $$3 in body) { next } { print }

extract: build/layout/ldo_core.spice

build/layout/ldo_core.spice: build/layout/ldo_core.gds signoff/ldo_core.toml spice/ldo_core.spice
	signoff extract signoff/ldo_core.toml ldo_core --to build/layout/extracted
	awk '$(FLOATING)' build/layout/extracted/ldo_core.spice build/layout/extracted/ldo_core.spice | \
	  sed -E -e '/$(DUMMY)/Id' -e 's/^(X\S+ .* npn13g2 .*)$$/\1 selft=0/I' \
	  $(foreach block,$(CORE_BLOCKS),-e 's/(\s)$(block)_(\S)/\1$(block).\2/Ig') > $@

doc/ldo_core_layout.png: build/layout/ldo_core.gds layout/snapshot.py
	$(KLAYOUT) -r layout/snapshot.py

# Own measurement of LU.b and the wide-metal spacing on the drawn core, by hand; signoff runs the same
# script as the bench rules, and any violation fails its rows
rules: build/layout/ldo_core.gds
	$(PYTHON) layout/rules.py build/layout/ldo_core.gds ldo_core | tee build/layout/rules.txt
	@grep -qx 'lu_b_violations = 0' build/layout/rules.txt && grep -qx 'wide_metal_violations = 0' build/layout/rules.txt

# Verilog-A model of the regulator, compiled by OpenVAF; its parameters are fitted by the model bench
model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	@mkdir -p build/model
	openvaf $< -o $@

# Main job: the typical-corner regulation and quiescent current
main: netlists steptable extract
	$(SIM) regulation --corner tt
	$(SIM) iq --corner tt

# Test command of CI
check: netlists steptable layout test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists steptable generated extract model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Recorded runs, outside CI; each writes a small table under records/. tools/record.py refuses to run
# on uncommitted changes outside records/, and record-datasheet redraws the plots in doc/, so it comes last.
records: record-bgea-temp record-bgea-ac record-load-sweep record-pm-sweep record-crossings record-trim-300 \
	record-model record-datasheet

record-bgea-temp: netlists extract
	$(PYTHON) tools/record.py records/bgea_temp.txt $(foreach c,$(CORNERS),"$(SIM) bgea_temp --corner $(c) --at temp=-40,27,85")

record-bgea-ac: netlists extract
	$(PYTHON) tools/record.py records/bgea_ac.txt $(foreach c,$(CORNERS),"$(SIM) bgea_ac --corner $(c)")

record-load-sweep: netlists extract
	$(PYTHON) tools/record.py records/load_sweep.txt $(foreach c,$(CORNERS),"$(SIM) load_sweep --corner $(c) --at iload=0,1e-5,1e-4,1e-3,1e-2,2e-2")

record-pm-sweep: netlists extract
	$(PYTHON) tools/record.py records/pm_sweep.txt \
	  "$(SIM) loop --corner ss_cold --at iload=1e-5,1.26e-5,1.58e-5,2e-5,2.51e-5,3.16e-5,3.98e-5,5.01e-5,6.31e-5,7.94e-5,1e-4,1.26e-4,1.58e-4,2e-4,2.51e-4,3.16e-4,3.98e-4,5.01e-4,6.31e-4,7.94e-4,1e-3,1.26e-3,1.58e-3,2e-3,2.51e-3,3.16e-3,3.98e-3,5.01e-3,6.31e-3,7.94e-3,1e-2,1.26e-2,1.58e-2,2e-2 --at esr=0.01,0.1"

# Crossings of process, supply and temperature, outside signoff/ so that CI never runs them
CROSSINGS := ff_hot:vdd=2.5 ss_cold:temp=85 ff_hot:temp=-40 tt-sf tt-fs ss_cold-bcs ff_hot-wcs
CROSSING_SIM := signoff sim records/crossings.toml -j 3
BLOCK_BENCHES := bgea_temp bgea_ac buffer_dc divider_codes startup_kick

# The start-up bench ramps VIN to vramp and never reads vdd, so a supply crossing sets vramp
record-crossings: netlists extract
	$(PYTHON) tools/record.py records/crossings.txt $(foreach c,$(CROSSINGS), \
	  $(foreach b,$(BLOCK_BENCHES) regulation iq,"$(CROSSING_SIM) $(b) --corner $(subst :, --at ,$(c))") \
	  "$(CROSSING_SIM) loop --corner $(subst :, --at ,$(c)) --at iload=1e-5,1e-2,1.26e-2 --at esr=0.01" \
	  "$(CROSSING_SIM) startup --corner $(subst :, --at ,$(subst vdd=,vramp=,$(c)))")
	$(PYTHON) tools/summarize.py crossings records/crossings.txt

record-trim-300: netlists extract
	$(PYTHON) tools/record.py records/trim_300.txt \
	  "$(SIM) trim -j 3 --corner tt --samples 300 --out build/records/trim_300"
	$(PYTHON) tools/summarize.py trim records/trim_300.txt build/records/trim_300/spec/trim

# Load steps over a grid of loads and ESR on the model, with its cards fitted at each corner
record-model: netlists extract model
	$(PYTHON) tools/record.py build/records/model_runs.txt "$(SIM) model -j 3 --out build/records/model"
	$(PYTHON) tools/model_grid.py build/records/model_runs.txt records/model_load_grid.txt

# Datasheet figures and curves at the three corners. Each command gets a run folder of its own,
# because signoff sim empties its --out folder first. Mismatch is left out with --samples 0.
DATASHEET := build/records/datasheet
comma := ,
DATASHEET_TEMPS := -40,-20,0,20,27,40,60,85
DATASHEET_CURVES := load_step startup dropout load_regulation iq_vin vout_temp psrr noise loop
datasheet_sim = "$(SIM) $(1) -j 2 --samples 0 --corner $(2) $(3) --out $(DATASHEET)/$(1)-$(2)"

record-datasheet: netlists extract
	$(PYTHON) tools/record.py $(DATASHEET)/runs.txt $(foreach c,$(CORNERS), \
	  $(call datasheet_sim,dropout,$(c)) \
	  $(call datasheet_sim,load_regulation,$(c)) \
	  $(call datasheet_sim,line,$(c)) \
	  $(call datasheet_sim,line_transient,$(c),--at iload=0$(comma)0.02) \
	  $(call datasheet_sim,short,$(c),--at vshort=2.5$(comma)3.3) \
	  $(call datasheet_sim,iq_vin,$(c),--at temp=-40$(comma)27$(comma)85) \
	  $(call datasheet_sim,regulation,$(c),--at iload=1e-3 --at temp=$(DATASHEET_TEMPS)) \
	  $(call datasheet_sim,load_step,$(c),--at esr=0.05) \
	  $(call datasheet_sim,startup,$(c),--at iload=0 --at vramp=2.5) \
	  $(call datasheet_sim,psrr,$(c),--at iload=1e-4$(comma)2e-2) \
	  $(call datasheet_sim,noise,$(c),--at iload=1e-4$(comma)2e-2) \
	  $(call datasheet_sim,loop_curve,$(c),--at iload=1e-4$(comma)1e-3$(comma)2e-2))
	$(PYTHON) tools/curves.py $(DATASHEET)/runs.txt records/datasheet_figures.txt \
	  --sweep curve_vout_temp=regulation.vout_op_v@temp --by "make record-datasheet"
	$(PYTHON) tools/plots.py $(DATASHEET_CURVES:%=records/curve_%.txt) --out doc

clean:
	rm -rf build
