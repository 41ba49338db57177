* Ideal pulsed transconductance pump: sinks gm*(vsp - vsn) from vtune during pulse and pump_en;
* helper currents of 5 uA on fup/fdn.
.subckt sscp vdd vss vsp vsn pulse pump_en fup fdn vtune gm=240u ihelp=5u
Bp vtune 0 I = gm*(V(vsp) - V(vsn)) * u(V(pulse) - 0.35) * u(V(pump_en) - 0.35)
+ - ihelp*u(V(fup) - 0.35) + ihelp*u(V(fdn) - 0.35)
.ends sscp
