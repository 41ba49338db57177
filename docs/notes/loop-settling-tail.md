# loop bench: tt just missed the 10 ppm test at 256 ns

Seen: `signoff sim signoff/pll.toml loop --corner tt` with the bench at 256 ns (ended
2026-12-21 18:49): locked = 0 with the lock flag up and the TIE's spread 0.160 ps, on a
frequency error of -10.24 ppm (edge counts over the last 16 periods) against the 10 ppm test;
the same run at wirex = 2 read -9.31 ppm and passed.

Cause: not a pattern of the fractional sequence (a least-squares slope over the same edges
gave -9.9 ppm, over 20 periods -10.6). The ring starts 0.018 % above the vco bench's
frequency at the same vtune, so the filter's integrating node has to take up ~1.5 mV; it does
so with a time constant of some 200 to 300 ns. From `make loop` (0.4 us, build/loop/tt): -10.2
ppm at 256 ns, -8.1 at 288, -7.4 at 320, -3.8 at 400.

Fix: the bench's run length (TSTOP) is 320 ns, sized from that settling; the 10 ppm test and
the 16-period window are unchanged. Clean-clone sign-off run of 2026-12-21 19:03: tt -7.37 ppm,
locked. The lever that would remove the tail is the start from the model's locked state
(vtune and the filter's nodes), not built yet (review-R22 in signoff/pending).
