* Brokaw core with trimmed R2
.subckt leywake_core AVDD AVSS vbg g n1 n2 short0 short1 short2 short3 dd

* Load the collectors, 32 units each
xrl1_1 AVDD l1_1 AVSS rppd w=0.5u l=24u
xrl1_2 l1_1 l1_2 AVSS rppd w=0.5u l=24u
xrl1_3 l1_2 l1_3 AVSS rppd w=0.5u l=24u
xrl1_4 l1_3 l1_4 AVSS rppd w=0.5u l=24u
xrl1_5 l1_4 l1_5 AVSS rppd w=0.5u l=24u
xrl1_6 l1_5 l1_6 AVSS rppd w=0.5u l=24u
xrl1_7 l1_6 l1_7 AVSS rppd w=0.5u l=24u
xrl1_8 l1_7 l1_8 AVSS rppd w=0.5u l=24u
xrl1_9 l1_8 l1_9 AVSS rppd w=0.5u l=24u
xrl1_10 l1_9 l1_10 AVSS rppd w=0.5u l=24u
xrl1_11 l1_10 l1_11 AVSS rppd w=0.5u l=24u
xrl1_12 l1_11 l1_12 AVSS rppd w=0.5u l=24u
xrl1_13 l1_12 l1_13 AVSS rppd w=0.5u l=24u
xrl1_14 l1_13 l1_14 AVSS rppd w=0.5u l=24u
xrl1_15 l1_14 l1_15 AVSS rppd w=0.5u l=24u
xrl1_16 l1_15 l1_16 AVSS rppd w=0.5u l=24u
xrl1_17 l1_16 l1_17 AVSS rppd w=0.5u l=24u
xrl1_18 l1_17 l1_18 AVSS rppd w=0.5u l=24u
xrl1_19 l1_18 l1_19 AVSS rppd w=0.5u l=24u
xrl1_20 l1_19 l1_20 AVSS rppd w=0.5u l=24u
xrl1_21 l1_20 l1_21 AVSS rppd w=0.5u l=24u
xrl1_22 l1_21 l1_22 AVSS rppd w=0.5u l=24u
xrl1_23 l1_22 l1_23 AVSS rppd w=0.5u l=24u
xrl1_24 l1_23 l1_24 AVSS rppd w=0.5u l=24u
xrl1_25 l1_24 l1_25 AVSS rppd w=0.5u l=24u
xrl1_26 l1_25 l1_26 AVSS rppd w=0.5u l=24u
xrl1_27 l1_26 l1_27 AVSS rppd w=0.5u l=24u
xrl1_28 l1_27 l1_28 AVSS rppd w=0.5u l=24u
xrl1_29 l1_28 l1_29 AVSS rppd w=0.5u l=24u
xrl1_30 l1_29 l1_30 AVSS rppd w=0.5u l=24u
xrl1_31 l1_30 l1_31 AVSS rppd w=0.5u l=24u
xrl1_32 l1_31 n1 AVSS rppd w=0.5u l=24u
xrl2_1 AVDD l2_1 AVSS rppd w=0.5u l=24u
xrl2_2 l2_1 l2_2 AVSS rppd w=0.5u l=24u
xrl2_3 l2_2 l2_3 AVSS rppd w=0.5u l=24u
xrl2_4 l2_3 l2_4 AVSS rppd w=0.5u l=24u
xrl2_5 l2_4 l2_5 AVSS rppd w=0.5u l=24u
xrl2_6 l2_5 l2_6 AVSS rppd w=0.5u l=24u
xrl2_7 l2_6 l2_7 AVSS rppd w=0.5u l=24u
xrl2_8 l2_7 l2_8 AVSS rppd w=0.5u l=24u
xrl2_9 l2_8 l2_9 AVSS rppd w=0.5u l=24u
xrl2_10 l2_9 l2_10 AVSS rppd w=0.5u l=24u
xrl2_11 l2_10 l2_11 AVSS rppd w=0.5u l=24u
xrl2_12 l2_11 l2_12 AVSS rppd w=0.5u l=24u
xrl2_13 l2_12 l2_13 AVSS rppd w=0.5u l=24u
xrl2_14 l2_13 l2_14 AVSS rppd w=0.5u l=24u
xrl2_15 l2_14 l2_15 AVSS rppd w=0.5u l=24u
xrl2_16 l2_15 l2_16 AVSS rppd w=0.5u l=24u
xrl2_17 l2_16 l2_17 AVSS rppd w=0.5u l=24u
xrl2_18 l2_17 l2_18 AVSS rppd w=0.5u l=24u
xrl2_19 l2_18 l2_19 AVSS rppd w=0.5u l=24u
xrl2_20 l2_19 l2_20 AVSS rppd w=0.5u l=24u
xrl2_21 l2_20 l2_21 AVSS rppd w=0.5u l=24u
xrl2_22 l2_21 l2_22 AVSS rppd w=0.5u l=24u
xrl2_23 l2_22 l2_23 AVSS rppd w=0.5u l=24u
xrl2_24 l2_23 l2_24 AVSS rppd w=0.5u l=24u
xrl2_25 l2_24 l2_25 AVSS rppd w=0.5u l=24u
xrl2_26 l2_25 l2_26 AVSS rppd w=0.5u l=24u
xrl2_27 l2_26 l2_27 AVSS rppd w=0.5u l=24u
xrl2_28 l2_27 l2_28 AVSS rppd w=0.5u l=24u
xrl2_29 l2_28 l2_29 AVSS rppd w=0.5u l=24u
xrl2_30 l2_29 l2_30 AVSS rppd w=0.5u l=24u
xrl2_31 l2_30 l2_31 AVSS rppd w=0.5u l=24u
xrl2_32 l2_31 n2 AVSS rppd w=0.5u l=24u

