# bamvale-muldiv
CONFIG := signoff/muldiv.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: typical corners mismatch test pytest signoff squarer layout extract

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

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/muldiv_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep "size:" build/layout/magic.log
	@test -s build/layout/muldiv_core.gds

extract: layout
	signoff extract signoff/muldiv_core.toml muldiv_core

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff
