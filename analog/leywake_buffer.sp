* Level shift and FVF buffer
.subckt leywake_buffer AVDD AVSS en enb boost boostb pb vbg g vref_sense VREF x x_sense

* mirror Ir from the bias, 5 uA
xmpr g pb AVDD AVDD sg13_hv_pmos w=10u l=2u ng=1 ad=4p as=4p pd=20.8u ps=20.8u

* lift g one VGS above vbg (Mr, fixed by the contract)
xmr g g vbg AVSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* source Ib, 50 uA in fingers of Ir's width so that the ratio sets VREF
xmpb x pb AVDD AVDD sg13_hv_pmos w=100u l=2u ng=10 ad=20p as=24p pd=108u ps=129.6u

* Isolate M1 while boost is high, so x keeps its charge and VREF gets none of it.
* The bulk sits on x to keep the threshold low when x falls to VREF in a droop.
xsm1 x1 boost x x sg13_hv_pmos w=10u l=0.5u ng=2 ad=2p as=4p pd=10.8u ps=21.6u

* follow g with ten fingers of Mr at Mr's density
xm1 x1 g vref_sense AVSS sg13_hv_nmos w=40u l=1u ng=10 ad=8p as=9.6p pd=44u ps=52.8u

* load x with 9.6 pF and 9.2 kOhm for a crossover near 3.5 MHz on 100 pF
* The resistor sits at the ground end, so that it carries no DC voltage and
* c is never a node that only a resistor holds.
xcx1 x c cap_cmim w=56.5u l=56.5u
xcx2 x c cap_cmim w=56.5u l=56.5u
xrx c AVSS AVSS rppd w=1u l=35u

* shift x down about 1.1 V with a long follower on 2.5 uA
xms AVDD x y AVSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmps nb pb AVDD AVDD sg13_hv_pmos w=5u l=2u ng=1 ad=2p as=2p pd=10.8u ps=10.8u
xmn0 nb nb AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmn1 y nb AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Move M2 from VREF to x while boost is high. Its loop through the level shift
* then holds x at its operating point, so the buffer resumes without a slew.
* The top level joins x_sense to x, and the loop bench breaks that loop there.
xsd VREF boostb m2d AVSS sg13_hv_nmos w=10u l=0.5u ng=2 ad=2p as=4p pd=10.8u ps=21.6u
xsx m2d boostb x_sense AVDD sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* shunt VREF, 50 uA at rest and over 400 uA when VREF rises
xm2 m2d y AVSS AVSS sg13_hv_nmos w=10u l=0.5u ng=2 ad=2p as=4p pd=10.8u ps=21.6u

* discharge VREF while en is low
xmdis VREF enb AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends leywake_buffer
