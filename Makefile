# Igura receiver lane

PYTHON ?= .venv/bin/python
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN = summer tail_filter

.PHONY: all venv layout layout-png lane flow test unit signoff channel plots datasheet crossed studies offset-draws clean

all: test

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# The scripts draw from the kit's PCell library, which only the GUI binary registers, so they run
# in klayout -zz and not in the Python module.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py cells/%.spice
	mkdir -p build/gds
	$(KLAYOUT) -rd out=$@ -r layout/$*.py

layout-png: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

channel: venv
	$(PYTHON) channel/fit_channel.py

lane: venv
	signoff sim signoff/lane.toml lane --corner $(CORNER)

flow: venv
	signoff sim signoff/lane.toml flow --out build/flow

unit: venv
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run beside the lane's. Each one's output is printed whole when it ends.
CONFIGS = $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: venv layout
	@$(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) $(CONFIGS:%=signoff-%)

signoff-%:
	@mkdir -p build/logs
	@status=0; signoff run signoff/$*.toml > build/logs/signoff-$*.log 2>&1 || status=$$?; \
	  echo "== signoff run signoff/$*.toml"; cat build/logs/signoff-$*.log; exit $$status

# The Python tests run beside signoff: they take two minutes of one core, and signoff runs for half an hour.
test: venv layout
	$(MAKE) --no-print-directory -j2 unit signoff

plots: venv
	$(PYTHON) -m igura.plots

# RUN names the run whose reports are in build/signoff, for example RUN="CI run of DATE on a clean clone of COMMIT"
datasheet: venv
	$(PYTHON) -m igura.datasheet --run "$(RUN)"

studies: venv
	signoff sim signoff/studies/studies.toml split --corner tt
	signoff sim signoff/studies/studies.toml lane_tap_off --corner slow
	for corner in tt slow fast; do signoff sim signoff/studies/studies.toml target --corner $$corner || exit 1; done
	signoff sim signoff/studies/studies.toml model_prbs7 --corner slow
	rm -rf build/tail_crossed && mkdir -p build/tail_crossed
	tar -c --exclude=./build --exclude=./.git --exclude=./.venv . | tar -x -C build/tail_crossed
	ln -s $(CURDIR)/.venv build/tail_crossed/.venv
	patch -d build/tail_crossed -p1 -i $(CURDIR)/tests/faults/tail_filter_crossed.patch
	cd build/tail_crossed && signoff sim signoff/lane.toml lane --corner tt

# The offset bench on many mismatch draws at tt and slow, outside CI. A draw whose bench fails is listed on the page.
DRAWS ?= 100
JOBS ?= $(shell nproc)
offset-draws: venv layout
	for corner in tt slow; do \
	  signoff sim -j $(JOBS) --out build/offset_draws/$$corner signoff/lane.toml offset --corner $$corner --samples $(DRAWS) \
	    > build/offset_draws_$$corner.log 2>&1; tail -1 build/offset_draws_$$corner.log; \
	done
	$(PYTHON) -m igura.offset_draws build/offset_draws/tt build/offset_draws/slow --run "$(RUN)" --out doc/offset_draws.md

crossed: venv
	$(PYTHON) -m igura.crossed

clean:
	rm -rf build
