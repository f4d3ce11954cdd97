* Leywake EN for the start-up and supply benches

* clock stopped unless a case starts it
.param clk_start=1 clk_pulses=1

* EN rises at en_on, falls at en_off and rises again at en_again
.param en_on=8u en_off=1 en_again=2
ven en_src 0 PWL(0 0 {en_on} 0 {en_on+5n} {dvdd} {en_off} {dvdd} {en_off+5n} 0 {en_again} 0 {en_again+5n} {dvdd})
ren en_src EN 1k
