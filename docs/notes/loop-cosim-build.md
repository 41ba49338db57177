# The logic's d_cosim build took ngspice's unpatched shim in a folder named loop*

Seen: `SIGNOFF_CORNER=tt python3 benches/loop.py --rundir build/lead/loopA ...`, 2026-12-20,
four times (also build/lead/loopB and build/lead/loopZ): benches/cosim_smoke.sh --build
refused the library, because its build log compiled verilator_shim.cpp from
/usr/local/share/ngspice/scripts/src rather than the patched copy (outputs above bit 31 read
right only with it: docs/notes/rtl-cosim-shim-64bit.md). The same command with the run folder
named build/lead/t4 or t5 passed, every time.

Cause: the build folder's .spiceinit put the patched copy first on ngspice's sourcepath by
its absolute path; from a folder whose path held a name starting with "loop" ngspice did not
take that entry (how ngspice's command parser reads the word was not traced further).

Fix: the .spiceinit names the copy relative to the build folder (`./shim`), from which
vlnggen scans the sourcepath; the build's check now looks for the patched shim on the
compile line of verilator_shim.o. Runs after the fix: build/lead/loopZ (loop deck built and
started), `bash benches/cosim_smoke.sh` (cosim_smoke_failures = 0).
