# ring + vreg: the standby dummy was a resistor (review R14)

Seen: review R14 (clean-clone vco runs, 2026-12-20): at every wake vreg stepped
0.5400 -> 0.5358 V in 50 ns at ss_cold and 0.5425 -> 0.5481 V at ff_hot and recovered in
0.5 to 1.3 us. Reproduced with ring.sp on an ideal vreg of 0.537 V, band 20, vtune 0.30 V
(build/regulator/dummy/d.py, five corners): the held ring draws 0.4 mA, the running one
2.5 to 3.0 mA, and the 212 ohm dummy in vreg.sp (Rdum, set at tt) missed the difference by
+0.3 mA at ss_hot, +0.6 mA at ff_hot and -0.2 mA at the cold corners.

Cause: the ring's current is the sink's Vgs/R law, which moves ~20 % over the corners; a
resistor draws vreg/R, which does not.

Fix: the dummy is a replica of the sink in ring.sp, on the sink's own gate g: Ndk (the sink's
fins times 0.92) behind Ndc, a replica of the cascode on its own replica bias vcd (Ncpd, Ncbd,
like Ncp/Ncb), which Npdd pulls to 0 while ring_en is high. The replica's drain sits where the
sink's does (dd 98 .. 161 mV against sd 97 .. 127 mV), so it follows the same law; 0.92 takes
off the ~0.2 mA that the held ring draws elsewhere. A first cut switched the replica with a
gate at vreg: its drain then moved with process (dd 85 mV at ss_hot, 157 mV at ff_hot) and the
match was -7.5 .. +5.4 %. Rdum and its switch left vreg.sp; vreg keeps its ring_en port.

Result (ideal vreg, 2026-12-20, d.py): held against running current -1.6 % tt, 0.0 ss_hot,
-3.3 ss_cold, -2.2 ff_cold, +1.0 % ff_hot with 7080 fins; 7170 fins (committed) moves each
by about +1.3 %. The wake's vreg step with the real regulator: benches/wake.py.
