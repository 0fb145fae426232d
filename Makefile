# zapquadclock: the project's commands.
#   make lock   the main job: the loop bench at tt (settling run to lock, the
#               whole core ten cycles in lock), with the settling run's plot
#   make test   the tests, then signoff (PASS or OPEN), then the pending list
#   make sim BENCH=osc CORNER=tt   one bench at one corner while designing
#   make model  the model bench at tt (fits, lock from reset at x14/16/18)
#   make path   the cancellation path bench at tt (operating point, gain, enable step)
#   make ripple the ripple bench at tt (5 mV at 100 MHz on vddring; its floor, the tap's
#               residual after its line and sine, from the same run)
#   make ripple-off  the ripple bench with cancel_en = 0 in its main run at tt, ss and ff, side
#               by side (no row judges it; its pp_i_off_ps is recorded in the datasheet)
#   make table  the VGA gain table from the model (model/vga_table.py into rtl/zq_regs.sv)
#   make logic  the logic's reset test and self-checking bench (Icarus)
#   make flow   the logic's OpenROAD flow and DRC deck (the flow bench)
#   make gl     the flow's gate-level netlist through the logic's benches
PY      ?= python3
CORNER  ?= tt
BENCH   ?= loop
CONFIG  := signoff/zapquadclock.toml

.PHONY: setup lock test pytest signoff pending sim osc plots model path ripple ripple-off table logic flow gl clean

# Python packages the benches, model and tests import (ngspice, signoff and
# the ASAP7 kit come with the machine).
setup:
	$(PY) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

lock: setup
	$(PY) benches/loop.py --corner tt --plot docs/plots/lock_tt.png

pytest: setup
	$(PY) -m pytest -q tests

# signoff's last line is its verdict; only PASS and OPEN (every miss on
# signoff/pending) let the tests pass.
signoff:
	@command -v signoff >/dev/null || { echo "signoff: command not found"; exit 1; }
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff verdict not PASS or OPEN"; exit 1;; esac

pending:
	@echo "---- signoff/pending: every row, cell and fault not met or not built yet"
	@cat signoff/pending

test: pytest
	@mkdir -p build
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the tuning-curve plot at tt (osc bench)
plots: setup
	$(PY) benches/osc.py --corner tt --plot docs/plots/tuning_tt.png

model: setup
	$(PY) benches/model.py --corner tt

path: setup
	$(PY) benches/path.py --corner tt

ripple: setup
	$(PY) benches/ripple.py --corner tt

ripple-off: setup
	mkdir -p runs; pids=""; for c in tt ss ff; do \
	  $(PY) benches/ripple.py --corner $$c --off > runs/ripple-off-$$c.txt 2> runs/ripple-off-$$c.log & pids="$$pids $$!"; \
	done; rc=0; for p in $$pids; do wait $$p || rc=1; done; exit $$rc

table:
	$(PY) model/vga_table.py

logic:
	$(PY) benches/logic.py

# the logic's OpenROAD flow with the platform's DRC deck (the flow bench)
flow:
	$(PY) benches/flow.py --deck

# the flow's routed netlist through the logic's reset test and self-checking
# bench in Icarus with the ASAP7 cells' Verilog models (once, by hand)
GL_NETLIST := build/flow/results/asap7/zq_logic/base/6_final.v
$(GL_NETLIST):
	$(PY) benches/flow.py
gl: $(GL_NETLIST)
	$(PY) benches/logic.py --gates $(GL_NETLIST)

clean:
	rm -rf runs build
