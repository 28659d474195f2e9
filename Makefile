PYTHON ?= python3
# the kit's pcells load in any python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# signoff's workers: one a core
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := char ind capbank varbank bias cmlbuf divider
CROSSINGS := slow_bcs,fast_low,fast_wcs

.PHONY: sim test pytest signoff layout picture blocks icur crossings model-records plots

sim: layout
	signoff sim signoff/qvco.toml osc cover --corner tt

test: pytest layout signoff

layout:
	$(LAYOUT_PYTHON) layout/qvco_core.py

# outside CI: the committed picture of the drawn core
picture: layout
	$(PYTHON) layout/render.py build/gds/qvco_core.gds doc/qvco_core_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

# the macro's run ends on a few long runs that leave most cores idle, so the smaller
# configurations run beside it on one worker each and print their logs after it
SIDE_CONFIGS := $(filter-out signoff/qvco.toml,$(CONFIGS))

signoff:
	@mkdir -p build/logs; \
	pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run -j 1 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	signoff run -j $(JOBS) signoff/qvco.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

blocks: layout
	signoff sim signoff/qvco.toml $(BLOCKS) --corner tt,slow,fast --out build/signoff/blocks
	signoff sim signoff/qvco_devices.toml core_op --corner tt,slow,fast --out build/signoff/blocks_devices

# outside CI: results are recorded in doc/crossings.rst
crossings: layout
	-signoff sim benches/crossings/qvco.toml $(BLOCKS) osc startup --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings
	signoff sim benches/crossings/qvco_devices.toml core_op --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings_devices

# lowest icur code of each band at slow, outside CI: two chains of 8 bands, run side by side
ICUR_OUT ?= build/signoff/icur
icur: layout
	signoff sim benches/icur.toml icur --corner slow -j 2 --out $(ICUR_OUT)
	$(PYTHON) benches/icur_table.py $(ICUR_OUT)/spec/values.csv

# outside CI: every band and VAR code against VTUNE on the model at each corner, from a run of
# the model bench; the records are committed with the run that made them. signoff sim exits with
# an error while a row of the bench is missed, and the records need only the fitted parameters.
MODEL_OUT ?= build/signoff/model
model-records: layout
	-signoff sim signoff/qvco.toml model --corner tt,slow,fast -j 3 --out $(MODEL_OUT)
	$(PYTHON) tools/model_records.py $(MODEL_OUT)/spec/model --out doc/model_records.csv

# outside CI: the datasheet's plots from a whole sign-off run's folders
RUN ?= build/signoff
plots:
	$(PYTHON) tools/plots.py $(RUN) --out doc/plots
