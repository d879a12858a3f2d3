# ------------------------------------------------------------------------------
# Makefile   SOUBIQ simulation, tables and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
BENCHES := ac supply psrr thd noise power loop startup modes chip off wake wake_ictl en_glitch trim trim_sweep model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DRAWN   := soubiq_core soubiq_reg soubiq_start soubiq_buf
LEAVES  := soubiq_core soubiq_reg soubiq_start soubiq_dec soubiq_buf
CORE    := build/gds/soubiq_core.gds
DEC_GDS := build/gds/soubiq_dec.gds
DEC_NET := build/extracted/soubiq_dec.spice
MACRO   := build/gds/soubiq.gds
MACRO_NET := build/extracted/soubiq.spice

.PHONY: typ check test signoff results runs model crossings rules layout gds dec macro wires gmid deps clean ctl curves

# ------------------------------------------------------------------------------
# Typical corner: every bench, results table and five-response plot
# ------------------------------------------------------------------------------
typ: deps gds dec
	$(SIGNOFF) sim signoff/soubiq.toml $(BENCHES) --corner typ --samples 0 -j $(JOBS) --out build/typ
	$(PYTHON) scripts/results.py build/typ/spec/values.csv --run "make typ" > build/typ/results.md
	$(PYTHON) scripts/plot_modes.py build/typ/spec/modes/typ doc/responses_typ.png
	cat build/typ/results.md

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
check: test rules signoff

test: deps
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

signoff: gds dec macro
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# table of the last whole run, for the README
results:
	$(PYTHON) scripts/results.py build/signoff/soubiq/spec/values.csv \
	    --run "signoff run signoff/soubiq.toml" > build/signoff/soubiq/results.md
	cat build/signoff/soubiq/results.md

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in the design notes
# ------------------------------------------------------------------------------
RUN      := $(PYTHON) scripts/run_deck.py
NO_START := --swap cells/soubiq.sp=runs/soubiq_no_start.sp
IDEAL    := --swap cells/soubiq.sp=runs/soubiq_ideal_rail.sp

runs: deps
	@mkdir -p build/runs
	@for corner in typ slow_cold fast_hot; do \
	    echo "== $$corner: start-up with and without soubiq_start"; \
	    $(RUN) benches/startup.sp $$corner build/runs/start_$$corner --measure startup; \
	    $(RUN) benches/startup.sp $$corner build/runs/no_start_$$corner $(NO_START) --measure startup; \
	    echo "== $$corner: band-pass with the real and an ideal rail"; \
	    $(RUN) benches/ac.sp $$corner build/runs/ac_$$corner --measure ac; \
	    $(RUN) benches/ac.sp $$corner build/runs/ideal_ac_$$corner $(IDEAL) --measure ac; \
	    $(RUN) benches/thd.sp $$corner build/runs/thd_$$corner --measure thd; \
	    $(RUN) benches/thd.sp $$corner build/runs/ideal_thd_$$corner $(IDEAL) --measure thd; \
	done 2>&1 | tee build/runs/summary.txt
	@for corner in typ slow_cold fast_hot; do \
	    echo "== $$corner: unit inverter at its trip point"; \
	    $(RUN) runs/inverter.sp $$corner build/runs/inverter_$$corner; \
	    echo "== $$corner: supply current by block"; \
	    $(RUN) runs/currents.sp $$corner build/runs/currents_$$corner; \
	done 2>&1 | tee -a build/runs/summary.txt
	@for corner in typ fast_hot; do \
	    echo "== $$corner: released start-up and C_dec leakage"; \
	    $(RUN) runs/leakage.sp $$corner build/runs/leakage_$$corner; \
	done 2>&1 | tee -a build/runs/summary.txt
	@echo "== typ: output noise with and without the control-current noise" | tee -a build/runs/summary.txt
	@$(RUN) benches/noise.sp typ build/runs/noise_typ --measure noise | tee -a build/runs/summary.txt
	@$(RUN) benches/noise.sp typ build/runs/noise_quiet_typ --param ictl_noise=0 --measure noise \
	    | tee -a build/runs/summary.txt
	@echo "== typ: 1 nA drawn from vcm" | tee -a build/runs/summary.txt
	@$(RUN) benches/ac.sp typ build/runs/vcm_1n --param vcm_leak=1n --measure ac | tee -a build/runs/summary.txt
	@echo "== slow_cold: start-up bench with an ideal control current (must fail)" | tee -a build/runs/summary.txt
	@if $(RUN) benches/startup.sp slow_cold build/runs/live_ptat --param ptat_collapse=0 \
	        --measure startup > build/runs/live_ptat.txt 2>&1; then \
	    echo "the bench accepted a live start" | tee -a build/runs/summary.txt; exit 1; \
	fi; tee -a build/runs/summary.txt < build/runs/live_ptat.txt

