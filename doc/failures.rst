Design failures
===============

Each failure met while the design was built is kept here with its cause and fix, newest last within each
block. The figures come from schematic simulations made while the failure was open, on each block's own
development bench or on the project's benches at the corner named, and were not rerun on the old circuit
afterwards. Where a note gives the figure after the fix, it names the bench that made it.

Reference loop
--------------

Unstable first loop
   The first reference loop had a negative phase margin near 2.4 MHz. The 64 substrate capacitances of Q2 on
   c2 turned any movement of g at the cascode sources into a differential signal, and the nulling resistor
   left the amplifier with a flat gain above its pole. Fixed with 56 dummy transistors on c1 that match the
   substrate capacitance of Q2, degeneration of the input pair, a 3.5 pF Miller capacitor and a nulling zero
   placed on the pole of RL.

Dummies on the base node
   The dummies first had their bases on vb. Their base-collector junctions conducted during start-up and
   made Q1's current exceed Q2's below lock. Every dummy terminal now sits on c1.

Kick on the bias alone
   A start-up that only kicked the bias left the loop stuck with vbg near 0.4 V. While the core current is
   below about half, n1 and n2 sit near AVDD and the input pair has no headroom. Fixed by releasing the kick
   only at about 85 % of the nominal bias and by kicking the amplifier's Miller node as well.

Miller capacitor holding AVDD
   After power-down the Miller capacitor holds AVDD across it, and a strong fixed sink on the Miller node
   drove vbg to 2.4 V on a fast ramp. A pull that fades near the working point and a sink smaller than the
   tail fixed the runaway.

Trim switches too resistive
   The first trim switches (W = 10 um) had 146 to 181 Ohm, far above a twentieth of a step (39 Ohm). They are
   now 60 um wide, at 24 to 30 Ohm over the corners.

Slow start at slow_cold
   The first start-up took 2.97 us at slow_cold to bring the core within 10 % of its current, against a
   limit of 2 us. A kick device pulled the Miller node o1 to a fixed level, which left M5 weak at slow_cold
   and let it run far too hard at fast_hot. It was replaced by a clamp that stops o1 where a diode copy of M5
   carries the sink current, released once n1 shows the core current or vbg passes two gate voltages. The
   startup bench now gives 1.76 us at slow_cold, its worst corner.

vbg overshoot on a fast ramp
   With EN high through a 1 us AVDD ramp, vbg peaked at 1.63 V at typical and 1.79 V at fast_hot, above the
   1.65 V limit of the CDAC switches if VREF follows. The bias lags a fast ramp because pb carries the gates
   of every mirror, so M5 ran with no sink. A ramp detector now holds o1 at AVDD and vbg low while AVDD rises
   fast, the kick waits for it, and a clamp holds vbg at two gate voltages during the kick. On the start-up
   cases vbg still peaks at about 1.45 V at typical, while VREF stays at or below 1.25 V.

Dummies that stop the operating point
   The 56 dummy transistors on c1 first had collector, base and emitter all on c1. With them in the circuit
   no DC operating point converged by Newton iteration, and ngspice fell back to a short transient that
   sometimes ended unsettled, so the trim bench read a TC of 400 ppm/C. The dummies now have their collector
   on c1 and base and emitter at AVSS, which converges and balances the loop better, because c1 now also gets
   the base-collector capacitance that Q2 puts on c2.

Stack nodes with no DC path
   Several series stacks in the start-up and the amplifier's kick circuits left a node between two off
   devices once the kick ended (the sense mirror's sp, the NAND's kx, the clamp's oc and oc1, hs, v1, v2, q1
   and q2). Such a node drifts for tens of milliseconds and has no DC solution of its own. Each is now held
   by the device order or by a keeper switch that is on only while its branch is open, so no current flows.

vbg left charged while powered down
   The first cut had no pull on vbg, g or the core while EN was low. During the AVDD ramp the Miller capacitor
   coupled the ramp into vbg, which still held about 0.5 V when EN rose, and when EN fell vbg rose towards
   2 V while the core drew two thirds more current for about a microsecond. Woken 35 us after the ramp, the
   circuit took 4.70 us at ss, 2.7 V, 105 C, and re-enabled 1 us after EN fell at that corner it took 3.29 us
   to start. The amplifier now pulls vbg and the bias pulls g to AVSS while EN is low, with o1 and pb held at
   AVDD, so every wake starts from the same dead state. The wake and burst benches raise EN 7 us after the
   ramp and print vbg at EN.

Dummies above the VCE limit
   With base and emitter at AVSS, the 56 dummies on c1 saw v(c1) as their VCE, 1.22 to 1.29 V, above the
   specification's 1.2 V for every npn13G2, and the wake bench read Q1 and Q2 only. Their base and emitter now
   sit on e, so each dummy sees Q1's VCE, and the bench reads the largest VCE over Q1, Q2 and the dummies.

Start-up aids inside the amplifier
   The amplifier carried about 25 devices of start-up help and a second AVDD ramp detector, and vbg peaked at
   1.43 V during a wake at typical. Every start-up aid now sits in the start-up block with one ramp detector,
   and the amplifier is a plain two-stage Miller amplifier with power-down switches.

Slow start-up after the boost left pb
   Once the boost's mirror gate was taken off pb (see the boost's own note), the bias came up ahead of the
   Miller node, and the start-up took 2.62 us at slow_cold against the 2 us limit. The o1 clamp's sink was cut
   from 100 kOhm to 33 kOhm, so o1 reaches its clamp level sooner, and the crossings run at 6541d7c gives 1.63 us at
   slow_cold, the worst start-up case there.

AVDD step while enabled
   A step of AVDD from 2.7 to 3.6 V in 100 ns lifts vbg to about 1.8 V and VREF to about 1.5 V on the
   schematic (startup bench, crossings run at 6541d7c). o1 follows
   AVDD through M5's gate capacitance, and the Miller capacitor carries the step into vbg faster than the loop
   can answer. The ramp detector does not trip, because its node reaches only 0.75 V on a 0.9 V step. A
   capacitor of 2, 4 or 8 pF from AVDD to o1 lowered the vbg peak at typical only from 1.79 V to 1.72, 1.69
   and 1.66 V in development runs of the startup bench on the schematic, extra capacitance of 3 or 6 pF on pb
   did not help either, and holding vbg's release after the
   kick changed neither the peak nor the wake-up. All three were removed, and the case stays open. A ramp of
   2 us with EN high falls in the same gap, between o1's slew and the ramp detector's trip. At fast_hot, with
   the core and the start-up extracted, it lifts vbg to 1.97 V and the core takes 2.52 us to settle, against
   the 2 us start-up limit (startup bench in the CI run of the README's results table).

   A fourth attempt raised the ramp detector's capacitor from 26 to 37 um a side (1 to 2 pF), so that its
   node reaches 0.6 V at 1 V/us instead of 0.3 V and it trips below o1's slew. In a development run of the
   startup bench at fast_hot with the three blocks extracted, the 2 us ramp then started in 1.42 us with vbg
   at 1.47 V, and the step lifted VREF to 1.48 V instead of 1.56 V and vbg to 1.52 V instead of 1.77 V. The
   gap moved to the 4 us ramp, 0.9 V/us, which took 2.51 us to start with vbg at 1.83 V and VREF at 1.63
   V. A still larger capacitor would hold the detector longer after every fast ramp, and the 1 us ramp
   already takes 1.48 us there, so the 2 pF stands and the case stays open.

   The redesign of the start-up and the amplifier removed the ramp detector and mended both cases: o1
   carries no capacitor to vbg, so it follows AVDD on M5's gate capacitance, and a limiter holds M5 to 1.5
   times its working current. In the sign-off run of the README's results table, the step lifts
   VREF to at most 1.30 V and vbg to 1.47 V, and the 4 us ramp starts in 0.96 us at fast_hot.

Start-up that falls back after the kick on a slow ramp
   In the CI run of 38c348e, mismatch sample 8 of the startup bench at tt, with the three blocks extracted,
   kept the core at about a tenth of its current on the 1 ms AVDD ramp and came up only at AVDD 2.755 V,
   17.7 us after AVDD passed 2.7 V, against 2 us. Cause: the sense sets done, and so ends the kick, when vbg
   stands at only 69 to 76 % of its final value at tt (ten extracted samples of a development run of the 1
   ms ramp alone; 81 % at slow_cold and 77 % at fast_hot on the schematic). The kick has lifted the core part
   of the way, but below about two thirds of its current n1 and n2 sit near AVDD, the amplifier cannot pull
   o1 low enough, and M5 cannot outrun M6. The loop then falls back to a low state, which in this sample
   held up to 2.755 V. On the schematic, sample 11 of 20 held it up to 2.69 V, so the margin is thin
   everywhere.

   Five repairs were tried in development runs, and each broke another row:

   * M5 at a quarter of its length (l = 4 um) brought the core up from AVDD 1.3 V in 19 of 20 schematic
     samples, and the twentieth stopped on "timestep too small" in Q1. With its copy in the o1 clamp scaled
     to match, the 4 us ramp lifted VREF to 1.82 V at tt, and a wake at slow_cold and 3.6 V took 5.91 us.
   * M5 at half its length still lifted VREF to 1.88 V on the 4 us ramp at fast_hot.
   * Setting done only once the o1 clamp's stop had seen the core lifted VREF to 1.76 V on that ramp and
     slowed the 1 us ramp at slow_cold to 2.03 us (schematic).
   * Doubling the ramp detector's resistor on top of that held the peaks but slowed the 1 us ramp to 2.3 to
     2.9 us (schematic).
   * A sense resistor of 480 instead of 550 kOhm made done wait for vbg to reach its final value in every
     sample (20 on the schematic, 10 extracted, the latest up at AVDD 2.03 V). But in a sign-off run with
     the three blocks extracted the 4 us ramp at fast_hot then lifted VREF to 1.71 V against the project's
     1.6 V and took 2.74 us to start, the wake-up at fast_hot grew from 3.12 to 3.65 us, and one mismatch
     sample stopped on "timestep too small" in Q1. At 508 kOhm the same ramp still gave 1.66 V.

   Every repair that ends the kick later makes the loop overshoot on the 4 us ramp at fast_hot, where o1
   already lags AVDD (see the AVDD step above), so the two cases have to be mended together. The 550 kOhm
   stood until the start-up and the amplifier were redesigned (see Start-up redesign below).

Start-up redesign
-----------------

Amplifier that lost its gain with the core nearly off
   With the NMOS pair on a PMOS diode load, the pair's drains sat one PMOS gate voltage below AVDD, so with
   n1 and n2 within about 0.5 V of AVDD the pair left saturation, o1 rested near the diode and M5's current
   balanced M6 and the divider at a low vbg. Because M5, M6, Ir and the divider all scale with vbg, that
   balance held at any vbg, and mismatch decided whether the loop stayed there. Fixed by folding the pair
   into 33 kOhm resistors whose drop is set at 0.3 V by a replica of the cascodes, so the pair's drains sit
   0.3 V below AVDD and its gain holds with n1 and n2 at AVDD.

Compensation that slewed vbg at 0.3 V/us
   The folded amplifier was first compensated into the NMOS cascode's source, with 1 uA in each folded
   branch. Ahuja compensation limits vbg's slew to the branch current over Cc, and the kick took about 3 us
   at tt (startup bench, development run). The branches now carry 5 uA. With Cc at 1 pF the start-up was
   faster, but VREF at the bit decisions of a burst moved by 0.57 mV at tt against the specification's 0.5
   mV (burst bench, schematic), because vbg, and with it g, followed the CDAC's steps through M1. With
   Cc at 3.5 pF the burst bench reads 0.079 mV at tt and 0.055 mV at fast_hot, and the core's phase margin
   rose from 50 to 83 deg (development runs).

Buffer margin with the first folded amplifier
   With the first folded amplifier (1 uA branches, Cc 3.5 pF into the cascode's source) the reference loop
   crossed over near 3.5 MHz, close to the buffer loop, and the buffer's phase margin fell from 58 to 45.3
   deg at fast_hot (loop bench, schematic). A capacitor on o1 brought it back, and the later design needs
   none: with 5 uA branches and the limiter the buffer reads 61.0 deg at fast_hot extracted.

Node sets that lost the operating point
   Halving the length of every device on pb moved pb from 1.2 V to about 0.9 V below AVDD, and with the old
   node sets the psrr and loop benches fell back to a transient operating point at every corner. The node
   sets now follow the new levels of pb, o1, the folded branches and the start-up's nodes.

Power-down current through the folded branch
   After a wake, with EN low again, pc held its working level for milliseconds at -40 C, the PMOS cascodes
   stayed on and the mirror carried the folded branch's current from o1, which xmoff holds at AVDD: 159 nA
   at slow_cold after 1 ms (off bench, schematic, development run). A PMOS now holds pc at AVDD while en is
   low, and the figure fell to 11.6 nA there.

A capacitor on vbg
   A 2 pF capacitor from vbg to AVSS, added to slow vbg's fall after an overshoot, cut the core's phase
   margin to 25 to 31 deg (loop bench, three corners, schematic) and was removed.

Sense node filter that slowed the loop
   A 150 kOhm, 1 pF filter on n2 hid the 200 ns drop of n2 that the kick causes when it lifts g, but with a
   matching load on n1 it put a pole-zero pair near 1 MHz into the reference loop, and the loop then settled
   with a tail of about 1 us. The filter was replaced by a 54 fF capacitor on the monitor's decision node,
   which holds each decision for about 100 ns.

Monitor that read the core as up during a ramp
   During an AVDD ramp with EN high the comparator has no headroom below about 2 V, and its decision node,
   with its capacitor on AVSS, stayed low, which read as "core up", so the kick began only after the ramp
   (2.1 us at slow_cold for the 1 us ramp, development run). The capacitor now returns to AVDD, so the node
   starts high on every ramp. n2 also trails AVDD by tens of mV just after a ramp while the cascodes charge
   the collectors, so half the seed current is added to the reference drop.

Kick sinks that fought the amplifier
   The kick pulls o1 down with a copy of the seed. At four times the seed the sink outdrove the amplifier
   once the core conducted, vbg overshot to 1.6 V and collapsed below the point where the core conducts,
   and the start-up took 2.4 us at slow_cold. A clamp that held o1 at a replica of M5 on a copy of the seed
   was too weak at ss, 2.7 V, -40 C, where the seed is half its typical value, and vbg stalled at 0.74 V for
   the whole 6 us run. A replica on a copy of the bias left the loop at vbg 0.31 V at tt, because every
   current at vbg then scales with vbg and nothing drives it up. The sink now carries 2.5 times the seed
   and M5 is limited to 1.5 times its working current (startup bench, development runs at tt, slow_cold and
   fast_hot, schematic).

A kick on g that stopped below pb
   Kicking g through an NMOS follower whose gate was pb stopped g a threshold below pb, about 1 V at
   ss, 2.7 V, -40 C, so the bias and vbg grew slowly and the case with EN after the ramp took 2.3 us. g is
   now kicked through 300 kOhm from AVDD.

Operating points on a downward sweep
   With vbg forced and swept from 1.4 V down at slow_cold and 3.6 V, the forcing current between 0.24 and
   0.62 V was up to 5 uA away from the upward sweep's, while every node voltage printed (g, o1, s5, nb, the
   bias follower's source and the kick's node) agreed to the millivolt. No state of the circuit explains it,
   and the operating points bench sweeps upwards only.

Node sets on resistor chains
   Node sets on the inner nodes of the new amplifier's chains of rppd units stopped KLU with "out of memory"
   before the operating point. The folding resistors, the replica's resistor and the mirror's bias resistor
   are now each one rppd instance, so those nodes do not exist.

Operating points from a DC sweep
   A DC sweep of the forced vbg begins from a fresh operating point, and at tt with the blocks extracted
   that first point fell back to a transient and failed. The bench now ramps vbg from all nodes at zero in
   a 20 ms transient, which follows the circuit from its dead state. A ramp back down stopped at tt with
   "timestep too small" in Q1 near 0.8 V, so the ramp only rises.

ALIVE that reported the kick
   The 200 ns drop of n2 at the start of each kick made the comparator report the core up for up to 0.4 us,
   and ALIVE followed. The sequencer then started the boost while g was still low, the follower Mb could not
   charge VREF, and in a development sign-off run with the blocks extracted VREF stood at 0.12 to 0.18 V when
   the boost ended, so the buffer had to slew the 100 pF and the wake-up took 2.9 to 3.7 us. The alive
   gate's pull-up is now weak and alive carries 200 fF, so ALIVE rises 0.2 to 0.5 us after the core is up
   and still falls at once. A first version made the weak device the one whose gate is on low, which put
   25 fF on the decision node and slowed the start-up at slow_cold from 2.02 to 2.29 us (schematic), so the
   weak device is the one on enb. In the CI run of the README's results table VREF stands at 1.16 to 1.17 V
   at the end of the boost at the three corners, but at 0.13 V in the wake at tt and 3.6 V, so the early
   ALIVE is not gone there (open, listed with the wake-up loss).

Start-up at 2.7 V (open)
   At ss, 2.7 V, -40 C, and at tt with 2.7 V in the mismatch samples, the case with EN raised after the
   ramp takes 2.0 to 2.8 us against 2 us. The seed that runs the core monitor and pulls o1 down comes from a
   long PMOS with AVDD on its gate, so it is about half its typical value at 2.7 V and -40 C, the loop rises
   slowly until the core conducts, and a first rise often overshoots and falls back before the second one
   holds. The attempts, each in development runs of the startup bench at slow_cold on the schematic unless
   named otherwise:

   * A sink of four times the seed on o1: 2.13 us, and it fought the amplifier at tt.
   * A clamp at a replica of M5 on a copy of the seed: vbg stalled at 0.74 V; on a copy of the bias: vbg
     stalled at 0.31 V at tt.
   * M5's limiter at 1.5 instead of 3 times the bias: 2.10 us.
   * o1 held at AVSS instead of AVDD while EN is low, so M5 starts at its limiter: 2.30 us for EN raised
     again 1 us after falling.
   * o1 coupled down at the en edge by 0.5 pF: 2.28 us.
   * Cc at 2.4 instead of 3.5 pF: 2.04 us, with VREF at the bit decisions 0.195 mV at slow_cold.
   * The decision node's capacitor removed: 2.00 us; the comparator's tail doubled or tripled: 2.12 and
     2.04 us.
   * g kicked through 300 kOhm instead of through a follower on pb: 2.02 us, which the design keeps.

   A later look at the internal nodes in that case (slow_cold, schematic) found why the first rise falls
   back. The kick lifts vbg through Mr to about 0.8 V before the amplifier has any bias, because pb and nb
   come up with g only after about 0.45 us and pc then needs about 0.2 us more to reach its working level.
   While the NMOS mirror has no gate voltage, nothing holds b1, so Cc carries it up with vbg. When the mirror
   is biased, b1 falls back to about 0.3 V within 0.1 us and pulls vbg down through Cc by about 0.5 V, to
   where the core does not conduct at -40 C. M5 at its limiter then charges vbg against M6 at about
   0.5 V/us. Five more attempts on the same case, none kept:

   * The kick through 150 and 100 kOhm instead of 300 kOhm: 1.95 and 1.80 us. At 3.6 V the kick grows by
     the same factor, and the extracted case is 0.5 to 0.8 us slower than the schematic.
   * M5's limiter twice as wide: 1.92 us. M6 at half its width: 1.83 us, with vbg 7 mV higher.
   * b1 held at AVSS while the core is low: the first rise no longer falls back, but Cc then loads vbg and
     the rise is slower, so the case takes about 2.3 us (a run cut at 2.5 us after EN) and vbg overshoots
     to 1.63 V on release.
   * pc left free while EN is low, so that the mirror is biased sooner: 2.02 us.

   With the NMOS mirror at 20 by 16 um (see the next entry), its gates take about 0.1 us longer to charge,
   and the case with EN raised after the ramp takes 2.81 us extracted at slow_cold (2.53 us before), the
   worst case of the bench 3.02 us. Three more attempts on b1, each added to the extracted circuit in that
   case and none kept:

   * A capacitor from b1 to AVSS, so that Cc and it divide vbg's rise: 2.21, 1.73 and 2.73 us with 3.5, 7
     and 10 pF, but the loop then rings after the core is up, at 10 pF with a period of about 1 us, because
     the capacitor puts a pole on the compensation's return path.
   * Diodes from b1 to b2 or to the mirror's gates: large enough to hold b1, they give the loop a second
     stable state at vbg 0.65 to 0.68 V.
   * A seed of about 0.5 uA into the amplifier's NMOS bias, so that it runs before pb: M6 then holds vbg at
     0.07 V against the kick and the loop stays dead.
   * The folded branches switched off from AVDD while EN is low, with pc held at AVSS instead of AVDD, so
     that the mirror is biased at once when EN rises (schematic): 2.58 us. The mirror's nodes then float
     during power-down, and b1 still rises with vbg.

   * A sink of 1.2 or 0.4 times the seed on o1, so that M5 turns on more slowly (schematic): the core was
     still not up 2.8 us after EN.

   The fold-switch attempt shows the cause more generally. b1 can sink no more than the mirror's 6 uA, so whenever
   vbg rises faster than that current over Cc (about 1.7 V/us), b1 leaves its working point and rises with
   vbg, and it pulls vbg back down when the rise stops. During the start-up vbg rises at 3 to 5 V/us once pb
   enables M5's limiter with o1 already pulled down. A start-up that holds vbg's slew below about 1.5 V/us
   until the core conducts, or a mirror current that follows the slew, is the next step.

   The row stays in the pending list. A seed that does not fall with AVDD and temperature, for example from
   a resistor across a gate voltage, is the next step.

Temperature coefficients of the mismatch samples
   With the redesigned amplifier extracted, the worst of the 30 mismatch samples at tt trims to 62.9 ppm/C
   (sample 20, CI run of the README's results table) against the project's 50 ppm/C, 56.5 ppm/C in a
   development sign-off run before the alive gate gained two devices and so moved every later draw, and 33.5
   ppm/C before the redesign. The untrimmed sigma is 1.02 % (0.91 % before). A sample far from the mid code
   needs several trim steps, and each step tilts the temperature coefficient by about 10 ppm/C, so the spread
   of the coefficient follows the offsets. On the schematic the worst of 30 samples was 42.6 ppm/C before the
   alive gate changed the draws. Three attempts were
   made on the schematic, each with the same 30 draws of the trim bench at tt (the circuit as landed reads
   40.9 ppm/C and a sigma of 0.71 % there, because every change of the netlist moves the draws):

   * 60 kOhm in the sources of the NMOS mirror: 47.7 ppm/C (on the draws of an earlier netlist, against
     42.6 ppm/C without it). Not kept.
   * Folding resistors twice as wide and twice as long (same value, four times the area): 41.1 ppm/C and a
     sigma of 0.72 %. Not kept.
   * The NMOS mirror xm3/xm4 at 20 by 16 um instead of 10 by 8 um: 26.4 ppm/C and a sigma of 0.67 %. This
     one mends the row on the schematic, and the design keeps it.

   The amplifier's layout was drawn again with the mirror as four units of 10 by 16 um, crossed as A B over
   B A. With the three blocks extracted, the worst of the 30 samples then trims to 38.4 ppm/C (sample 3,
   development run of the trim bench at tt with 30 samples), the untrimmed sigma is 0.895 %, and every
   sample is within 0.19 % of 1.2 V after trim. The mirror's gates, four times the area, took the start-up
   from 1.82 to 2.04 us at tt and from 2.76 to 3.02 us at slow_cold, and the wake-up from 3.74 to 4.03 us at
   slow_cold (development sign-off run of the whole circuit), because the mirror is biased later in the
   start-up (see Start-up at 2.7 V). With the extracted netlist edited to 14 by 11 um, the worst sample trims
   to 39.1 ppm/C, and the start-up takes 1.94 us at tt and 2.87 us at slow_cold (development runs of the trim
   and startup benches). The mirror is now 14 by 11 um, drawn as four units of 7 by 11 um.

Buffer and boost
----------------

Overshoot after the boost
   The first hold-off cut Ib and pulled M2's gate low, so x sagged during the boost. After the boost M1 kept
   sourcing while x recharged, and VREF overshot by 32 mV. M2 now moves from VREF to x while the boost is on,
   so its own loop holds x at the working point.

Boost that never stops
   A follower charging a capacitor never quite stops, so Mb alone crept past vbg during a long boost. A 37 uA
   bleed, switched with the boost, gives Mb a floor 20 to 35 mV below vbg.

Offset between VREF and vbg
   VREF sat 7.6 mV below vbg because M1's drain ran lower than Mr's (drain-induced barrier lowering). A longer
   level-shift follower raised x and cut the offset to about 3 mV, which the trim absorbs.

Isolation switch of M1
   An NMOS isolation switch clamped M1's drain near 1.4 V at 2.7 V, and a PMOS with its bulk at AVDD could not
   pass Ib in a droop. The switch is a PMOS with its bulk on x.

Buffer phase margin at fast_hot
   With 7.35 pF on x the buffer loop had 56 deg at fast_hot with the CDAC at its heaviest. 9.6 pF restored
   62.9 deg on the block's own bench, and the loop bench gives 52.8 deg there with the whole circuit.

Boost mirror on the bias line
   The boost mirror's 250 um gate sat on pb, so pb carried about 3 pF. The bias lagged vbg during start-up,
   and every boost edge coupled into g and vbg. At the end of the boost g and vbg moved by about 10 mV at
   typical, and the reference loop took 0.9 us to recover, which was a third of the wake-up. The boost now
   sets its mirror from its own diode and a 54 kOhm rppd resistor, both switched with the boost, so the
   reference loop does not see it. With this change and the stronger o1 clamp, a wake at slow_cold from the
   dead state takes 2.26 us on the schematic in the crossings run at 6541d7c, where the first cut took 4.32 us.

DC supply rejection at slow and hot
   At ss, 2.7 V, 105 C with wcs passives the DC PSRR is 41.8 dB against the specification's 45 dB (psrr
   bench on the schematic). AVDD sits only 0.45 V above g there, so Ir's mirror device xmpr runs near the
   edge of saturation, its output conductance carries AVDD into g, and VREF follows g. One repair was
   tried: xmpr at twice its length (10 by 8 um in place of 5 by 4 um), for a lower output conductance at the
   same current. On the schematic it gave 45.6 dB there and 59.1 dB at slow_cold, but VREF moved by -2.5 mV
   at typical, the TC after trim at fast_hot rose from 16.0 to 27.0 ppm/C, and with the three blocks
   extracted the wake-up at fast_hot grew from 3.12 to 3.59 us and the 4 us ramp lifted VREF to 1.63 V
   against the project's 1.6 V (development runs of all benches, schematic and extracted). It was not
   kept. The redesign mended it (see the design review, RD-6): every device on pb is now twice as wide and
   half as long, and the row reads 56.1 dB with the blocks extracted. With the amplifier folded and
   compensated into its cascode, the rejection at 100 kHz rose from 15 to 20 dB to 43 to 49 dB on the
   schematic and 41 to 46 dB extracted (runs of the README's results table).

Level shifters
--------------

Power-up bump on the up shifter
   The up shifter's output rose to 0.3 to 0.38 V during a 1 us AVDD ramp, because its complementary node
   lagged AVDD. Two small cap_cmim on the latch nodes steer it, and the bump is now below 20 mV.

Pull-down length against leakage
   Pull-downs of L = 0.45 um broke the rule that every path from AVDD to AVSS holds an off device of at least
   1 um while EN is low. At L = 1 um the shifter stopped switching at 0.9 V on DVDD at slow_cold. Wider
   pull-downs (6 um) and longer pull-ups (4 um) restored the margin.

Benches
-------

Pin names that differ only in case
   The top level first named its AVDD-side nets en, boost and alive beside the ports EN, BOOST and ALIVE.
   ngspice folds case, so each shifter's output was shorted to its own input, EN rose to 1.37 V and the core
   died after its kick. The AVDD-side nets are now en_hv, boost_hv and alive_hv.

Floating CDAC top plate in the static benches
   The idle CDAC's sample switch follows a ramp that starts at zero, so in a DC analysis it was open and the
   top plate had no DC path. The static benches now close it from the start.

Operating point from too few node sets
   Even with every node right, Newton iteration failed from node sets on vbg, g, pb and VREF alone, and the
   transient fallback left later sweep points off by up to a millivolt. Node sets on the top level's other
   nets (n1, n2, kickb and the shifted enables) make the operating point converge at every corner.

Mismatch samples that lost their operating point
   In the first whole sign-off run two of the 30 mismatch samples of the trim bench failed outright, with
   ngspice's transient fallback stopping on "timestep too small", and four more fell back within their
   sweeps and printed a TC of over 6000 ppm/C. Newton iteration was converging, but slower than ngspice's
   default limits of 100 and 50 steps allow. The static benches now allow 3000 steps and sweep the trim
   codes outwards from the mid code, where the node sets hold. All 33 trim runs then converged with no
   fallback (run by hand on the sign-off's own decks), at the cost of about three CPU minutes a run.

Forced-done case that did not force
   The start-up bench first pushed 20 uA into the latch's done node during the ramp. The power-on clear
   held the node below 0.1 V, so the case tested nothing, and 300 uA drove it to 7 V. The bench now pulls
   done towards AVDD through 10 kOhm in the first half of the ramp, which sets the latch.

Trim code off by one
   The trim bench decodes a swept voltage into the four TRIM pins. A DC sweep lands just below each integer,
   so the floor in the decoder read code 8 as 7 and the search kept the wrong code. The decoder now rounds.

Temperature sweeps that fell back
   The trim bench's box-method sweeps started each temperature at the kept code, and wherever that code was
   not the mid code the operating point fell back to a transient. Each temperature step now sweeps the code
   from the mid code to the kept one, and the bench keeps the last point of each inner sweep.

Operating points that Newton iteration cannot find
   The static benches fell back to a transient operating point at some corners, and the fallback is not
   safe. At slow_cold it gave a DC PSRR of 38.0 dB in a development run of the psrr bench on the schematic,
   against 51.8 dB from the converged operating point of the same deck. With every other node held at its
   solution, Newton iteration threw c1 above 10 V and never returned, while c2 converged in 15 steps. The
   two differ only in the 56 off dummies on c1. Node sets on c1, c2, n1 and n2 let slow_cold converge, but
   typical and fast_hot still fell back, and with the amplifier extracted all ten operating points of the
   loop bench at typical fell back (leywake_amp configuration, CI run of cedf173).

   Cause: a single npn13G2 whose base-emitter junction sits below about 0.25 V keeps ngspice's Newton
   iteration from converging, whatever its collector voltage (0.4 to 2 V tried) and even with all its
   terminals at AVSS; at 0.25 V and above it converges. In a development copy of the kit's model, setting
   the quasi-saturation resistance rci to zero, vo to zero or hrcf to 1 each makes it converge, so the
   trouble lies in the VBIC quasi-saturation branch as ngspice evaluates it, not in the deck's tolerances
   (a tolerance of 0.5 and 20000 steps fail too). Every off dummy therefore left the operating point to gmin
   stepping, which each of its steps must converge as well, and that failed at random. Fix: the 56 dummies
   are one diode on a new net dd, collector and base together and emitter on AVSS, fed 0.5 uA from pb by
   the bias block, so each sits near 0.5 V at typical; the allowance of 3000 Newton steps is gone. With
   that, the loop bench of the leywake_amp configuration (amplifier extracted) converges at all three
   corners by Newton iteration or ngspice's default gmin stepping, in 34 s for all three, and the
   configuration passes.

   Still open: on the whole circuit with the three blocks extracted, gmin and source stepping still fail.
   The singular nodes that ngspice names are the inner nodes of rppd chains that carry no DC current and
   end at a high-impedance node: the zero resistor from o1 to the Miller capacitor, the start-up's rck chain
   from o1 and its rk chain from g to an off PMOS. Drawn, those chains are 5, 4 and 20 units in series where
   the schematic has 1, 1 and 4. Splitting the rk chain of the schematic start-up into its drawn 20 units
   is enough to make the schematic fail in the same way, and merging the extracted rck chain back into one
   device, or holding k2 at g with a switch, only moves the singular node to the next chain. On the
   schematic, before the balance capacitor of the next entry, the whole-circuit static benches still fell
   back at some corners (tt and slow_cold in the trim bench, slow_cold in the loop bench, ss, 2.7 V, 105 C
   in the psrr bench); with it, psrr, loop and loop_boost converge at every corner, while the trim bench
   does not finish within its one-minute limit (schematic run of the README's results table). Those runs
   fail, and the rows they feed are listed in the pending list.

   A closer look at typical found no defect in the extracted netlists: every transistor and every chain of
   the schematic is there with the same terminals and summed size, and the transient fallback lands on the
   schematic's operating point. The failure needs the extracted amplifier and start-up together. o1 is the
   amplifier's high-impedance output and was the only loop node without a node set. From o1 at zero, the
   first Newton steps move o1 and the two chains that hang from it without DC current (the zero resistor and
   the clamp's rck chain) by more than 100 V, the chains' inner nodes go singular and the iterate turns NaN.
   Node sets on o1, the Miller node oz, rck_2 and the amplifier's inner nodes (d2, s1, s2, tail, nb), at
   their schematic operating values written against vdd, make the extracted psrr deck converge by Newton
   iteration at typical and slow_cold, the loop deck at typical and the boost's hold loop at slow_cold
   (development runs of the psrr, loop and loop_boost benches). At
   fast_hot, and at 105 C on the other corners, they do not: the extracted psrr deck falls back to a
   transient even with every node set to the schematic's fast_hot solution and with self-heating off, and
   that cause is not found.

   At fast_hot two further causes were found. The buffer's x follows VREF, not vdd, and had no node set, so
   Newton iteration settled the core and the amplifier but left the VREF loop with x at -1.1 V and VREF at
   6.3 V. And the drawn npn13G2 carry the kit's self-heating, which the extraction cannot turn off: the 56
   dummy diodes on dd sent the iterate to a NaN temperature, while holding their thermal nodes at zero rise
   removed it (Q1's and Q2's made no difference). Node sets on x and on those thermal nodes, with the
   amplifier's, make the psrr bench converge by Newton iteration at all three corners and the loop bench
   too. In the loop benches the core sits one level down, as in the whole circuit, because the sign-off
   rewrites the names under a drawn block at the top level. The trim bench's DC sweeps, the psrr bench at
   105 C on slow_cold and the loop_boost bench at tt still meet the NaN temperature and stop (development
   runs of the psrr, loop and loop_boost benches of this work). In the trim bench an operating point ahead
   of the first DC sweep lets that sweep converge, but the temperature sweeps after it still meet the NaN
   temperature (development run at typical), so the bench was left as it was.

Wake-up slowed by taking the dummies off c1
   With the dummies moved from c1 to their own diode (see the entry above), c1 lost about 120 fF of
   collector capacitance that c2 still has from its 56 extra collectors. When g jumps during a wake the
   cascode sources follow it, and the unequal charge gives a differential kick at n1 and n2. Wake-up at
   fast_hot grew from 1.79 to 1.98 us on the schematic (wake bench) and from 3.08 to 3.81 us with the three
   blocks extracted (CI run of 4a363f3). Fixed with a 9 by 9 um MIM from c1 to AVSS beside the array, which
   brings the schematic back to 1.77 us at fast_hot (development run of the wake bench).

Boost hold loop that lost its operating point after the other cases
   With the balance capacitor in, the loop bench's last two operating points, those of the loop that holds x
   during the boost, fell back to a transient at slow_cold with the amplifier extracted (leywake_amp
   configuration), while the same circuit parsed with BOOST high converged by Newton iteration at once. The
   boost's node sets are written with the parameter boosting, which the bench raised only after parsing;
   that they kept their first values is the likely cause, not shown.
   Fixed by moving that loop into its own bench, loop_boost, which is parsed with BOOST high; it converges at
   every corner on the schematic.

Start-up figure that could not see a stuck core
   The start-up measure timed each case's core current to within 10 % of the same case's last sample, so a
   core that stuck at a tenth of its current, or never started, read 0.0 us, and mismatch sample 8 on the
   1 ms ramp ending at 2.7 V passed with vbg at 0.675 V. Each case is now judged against the levels at the
   end of the case with EN raised after the ramp, whose vbg must lie within 10 % of 1.2 V. With that
   measure, sample 8 at 2.7 V ends its run with the core at 10 % of its on level (startup_slow_ramp bench,
   development run of this work).

Trim sweeps that lost the operating point after extraction
   With the drawn npn13G2 self-heating, the trim bench's temperature sweeps met a NaN temperature and sat in
   gmin stepping. A copy of Magic's core netlist with selft=0 cured the NaN, but the old sweep, which stepped
   the code from the mid code to the kept one at every temperature, still started gmin stepping at the first
   cold step, and a temperature sweep at the kept code in 13 C steps lost the operating point between
   -27 C and -40 C (development runs at tt). Sweeping the temperature alone at the kept code, in steps of
   6.7 C down to -40 C and 6.5 C up to 105 C, converges by Newton iteration at the three corners and in
   each of the 30 mismatch samples (CI run of 9c2e296). The node sets on the dummies' thermal nodes
   were needless after that and were removed from the static and loop benches.

Boost hold loop that KLU could not solve at tt
   With KLU as the linear solver, the loop_boost bench found no operating point at tt: gmin stepping,
   source stepping and the transient fallback all failed, with a singular inner node of an rppd unit in
   the core's chain. Sparse 1.3 finds the same point by gmin stepping. KLU also refuses a node set on a node
   that it has no matrix entry for, which ended that bench when node sets were added under the boost block.
   The loop_boost deck now selects Sparse 1.3 for itself (101.2, 93.8 and 116.6 deg at tt, slow_cold and
   fast_hot, development run of this work).

CI runs that outgrew two hours of CPU
   With the three blocks extracted, one CI run took several hundred CPU minutes, and the static benches
   needed time limits that made a row's verdict depend on the machine's load. Most of the time went into
   Sparse 1.3 factoring a matrix that the CDAC fixture, the decoupling capacitor's units and the extracted
   rppd chains make large (the loop bench took 108 s at tt with Sparse 1.3 and 8 s with KLU), into a 5 ns
   step limit that held the 46 us wake run to at least 9,200 steps, and into the sequencer's clock, which
   ran through every wake. The benches now use KLU, run the clock only from EN to READY, raise EN 3 us after
   the AVDD ramp and end sooner, limit the step to 50 ns, and run the mismatch samples of the start-up on
   the two cases that decide it. No bench has a time limit. The wake run at tt with the blocks extracted fell
   from 172 s to 58 s of CPU with the shorter run, the stopped clock and the step limit, and to 36 s with
   KLU, with the same figures (development runs of the wake bench).

Model and logic
---------------

Unknown outputs from time zero in the reset test
   The first reset test started with EN and ALIVE already at 0 and read BOOST and READY as unknown until the
   first clock edge. Icarus sees no falling edge on a reset that is low from time zero, so the flip-flops'
   asynchronous reset never acts. The test now starts its inputs unknown, as before DVDD is up, and lowers EN
   10 ns later, which is the edge that a real power-up gives. The model's bench meets the same effect and
   starts its trace at the first clock edge.

Icarus and the parameter file
   Icarus stops with an operand-width error on a ``case`` over a string and has no associative arrays, so the
   model's reader keeps a list of the names that the file gives and looks each up by comparison. Icarus also
   reads ``$isunknown`` of a concatenation as 1 when every bit is known, so the benches test the XOR
   reduction against x instead.

Model bench that never advanced time
   In the first bench the clock process read its period before the settings had been read, so it looped with
   zero delay until vvp was killed for its memory. One initial block now reads the settings and then starts
   the clock.

Model too slow for long bursts
   The first model called a function, ``$realtime`` and ``$exp`` at every 1 ns step, and a 10 ms burst took
   about 90 s in Icarus. The step constants are now computed once, steps are counted as integers and the
   step is 2 ns, so the burst takes about 24 s.

Reference error at the bit decisions four times too small
   The charge-step response fitted on the buffer alone, with g and vbg held by sources, gave 0.035 LSB at tt
   against 0.106 LSB on transistors, because the error at the decisions comes from the reference loop's ring
   after each charge. The charge step now runs on the whole circuit from its operating point, and the ring is
   fitted from ten buffer time constants after the charge, where the buffer's own ringing has died (at seven
   the fit at fast_hot locked onto 154 kHz).

One trim step for every code
   A single trim step left 0.26 mV of residual, because the binary segments do not match (the step from
   code 7 to 8 is 0.34 mV off). Each trim bit has its own weight in the model, which leaves 0.05 to 0.12 mV.

Powered-down current from an operating point
   With EN low the operating point fell back to a transient at slow_cold and gave 5.7 nA instead of 0.19 nA.
   The model's bench takes the powered-down current from a 1 ms transient, as the off bench does.

Model wake-up 11.6 % slow at fast_hot
   The model first took the core as at its final value once up. At fast_hot the last millivolt is set by vbg
   settling after an overshoot of 24 mV, so vbg's start-up ring was added, fitted from vbg's first coming
   within 2 % until VREF's slew ends (a window to the end of the run picked up a kick that the buffer's
   overshoot gives vbg, which a real wake does not have). The error is now 7.0 % there. The rest comes from
   the boost, which damps vbg's undershoot in the whole wake but is absent from the reference run.

Ring fit that ran out of time after the mirror grew
   With the amplifier's larger NMOS mirror the loop starts later, and at fast_hot vbg came within 2 % of its
   final value only 0.9 us before VREF's slew from zero ended, too short a window to fit vbg's ring. The
   slew's 39 mV overshoot kicks vbg by up to 6 mV, so the window could not simply be made longer. The ring is
   now fitted from a second whole-circuit run with BOOST held high from the start, where VREF follows vbg on
   the boost's follower and never slews. That run's vbg tail matches the wake's (-1.80 against -1.55 mV at
   fast_hot, where the old run gave -4.24 mV).

Boost end read from a cut-short boost
   At tt ALIVE rose 0.70 us after EN, fell at 0.95 us and rose again at 1.78 us, so the sequencer's first
   boost was cut short and the model bench read its end level as 0.13 V. The bench now reads VREF at the end
   of the last boost.

Boost that ended too low in the model
   A current limit followed by an exponential approach left the model's boost 20 to 30 mV below the
   transistors, because the follower's current falls as a square law of its overdrive. A square-law fit
   brings it to 7 to 12 mV below.

Sign of the fitted delay
   The exponential fit returned its delay with the wrong sign. Its known-answer test caught it.

Flow figures
   The first flow run warned that ten inputs had no input delay, which the slack script counts as a failure.
   Every input other than CLK now has an input delay of 0 against CLK, and the static pins keep their false
   paths. The first picture of the routed sequencer was 116 kB at 800 pixels and is now drawn at 600.

Flow that failed under make test
   The flow passed when its bench ran from the shell, and failed in the first CI run of this work with "No
   rule to make target 2_1_floorplan.sdc". There the sign-off runs under ``make -j4 signoff``, and the flow's
   own make inherited the parent's job server and flags, which break the rules of OpenROAD-flow-scripts.
   ``make -j4 flow`` shows the same failure. The script now starts that make with MAKEFLAGS, MFLAGS, MAKELEVEL
   and MAKEOVERRIDES removed from its environment.
