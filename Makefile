PYTHON ?= python3
CONFIG := signoff/opal_strip.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: setup tables test main signoff crossings mismatch linearity-long spectra model-record currents supply-budget clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables: setup
	$(PYTHON) -m opal_strip.gmid build/gmid

test: setup
	$(PYTHON) -m pytest -q tests

# the channel at the typical corner: gain, peaking time and ENC
# signoff sim exits 1 both for a missed row and for a bench that could not run, and only the
# latter leaves a row not measured in its table, so a missed row alone still ends in status 0
main: setup extract
	out=build/signoff/opal_strip.main; \
	signoff sim $(CONFIG) pulse noise --corner tt --out $$out || \
	{ test $$? -eq 1 && test -f $$out/spec/table.md && ! grep -q "not measured" $$out/spec/table.md; }

signoff: setup extract
	signoff run $(CONFIG)

clean:
	rm -rf build spec .pytest_cache

crossings: setup extract
	$(PYTHON) -m opal_strip.crossings

# long records on the extracted core
mismatch: setup extract
	$(PYTHON) -m opal_strip.mismatch

linearity-long: setup extract
	$(PYTHON) -m opal_strip.linearity_long

spectra: setup extract
	$(PYTHON) -m opal_strip.spectra

# the noise model's fits, predictions and width optimum beside transistor points
model-record: tables extract
	$(PYTHON) -m opal_strip.model_record

# branch currents at the operating point at every corner
currents: setup extract
	$(PYTHON) -m opal_strip.currents

# the supply step's shaper shift with one mechanism at a time made ideal, at every corner
supply-budget: setup extract
	$(PYTHON) -m opal_strip.supply_budget

# the drawn preamplifier core, the project's own latch-up and wide-metal checks on it, and its picture
.PHONY: layout rules

layout: setup
	$(PYTHON) layout/preamp.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/preamp_core.gds

doc/layout.png: layout/preamp.py layout/plot.py cells/preamp_core.sp
	$(PYTHON) layout/preamp.py
	$(PYTHON) layout/plot.py build/gds/preamp_core.gds $@

# the drawn core extracted by Magic, its fingers merged so the channel benches run in schematic time
.PHONY: extract

extract: layout
	signoff extract signoff/preamp.toml preamp_core -D merged=
	$(PYTHON) layout/fingers.py build/extracted/preamp_core.spice cells/preamp_core.sp build/extracted/preamp_core.merged.spice