# ------------------------------------------------------------------------------
# Model records: parameters from the model bench, long records, transistor THD
# ------------------------------------------------------------------------------
CORNERS := typ slow_cold fast_hot

model: deps gds dec
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim signoff/soubiq.toml model --corner $$corner --samples 0 \
	        --out build/model/$$corner/sim || exit 1; \
	    $(PYTHON) -m model records build/model/$$corner/sim/spec/model/$$corner/params.json \
	        build/model/$$corner || exit 1; \
	done
	$(PYTHON) scripts/thd_points.py typ build/model/typ/thd --jobs 3
	$(PYTHON) scripts/plot_model.py build/model/typ --thd doc/thd_typ.png --noise doc/model_noise_typ.png

# ------------------------------------------------------------------------------
# Short benches at every corner crossing, outside CI
# ------------------------------------------------------------------------------
crossings: deps gds dec
	$(PYTHON) scripts/crossings.py config build/crossings
	$(PYTHON) scripts/crossings.py sweep build/crossings --signoff $(SIGNOFF)
	$(PYTHON) scripts/crossings.py table build/crossings

# ------------------------------------------------------------------------------
# Layout rules measured by the project's own scripts (LU.b, wide-line space)
# ------------------------------------------------------------------------------
# lu_b.py refuses soubiq_dec, which holds no N+ active outside its NWell.
rules: gds dec macro
	@status=0; \
	for cell in $(DRAWN) soubiq; do \
	    $(PYTHON) layout/rules/lu_b.py build/gds/$$cell.gds --cell $$cell || status=1; \
	    $(PYTHON) layout/rules/wide_space.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; \
	$(PYTHON) layout/rules/lu_b.py $(DEC_GDS) --cell soubiq_dec --pmos-only || status=1; \
	$(PYTHON) layout/rules/wide_space.py $(DEC_GDS) --cell soubiq_dec || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Drawn leaves, the macro and their plots
# ------------------------------------------------------------------------------
gds: deps
	@for leaf in $(DRAWN); do $(PYTHON) layout/$$leaf.py || exit 1; done

layout: gds dec macro
	$(PYTHON) layout/plot_layout.py $(CORE) doc/layout_core.png
	$(PYTHON) layout/plot_layout.py build/gds/soubiq_reg.gds doc/layout_reg.png --cell soubiq_reg
	$(PYTHON) layout/plot_layout.py $(DEC_GDS) doc/layout_dec.png --cell soubiq_dec
	$(PYTHON) layout/plot_layout.py $(MACRO) doc/layout_macro.png --cell soubiq

# The macro's GDS and LEF, its LVS view and its merged netlist. The LVS view is
# cells/soubiq.sp without the wire loads, which only the schematic benches
# simulate. Its extraction is merged as the bank's is, and its nets get their
# schematic paths back, which the benches' nodesets name. With the merged
# netlist named in the configuration, signoff extract hands that netlist back,
# so merged is set empty here to get Magic's.
macro: gds dec
	$(PYTHON) layout/soubiq.py
	@mkdir -p build/lvs
	{ for leaf in $(LEAVES); do echo ".include ../../cells/$$leaf.sp"; done; \
	  sed '/^cw_/d' cells/soubiq.sp; } > build/lvs/soubiq.sp
	$(SIGNOFF) extract signoff/soubiq_macro.toml soubiq -D merged=
	$(PYTHON) scripts/merge_fingers.py $(MACRO_NET) build/extracted/soubiq_merged.spice \
	    --names $(foreach leaf,soubiq $(LEAVES) soubiq_inv,cells/$(leaf).sp)

