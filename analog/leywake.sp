* Leywake top level

.include leywake_core.sp
.include leywake_amp.sp
.include leywake_bias.sp
.include leywake_startup.sp
.include leywake_buffer.sp
.include leywake_boost.sp
.include leywake_decap.sp
.include leywake_shifter_up.sp
.include leywake_shifter_down.sp

.subckt leywake AVDD AVSS DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF

* level shifters
xen  DVDD AVDD AVSS EN en_hv enb_hv leywake_shifter_up
xbst DVDD AVDD AVSS BOOST boost_hv boostb_hv leywake_shifter_up
xtr0 DVDD AVDD AVSS TRIM0 trim0_hv short0 leywake_shifter_up
xtr1 DVDD AVDD AVSS TRIM1 trim1_hv short1 leywake_shifter_up
xtr2 DVDD AVDD AVSS TRIM2 trim2_hv short2 leywake_shifter_up
xtr3 DVDD AVDD AVSS TRIM3 trim3_hv short3 leywake_shifter_up
xalv AVDD DVDD AVSS alive_hv ALIVE leywake_shifter_down

* reference loop
xcore  AVDD AVSS vbg g n1 n2 short0 short1 short2 short3 dd leywake_core
xamp   AVDD AVSS en_hv enb_hv pb n1 n2 o1 vbg leywake_amp
xbias  AVDD AVSS en_hv enb_hv g pb dd leywake_bias
xstart AVDD AVSS en_hv enb_hv g o1 n2 alive_hv leywake_startup

* buffer, boost and decoupling
xbuf   AVDD AVSS en_hv enb_hv boost_hv boostb_hv pb vbg g VREF VREF bx bx leywake_buffer
xboost AVDD AVSS boost_hv g VREF leywake_boost
xdecap VREF AVSS leywake_decap

* estimated wire loads
cw_vbg  vbg  AVSS 20f
cw_g    g    AVSS 20f
cw_pb   pb   AVSS 30f
cw_vref VREF AVSS 50f

.ends leywake
