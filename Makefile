# ============================================================================
# Makefile  build, test and sign-off of ermsha
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ermsha.toml

export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: build gmid seq extract test sim signoff crossings rails model-params model-sfdr model-sndr sfdr-tolerance logic plots clean

build: seq gmid layout extract

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

include synth/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc

# The sign-off simulates the drawn cells from these extractions, in which
# parallel fingers are merged into one device each.
EXTRACTED := build/merged/ermsha_opamp.spice build/merged/ermsha_amp_net.spice build/merged/ermsha_amp.spice

extract: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUT_GDS) ermsha/merge.py
	$(SIGNOFF) extract --out build/extract/leaves -D opamp_netlist= -D net_netlist= $(CONFIG) ermsha_opamp ermsha_amp_net
	$(SIGNOFF) extract --out build/extract/core -D core_netlist= signoff/ermsha_amp.toml ermsha_amp
	$(PYTHON) -m ermsha.merge build/extracted build/merged ermsha_opamp ermsha_amp_net ermsha_amp

gmid: build/gmid/summary.txt

build/gmid/summary.txt: ermsha/gmid.py
	$(PYTHON) -m ermsha.gmid --out build/gmid

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

# A fresh machine has numpy but no pytest.
test:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest==9.2.0 numpy
	$(PYTHON) -m pytest -q tests

# signoff sim exits with 1 for a missed row as for a failed run. Its status is
# appended to the log, and the summary fails make only for a failed run.
SIM_RUN     := build/sim
SIM_BENCHES ?= function sfdr

sim: seq extract
	@mkdir -p $(dir $(SIM_RUN)) && rm -f $(SIM_RUN).log
	{ $(SIGNOFF) sim $(CONFIG) $(SIM_BENCHES) --corner tt -j 1 --out $(SIM_RUN) 2>&1; echo "exit $$?"; } | tee $(SIM_RUN).log
	$(PYTHON) -m ermsha.summary $(SIM_RUN).log signoff/pending --name $(basename $(notdir $(CONFIG)))

signoff: build
	$(SIGNOFF) run $(CONFIG)

# Crossings of the specification's ranges, outside CI (doc/crossings.md)
crossings: seq extract
	$(PYTHON) -m ermsha.crossings -j 2

# The rail deck at the four corners with their own passives, outside CI. The
# sign-off runs it only at the crossing with bcs passives (rails_bcs).
RAILS_CONFIG := build/rails/ermsha_rails.toml
RAILS_LINES  := v(xdut.phr),v(xdut.phrb),v(xdut.pha),v(xdut.pha_late),v(hold),v(holdb)

rails: seq extract
	@mkdir -p $(dir $(RAILS_CONFIG))
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name       = "rails"' \
		'deck       = "benches/rails.sp"' \
		'post       = "python3 -m ermsha.post rails --lines \"$(RAILS_LINES)\" --fine-step 6.25e-12"' \
		'as_printed = ["rail_excursion_mv", "coarse_points", "peak_step_ps"]' > $(RAILS_CONFIG)
	$(SIGNOFF) sim $(RAILS_CONFIG) rails --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/rails/run

# Long model records at one corner's parameters, outside CI. TEMP runs the
# corner at another temperature, as the noise row does at 85 C. The sign-off's
# model bench runs only the DC decks, so the parameters come from a copy of the
# configuration under build/ whose model bench runs every block deck.
CORNER        ?= tt
TEMP          ?=
AT            := $(if $(TEMP),--at temp=$(TEMP))
POINT         := $(CORNER)$(if $(TEMP),_temp_$(TEMP))
MODEL_RUN     := build/model/$(POINT)
PARAMS_CONFIG := build/params/ermsha_params.toml

model-params: seq extract
	$(PYTHON) -m ermsha.model params-config $(PARAMS_CONFIG)
	$(SIGNOFF) sim $(PARAMS_CONFIG) model --corner $(CORNER) $(AT) --out $(MODEL_RUN)

model-sfdr: model-params
	$(PYTHON) -m ermsha.model record $(MODEL_RUN)/spec/model --samples 4096

model-sndr: model-params
	$(PYTHON) -m ermsha.model record $(MODEL_RUN)/spec/model --samples 4096 --noise

# The sfdr record at another solver tolerance, outside CI, through a copy of
# the configuration written under build/. A record at 1e-6 or 1e-7 takes 20
# to 60 minutes of CPU.
RELTOL        ?= 1e-6
TOLERANCE     := build/sfdr-tolerance
TOLERANCE_RUN := $(TOLERANCE)/$(CORNER)_reltol_$(RELTOL)

sfdr-tolerance: seq extract
	$(PYTHON) -m ermsha.model tolerance $(TOLERANCE)/ermsha_reltol_$(RELTOL).toml --reltol $(RELTOL)
	$(SIGNOFF) sim $(TOLERANCE)/ermsha_reltol_$(RELTOL).toml sfdr --corner $(CORNER) --out $(TOLERANCE_RUN)

logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m ermsha.logic

# The datasheet plots are committed, so they name the run that made them:
# the tt run of the sfdr bench, which holds both the record and the model's
# stepping transient, and the ff_cold run of the noise bench in the last whole
# sign-off.
PLOT_RUN := build/signoff/ermsha/spec

plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m ermsha.plots $(PLOT_RUN)/sfdr/tt doc/img --label "signoff run signoff/ermsha.toml" \
		--step $(PLOT_RUN)/sfdr/tt --noise $(PLOT_RUN)/noise/ff_cold_temp_85

clean:
	rm -rf build
