# globalsampleclock: the sampling-clock PLL.
#   make loop   the main job: the closed transistor loop at tt (N = 12.2), by hand (~2 h)
#   make test   the tests: the whole sign-off run, then the project's own tests
#   make logic  the logic's testbench alone;  make cosim  the d_cosim smoke test;
#   make bench B=vco  one bench at tt
JOBS   ?= $(shell nproc)
CONFIG := signoff/pll.toml
B      ?= vco
CORNER ?= tt

.PHONY: loop test signoff own logic cosim bench lock clean

# The loop bench by hand at tt (outside signoff, whose run stops it at 35 minutes of ngspice
# for CI's time: benches/loop.py, SIM_TIMEOUT_MIN); about two hours on one core.
loop:
	SIGNOFF_CORNER=tt python3 benches/loop.py --timeout-min 150 --rundir build/loop/tt

test: signoff own

signoff: lock
	signoff run -j $(JOBS) $(CONFIG)

lock:
	signoff lock

own:
	python3 -m pytest -q tests

logic:
	bash benches/logic.sh

cosim:
	bash benches/cosim_smoke.sh

bench:
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

clean:
	rm -rf build spec
