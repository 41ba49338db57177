# model: the pump's offset keeps the loop from acquiring at power-on, and the helper rings

Seen 2026-12-20, tt, with the model bench (`python3 benches/model.py --reuse` on parameters of
the committed blocks of HEAD, the real logic of rtl/ as it stood at 15:50): from power-on the
logic's band search ends on the right bands (7, 21, 29 for N = 9.6, 12.2, 14.4, from 0.3 V),
but at N = 12.2 and 14.4 the loop never locks: from entering RUN, vtune is dragged down, the
helper pumps up for whole 128-period windows (5.3 uA, 0.25 V and ~130 MHz a window), overshoots,
pumps down, and vtune swings between the rails while the helper steps the band (21 to 25);
the lock flag never rises and the range assertion fires 8000 to 10000 times a run.

Cause. The detector characteristic benched through the real ring, pmux, sspd, cmp and sscp
(the model bench's own deck, 64 sampled phases) has a mean charge of +0.35 fC a period over
the VCO cycle: the pump sinks 86 nA on average while the phase slips, and its charge is zero
at a held difference of about -0.1 V, not at 0 (review R13's offset). Out of lock nothing but
the helper opposes that drift, and the helper's charge per decision is a hundred times what
the detector's pull-in can take over.

Check in the model (same parameters, one change each, power-on at N = 12.2):
- the characteristic's charge less its mean (the pump's null moved to its mean): the loop
  pulls in by itself from the band search's 13 MHz without the helper ever engaging, the LMS
  trims the DTC gain to 132 (the dtc bench's own trim at 3.05 GHz is 132), the offset loop
  settles at 23, and lock rises near 40 us and stays;
- the helper current divided by 128 alone: the 86 nA drift wins, vtune rails at 0 V.

Fix: review R13's (the pump balanced at zero input over vtune, the offset trim acting on the
pump's null), for the detector's designer. For the logic: the helper's charge per window (5.3
uA for 512 ns) is best sized against the frequency it may move in one decision (a few MHz, the
detector's pull-in), e.g. by pumping one period of each window; the model rechecks it when
the pump's offset is gone.

Later run (the model bench on the working tree's blocks at 16:00, detector.py's characteristic,
build/model/full_<c>): at tt the characteristic's mean charge is only +0.07 fC a period
(17 nA), and N = 12.2 now phase-locks from power-on (vtune 0.354 V, no range firing), but the
offset loop runs to its rail (ofs 0) and the lock flag never rises; at N = 14.4 the search
takes band 30, the helper swings vtune from rail to rail (0 to 0.70 V in about two windows)
and steps to band 29, and the range assertion fires 8122 times. At ss_hot the mean charge is
-1.06 fC (-265 nA) and N = 9.6 and 12.2 rail the same way. So the helper's step per window is
a fault of its own, beside the pump's offset.
