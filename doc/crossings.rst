Crossings of the specification's ranges
=======================================

Leywake is signed off at three corners, typical, slow_cold and fast_hot. Those corners move process, supply,
temperature and the passives together, so they never show a slow process at a hot, low supply, or fast
transistors on slow resistors and capacitors. The crossings fill that gap. Each block's shortest bench runs
once at five further corners, and you compare its figures with the specification's limits by hand, because
the crossings configuration holds no rows and judges nothing.

Running the crossings
---------------------

Run them from the project's root with at most three simulations at once::

    make -k -j 3 crossings

The target builds the sequencer's co-simulation library first, then runs
``signoff sim crossings/leywake.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER -j 1`` for the
benches startup, wake, loop, psrr and burst at each corner below. Each run prints its figures and keeps its
deck and log under its own folder. A run that fails, times out or gives void figures makes the target fail,
and ``-k`` lets the other runs finish. The configuration has no layout keys, so every figure comes from the
schematics.

The run reported here started on 25 December 2026 at 18:23 UTC and ended at 19:12 UTC, at commit 6541d7c.
The working tree held one uncommitted change among the circuits, to the start-up block's layout script. The
schematic runs do not read it, and the schematics and benches matched the commit throughout the run.

With three runs at once on a shared machine, a wake run took about 1.5 minutes, a burst run 2.5 and a
startup run 4. A psrr run took 1 to 2 minutes where its operating points converged and 6 to 7 where they fell
back. A loop run took 6 to 9 minutes where every operating point converged and 12 at fast_hot_low, and two
loop runs reached the 30-minute time-out. The whole run took 49 minutes.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 16 24 12

   * - Corner
     - Process
     - AVDD
     - Temperature
     - Resistors, capacitors, HBT
     - DVDD
   * - slow_cold
     - ss
     - 2.7 V
     - -40 C
     - wcs
     - 1.08 V
   * - slow_hot_low
     - ss
     - 2.7 V
     - 105 C
     - wcs
     - 1.08 V
   * - fast_hot_low
     - ff
     - 2.7 V
     - 105 C
     - bcs
     - 1.08 V
   * - slow_fast_passives
     - ss
     - 3.3 V
     - 27 C
     - bcs
     - 1.2 V
   * - fast_slow_passives
     - ff
     - 3.3 V
     - 27 C
     - wcs
     - 1.2 V

slow_cold is the same corner as the specification's slow_cold. It is repeated here so that every bench runs
there under the same command.

Figures
-------

The table gives each figure as its bench printed it, at the mid trim code. "Void" marks a run whose operating
point fell back to a transient, whose figures the benches' post script discards. "Timed out" marks a run that
ngspice had not finished after 30 minutes, and "crashed" one that ngspice aborted.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - slow_cold
     - slow_hot_low
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - startup.startup_us
     - max 2
     - 1.628
     - 1.150
     - crashed
     - 0.882
     - 1.304
   * - startup.vref_peak_v
     -
     - 1.495
     - 1.532
     - crashed
     - 1.529
     - 1.487
   * - startup.vbg_peak_v
     -
     - 1.832
     - 1.790
     - crashed
     - 1.793
     - 1.791
   * - startup.step_recovery_us
     -
     - 1.972
     - 1.633
     - crashed
     - 1.509
     - 1.811
   * - wake.wakeup_us
     - max 5 (stretch 2)
     - 2.256
     - 2.720
     - 2.065
     - 1.811
     - 2.079
   * - wake.vref_ready_v
     - 1.176 to 1.224
     - 1.2000
     - 1.2032
     - 1.1885
     - 1.1931
     - 1.2011
   * - wake.vce_max_v
     - max 1.2 at 3.6 V
     - 0.932
     - 0.691
     - 0.687
     - 0.842
     - 0.851
   * - wake.vbg_at_en_v
     -
     - 8.3e-08
     - -9.1e-08
     - -6.1e-07
     - -1.0e-07
     - -4.2e-07
   * - wake.vref_after_ready_mv
     - max 1
     - 1.5e-05
     - 1.6e-07
     - 1.4e-06
     - 2.1e-07
     - 2.8e-06
   * - loop.phase_margin_core_deg
     - min 45
     - timed out
     - 86.48
     - void
     - timed out
     - 89.93
   * - loop.phase_margin_buffer_deg
     - min 45
     - timed out
     - 60.15
     - void
     - timed out
     - 59.77
   * - loop.phase_margin_boost_deg
     - min 45
     - timed out
     - 104.56
     - void
     - timed out
     - 102.02
   * - loop.op_fallbacks
     -
     - 5 in the log
     - 0
     - 2
     - 7 in the log
     - 0
   * - psrr.psrr_dc_db
     - min 45
     - void
     - 41.86
     - 54.69
     - void
     - 94.58
   * - psrr.psrr_100k_db
     -
     - void
     - 15.29
     - 18.92
     - void
     - 16.58
   * - psrr.g_headroom_v
     -
     - void
     - 0.445
     - 0.556
     - void
     - 1.125
   * - psrr.op_fallbacks
     -
     - 2
     - 0
     - 0
     - 2
     - 0
   * - burst.vref_deviation_mv
     - max 0.5
     - 0.060
     - 0.171
     - 0.009
     - 0.041
     - 0.073
   * - burst.idd_conversion_ua
     - max 180 at tt
     - 78.8
     - 79.4
     - 96.2
     - 96.7
     - 80.5

