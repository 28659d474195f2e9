PYTHON ?= python3
# signoff's workers: one a core
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := char ind capbank varbank bias cmlbuf divider core_op

.PHONY: sim test pytest signoff blocks

sim:
	signoff sim signoff/qvco.toml osc cover --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

blocks:
	signoff sim signoff/qvco.toml $(BLOCKS) --corner tt,slow,fast --out build/signoff/blocks
