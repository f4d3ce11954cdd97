Crossings of the specification's ranges
=======================================

Leywake is signed off at three corners, typical, slow_cold and fast_hot. Those corners move process, supply,
temperature and the passives together, so they never show a slow process at a hot, low supply, or fast
transistors on slow resistors and capacitors. The crossings fill that gap. Each block's shortest bench runs
once at six further corners, and you compare its figures with the specification's limits by hand, because
the crossings configuration holds no rows and judges nothing.

Running the crossings
---------------------

Run them from the project's root::

    make -k -j 4 crossings

The target builds the sequencer's co-simulation library first, then runs
``signoff sim crossings/leywake.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER -j 1`` for the
benches startup, supply, wake, loop, loop_boost, psrr and burst at each corner below. Each run prints its
figures and keeps its deck and log under its own folder. A run that fails, times out or gives void figures
makes the target fail, and ``-k`` lets the other runs finish. The configuration has no layout keys, so every
figure comes from the schematics.

The run reported here was started with ``make -k -j 3 crossings`` on a machine of eight cores, on 26
December 2026 from 17:06 to 17:24 UTC, while a sign-off run of the start-up block used two other cores. It
ran on the circuits and benches of commit 29ca819, from the working tree just before that commit was made,
and every one of its 42 runs gave its figures.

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
   * - fast_cold_low
     - ff
     - 2.7 V
     - -40 C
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
there under the same command. fast_cold_low is the corner where the review of the drawn blocks found the
reference loop's second stable low state on the 1 ms ramp.

Figures
-------

The table gives each figure as its bench printed it, at the mid trim code.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 10 10 10 10 10

   * - Figure
     - Limit
     - slow_cold
     - slow_hot_low
     - fast_hot_low
     - fast_cold_low
     - slow_fast_passives
     - fast_slow_passives
   * - startup.startup_us
     - max 2
     - 2.002
     - 2.836
     - 2.093
     - 1.778
     - 1.450
     - 1.719
   * - startup.stuck_cases
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup.vref_peak_v
     - max 1.6 (project)
     - 1.249
     - 1.258
     - 1.234
     - 1.231
     - 1.250
     - 1.240
   * - startup.vbg_peak_v
     - 
     - 1.250
     - 1.225
     - 1.203
     - 1.255
     - 1.212
     - 1.664
   * - supply.vref_peak_v
     - max 1.6 (project)
     - 1.272
     - 1.261
     - 1.242
     - 1.260
     - 1.254
     - 1.266
   * - supply.vbg_peak_v
     - 
     - 1.281
     - 1.267
     - 1.244
     - 1.262
     - 1.253
     - 1.419
   * - supply.step_recovery_us
     - 
     - 1.020
     - 1.191
     - 0.882
     - 0.739
     - 0.813
     - 1.093
   * - wake.wakeup_us
     - max 5 (stretch 2)
     - 3.774
     - 4.199
     - 3.290
     - 3.088
     - 2.697
     - 2.900
   * - wake.vref_ready_v
     - 1.176 to 1.224
     - 1.200
     - 1.204
     - 1.189
     - 1.190
     - 1.193
     - 1.202
   * - wake.vce_max_v
     - max 1.2 at 3.6 V
     - 1.017
     - 0.747
     - 0.737
     - 0.921
     - 0.892
     - 1.057
   * - wake.vbg_at_en_v
     - 
     - 4.3e-08
     - -4e-08
     - 8.5e-09
     - -2.1e-08
     - -9.2e-08
     - -3.2e-07
   * - wake.vref_after_ready_mv
     - max 1
     - 0.001
     - 0.0025
     - 0.0019
     - 0.00087
     - 0.0014
     - 0.0018
   * - loop.phase_margin_core_deg
     - min 45
     - 83.3
     - 83.6
     - 80.0
     - 78.6
     - 81.4
     - 84.4
   * - loop.phase_margin_buffer_deg
     - min 45
     - 68.7
     - 64.9
     - 60.6
     - 64.4
     - 63.4
     - 67.5
   * - loop.op_fallbacks
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - loop_boost.phase_margin_boost_deg
     - min 45
     - 91.0
     - 102.1
     - 105.2
     - 94.2
     - 100.0
     - 100.2
   * - loop_boost.op_fallbacks
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - psrr.psrr_dc_db
     - min 45
     - 57.6
     - 56.1
     - 57.7
     - 58.4
     - 63.1
     - 63.9
   * - psrr.psrr_100k_db
     - 
     - 43.1
     - 46.2
     - 47.9
     - 46.4
     - 48.0
     - 45.3
   * - psrr.g_headroom_v
     - 
     - 0.391
     - 0.444
     - 0.555
     - 0.500
     - 1.005
     - 1.123
   * - psrr.op_fallbacks
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - burst.vref_deviation_mv
     - max 0.5
     - 0.148
     - 0.024
     - 0.062
     - 0.046
     - 0.045
     - 0.129
   * - burst.idd_conversion_ua
     - max 180 at tt
     - 101.0
     - 99.0
     - 119.9
     - 123.1
     - 123.3
     - 104.3

