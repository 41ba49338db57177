# detector gain and offset (review R12, R13): attempts

Target: Kpd*R*Kvco within +-20 % over the corners and centred (bandwidth 8 to 16 MHz, peaking
<= 2 dB, exact sampled loop); the pump's null and the comparator's threshold together over
vtune 0.15 to 0.45 V. All runs `python3 benches/detector.py DIR --blocks SNAPSHOT [--op ...]`,
ring and vreg from commit 49bce5d, 2026-12-20.

1. Committed blocks, tt: stopped after 11 CPU minutes of the characteristic to free a core
   (no figure). The review's loop waveforms stand: 0.31 V/rad ss_hot, 0.55-0.85 V/rad tt.
2. pmux RC output (1.5 kohm into 78 fF hold), pump with cascoded copies, Rdeg 8 kohm, tails
   halved, pulse 183 ps (Rtc 130 kohm), tt (build/detector/tt2): Kpd 0.72 uA/rad, 3.9 MHz of
   Kpd*R*Kvco, 5.8 MHz and 2.0 dB. Charge per volt ~14 fC/V against ~22 from the DC gm: the
   pump's output is still rising through the first part of the pulse.
3. As 2 with the pulse at ~300 ps (Rtc 190 kohm), now in blocks/:
   tt (build/detector/tt3): Kpd 1.371 uA/rad, Kvco 544 MHz/V, 7.46 MHz, 10.7 MHz, 1.30 dB;
   null +27.3 / -0.1 / -19.1 mV, gap 1.6 mV. Met at tt.
   ss_hot (build/detector/ss_hot): Kpd 0.620 uA/rad, Kvco 521 MHz/V, 2.74 MHz, 4.3 MHz,
   2.58 dB; null +132.6 / +20.2 / -85.0 mV, gap 75 mV. Failed: pump headroom at 0.665 V, 125 C
   (docs/notes/detector-loop-gain.md).
   ff_hot (build/detector/ff_hot2): Kpd 1.492 uA/rad, Kvco 658 MHz/V, 8.35 MHz, 12.1 MHz,
   1.51 dB; null +99.3 / +0.5 / -43.5 mV, trim -100 .. +100 mV (6.5 mV steps), gap 3.6 mV
   (code 31, at the trim's end). Bandwidth met; null inside the trim only just.
   ff_cold: characteristic stopped ("timestep too small" in vreg at 2.95 ns, 4 ps step).
   ss_cold: no figure; the ring's operating point fails in find_band (review R16).
