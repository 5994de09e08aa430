# bamvale-muldiv
CONFIG := signoff/muldiv.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: typical corners mismatch test pytest signoff squarer

typical:
	mkdir -p build
	signoff sim $(CONFIG) grid --corner tt | tee build/typical.log
	@awk -F'err_pct=' '/^grid tt/ { if ($$2 + 0 > worst) worst = $$2 + 0; found = 1 } \
	  END { if (!found) { print "no grid figure"; exit 1 } printf "worst grid error at tt: %.3f %% FS\n", worst }' build/typical.log

squarer:
	signoff sim $(CONFIG) squarer --corner tt

corners:
	signoff sim $(CONFIG) grid zero psrr step idd loop squarer

mismatch:
	signoff sim $(CONFIG) mc --samples 100

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff
