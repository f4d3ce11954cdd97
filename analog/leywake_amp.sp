* Reference loop error amplifier
.subckt leywake_amp AVDD AVSS en enb pb n1 n2 o1 vbg

* Copy pb into the NMOS diode, 2 uA
xmpc1 pc1 pb AVDD AVDD sg13_hv_pmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmpc2 nb enb pc1 AVDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmnd nb nb AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmnoff nb enb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Set the tail, 8 uA
xmt tail nb AVSS AVSS sg13_hv_nmos w=8u l=2u ng=4 ad=3.2p as=3.2p pd=19.2u ps=19.2u

* Sense n1, n2 with a large pair for a low offset
* The drains sit 0.3 V below AVDD on the folding resistors, so the pair keeps
* its gain with n1 and n2 at AVDD and a half-on core cannot hold the loop.
xm1 f1 n1 s1 AVSS sg13_hv_nmos w=40u l=4u ng=4 ad=16p as=16p pd=83.2u ps=83.2u
xm2 f2 n2 s2 AVSS sg13_hv_nmos w=40u l=4u ng=4 ad=16p as=16p pd=83.2u ps=83.2u

* Degenerate the pair, 75 kOhm a side
xrs1a s1 s1a AVSS rppd w=1u l=72u
xrs1b s1a s1b AVSS rppd w=1u l=72u
xrs1c s1b s1c AVSS rppd w=1u l=72u
xrs1d s1c tail AVSS rppd w=1u l=72u
xrs2a s2 s2a AVSS rppd w=1u l=72u
xrs2b s2a s2b AVSS rppd w=1u l=72u
xrs2c s2b s2c AVSS rppd w=1u l=72u
xrs2d s2c tail AVSS rppd w=1u l=72u

* Fold into 33 kOhm, 9 uA a side
xrf1 AVDD f1 AVSS rppd w=1u l=128u
xrf2 AVDD f2 AVSS rppd w=1u l=128u

* Set the folding drop, 1 uA into 300 kOhm and a copy of the cascodes
xrp AVDD fr AVSS rppd w=0.5u l=577u
xmcd pc pc fr AVDD sg13_hv_pmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmcs pc nb AVSS AVSS sg13_hv_nmos w=1u l=2u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Cascode the folded branches, 5 uA each, five copies of the replica
xmc1 o1 pc f1 AVDD sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
xmc2 d pc f2 AVDD sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u

* Mirror into o1 with a cascode biased by 60 kOhm
* The diode side drops 0.3 V across rx, which keeps the lower pair saturated.
xrx d dl AVSS rppd w=0.5u l=115u
xmk1 o1 d b1 AVSS sg13_hv_nmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
xmk2 dl d b2 AVSS sg13_hv_nmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u

* Size the lower pair at 14 by 11 um
* Its mismatch sets the amplifier's offset, which tilts the trimmed temperature coefficient.
xm3 b1 dl AVSS AVSS sg13_hv_nmos w=14u l=11u ng=2 ad=5.6p as=5.6p pd=29.6u ps=29.6u
xm4 b2 dl AVSS AVSS sg13_hv_nmos w=14u l=11u ng=2 ad=5.6p as=5.6p pd=29.6u ps=29.6u

* Drive vbg, 10 uA up and 12 uA down
* At balance M5 and the 5 uA from Mr feed the sink and the 3 uA divider.
xm5 vbg o1 s5 AVDD sg13_hv_pmos w=20u l=16u ng=4 ad=8p as=8p pd=43.2u ps=43.2u
xm6 vbg nb AVSS AVSS sg13_hv_nmos w=12u l=2u ng=6 ad=4.8p as=4.8p pd=28.8u ps=28.8u

* Limit M5 to 15 uA, 1.5 times its working current
* While the core is low the start-up pulls o1 down, and M5 would otherwise
* charge vbg far past 1.2 V before the amplifier takes over.
xm5l s5 pb AVDD AVDD sg13_hv_pmos w=30u l=2u ng=5 ad=6p as=8.4p pd=32.4u ps=45.36u

* Keep M5 above 3 uA
* An eighth of M5 on 0.4 uA sets qm, a copy of the clamp sets qh one gate
* voltage lower, and the clamp holds o1 at or below qm. After an overshoot
* M5 would otherwise turn fully off, and the sink would pull vbg below the
* point where the core conducts before the amplifier turns M5 back on.
xmr1 qm qm s5 AVDD sg13_hv_pmos w=2.5u l=16u ng=1 ad=1p as=1p pd=5.8u ps=5.8u
xmr2 qh qh qm AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmr3 qh nb AVSS AVSS sg13_hv_nmos w=0.4u l=2u ng=1 ad=0.16p as=0.16p pd=1.6u ps=1.6u
xmr4 AVSS qh o1 AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Compensate into the cascode's source
* Cc returns to a node that follows AVSS, so o1 follows AVDD on M5's gate
* capacitance whatever the supply does, and no supply step reaches vbg through Cc.
xcc b1 vbg cap_cmim w=48u l=48u

* Hold M5 and the cascodes off and vbg low while en is low
* Left to itself, pc keeps its working level for milliseconds at -40 C, and the
* folded branch then draws about 160 nA through the mirror.
xmoff o1 en AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmpcoff pc en AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmvoff vbg enb AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends leywake_amp