The limits are the specification's, except for the two VREF peaks (the project's rows vref_peak and
vref_peak_supply), vref_after_ready_mv (the project's row ready_settled) and phase_margin_boost_deg (the
project's row of the same name). The vce_max row holds at 3.6 V, and the crossings run at 2.7 and 3.3 V, so
the figures here only show the trend. The conversion current is the specification's at typical alone.

Rows that miss
--------------

The start-up misses at three corners with AVDD at 2.7 V: 2.84 us at slow_hot_low, 2.09 us at fast_hot_low
and 2.00 us at slow_cold (2.0023 us) against 2 us, each in the case with EN raised after the ramp. The seed
that runs the core monitor and pulls o1 down comes from a long PMOS with AVDD on its gate and is smallest at
2.7 V, so the loop rises slowly until the core conducts. The case is listed in the pending list and described
in the design failures (Start-up at 2.7 V).

The stretch goal of a 2 us wake-up is missed at every crossing, from 2.70 us at slow_fast_passives to 4.20 us
at slow_hot_low. It gates nothing, but the wake-up at slow_hot_low has the least margin to its 5 us row.

Every other figure meets its row. The DC supply rejection, which missed at slow_hot_low before the redesign
(41.81 dB), is 56.1 dB there. The startup bench shows no stuck case at any crossing, and the dip case reads
zero at every one, because the core is back before AVDD reaches 2.7 V again.

Changes since the last run
--------------------------

The run before this one, at commit 3557902, ran the same six corners on the start-up with a latch and the
unfolded amplifier. Since then the start-up, the amplifier and the devices on pb were redesigned (findings
RD-2 to RD-6 of the design review), and the startup bench gained the dip case. The start-up is slower at
every crossing but fast_slow_passives, the vbg and VREF peaks of the AVDD step and the second boost fell from
up to 1.75 and 1.53 V to 1.42 and 1.27 V, the supply rejection at 100 kHz rose from 15 to 20 dB to 43 to 48
dB, and the wake-up grew by 0.8 to 1.5 us. No operating point fell back to a transient.

Mismatch samples on every start-up case
---------------------------------------

CI runs the start-up's ten mismatch samples only on the two cases that decide them, EN raised after the ramp
and EN high through the 1 ms ramp (the startup_slow_ramp bench). ``make samples`` runs the whole startup bench
on the same ten samples at tt and 2.7 V, with the three blocks extracted, through ``crossings/samples.toml``,
which CI never reads. It was not run again after the redesign of the start-up; the sign-off's own ten samples
on the two deciding cases are in the README's results table. The run reported here was made on 26 December
2026 from 13:03 to 13:09 UTC on the circuits and benches of commit 85df98b, and every one of its eleven runs
gave its figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Case
     - Worst of the ten samples
     - Sample
   * - EN after the ramp
     - 1.21 us
     - 8
   * - EN raised again 1 us after falling
     - 1.22 us
     - 8
   * - EN high through a 1 us ramp
     - 1.50 us
     - 8
   * - EN high through a 2 us ramp
     - 1.03 us
     - 8
   * - EN high through a 4 us ramp
     - 0.55 us
     - 3
   * - EN high through a 1 ms ramp
     - 8 us or more (stuck)
     - 8
   * - 1 us ramp with the latch forced to done
     - 1.50 us
     - 8

Only sample 8 on the 1 ms ramp misses the start-up limit, with its core at 10 % of its on level at the end
of the run, which the startup_slow_ramp bench also shows. VREF peaks at 1.262 V and vbg at 1.279 V over all
cases and samples.

What was not run
----------------

Only these seven benches ran. The trim bench (trimmed error and temperature coefficient) and the off bench
(powered-down current) were not run at the crossings, and no mismatch samples were drawn at the crossings.
