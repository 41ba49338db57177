* Ideal phase mux: mp = ph_sel, mn = ph_(sel+4 mod 8).
.subckt pmux vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 mp mn
Bs s 0 V = 4*u(V(sel2)-0.35) + 2*u(V(sel1)-0.35) + u(V(sel0)-0.35)
Bmp mp vss V = (abs(V(s)-0)<0.5)*V(ph0) + (abs(V(s)-1)<0.5)*V(ph1) + (abs(V(s)-2)<0.5)*V(ph2)
+ + (abs(V(s)-3)<0.5)*V(ph3) + (abs(V(s)-4)<0.5)*V(ph4) + (abs(V(s)-5)<0.5)*V(ph5)
+ + (abs(V(s)-6)<0.5)*V(ph6) + (abs(V(s)-7)<0.5)*V(ph7)
Bmn mn vss V = (abs(V(s)-0)<0.5)*V(ph4) + (abs(V(s)-1)<0.5)*V(ph5) + (abs(V(s)-2)<0.5)*V(ph6)
+ + (abs(V(s)-3)<0.5)*V(ph7) + (abs(V(s)-4)<0.5)*V(ph0) + (abs(V(s)-5)<0.5)*V(ph1)
+ + (abs(V(s)-6)<0.5)*V(ph2) + (abs(V(s)-7)<0.5)*V(ph3)
.ends pmux