The limits are the specification's, except for vref_after_ready_mv (the project's row ready_settled) and
phase_margin_boost_deg (the project's row of the same name). The vce_max row holds at 3.6 V, and the
crossings run at 2.7 and 3.3 V, so the figures here only show the trend. The conversion current is the
specification's at typical alone. The post script never ran on a timed-out loop, so its op_fallbacks is
counted from the ngspice log up to the time-out.

Rows that miss
--------------

The DC supply rejection misses at slow_hot_low, at 41.86 dB against the specification's 45 dB. The psrr bench
prints an AVDD to g headroom of 0.445 V there. The Design review, finding DR-3, ties the DC PSRR to that
headroom.

The stretch goal of a 2 us wake-up is met only at slow_fast_passives (1.81 us). It is missed at slow_cold
(2.26 us), slow_hot_low (2.72 us), fast_hot_low (2.06 us) and fast_slow_passives (2.08 us). It gates nothing.

Every other figure that the runs gave meets its row.

Runs without figures
--------------------

Seven runs gave no figure, so their rows are not judged at those crossings.

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Bench
     - Corner
     - What happened
   * - loop
     - slow_cold
     - Newton iteration, gmin stepping and source stepping failed at the operating points of the heavy CDAC
       case and the boost's hold loop, and ngspice fell back to a transient five times, each after minutes of
       stepping. The run reached the 30-minute time-out in the last of its ten operating points.
   * - loop
     - fast_hot_low
     - The two operating points of the boost's hold loop fell back to a transient, so the post script
       voided the run. The reference and buffer loops converged by Newton iteration.
   * - loop
     - slow_fast_passives
     - Each of the first seven operating points fell back to a transient, and the run reached the
       30-minute time-out in the eighth.
   * - psrr
     - slow_cold
     - Both operating points, for the DC solution and the AC analysis, fell back to a transient.
   * - psrr
     - slow_fast_passives
     - Both operating points fell back to a transient.
   * - startup
     - fast_hot_low
     - The case with EN high through a 1 ms AVDD ramp aborted at 636 us, with AVDD at 1.71 V, on
       "Timestep too small" in the core's Q1. The other cases finished, but the bench gives no figure.

After this run the static benches gained node sets on c1, c2, n1 and n2. With them the schematic converges
at slow_cold, the crossing shared with the sign-off, where the psrr bench gives 51.8 dB and the loop bench
91.9, 61.0 and 93.8 deg. The crossings were not run again. The 1 ms ramp case also stops on "Timestep too
small" in Q1 at fast_hot on the schematic, while it finishes there with the core extracted.

What was not run
----------------

Only these five benches ran. The trim bench (trimmed error and temperature coefficient) and the off bench
(powered-down current) were not run at the crossings, and no mismatch samples were drawn.
