# globalsampleclock: the sampling-clock PLL.
#   make loop   the main job: the closed transistor loop at tt (N = 12.2), through signoff
#   make test   the tests: the whole sign-off run, then the project's own tests
#   make logic  the logic's testbench alone;  make cosim  the d_cosim smoke test;
#   make bench B=vco  one bench at tt
JOBS   ?= $(shell nproc)
CONFIG := signoff/pll.toml
B      ?= vco
CORNER ?= tt

.PHONY: loop test signoff own logic cosim bench lock clean

loop:
	signoff sim $(CONFIG) loop --corner tt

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
