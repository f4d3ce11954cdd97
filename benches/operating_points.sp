Leywake operating points of the reference loop

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp

* the blocks as the top level wires them, with vbg forced
.param load=0 boosting=0
.include loop_circuit.sp

* ramp vbg up to 1.4 V over 20 ms, slow enough that the capacitance on vbg carries less than 0.4 nA
vforce vbg 0 PWL(0 0 0.1m 0 20.1m 1.4)

.control
set wr_singlescale
set wr_vecnames

* ramp vbg from all nodes at zero at both ends of the supply range
* A transient follows the circuit from its dead state, where a DC sweep begins
* from a fresh operating point that need not be one the circuit can reach. The
* ramp only rises, because on the way down at tt Q1 stopped the run with
* "timestep too small" near 0.8 V.
foreach supply 2.7 3.6
  alterparam vdd = $supply
  reset
  tran 10u 20.1m 0 20u uic
  wrdata points_{$supply}.txt v(vbg) i(vforce)
end
.endc
.end
