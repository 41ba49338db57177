* Ideal sampler: tracks mp/mn while refd is low, holds on 50 fF when refd rises; cclk 30 ps
* after refd; pulse of about 100 ps starting 40 ps after refd, from two RC delays.
.subckt sspd vdd vss mp mn refd vsp vsn pulse cclk
Bnr nr 0 V = V(vdd) - V(refd)
Sp mp vsp nr 0 swt
Sn mn vsn nr 0 swt
Chp vsp 0 50f
Chn vsn 0 50f
.model swt sw vt=0.35 vh=0.01 ron=200 roff=1e13
Ra refd da 1k
Ca da 0 43f
Rb refd db 1k
Cb db 0 200f
Bc cclk vss V = V(vdd) * (0.5 + 0.5*tanh((V(da) - 0.35)/0.01))
Bq pulse vss V = V(vdd) * (0.5 + 0.5*tanh((V(da) - 0.35)/0.01)) * (0.5 - 0.5*tanh((V(db) - 0.35)/0.01))
.ends sspd
