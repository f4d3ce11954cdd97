* Bias current from vbg over rppd
.subckt leywake_bias AVDD AVSS en enb g pb dd

* Set pb with a PMOS diode, 6 uA
xmpd pb pb AVDD AVDD sg13_hv_pmos w=12u l=2u ng=2 ad=4.8p as=4.8p pd=25.6u ps=25.6u

* Feed the core's array dummies, 0.5 uA, off with pb while en is low
xmdd dd pb AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u ; a twelfth of xmpd

* Follow g with Mf, matched to Mr
xmf pb g sf AVSS sg13_hv_nmos w=4.8u l=1u ng=1 ad=1.92p as=1.92p pd=10.4u ps=10.4u

* Load Mf with 16 core units, vbg / 197 kOhm
xrb_1 sf rb_1 AVSS rppd w=0.5u l=24u
xrb_2 rb_1 rb_2 AVSS rppd w=0.5u l=24u
xrb_3 rb_2 rb_3 AVSS rppd w=0.5u l=24u
xrb_4 rb_3 rb_4 AVSS rppd w=0.5u l=24u
xrb_5 rb_4 rb_5 AVSS rppd w=0.5u l=24u
xrb_6 rb_5 rb_6 AVSS rppd w=0.5u l=24u
xrb_7 rb_6 rb_7 AVSS rppd w=0.5u l=24u
xrb_8 rb_7 rb_8 AVSS rppd w=0.5u l=24u
xrb_9 rb_8 rb_9 AVSS rppd w=0.5u l=24u
xrb_10 rb_9 rb_10 AVSS rppd w=0.5u l=24u
xrb_11 rb_10 rb_11 AVSS rppd w=0.5u l=24u
xrb_12 rb_11 rb_12 AVSS rppd w=0.5u l=24u
xrb_13 rb_12 rb_13 AVSS rppd w=0.5u l=24u
xrb_14 rb_13 rb_14 AVSS rppd w=0.5u l=24u
xrb_15 rb_14 rb_15 AVSS rppd w=0.5u l=24u
xrb_16 rb_15 rs AVSS rppd w=0.5u l=24u
xmen rs en AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* Hold pb at AVDD and g at AVSS while en is low
xmoff pb en AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmgoff g enb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
.ends leywake_bias
