* Leywake whole-circuit harness

* pin settings: boost 8 cycles, ready 30 cycles, trim 1000
.param bc0=0 bc1=0 bc2=0 bc3=1
.param rc0=0 rc1=1 rc2=1 rc3=1 rc4=1 rc5=0
.param tr0=0 tr1=0 tr2=0 tr3=1
.param clk_start=0 clk_pulses=1e9 avdd_start=1u avdd_ramp=4u
.param avdd_first={vdd} avdd_second={vdd} avdd_step_at=1
.param dip_at=2 dip_level=0.8 dip_fall=1u dip_hold=20u dip_rise=50u

* the idle CDAC's sample switch closes with the supplies, from zero
.param idle_samp_start=0

* supplies from zero: DVDD first, then AVDD, with an optional step and dip
vavdd AVDD 0 PWL(0 0 {avdd_start} 0 {avdd_start+avdd_ramp} {avdd_first} {avdd_step_at} {avdd_first} {avdd_step_at+100n} {avdd_second}
+ {dip_at} {avdd_second} {dip_at+dip_fall} {dip_level} {dip_at+dip_fall+dip_hold} {dip_level} {dip_at+dip_fall+dip_hold+dip_rise} {avdd_second})
vdvdd DVDD 0 PWL(0 0 2u {dvdd})
vlogic DVDDL 0 PWL(0 0 2u {dvdd})

* 10 MHz clock through its driver's impedance
vclk clk_src 0 PULSE(0 {dvdd} {clk_start} 2n 2n 48n 100n {clk_pulses})
rclk clk_src CLK 1k

* static pins, each driven through 1 kOhm
vbc0 bc0_src 0 PWL(0 0 2u {dvdd*bc0})
vbc1 bc1_src 0 PWL(0 0 2u {dvdd*bc1})
vbc2 bc2_src 0 PWL(0 0 2u {dvdd*bc2})
vbc3 bc3_src 0 PWL(0 0 2u {dvdd*bc3})
rbc0 bc0_src BC0 1k
rbc1 bc1_src BC1 1k
rbc2 bc2_src BC2 1k
rbc3 bc3_src BC3 1k
vrc0 rc0_src 0 PWL(0 0 2u {dvdd*rc0})
vrc1 rc1_src 0 PWL(0 0 2u {dvdd*rc1})
vrc2 rc2_src 0 PWL(0 0 2u {dvdd*rc2})
vrc3 rc3_src 0 PWL(0 0 2u {dvdd*rc3})
vrc4 rc4_src 0 PWL(0 0 2u {dvdd*rc4})
vrc5 rc5_src 0 PWL(0 0 2u {dvdd*rc5})
rrc0 rc0_src RC0 1k
rrc1 rc1_src RC1 1k
rrc2 rc2_src RC2 1k
rrc3 rc3_src RC3 1k
rrc4 rc4_src RC4 1k
rrc5 rc5_src RC5 1k
vtr0 tr0_src 0 PWL(0 0 2u {dvdd*tr0})
vtr1 tr1_src 0 PWL(0 0 2u {dvdd*tr1})
vtr2 tr2_src 0 PWL(0 0 2u {dvdd*tr2})
vtr3 tr3_src 0 PWL(0 0 2u {dvdd*tr3})
rtr0 tr0_src TRIM0 1k
rtr1 tr1_src TRIM1 1k
rtr2 tr2_src TRIM2 1k
rtr3 tr3_src TRIM3 1k

* reference and its sequencer
xdut AVDD 0 DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF leywake
xseq DVDDL 0 CLK EN ALIVE BC0 BC1 BC2 BC3 RC0 RC1 RC2 RC3 RC4 RC5 BOOST READY leywake_sequencer_cosim