* Hold the collectors near vbg
* The cascodes run at the current density of Mr.
xmc1 n1 g c1 AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmc2 n2 g c2 AVSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Balance c1 against the 56 extra collectors on c2
* With equal capacitance on c1 and c2, g moving the cascode sources during a wake
* gives no differential current at n1, n2. Top plate on AVSS.
xcb1 AVSS c1 cap_cmim w=9u l=9u ; 120 fF, 56 collectors of about 2.1 fF at 1.2 V

* Place Q1, eight devices
* selft=0 on every npn13G2, because self-heating at a few uA is far below a mK.
xq1_1 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_2 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_3 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_4 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_5 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_6 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_7 c1 vb e AVSS npn13G2 Nx=1 selft=0
xq1_8 c1 vb e AVSS npn13G2 Nx=1 selft=0

* Place Q2, 64 devices
xq2_01 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_02 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_03 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_04 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_05 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_06 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_07 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_08 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_09 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_10 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_11 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_12 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_13 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_14 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_15 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_16 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_17 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_18 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_19 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_20 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_21 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_22 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_23 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_24 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_25 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_26 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_27 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_28 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_29 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_30 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_31 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_32 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_33 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_34 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_35 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_36 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_37 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_38 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_39 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_40 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_41 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_42 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_43 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_44 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_45 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_46 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_47 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_48 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_49 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_50 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_51 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_52 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_53 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_54 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_55 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_56 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_57 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_58 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_59 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_60 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_61 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_62 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_63 c2 vb e2 AVSS npn13G2 Nx=1 selft=0
xq2_64 c2 vb e2 AVSS npn13G2 Nx=1 selft=0

