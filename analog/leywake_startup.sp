* Start-up with latch and sense
.subckt leywake_startup AVDD AVSS en enb pb g o1 vbg n1 n2 alive

* Charge u from pb
* u only rises while the bias carries current, so that a latch found in its
* done state at power-up is cleared until the bias is alive.
xmu u pb AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmuc u enb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmubp ub u AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmubn ub u AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Hold the done latch
xmap done doneb AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xman done doneb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmbp doneb done AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmbn doneb done AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Clear while en is low or u is low
xmc1 done enb AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmc2 done ub AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Set once the sensed current is high
xms1 doneb sn sx AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xms2 sx u AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Sense a third of the bias current
* 550 kOhm trips the set device at an NMOS threshold, which vbg reaches at 69 %
* (ff, -40 C) to 100 % (ss, 105 C, 2.7 V) of its final value. Done turns the
* sense off.
* The mirror sits at the rail, so that sp is held at AVDD once the switch opens.
xmsn sp pb AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmsw sn done sp AVDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xrs_1 sn rs_1 AVSS rppd w=0.5u l=270u
xrs_2 rs_1 rs_2 AVSS rppd w=0.5u l=270u
xrs_3 rs_2 rs_3 AVSS rppd w=0.5u l=270u
xrs_4 rs_3 AVSS AVSS rppd w=0.5u l=270u

* Sense a fast AVDD ramp
* The kick waits until AVDD stops rising, because the bias lags a fast ramp and
* the loop alone cannot hold vbg against the supply slewing o1 through Cc.
xcr AVDD ramp cap_cmim w=37u l=37u ; 2 pF into 0.29 MOhm: 0.6 V at 1 V/us, so it trips below o1's slew of about 1.2 V/us
xrr_1 ramp rr_1 AVSS rppd w=0.5u l=288u
xrr_2 rr_1 AVSS AVSS rppd w=0.5u l=288u
xmrp steady ramp AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmrn steady ramp AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Hold M5 off and vbg low while AVDD rises fast
* With the bias still lagging, o1 would trail the supply through Cc and M5
* would drive vbg far above its target. With o1 held at AVDD, Cc carries the
* ramp into vbg instead, so vbg is held too.
xmrh o1 steady AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmrv vbg ramp AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* Drive kickb low while en is high, not done and AVDD steady
xmkp1 kickb en AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmkp2 kickb doneb AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmkp3 kickb steady AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
* en sits below doneb, so that kx is held low once done is set.
xmkn1 kickb doneb kx AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmkn2 kx en ky AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmkn3 ky steady AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Invert kickb
xmkip kick kickb AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmkin kick kickb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Kick g through 500 kOhm
* The current turns the bias follower on and lifts vbg through Mr. It is kept
* small, because it flows into vbg and vbg drops by its share when done removes it.
xmk1 k1 enb AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmk2 k2 kickb k1 AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xrk_1 k2 rk_1 AVSS rppd w=0.5u l=240u
xrk_2 rk_1 rk_2 AVSS rppd w=0.5u l=240u
xrk_3 rk_2 rk_3 AVSS rppd w=0.5u l=240u
xrk_4 rk_3 g AVSS rppd w=0.5u l=240u

* Clamp o1 with a copy of M5 until the core answers
* The 33 kOhm sink pulls o1 from AVDD within a few tens of ns, and the diode
* copy of M5 stops it where M5 carries about the sink current. o1 then tracks
* AVDD, so M5 stays bounded whatever the corner. M5 must outrun M6 once the bias
* is up, or vbg stalls near 1 V at slow_cold.
xmcp o1 kick oc1 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmcq oc1 stopb oc AVSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmcd oc oc AVDD AVDD sg13_hv_pmos w=5u l=4u ng=1 ad=2p as=2p pd=10.8u ps=10.8u
xrck_1 o1 rck_2 AVSS rppd w=0.5u l=64u
xmcs rck_2 kick rck_3 AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmct rck_3 stopb AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Tie the clamp's inner nodes to AVDD between kicks
* With both switches open these nodes have no DC path, which stops the
* operating point from converging. The branch is open, so no current flows.
xmkoc oc kick AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmkoc1 oc1 kick AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Stop the clamp once n1 shows the core current
* The PMOS on n1 turns on near the nominal drop across RL, and the latch keeps
* the clamp off for the rest of the kick, so the loop settles without a fight.
* Its twin on n2 balances the amplifier's inputs.
xmhs hs kickb AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmh stop n1 hs AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmhd AVDD n2 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmhr stop kickb AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmhk stop stopb AVSS AVSS sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmhp stop stopb hs AVDD sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmip stopb stop AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmin stopb stop AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
* Tie hs low between kicks, for the same reason
xmkhs hs kickb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Stop it too once vbg passes two gate voltages, for corners where RL drops
* less than a PMOS threshold
xmv1 stopb vbg v1 AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmv2 v1 v1 v2 AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmv3 v2 kick AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
* Tie the stack high between kicks
xmkv1 v1 kick AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmkv2 v2 kick AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Clamp vbg at two gate voltages while kicked
* The bias lags vbg by about half a microsecond, because pb carries the gates
* of every mirror, so vbg has no sink but the divider when it first arrives.
xmq1 vbg kick q1 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmq2 q1 q1 q2 AVSS sg13_hv_nmos w=16u l=1u ng=2 ad=3.2p as=4.8p pd=17.6u ps=26.4u
xmq3 q2 q2 AVSS AVSS sg13_hv_nmos w=16u l=1u ng=2 ad=3.2p as=4.8p pd=17.6u ps=26.4u
* Tie the clamp's diodes low between kicks
xmkq1 q1 kickb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmkq2 q2 kickb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Buffer alive
xmlp alive doneb AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmln alive doneb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
.ends leywake_startup
