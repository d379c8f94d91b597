# ==============================================================================
# Makefile                             build, test and sign off sapdet
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/sapdet.toml

.PHONY: all setup test rf signoff clean

all: mode layout merged

include mk/logic.mk
include mk/layout.mk
include mk/merged.mk
include mk/flow.mk
include mk/curves.mk
include mk/tester.mk
include mk/crest.mk
include mk/dark_slot.mk

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

PACKAGES := build/requirements.stamp

setup: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all $(PACKAGES)
	$(PYTHON) -m pytest -q tests

rf: all $(PACKAGES)
	signoff sim $(CONFIG) rf --corner tt

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec

# ------------------------------------------------------------------------------
# Records outside the sign-off run
# ------------------------------------------------------------------------------

RECORDS   := records/sapdet_records.toml
CROSSINGS := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives

.PHONY: sweep-power crossings drift-seeds layout-picture model-records rf-settled

sweep-power: all
	signoff sim $(CONFIG) sweep_power --corner tt

# the rf bench's channel run for 1.5 us, about 75 minutes of CPU a corner
rf-settled: all
	signoff sim -j 3 --out build/records/rf_settled $(RECORDS) rf_settled --corner tt,ss_cold,ff_hot

# short benches at the crossing corners, then the drift bench there once each
crossings: all
	signoff sim -j 4 $(RECORDS) s11 offset psrr gain loop step --corner $(CROSSINGS)
	signoff sim -j 4 $(RECORDS) drift --samples 0 --corner $(CROSSINGS)

# drift bench over 30 mismatch samples at tt
drift-seeds: all
	signoff sim -j 4 $(RECORDS) drift --corner tt

layout-picture: layout
	flock $(KLAYOUT_LOCK) $(KLAYOUT) -zz -r tools/plot_layout.py -rd out=doc/layout.png

# model runs at 0, 27 and 100 C, transistor points from -45 to -10 dBm at the
# three corners, then the model's curves, the readings' noise from each model
# run's output spectrum, its error budget and the input range in dBm. The
# budget's spreads and the ranges are those of the sign-off run's darkdrift,
# gain, drift and range rows, and the gain's spread adds the feedback
# string's mismatch from its block row (design notes, model records).
MODEL_RECORDS := build/records
model-records: all
	signoff sim -j 3 --out $(MODEL_RECORDS)/model $(RECORDS) model --corner tt,typical_cold,typical_hot
	signoff sim -j 3 --out $(MODEL_RECORDS)/points $(RECORDS) power_points --corner tt,ss_cold,ff_hot
	$(PYTHON) models/records.py --model $(MODEL_RECORDS)/model/spec/model \
	  --points $(MODEL_RECORDS)/points/spec/power_points --out $(MODEL_RECORDS) \
	  --residue-mean-uv -48.3 --residue-uv 112.7 --gain-pct 0.52 \
	  --process-pct 1.02 --reference-pct 1 --reference-slope -0.84 \
	  --ripple-mv 10 --range-mv tt=42.19/31.36 --range-mv ss_cold=50.81/40.12 \
	  --range-mv ff_hot=28.15/16.90
