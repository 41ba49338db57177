* Ideal ring: f = fc(band) + kv*(vtune - 0.30), eight sine phases 41 ps apart at 3.05 GHz,
* with the transistor ring's tuning gain, mid-level and swing at tt (benches/vco.py, 2026-12-20);
* a sixteenth of a cycle of offset keeps every phase off mid-rail in the operating point
.subckt ring vreg vss vtune band4 band3 band2 band1 band0 ring_en refo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ f0=3.05e9 fstep=60e6 kv=520e6 amp=0.19 mid=0.36
Bband bandv 0 V = 16*u(V(band4)-0.35) + 8*u(V(band3)-0.35) + 4*u(V(band2)-0.35)
+ + 2*u(V(band1)-0.35) + u(V(band0)-0.35)
* phase deviation from f0*time, in cycles, on a 1 nF integrator fed (f - f0) * 1 nA/Hz;
* u(time) keeps it at zero in the operating point
Bdev 0 dphi I = 1e-9 * u(time - 1e-15) * (fstep*(V(bandv) - 16) + kv*(V(vtune) - 0.30))
Cdev dphi 0 1n
Rdev dphi 0 1e15
Bp0 ph0 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 0/8 + 1/16))
Bp1 ph1 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 1/8 + 1/16))
Bp2 ph2 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 2/8 + 1/16))
Bp3 ph3 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 3/8 + 1/16))
Bp4 ph4 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 4/8 + 1/16))
Bp5 ph5 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 5/8 + 1/16))
Bp6 ph6 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 6/8 + 1/16))
Bp7 ph7 0 V = mid + amp*sin(2*pi*(f0*time + V(dphi) - 7/8 + 1/16))
.ends ring