# Top-level wire loads for cells/soubiq.sp: the macro's extraction less each leaf's
wires: macro
	$(SIGNOFF) extract signoff/soubiq.toml $(DRAWN) --to build/wires
	$(SIGNOFF) extract signoff/soubiq_dec.toml soubiq_dec --to build/wires
	$(PYTHON) scripts/wire_loads.py $(MACRO_NET) cells/soubiq.sp \
	    $(foreach leaf,$(LEAVES),build/wires/$(leaf).spice) --nets vreg vcm vo

# ------------------------------------------------------------------------------
# Decoupling bank: layout, Magic's netlist and its merged fingers
# ------------------------------------------------------------------------------
# The whole-circuit configurations read the merged netlist through the cell's
# extracted key, and signoff can't tell a stale one, so it is made every time.
dec: deps
	$(PYTHON) layout/soubiq_dec.py
	$(SIGNOFF) extract signoff/soubiq_dec.toml soubiq_dec
	$(PYTHON) scripts/merge_fingers.py $(DEC_NET) build/extracted/soubiq_dec_merged.spice

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
gmid:
	$(PYTHON) scripts/gmid.py gmid --plot doc/gmid_typ.png

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, gdstk" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet: control-current resistance and typical curves
# ------------------------------------------------------------------------------
CTL_TABLE := build/ctl/table.txt
CROSSINGS := build/crossings/table.csv
PLOT      := $(PYTHON) scripts/plot_curves.py

# The 10 GOhm runs take the benches' own value, the 1 GOhm runs override it.
ctl: deps
	@mkdir -p build/ctl
	@printf "%-10s %-6s %10s %12s\n" corner rout f0_hz shift_pct > $(CTL_TABLE)
	@for corner in typ slow_cold fast_hot; do \
	    for rout in 10g 1g; do \
	        if [ $$rout = 10g ]; then param=""; else param="--param ictl_rout=$$rout"; fi; \
	        ac=build/ctl/ac_$${corner}_$$rout; supply=build/ctl/supply_$${corner}_$$rout; \
	        $(RUN) benches/ac.sp $$corner $$ac $$param --measure ac > $$ac.txt || exit 1; \
	        $(RUN) benches/supply.sp $$corner $$supply $$param --measure supply > $$supply.txt || exit 1; \
	        f0=$$(awk '$$1 == "f0_hz" {print $$3}' $$ac.txt); \
	        shift=$$(awk '$$1 == "f0_shift_pct" {print $$3}' $$supply.txt); \
	        if [ -z "$$f0" ] || [ -z "$$shift" ]; then echo "ctl: no figure in $$ac.txt or $$supply.txt"; exit 1; fi; \
	        printf "%-10s %-6s %10.1f %12.3f\n" $$corner $$rout $$f0 $$shift >> $(CTL_TABLE); \
	    done; \
	done
	@echo "f0 and its supply shift against the control source's resistance (schematic core)"
	@cat $(CTL_TABLE)

curves: deps
	@test -f $(CORE) || { echo "curves: $(CORE) missing, run make gds first"; exit 1; }
	@test -f $(DEC_NET) || { echo "curves: $(DEC_NET) missing, run make dec first"; exit 1; }
	@test -f $(CROSSINGS) || { echo "curves: $(CROSSINGS) missing, run make crossings first"; exit 1; }
	$(SIGNOFF) sim signoff/soubiq.toml psrr noise --corner typ --samples 0 -j 2 --out build/curves/typ
	$(SIGNOFF) sim signoff/soubiq.toml startup --corner slow_cold --at vdd=1.08 --samples 0 --out build/curves/startup
	$(SIGNOFF) sim signoff/soubiq.toml ac --corner typ,slow_cold,fast_hot --samples 0 -j 2 --out build/curves/ac
	$(PLOT) psrr build/curves/typ/spec/psrr/typ/psrr.dat doc/psrr_typ.png
	$(PLOT) noise build/curves/typ/spec/noise/typ/noise_density.dat doc/noise_typ.png
	$(PLOT) startup build/curves/startup/spec/startup/slow_cold_vdd_1.08/startup.dat doc/startup_slow_cold.png
	$(PLOT) f0temp $(CROSSINGS) build/curves/ac/spec/values.csv doc/f0_temperature.png
	$(SIGNOFF) sim signoff/soubiq.toml trim_sweep --corner typ,slow_cold,fast_hot --samples 0 -j 3 \
	    --out build/curves/trim
	$(PLOT) trim build/curves/trim/spec/trim_sweep doc/trim_f0.png | tee build/curves/trim/table.txt
