* Wake-up boost through a follower
.subckt leywake_boost AVDD AVSS boost g VREF

* Set the boost mirror from its own diode, only while boost is high
* A gate of 250 um on pb slowed the bias and coupled every boost edge into
* vbg, so the mirror takes its current from AVDD over a resistor instead.
* The follower Mb sets where VREF stops, so the 30 % spread does not matter.
xmpd pbb pbb AVDD AVDD sg13_hv_pmos w=25u l=4u ng=3 ad=5p as=6.5p pd=29u ps=38.4u
xrs_1 pbb rs_1 AVSS rppd w=0.5u l=52u
xrs_2 rs_1 rs_2 AVSS rppd w=0.5u l=52u
xsr rs_2 boost AVSS AVSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmoff pbb boost AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* mirror about 400 uA into the follower
xmpbo d pbb AVDD AVDD sg13_hv_pmos w=250u l=4u ng=25 ad=52p as=52p pd=270.4u ps=270.4u

* follow g with Mb, five fingers of Mr
xmb d g VREF AVSS sg13_hv_nmos w=20u l=1u ng=5 ad=4.8p as=4.8p pd=26.4u ps=26.4u

* A follower into a capacitor never quite stops, so a 37 uA bleed gives Mb a
* floor. Mb then settles near 1.5 times Mr's density, 20 to 35 mV below vbg.
xsbl VREF boost r1 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xrbl r1 AVSS AVSS rppd w=1u l=125u
.ends leywake_boost
