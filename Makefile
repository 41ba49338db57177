# globalsampleclock: the sampling-clock PLL.
#   make loop   the main job: the model, then the closed transistor loop at tt (N = 12.2) with two
#               phase steps (~50 min)
#   make test   the tests: the whole sign-off run, then the project's own tests
#   make logic  the logic's testbench alone;  make cosim  the d_cosim smoke test;
#   make bench B=vco  one bench at tt
JOBS   ?= $(shell nproc)
CONFIG := signoff/pll.toml
B      ?= vco
CORNER ?= tt

.PHONY: loop test signoff own logic cosim bench lock clean

# The loop bench by hand at tt, as under signoff: the model's stages and power-on, then the
# transistor loop from its locked state with the two phase steps (~394 ns); about 50 minutes
# on one core. Its run folder keeps the waveforms (out.txt, vtune.txt, samp.txt, tie.txt,
# steps.txt, ctl.vcd); docs/plots/make_plots.py --loop draws the lock plot. Python with numpy
# and scipy from requirements.txt, in build/venv (as .ci/run makes it).
PY := build/venv/bin/python
build/venv/.installed: requirements.txt
	python3 -m venv build/venv && $(PY) -m pip install -q -r requirements.txt && touch $@

loop: build/venv/.installed
	SIGNOFF_CORNER=tt $(PY) benches/loop.py --timeout-min 150 --rundir build/loop/tt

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
