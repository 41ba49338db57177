* Ideal constant-slope DTC: a 1 mV/ps ramp starts at refo's rising edge and refd rises when it
* crosses d0 + FS(gain)*code/128, FS = 34 ps + 46 ps*gain/255; the ramp resets while refo is low.
.subckt dtc vdd vss refo code6 code5 code4 code3 code2 code1 code0
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 refd d0=20
Bc codev 0 V = 64*u(V(code6)-0.35) + 32*u(V(code5)-0.35) + 16*u(V(code4)-0.35)
+ + 8*u(V(code3)-0.35) + 4*u(V(code2)-0.35) + 2*u(V(code1)-0.35) + u(V(code0)-0.35)
Bg gainv 0 V = 128*u(V(gain7)-0.35) + 64*u(V(gain6)-0.35) + 32*u(V(gain5)-0.35)
+ + 16*u(V(gain4)-0.35) + 8*u(V(gain3)-0.35) + 4*u(V(gain2)-0.35) + 2*u(V(gain1)-0.35)
+ + u(V(gain0)-0.35)
Bup 0 ramp I = 1e-3 * (0.5 + 0.5*tanh((V(refo) - 0.35)/0.01))
Bdn ramp 0 I = 1e-2 * V(ramp) * (0.5 - 0.5*tanh((V(refo) - 0.35)/0.01))
Cr ramp 0 1p
* threshold in volts: 1 mV per ps of delay
Bth th 0 V = 1e-3 * (d0 + (34 + 46*V(gainv)/255) * V(codev)/128)
Bo refd vss V = V(vdd) * (0.5 + 0.5*tanh((V(ramp) - V(th))/0.002))
.ends dtc
