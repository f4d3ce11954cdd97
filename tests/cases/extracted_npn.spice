* leywake_core, extracted by Magic
.subckt leywake_core AVDD AVSS vbg dd
X0 AVSS AVSS AVSS rppd l=24u w=0.5u b=0
X1 c1 vb e AVSS npn13g2 nx=1
X2 dd dd AVSS AVSS npn13g2 nx=1
X3 n1 g c1 AVSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
C0 AVSS c1 1.2e-15
.ends
