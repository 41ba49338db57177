# The flow bench overran its 20 minutes under signoff

Seen: the clean-clone sign-off run of 2026-12-20 (started 18:01, commit 3699a36): the flow
bench started at 18:43:45 and its log stopped at 19:03:10 in detailed routing (60 %), when the
bench's `minutes = 20` ran out; flow.sh had printed "building ... with 1 cores".

Cause: flow.sh took its thread count from `nproc`, which under signoff's run gives one core;
the whole logic (526 + 16 flip-flops, 659 um2, about 400 hold buffers) routes in 14 minutes on
four threads of a loaded machine (docs/notes/rtl-rdata-mux-timing.md) and far longer on one.
The bench's 20 minutes dated from the first logic (87 flip-flops, 6.5 minutes).

Fix: flow.sh runs four threads (or all the machine has, if fewer) unless NUM_CORES is given,
as in the run that measured the flow rows, and the flow bench may take 60 minutes
(signoff/pll.toml). The flow's own time stays open against the architecture's 15 minutes
(signoff/pending, logic-time).
