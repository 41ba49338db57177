# globalsampleclock: the sampling-clock PLL.
#   make loop   the main job: the closed transistor loop at tt (N = 12.2), 0.4 us (~40 min)
#   make test   the tests: the whole sign-off run, then the project's own tests
#   make logic  the logic's testbench alone;  make cosim  the d_cosim smoke test;
#   make bench B=vco  one bench at tt
JOBS   ?= $(shell nproc)
CONFIG := signoff/pll.toml
B      ?= vco
CORNER ?= tt

.PHONY: loop test signoff own logic cosim bench lock clean

# The loop bench by hand at tt, longer than under signoff (0.256 us there): 0.4 us, the last
# 0.1 us judged; about 40 minutes on one core. Its run folder keeps the waveforms (out.txt,
# vtune.txt, samp.txt, tie.txt, ctl.vcd); docs/plots/make_plots.py --loop draws the lock plot.
loop:
	SIGNOFF_CORNER=tt python3 benches/loop.py --tstop 400e-9 --window 100e-9 --timeout-min 150 \
	  --rundir build/loop/tt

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
