Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation, and fixed where a
case failed. The table keeps each finding with the test or run that covers it in the current design. Where no
test covers a finding yet, the table says so, and the missing part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With a cascoded Ib the buffer's node x is several megaohms, so its pole falls below the loop crossover on
       100 pF and the phase margin is 13 to 26 deg.
     - high
     - A series RC from x to AVSS places the x pole above the crossover.
     - loop bench (``phase_margin_buffer``), CDAC at its lightest and heaviest, every corner
   * - DR-2
     - With M2's gate on x, M2 is forced to W/L near 1, sinks too little and keeps drawing current in a droop, so
       a 6 pC step recovers too slowly.
     - high
     - M2 is driven from x through a level shift and turns fully off in a droop.
     - burst bench (``vref_at_decisions``), every corner
   * - DR-3
     - At slow_cold Mr's VGS leaves too little headroom for a cascoded Ir source, so Ir follows AVDD and the DC
       PSRR falls to 20 to 30 dB.
     - medium
     - Ir and Ib come from matched long PMOS devices, and AVDD minus g is at least 0.4 V at slow_cold.
     - psrr bench (``psrr_dc``, with ``g_headroom_v`` printed), every corner. At slow_cold the headroom is
       0.39 V, just under the plan's 0.4 V, while the PSRR row is met there.
   * - DR-4
     - A bias-derived boost for a fixed count leaves VREF far below vbg at slow_cold and above the thin-oxide
       limit at fast_hot, and a second boost onto a charged VREF drives it towards AVDD.
     - high
     - The boost flows through the follower Mb on g, so VREF stops near vbg whatever the current or count.
     - wake bench (``vref_boost_end_v`` and ``vref_peak_v`` printed), startup bench's re-enable case
   * - DR-5
     - An amplifier offset reaches VREF almost undivided, so a 3 mV sigma costs 0.7 % and tilts the TC.
     - medium
     - RL drops about 1 V, the amplifier's input pair is large, and RL sits in the resistor array.
     - trim bench's mismatch run (``vref_untrimmed_sigma``, ``vref_trimmed_mismatch``)
   * - DR-6
     - With EN and DVDD up before AVDD, en never clears the start-up latch, and the shifters are undefined
       while DVDD is absent.
     - high
     - The start-up has no latch since its redesign (RD-4). Its decision node starts high on every AVDD ramp
       and every en rise, and a seed current keeps the comparator deciding while the loop is dead, so it
       kicks on every power-up, every dip and every en rise. The shifters are low without DVDD.
     - startup bench: EN high through 1, 2, 4 us and 1 ms ramps, EN raised again, a 1 us ramp with the core
       monitor forced to "core up" in its first half, and the dip (``dip``)
   * - DR-7
     - READY follows EN alone, so it rises with VREF at zero during a slow ramp or during the boost.
     - high
     - The sequencer waits for EN and alive, and READY needs BOOST low and a minimum count.
     - wake bench (``vref_ready_v``, ``vref_after_ready_mv``); sequencer bench around the model
       (``sequencer_bench``), with EN falling during the boost, EN glitches shorter than a clock, alive late and
       CLK stopped while EN is low
   * - DR-8
     - The startup row timed from EN, which never rises when EN is high through the ramp.
     - high
     - The row times those cases from AVDD reaching 2.7 V, and reads zero where the core is already up.
     - startup bench (``startup``)
   * - DR-9
     - A running clock and lv leakage on DVDD would exceed the powered-down current.
     - high
     - CLK may stop while EN is low, the figure is the AVDD current plus the shifters' DVDD current, and the
       sequencer's cells are supplied apart.
     - off bench (``idd_off``) at fast_hot; flow bench (``sequencer_leakage_slow_nw``, from the kit's Liberty
       data for the cells that the flow placed, given apart in the datasheet)
   * - DR-10
     - A 1 and 8 transistor pair gives 2.2 % sigma at VREF, beyond the trim range.
     - high
     - Q1 is 8 instances and Q2 is 64.
     - trim bench's 30-sample mismatch run (``vref_trimmed_mismatch``)
   * - DR-11
     - A constant-gm bias gives too little Ib at slow_cold, so a bit cycle is too short to recover.
     - high
     - Ib is vbg over an rppd resistor, at least 40 uA at slow_cold.
     - burst bench (``vref_at_decisions``) at slow_cold
   * - DR-12
     - The wake-up budget at slow_cold leaves 0.1 us for extraction.
     - high
     - Covered by the fixes of DR-4 and DR-11, with a target of 3.5 us at the worst schematic corner.
     - wake bench (``wakeup``) at every corner: 3.87 us worst on the schematic and 3.84 us worst extracted
       (both slow_cold) in the runs of the README's results table, above the 3.5 us target; the start-up's
       redesign and the amplifier's larger NMOS mirror raised the worst extracted figure from 3.12 us, which
       the pending list keeps (``wakeup_loss``)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - READY counted from alive can rise before VREF has settled: with both counts at zero it rises two cycles
       after alive with VREF still low, and at the default an extracted corner that settles in 4.9 us still
       passes the wake-up row.
     - high
     - The sequencer holds READY for at least 48 cycles (4.8 us at 10 MHz), which covers the slowest settling
       the wake-up row allows, with or without the boost.
     - wake bench (``vref_after_ready_mv``, the project's own row ``ready_settled``)
   * - R2-2
     - The powered-down current was measured only on a circuit that had never been awake, so a gate left
       charged by the last wake would not show.
     - high
     - The off bench also wakes the reference to READY, lowers EN, stops CLK, waits 1 ms and prints the larger
       of the two figures.
     - off bench (``idd_off``, with ``idd_off_never_na`` and ``idd_off_woken_na`` printed)

Review of the first cut
-----------------------

The first cut was reviewed after it landed, by reading its netlists and waveforms and by running the wake,
burst, loop, psrr and startup benches at the crossings of the specification's ranges and with EN raised long
after the AVDD ramp. Figures named "sign-off run" come from ``signoff run signoff/leywake.toml`` with the
core, the amplifier and the start-up extracted; those named "crossings run" come from ``make crossings`` on
the schematics (see the crossings document).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - While EN is low, Cc couples the AVDD ramp into vbg, which still holds about 0.5 V at EN. Woken 35 us
       after the ramp, the wake-up takes 4.70 us at ss, 2.7 V, 105 C, and re-enabled 1 us after EN falls the
       core first collapses and takes 3.29 us to start.
     - high
     - A defined powered-down state: vbg and g pulled to AVSS, o1 and pb held at AVDD while EN is low. The
       wake and burst benches raise EN 3 us after the ramp, once every node has settled, and print vbg at EN.
     - wake bench (``wakeup``, ``vbg_at_en_v`` printed), startup bench's re-enable case (``startup``)
   * - RC-2
     - The 56 dummies on c1 have base and emitter at AVSS, so their VCE of 1.22 to 1.29 V exceeds 1.2 V, and
       ``vce_max_v`` reads Q1 and Q2 only.
     - high
     - The dummies first had base and emitter on e; they now run as one diode on dd (collector and base
       together, emitter on AVSS, see RC-4), so their VCE is one base-emitter voltage. ``vce_max_v`` is the
       largest VCE over every npn13G2, the dummies' included.
     - wake bench at 3.6 V (``vce_max``)
   * - RC-3
     - The DC PSRR is 41.9 dB at ss, 2.7 V, 105 C with wcs passives, and the rejection at 100 kHz is 15 to
       20 dB at every corner.
     - high
     - Mended with the redesign. One earlier attempt, Ir's mirror device at twice its length, met 45.6 dB but
       lifted VREF on the 4 us ramp (see the design failures). With every device on pb twice as wide and half
       as long (RD-6) the DC figure is 56.1 dB there, and with the amplifier folded and compensated into its
       cascode the rejection at 100 kHz is 41 to 46 dB (sign-off run).
     - psrr bench (``psrr_dc``, the project's own row ``psrr_dc_slow_hot``, ``psrr_100k_db`` printed)
   * - RC-4
     - The static benches need 3000 Newton steps, fail gmin and source stepping at some corners, and fall back
       to a transient operating point that can end in a wrong state.
     - high
     - Mended. An npn13G2 with its base-emitter junction below about 0.25 V keeps ngspice's Newton
       iteration from converging (a one-transistor deck shows it), so the 56 off dummies left every operating
       point to gmin stepping. The dummies now run as one diode on dd with 0.5 uA from the bias, the 3000
       Newton steps are gone, and a run whose operating point falls back to a transient fails. Node sets on
       the amplifier's nodes and on the buffer's x start the static benches, and since RD-7 the core's
       extracted netlist has no self-heating, so every static bench finds its operating point at every corner
       and sample by Newton iteration or gmin stepping (loop_boost with Sparse 1.3).
     - psrr, loop and loop_boost benches (``psrr_dc``, ``phase_margin_core``, ``phase_margin_buffer``,
       ``phase_margin_boost``, with ``op_fallbacks`` printed and a fallback voiding the run) and trim bench
   * - RC-5
     - The amplifier carries about 25 devices of start-up help and a second ramp detector, and vbg peaks at
       1.43 V during a wake at typical.
     - high
     - Every start-up aid moved into the start-up block, whose redesign cut it from 56 transistors to 25, with
       no latch and no ramp detector. The amplifier keeps a limiter in M5's source and a clamp that keeps M5
       above 3 uA, both parts of its output stage. vbg peaks at 1.47 V in the start-up cases (sign-off run).
     - startup bench (``startup``, ``vbg_peak_v`` printed), loop bench (``phase_margin_core``)
   * - RC-6
     - An AVDD step from 2.7 to 3.6 V in 100 ns lifts vbg to 1.85 V and VREF to 1.50 V, and ramps between 1.2
       and 2.5 V/us are not covered.
     - high
     - Mended with the redesign after four earlier attempts (see the design failures). o1 has no capacitor to
       vbg and follows AVDD on M5's gate capacitance, and M5 is limited to 1.5 times its working current, so
       the step lifts VREF to at most 1.30 V and vbg to 1.47 V, and the 1, 2 and 4 us ramps start without a
       peak above 1.25 V (sign-off run).
     - startup bench (the 1, 2 and 4 us ramps, the project's own row ``vref_peak``) and supply bench (the
       step, ``step_recovery_us``, ``vbg_peak_v``, the project's own row ``vref_peak_supply``)
   * - RC-7
     - The boost's edges kick g and vbg, and the reference loop needs 0.9 us to recover after the boost.
     - medium
     - The boost takes its mirror from its own diode, switched with the boost, so pb no longer carries it.
     - wake bench (``wakeup``), at most 4.20 us on the schematic at every corner and crossing (crossings run
       of 29ca819)
   * - RC-8
     - The loop that holds x through M2 while BOOST is high is checked by no bench.
     - medium
     - The loop_boost bench breaks it at M2's drain switch, parsed with BOOST high so that its node sets
       start the boost's state (inside the loop bench, after the other cases, its operating point fell back
       to a transient at slow_cold).
     - loop_boost bench (the project's own row ``phase_margin_boost``)
   * - RC-9
     - No bench runs a second boost onto a charged VREF.
     - medium
     - The supply bench re-enables 1 us after EN falls with the clock running.
     - supply bench (``vref_peak_reboost_v`` printed, the project's own row ``vref_peak_supply``)
   * - RC-10
     - The counts are in CLK cycles and no CLK range is stated; at 40 MHz the boost lasts 0.3 us and READY
       comes about 1.3 us after alive, before VREF has settled at slow_cold (worked by hand).
     - medium
     - CLK is allowed from 1 to 10 MHz (README, port table). READY comes at least 50 cycles after EN, which
       is 5 us at 10 MHz, the wake-up limit, so the floor holds in time at every allowed clock.
     - sequencer bench (``sequencer_bench``): a reference at the slow end of the specification's rows around
       the sequencer, with the fastest and the slowest allowed CLK, both counts at 0 and at their maximum,
       READY_CYCLES below BOOST_CYCLES and alive late

Review of the drawn blocks
--------------------------

The circuit with its core, amplifier and start-up drawn was reviewed after it landed, by reading its netlists
and waveforms and by running the startup, psrr and trim benches at more supplies, ramps and corners. RD-2 to
RD-6 are faults of the start-up, the amplifier and the level shift, which the redesign of the start-up and the
amplifier answers. Figures named "sign-off run" come from ``signoff run signoff/leywake.toml`` with the three
blocks extracted, the run of the README's results table (commit ceb780f, with the amplifier's NMOS mirror at
14 by 11 um).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD-1
     - The start-up measure timed the core current to within 10 % of its own last sample and only checked that
       it was positive, so a core stuck at a tenth of its on level, or dead, read 0.0 us. Mismatch sample 8 on
       the 1 ms ramp ending at 2.7 V read 0.0 us with vbg at 0.675 V.
     - high
     - Every case is judged against the core current and vbg at the end of the case with EN raised after the
       ramp, whose vbg must end within 10 % of 1.2 V. A case that does not end within 10 % of both levels is
       counted in ``stuck_cases`` and given the whole time from its start to the end of its run.
     - measurement tests on the waveforms in ``tests/cases/`` (a reference start, a core stuck at a tenth, a
       core stuck low on the 1 ms ramp, a dead core, a dead reference); startup and startup_slow_ramp benches
   * - RD-2
     - At ff, 2.7 V, -40 C on the 1 ms ramp the loop holds a second stable low state with ALIVE high, because
       n1 and n2 rise above the amplifier's input range when the core is nearly off.
     - high
     - Mended. The input pair folds into 33 kOhm resistors whose drop a replica of the cascodes holds at 0.3 V,
       so the pair's drains sit 0.3 V below AVDD and the pair keeps its gain with n1 and n2 at AVDD. With vbg
       ramped from 0 to 1.3 V from all nodes at zero, the forcing current changes sign once, near 1.2 V, at
       2.7 and 3.6 V at every corner. The 1 ms ramp starts before AVDD reaches 2.7 V at every corner and
       in the ten mismatch samples at 2.7 V.
     - operating_points bench (the project's own row ``operating_points``, exactly 1), startup and
       startup_slow_ramp benches (the 1 ms ramp)
   * - RD-3
     - The kick ends on the bias current, at 69 to 100 % of vbg, which leaves the core at 15 to 44 % of its
       current.
     - high
     - Mended. A comparator weighs n2 against a drop below AVDD set by a copy of the bias (vbg over 667 kOhm
       through a follower on g) in a resistor matched to RL, plus half the seed. The kick ends once the core's
       own current passes 60 % of its value at 27 C (77 % at -40 C, 48 % at 105 C, because RL's drop is PTAT
       and the reference's is not), and the comparator calls the core low again below 48 % at 27 C.
     - startup bench (every case judged against the core's current, ``startup``)
   * - RD-4
     - With EN high, an AVDD dip to 0.8 V and back never re-arms the start-up, and ALIVE and READY stay high
       while VREF wanders.
     - high
     - Mended. The comparator has no latch, its decision node starts high on every AVDD ramp and every en
       rise, and a seed current of about 1 uA keeps it deciding while the loop is dead, so ALIVE follows the
       core and every loss of the core kicks again. ALIVE rises 0.2 to 0.5 us after the core is up and
       falls at once, to keep the 200 ns drop of n2 that the kick itself causes from the sequencer. In the
       wake at tt, ALIVE still rises once on the loop's first rise, about 0.7 us after EN, and falls when
       that rise falls back, so the first boost lasts 3 ns and the sequencer runs it again; in the start-up
       cases ALIVE is high with the core down for up to 0.54 us in one case (sign-off run; listed in
       ``signoff/pending`` as ``wakeup_loss``).
     - startup bench, the case ``dip`` (AVDD from the corner's supply to 0.8 V for 20 us and back over 50 us,
       timed from AVDD back at 2.7 V), with ``alive_wrong_us`` printed
   * - RD-5
     - A ramp just below the ramp detector's trip overdrives vbg to 1.78 V and VREF to 1.55 V at fast_hot, and
       the start-up takes 2.34 us.
     - high
     - Mended. The amplifier is compensated into its NMOS cascode's source, so o1 carries no capacitor to vbg
       and follows AVDD on M5's gate capacitance at any ramp rate, and a limiter in M5's source holds M5 to
       1.5 times its working current. The ramp detector is gone. In the sign-off run the 4 us ramp starts in
       1.01 us at fast_hot and VREF peaks at 1.25 V in every start-up case.
     - startup bench (the 1, 2 and 4 us ramps, ``startup``, the project's own row ``vref_peak``) and supply
       bench (the AVDD step, the project's own row ``vref_peak_supply``)
   * - RD-6
     - The DC PSRR is 41.8 dB at ss, 2.7 V, 105 C, because the mirror devices of Ir and Ib sit at unequal
       drain voltages, so Ir grows about twice as fast with AVDD as Ib.
     - medium
     - Mended. Every device on pb is twice as wide and half as long, so its saturation voltage falls from
       0.40 to about 0.2 V, and Ir's and Ib's devices are both saturated with equal lengths, which makes
       their ratio hold as AVDD moves their drains. 56.2 dB at ss, 2.7 V, 105 C in the sign-off run.
     - psrr bench (the project's own row ``psrr_dc_slow_hot``)
   * - RD-7
     - With the three blocks extracted, the drawn npn13G2 self-heat, and the trim bench's temperature sweeps
       meet a NaN temperature, so vref_trimmed, vref_trimmed_mismatch, tc, tc_mismatch and phase_margin_boost
       were not measured after extraction.
     - high
     - The whole circuit's benches simulate the core from a copy of Magic's netlist with selft=0 on every
       npn13G2 (``layout/no_selfheat.py``, through the sign-off's ``extracted`` key), which is sound because
       the review found one Q1 unit heating by about 3 mK. The trim bench searches the code at 27 C, then sweeps the temperature
       alone at the kept code in steps below 7 C. The loop_boost deck solves with Sparse 1.3, where KLU finds
       no operating point at tt.
     - trim bench (``vref_trimmed``, ``vref_trimmed_mismatch`` with 30 samples, ``tc``, the project's own row
       ``tc_mismatch``) and loop_boost bench (``phase_margin_boost``), extracted at every corner and sample in
       the sign-off run
   * - RD-8
     - CI took 75 minutes on a loaded 8-core machine and failed there, because the psrr and loop runs passed
       their time limits; a 2-core machine could not hold it.
     - high
     - KLU solves every bench but loop_boost, the sequencer's clock runs only from EN to READY, EN rises 3 us
       after the AVDD ramp, the time step may grow to 50 ns where it was held to 5 ns, the loop benches alter
       the probes' AC levels instead of parsing the circuit again, and the start-up's mismatch samples run the
       two cases that decide them (startup_slow_ramp bench). No bench has a time limit.
     - the CI runs named in the README's results table (83.3 CPU minutes on 8 cores without the flow bench,
       which takes about 1.1 CPU minutes more, and 119.8 CPU minutes with it while another job ran beside it)
   * - RD-9
     - The README placed dummies among Q1 and Q2, DR-6's row claimed a re-arm on every AVDD power-up, the
       start-up's comment gave a sense trip of 70 to 80 % of vbg, the wake bench said vce1 covers the
       dummies, and two pending reasons were wrong or short.
     - medium
     - The README places the 56 dummies in a ring around the array, DR-6's row names the dip that does not
       re-arm, the comment gives the measured 69 to 100 %, the wake bench prints the dummies' VCE (v(dd)) as
       vce3, and the pending reasons of ``startup_mismatch`` and ``psrr_dc_slow_hot`` give the stuck state at
       2.7 V and the unequal drains.
     - reading the files named
