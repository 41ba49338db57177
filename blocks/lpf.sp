* lpf: passive loop filter and band-search preset.
*   vtune -- R 10 kohm -- n1 -- C1 10.6 pF -- vss, and C2 0.44 pF from vtune to vss (review R3:
*   zero ~1.5 MHz, C2 ~ C1/24), all ideal and scaled by rscale/cscale.
*   Preset (rail-level, high = preset): drives vtune to 0.30 V from an ideal divider of vreg
*   (0.30/0.55 of vreg, Thevenin 20 kohm) through a T-switch of two NMOS (gate = preset).
*   Their middle node mid is held at vtune by a unity-gain OTA on vreg whenever preset is low
*   (review R7), so the switch on vtune sees ~0 V; with preset high, vtune follows the divider
*   and the OTA, whose input is vtune and output is mid, agrees with it.
*   Settling of the preset: (20 k + ~6 k of switches + 10 k) x 10.6 pF ~ 0.4 us to 1/e.
* The block runs on vreg (~0.55 V): the NMOS switches see a 0.7 V gate from the logic.
* Ports: vreg vss preset vtune
.subckt lpf vreg vss preset vtune

R1 vtune n1 {10k*rscale}
C1 n1 vss {10.6p*cscale}
C2 vtune vss {0.44p*cscale}

* Preset level: 0.30 V at vreg = 0.55 V; 20 kohm Thevenin, 6.8 uA from vreg always.
Rp1 vreg vp {36.7k*rscale}
Rp2 vp vss {44k*rscale}
* T-switch: 1 fin each (~3 kohm at 0.4 V of gate drive). The vtune side is a single 42 nm fin:
* its GIDL (~2 pA at ff_hot, vtune 0.45 V) and its subthreshold current with mid - vtune held
* near 0 (~0.7 pA per mV at vtune 0.15 V) are the block's leakage into vtune.
Nsa vp preset mid vss nmos_lvt nfin=1 l=21n
Nsb mid preset vtune vss nmos_lvt nfin=1 l=42n

* Holder: 5-transistor OTA from vreg, 84 nm PMOS pair (+ vtune, - mid) near weak inversion,
* 4-fin 42 nm mirror, ideal 300 kohm tail (~0.6 uA). It only supplies the outer switch's
* leakage (up to ~50 pA at ff_hot), which moves mid by < 1 mV; speed is not needed. The pair
* keeps working to vtune ~0.35 V on 0.55 V; above that the tail starves, but there the inner
* switch is held off by Vgs < -0.3 V and its leakage does not depend on mid.
Rot vreg ct {300k*rscale}
Noa1 oa vtune ct vreg pmos_lvt nfin=2 l=84n
Noa2 mid mid ct vreg pmos_lvt nfin=2 l=84n
Noa3 oa oa vss vss nmos_lvt nfin=4 l=42n
Noa4 mid oa vss vss nmos_lvt nfin=4 l=42n

* Wire load of every net the block drives (vtune is held here).
Cw_vtune vtune 0 {0.15f*wirex}
Cw_n1 n1 0 {0.15f*wirex}
Cw_vp vp 0 {0.15f*wirex}
Cw_mid mid 0 {0.15f*wirex}
Cw_ct ct 0 {0.15f*wirex}
Cw_oa oa 0 {0.15f*wirex}
.ends lpf
