* Start-up and core monitor
.subckt leywake_startup AVDD AVSS en enb g o1 n2 alive

* Seed the comparator, about 1 uA while en is high
* It is the only current that does not come from the reference loop, so the
* comparator still calls the core low when the loop is dead.
xmsd sd enb AVDD AVDD sg13_hv_pmos w=0.5u l=40u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmsn sd sd AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmdt dt sd AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Copy the bias, vbg over 667 kOhm
* The follower runs at Mr's current density, so its source sits at vbg.
xmrf nref g rs AVSS sg13_hv_nmos w=1.5u l=1u ng=1 ad=0.6p as=0.6p pd=4u ps=4u
xrs_1 rs rs_1 AVSS rppd w=0.5u l=96u
xrs_2 rs_1 rs_2 AVSS rppd w=0.5u l=96u
xrs_3 rs_2 rs_3 AVSS rppd w=0.5u l=96u
xrs_4 rs_3 rs_4 AVSS rppd w=0.5u l=96u
xrs_5 rs_4 rs_5 AVSS rppd w=0.5u l=96u
xrs_6 rs_5 rs_6 AVSS rppd w=0.5u l=96u
xrs_7 rs_6 rs_7 AVSS rppd w=0.5u l=96u
xrs_8 rs_7 rs_8 AVSS rppd w=0.5u l=96u
xrs_9 rs_8 rs_9 AVSS rppd w=0.5u l=96u
xrs_10 rs_9 rs_10 AVSS rppd w=0.5u l=96u
xrs_11 rs_10 rs_11 AVSS rppd w=0.5u l=96u
xrs_12 rs_11 rs_12 AVSS rppd w=0.5u l=96u
xrs_13 rs_12 AVSS AVSS rppd w=0.5u l=96u

* Add half the seed
* Without it nothing separates nref from n2 while the core is dead, and n2
* trails AVDD by tens of mV after a ramp, while the cascodes charge the collectors.
xmrs nref sd AVSS AVSS sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Drop 0.6 V below AVDD, or 0.48 V once the core is up
* RL drops about 1 V at the core's own current (0.78 V at -40 C), so the core
* counts as up above 60 % of that drop and as down again below 48 %.
xrr_1 AVDD rr_1 AVSS rppd w=0.5u l=96u
xrr_2 rr_1 rr_2 AVSS rppd w=0.5u l=96u
xrr_3 rr_2 rr_3 AVSS rppd w=0.5u l=96u
xrr_4 rr_3 rr_4 AVSS rppd w=0.5u l=96u
xrr_5 rr_4 nref AVSS rppd w=0.5u l=96u
xmh rr_1 low AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Compare n2 with nref
* The n2 side is twice as wide, so that with no current in either the core is low.
xmda ma nref dt AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmdb mb n2 dt AVSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmla ma ma AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmlb mb mb AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmca ya ma AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmcb low mb AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmya ya ya AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmyb low ya AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Hold each decision for about 100 ns
* g jumps when the kick starts, and the cascodes then draw the collectors'
* charge through RL, which drops n2 for about 200 ns with no core current.
* The cap returns to AVDD, so low starts high on every AVDD ramp.
xcl low AVDD cap_cmim w=6u l=6u

* Start low at every en rise
xmlr low en AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Invert low
xmip lowb low AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmin lowb low AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Kick g through 300 kOhm while en is high and the core low
xmk1 k1 enb AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmk2 k2 lowb k1 AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xrk_1 k2 rk_1 AVSS rppd w=0.5u l=288u
xrk_2 rk_1 rk_2 AVSS rppd w=0.5u l=288u
xrk_3 rk_2 rk_3 AVSS rppd w=0.5u l=288u
xrk_4 rk_3 g AVSS rppd w=0.5u l=288u

* Pull o1 down with 2.5 times the seed while the core is low
* With no current in the core the amplifier has no input to act on, so M5 is
* turned on from here, up to its limiter. Once the core conducts, the
* amplifier outdrives the sink.
xmcw o1 low ks AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmcs ks sd AVSS AVSS sg13_hv_nmos w=2.5u l=4u ng=1 ad=1p as=1p pd=6.8u ps=6.8u

* Raise alive while en is high and the core up
* The pull-up is weak and alive carries 200 fF, so alive rises 0.2 to 0.5 us
* after the core is up and falls at once. The kick's start drops n2 for about
* 200 ns with no core current, and alive must not report that.
xmap1 al1 low AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmap2 alive enb al1 AVDD sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xca alive AVSS cap_cmim w=11.5u l=11.5u
xman1 alive low AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xman2 alive enb AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
.ends leywake_startup
