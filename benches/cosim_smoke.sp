* cosim_smoke: gsc_ctrl in ngspice through d_cosim (Verilator), the smoke test of the wrapper.
* refo at 250 MHz (rises at 1 ns + 4 ns*k, falls 2 ns later). rst_n falls at 0.5 ns (an
* asynchronous reset needs its falling edge: Verilator starts every flop at 0) and rises at
* 6 ns. The register port writes VREG_WAIT (9) = 4 on refo's fall at 11 ns and CTRL (2) = 3
* (enable, band_ovr: no band search) on the fall at 15 ns, with N at its reset value 12.2.
* vreg_en then rises on the fall at 19 ns, ring_en VREG_WAIT = 4 periods later (35 ns), the
* accumulator steps on each fall from 39 ns on, and pump_en rises 16 periods after ring_en
* (99 ns). Expected (sel, code) on the rising edges at 37, 41, 45, 49, 53, 57 ns:
* (0,0) (2,51) (4,102) (5,26), the review's sequence, then (5,77) (6,0): cmpq is tied low, so
* the phase acquisition's first decision (rtl/gsc_phacq.sv, fall 4 of the blanking, 51 ns)
* reads "early" and adds 1/4 cycle to psi. Needs ./gsc_cosim.so (benches/cosim_smoke.sh).

* ---- analog stimulus, rail levels 0 / 0.7 V
Vrefo vrefo 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
Vrst  vrst  0 pwl(0 0.7 0.5n 0.7 0.52n 0 6n 0 6.02n 0.7)
Vwe   vwe   0 pwl(0 0 8n 0 8.02n 0.7 16n 0.7 16.02n 0)
* the bits that differ between the two writes: 9 = 1001 / 4 = 0100, then 2 = 0010 / 3 = 0011
Va3   va3   0 pwl(0 0.7 13n 0.7 13.02n 0)
Va1   va1   0 pwl(0 0 13n 0 13.02n 0.7)
Va0   va0   0 pwl(0 0.7 13n 0.7 13.02n 0)
Vd2   vd2   0 pwl(0 0.7 13n 0.7 13.02n 0)
Vd1   vd1   0 pwl(0 0 13n 0 13.02n 0.7)
Vd0   vd0   0 pwl(0 0 13n 0 13.02n 0.7)
Vlo   vlo   0 0

* ---- into the logic domain; explicit 10 ps delays (XSPICE defaults to 1 ns)
Abr_in [vrefo vrst vwe vlo va3 va1 va0 vd2 vd1 vd0] [refo rst_n we lo a3 a1 a0 d2 d1 d0]
+       bridge_in
.model bridge_in adc_bridge(in_low=0.34 in_high=0.36 rise_delay=10p fall_delay=10p)

* ---- the logic: din[24:0] = refo rst_n cmpq div16 reg_we reg_addr[3:0] reg_wdata[15:0],
* first node listed = MSB. dout[38:0] = sel, code, gain, band, ofs, pgain, pump_en, fup, fdn,
* preset, ring_en, vreg_en, lock, lol.
Adut [refo rst_n lo lo we  a3 lo a1 a0
+     lo lo lo lo lo lo lo lo lo lo lo lo lo d2 d1 d0]
+    [sel2 sel1 sel0 code6 code5 code4 code3 code2 code1 code0
+     gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 band4 band3 band2 band1 band0
+     ofs4 ofs3 ofs2 ofs1 ofs0 pgain2 pgain1 pgain0 pump_en fup fdn preset ring_en vreg_en
+     lock lol] dut
.model dut d_cosim simulation="./gsc_cosim" delay=10p

* ---- back to rail levels
Abr_out [sel2 sel1 sel0 code6 code5 code4 code3 code2 code1 code0 ring_en vreg_en pump_en
+        pgain2 pgain1 pgain0]
+       [s2 s1 s0 c6 c5 c4 c3 c2 c1 c0 aring avreg apump p2 p1 p0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)

* sel and code as numbers (volts = value)
Bsel  selv  0 v = (4*v(s2) + 2*v(s1) + v(s0))/0.7
Bcode codev 0 v = (64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/0.7
Bpg   pgv   0 v = (4*v(p2) + 2*v(p1) + v(p0))/0.7

.tran 10p 105n 0 20p

* sampled 0.5 ns after each rising edge of refo from the one after ring_en rises
.meas tran sel_0  find v(selv)  at=37.5n
.meas tran code_0 find v(codev) at=37.5n
.meas tran sel_1  find v(selv)  at=41.5n
.meas tran code_1 find v(codev) at=41.5n
.meas tran sel_2  find v(selv)  at=45.5n
.meas tran code_2 find v(codev) at=45.5n
.meas tran sel_3  find v(selv)  at=49.5n
.meas tran code_3 find v(codev) at=49.5n
.meas tran sel_4  find v(selv)  at=53.5n
.meas tran code_4 find v(codev) at=53.5n
.meas tran sel_5  find v(selv)  at=57.5n
.meas tran code_5 find v(codev) at=57.5n
* pgain at its reset value 4 (PGAIN, address 8)
.meas tran pgain_0 find v(pgv) at=37.5n
* sequencer edges (s): vreg_en at 19 ns, ring_en at 35 ns, pump_en at 99 ns, each +10 ps
.meas tran t_vreg when v(avreg)=0.35 rise=1
.meas tran t_ring when v(aring)=0.35 rise=1
.meas tran t_pump when v(apump)=0.35 rise=1
.end
