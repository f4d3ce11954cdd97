* Reference loop error amplifier
.subckt leywake_amp AVDD AVSS en enb pb n1 n2 o1 vbg

* Copy pb into the NMOS diode, 2 uA
xmpc1 pc1 pb AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmpc2 nb enb pc1 AVDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmnd nb nb AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmnoff nb enb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Set the tail, 4 uA
xmt tail nb AVSS AVSS sg13_hv_nmos w=4u l=2u ng=2 ad=1.6p as=1.6p pd=9.6u ps=9.6u

* Sense n1, n2 with a large pair for a low offset
xm1 o1 n1 s1 AVSS sg13_hv_nmos w=40u l=4u ng=4 ad=16p as=16p pd=83.2u ps=83.2u
xm2 d2 n2 s2 AVSS sg13_hv_nmos w=40u l=4u ng=4 ad=16p as=16p pd=83.2u ps=83.2u

* Degenerate the pair, 75 kOhm a side
* This cuts gm to about 6 uS, so that a 3.5 pF Miller cap is enough and the
* linear input range grows to a few hundred mV.
xrs1a s1 s1a AVSS rppd w=1u l=72u
xrs1b s1a s1b AVSS rppd w=1u l=72u
xrs1c s1b s1c AVSS rppd w=1u l=72u
xrs1d s1c tail AVSS rppd w=1u l=72u
xrs2a s2 s2a AVSS rppd w=1u l=72u
xrs2b s2a s2b AVSS rppd w=1u l=72u
xrs2c s2b s2c AVSS rppd w=1u l=72u
xrs2d s2c tail AVSS rppd w=1u l=72u

* Load the pair with a long mirror
* The diode sits on the n2 side, so that the loop through the core is negative.
xm3 o1 d2 AVDD AVDD sg13_hv_pmos w=4u l=16u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xm4 d2 d2 AVDD AVDD sg13_hv_pmos w=4u l=16u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* Drive vbg, 10 uA up and 12 uA down
* At balance M5 and the 5 uA from Mr feed the sink and the 3 uA divider.
xm5 vbg o1 AVDD AVDD sg13_hv_pmos w=20u l=16u ng=4 ad=8p as=8p pd=43.2u ps=43.2u
xm6 vbg nb AVSS AVSS sg13_hv_nmos w=12u l=2u ng=6 ad=4.8p as=4.8p pd=28.8u ps=28.8u

* Compensate with Cc and rz
* The zero of rz sits near the pole of RL at n1, n2.
xrz o1 oz AVSS rppd w=0.5u l=130u
xcc oz vbg cap_cmim w=48u l=48u

* Hold M5 off and vbg low while en is low
* The pull-down also takes the charge that Cc couples into vbg when o1 jumps to AVDD.
xmoff o1 en AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmvoff vbg enb AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends leywake_amp