* Run the 56 array dummies as one diode on dd, fed 0.5 uA from the bias
* An npn13G2 with its base-emitter junction below about 0.25 V keeps ngspice's
* Newton iteration from converging (VBIC's quasi-saturation branch), so off dummies
* left every operating point to gmin stepping, which failed at random. At about
* 10 nA a unit they sit at 0.5 to 0.7 V and take no current from the core.
xqd_01 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_02 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_03 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_04 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_05 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_06 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_07 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_08 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_09 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_10 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_11 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_12 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_13 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_14 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_15 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_16 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_17 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_18 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_19 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_20 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_21 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_22 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_23 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_24 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_25 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_26 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_27 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_28 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_29 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_30 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_31 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_32 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_33 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_34 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_35 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_36 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_37 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_38 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_39 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_40 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_41 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_42 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_43 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_44 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_45 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_46 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_47 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_48 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_49 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_50 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_51 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_52 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_53 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_54 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_55 dd dd AVSS AVSS npn13G2 Nx=1 selft=0
xqd_56 dd dd AVSS AVSS npn13G2 Nx=1 selft=0

* Degenerate Q2 with R1, 1.75 units
xr1a e2 r1a AVSS rppd w=0.5u l=24u
xr1b_1 r1a r1b AVSS rppd w=0.5u l=24u
xr1b_2 r1a r1b AVSS rppd w=0.5u l=24u
xr1c_1 r1b e AVSS rppd w=0.5u l=24u
xr1c_2 r1b e AVSS rppd w=0.5u l=24u
xr1c_3 r1b e AVSS rppd w=0.5u l=24u
xr1c_4 r1b e AVSS rppd w=0.5u l=24u

* Set the fixed part of R2, 5 15/16 units
xr2_1 e r2_1 AVSS rppd w=0.5u l=24u
xr2_2 r2_1 r2_2 AVSS rppd w=0.5u l=24u
xr2_3 r2_2 r2_3 AVSS rppd w=0.5u l=24u
xr2_4 r2_3 r2_4 AVSS rppd w=0.5u l=24u
xr2_5 r2_4 r2_p0 AVSS rppd w=0.5u l=24u
xr2p0_1 r2_p0 r2_p1 AVSS rppd w=0.5u l=24u
xr2p0_2 r2_p0 r2_p1 AVSS rppd w=0.5u l=24u
xr2p1_1 r2_p1 r2_p2 AVSS rppd w=0.5u l=24u
xr2p1_2 r2_p1 r2_p2 AVSS rppd w=0.5u l=24u
xr2p1_3 r2_p1 r2_p2 AVSS rppd w=0.5u l=24u
xr2p1_4 r2_p1 r2_p2 AVSS rppd w=0.5u l=24u
xr2p2_1 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_2 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_3 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_4 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_5 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_6 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_7 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p2_8 r2_p2 r2_p3 AVSS rppd w=0.5u l=24u
xr2p3_1 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_2 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_3 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_4 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_5 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_6 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_7 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_8 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_9 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_10 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_11 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_12 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_13 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_14 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_15 r2_p3 t3 AVSS rppd w=0.5u l=24u
xr2p3_16 r2_p3 t3 AVSS rppd w=0.5u l=24u

* Trim R2 by 8, 4, 2 and 1 steps of 1/16 unit
xrt3_1 t3 t2 AVSS rppd w=0.5u l=24u
xrt3_2 t3 t2 AVSS rppd w=0.5u l=24u
xrt2_1 t2 t1 AVSS rppd w=0.5u l=24u
xrt2_2 t2 t1 AVSS rppd w=0.5u l=24u
xrt2_3 t2 t1 AVSS rppd w=0.5u l=24u
xrt2_4 t2 t1 AVSS rppd w=0.5u l=24u
xrt1_1 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_2 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_3 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_4 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_5 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_6 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_7 t1 t0 AVSS rppd w=0.5u l=24u
xrt1_8 t1 t0 AVSS rppd w=0.5u l=24u
xrt0_1 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_2 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_3 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_4 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_5 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_6 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_7 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_8 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_9 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_10 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_11 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_12 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_13 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_14 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_15 t0 AVSS AVSS rppd w=0.5u l=24u
xrt0_16 t0 AVSS AVSS rppd w=0.5u l=24u

* Short the trim segments
* Each switch stays below 1/20 step (39 Ohm) at slow_cold and fast_hot.
xms3 t3 short3 t2 AVSS sg13_hv_nmos w=60u l=0.5u ng=6 ad=24p as=24p pd=124.8u ps=124.8u
xms2 t2 short2 t1 AVSS sg13_hv_nmos w=60u l=0.5u ng=6 ad=24p as=24p pd=124.8u ps=124.8u
xms1 t1 short1 t0 AVSS sg13_hv_nmos w=60u l=0.5u ng=6 ad=24p as=24p pd=124.8u ps=124.8u
xms0 t0 short0 AVSS AVSS sg13_hv_nmos w=60u l=0.5u ng=6 ad=24p as=24p pd=124.8u ps=124.8u

* Divide vbg down to vb, Ra 4 1/4 units, Rb 28 units
* The ratio puts vbg = 1.2 V at the zero-TC base voltage with the mid code.
xra_1 vbg ra_1 AVSS rppd w=0.5u l=24u
xra_2 ra_1 ra_2 AVSS rppd w=0.5u l=24u
xra_3 ra_2 ra_3 AVSS rppd w=0.5u l=24u
xra_4 ra_3 ra_p0 AVSS rppd w=0.5u l=24u
xrap0_1 ra_p0 vb AVSS rppd w=0.5u l=24u
xrap0_2 ra_p0 vb AVSS rppd w=0.5u l=24u
xrap0_3 ra_p0 vb AVSS rppd w=0.5u l=24u
xrap0_4 ra_p0 vb AVSS rppd w=0.5u l=24u
xrb_1 vb rb_1 AVSS rppd w=0.5u l=24u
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
xrb_16 rb_15 rb_16 AVSS rppd w=0.5u l=24u
xrb_17 rb_16 rb_17 AVSS rppd w=0.5u l=24u
xrb_18 rb_17 rb_18 AVSS rppd w=0.5u l=24u
xrb_19 rb_18 rb_19 AVSS rppd w=0.5u l=24u
xrb_20 rb_19 rb_20 AVSS rppd w=0.5u l=24u
xrb_21 rb_20 rb_21 AVSS rppd w=0.5u l=24u
xrb_22 rb_21 rb_22 AVSS rppd w=0.5u l=24u
xrb_23 rb_22 rb_23 AVSS rppd w=0.5u l=24u
xrb_24 rb_23 rb_24 AVSS rppd w=0.5u l=24u
xrb_25 rb_24 rb_25 AVSS rppd w=0.5u l=24u
xrb_26 rb_25 rb_26 AVSS rppd w=0.5u l=24u
xrb_27 rb_26 rb_27 AVSS rppd w=0.5u l=24u
xrb_28 rb_27 AVSS AVSS rppd w=0.5u l=24u

.ends leywake_core
