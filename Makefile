# ==============================================================================
# Makefile - gusring simulation and sign-off targets
# ==============================================================================

CORNER  ?= tt
RANGE   ?= hi
CORNERS := tt ss_lv_cold ss_hv_cold ff_lv_hot
CONFIG  := signoff/gusring.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

rng_hi := 1
rng_lo := 0
RNG     = $(rng_$(RANGE))

.PHONY: sim sweep mc model crossings check test signoff pending datasheet flow

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
DEPS := build/.requirements

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Working targets
# ------------------------------------------------------------------------------
# Each plots what it ran, then exits with signoff's status, which is non-zero
# when a row is missed.
sim: $(DEPS) layout
	@test -n "$(RNG)" || { echo "RANGE must be hi or lo"; exit 2; }
	signoff sim $(CONFIG) tune --corner $(CORNER) --at ftarget=1.25e9 --at rng=$(RNG) \
	    --out build/sim/$(CORNER)_$(RANGE); status=$$?; \
	$(PYTHON) -m gusring.plots wave build/sim/$(CORNER)_$(RANGE) build/sim_$(CORNER)_$(RANGE).png \
	    && exit $$status

sweep: $(DEPS) layout
	@test -n "$(RNG)" || { echo "RANGE must be hi or lo"; exit 2; }
	signoff sim $(CONFIG) sweep --corner $(shell echo $(CORNERS) | tr ' ' ',') \
	    --at rng=$(RNG) -j $(JOBS) --out build/sweep/$(RANGE); status=$$?; \
	$(PYTHON) -m gusring.plots sweep build/sweep/$(RANGE) $(RNG) build/sweep_$(RANGE) \
	    && exit $$status

# The sign-off takes 30 samples. A longer record is made with, for example,
# make mc SAMPLES=300, which writes to its own folder.
SAMPLES ?= 30

mc: $(DEPS) layout
	signoff sim $(CONFIG) mc --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mc_$(SAMPLES)

# Model at tt: frequency, Kvco and the estimated L(f) with its two terms at
# one point, and the plot of L(f) from 10 kHz to 100 MHz.
VCTRL  ?= 0.55
OFFSET ?= 1e6

model: $(DEPS) layout
	@test -n "$(RNG)" || { echo "RANGE must be hi or lo"; exit 2; }
	signoff sim $(CONFIG) model --corner tt --at rng=$(RNG) --at vctrl=$(VCTRL) \
	    --at offset=$(OFFSET) --out build/model; status=$$?; \
	$(PYTHON) -m gusring.plots noise build/model build/model_$(RANGE)_pn.png && exit $$status

# Every bench at the crossings of bench/crossings.toml. The block benches run
# as one call each, and the divider's top toggle rate is searched at the
# corners as well. Each macro run (sweep, tune, startup) is a call of its own,
# because signoff prints a row line for one run only when the call made one run.
# signoff's exit status of a macro run also counts rows set at other
# conditions, so the tables' own status stands for those runs. Every run is
# made even when one fails, and the tables list the failures.
XCONFIG  := bench/crossings.toml
XLIMITS  := signoff/gusring.limits.toml
XCORNERS := ss_lv_hot ff_hv_hot ff_lv_cold tt_lv tt_hv ss_lv_cold_bcs ss_hv_cold_bcs ff_lv_hot_wcs
XBLOCKS  := vtoi:vtoi: ring:ring:rng=0,1 buffer:buffer:
XMACRO   := tune:ftarget=1.25e9,rng=1 tune:ftarget=1.25e9,rng=0 \
            sweep:rng=1 sweep:rng=0 \
            startup:vctrl=0.3,rng=0 startup:vctrl=vdd,rng=0 \
            startup:vctrl=0.3,rng=1 startup:vctrl=vdd,rng=1
XOUT     := build/crossings

crossings: $(DEPS) layout
	@rm -rf $(XOUT); mkdir -p $(XOUT)/runs; status=0; \
	for run in $(XBLOCKS); do \
	    name=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; at=$${rest#*:}; \
	    echo "== $$name"; \
	    signoff sim $(XCONFIG) $$bench --corner $$(echo $(XCORNERS) | tr ' ' ',') \
	        $${at:+--at $$at} -j $(JOBS) --out $(XOUT)/$$name > $(XOUT)/$$name.log 2>&1 || status=1; \
	done; \
	echo "== divider"; \
	signoff sim $(XCONFIG) divider --corner $$(echo $(CORNERS) $(XCORNERS) | tr ' ' ',') \
	    --at ftop=1.8e9 -j $(JOBS) --out $(XOUT)/divider > $(XOUT)/divider.log 2>&1 || status=1; \
	echo "== macro runs"; count=0; \
	for macro in $(XMACRO); do for corner in $(XCORNERS); do \
	    count=$$((count + 1)); printf '%03d %s %s %s\n' $$count $${macro%%:*} $$corner $${macro#*:}; \
	done; done | xargs -P $(JOBS) -L 1 sh -c \
	    'name=$${0}_$${1}_$${2}_$$(echo $$3 | tr ",=" "__"); \
	     signoff sim $(XCONFIG) $$1 --corner $$2 --at $$(echo $$3 | sed "s/,/ --at /g") -j 1 \
	         --out $(XOUT)/runs/$$name > $(XOUT)/runs/$$name.log 2>&1; code=$$?; \
	     echo "$$name exit $$code"' || status=1; \
	$(PYTHON) -m gusring.crossings $(XLIMITS) $(XOUT)/*.log $(XOUT)/runs/*.log \
	    > $(XOUT)/crossings.rst || status=1; \
	echo "tables in $(XOUT)/crossings.rst"; exit $$status

# Divider through the stock flow. The routed netlist is written to
# spice/ckdiv2.sp, which the macro benches simulate and which is committed.
flow: $(DEPS)
	bash flow/run.sh --update

# ------------------------------------------------------------------------------
# Continuous integration
# ------------------------------------------------------------------------------
test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Reads the last sign-off run in build/ and runs nothing, so make check or
# make signoff must come first.
datasheet:
	$(PYTHON) -m gusring.datasheet

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The GDS is built here and never committed. pex judges DRC, LVS and the
# extracted core's bench, and leaves the extracted netlist in build/extracted.
.PHONY: layout pex

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py

pex: $(DEPS) layout
	signoff extract signoff/core.toml vco_core
	signoff run signoff/core.toml -j $(JOBS)
