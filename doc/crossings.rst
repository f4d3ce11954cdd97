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

The run reported here was started with ``make -k -j 4 crossings`` on a machine of eight cores, on 26
December 2026 from 12:42 to 12:50 UTC, while a schematic sign-off simulation used the other cores. It ran on
the circuits and benches of commit 3557902, from the working tree just before that commit was made, and every
one of its 42 runs gave its figures.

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
     - 1.982
     - 1.643
     - 1.014
     - 1.339
     - 0.934
     - 1.828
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
     - 1.233
     - 1.232
     - 1.250
     - 1.240
   * - startup.vbg_peak_v
     - 
     - 1.380
     - 1.420
     - 1.449
     - 1.435
     - 1.448
     - 1.410
   * - supply.vref_peak_v
     - max 1.6 (project)
     - 1.493
     - 1.524
     - 1.326
     - 1.489
     - 1.528
     - 1.417
   * - supply.vbg_peak_v
     - 
     - 1.748
     - 1.670
     - 1.577
     - 1.673
     - 1.721
     - 1.620
   * - supply.step_recovery_us
     - 
     - 2.031
     - 1.456
     - 1.630
     - 0.942
     - 1.464
     - 1.883
   * - wake.wakeup_us
     - max 5 (stretch 2)
     - 2.579
     - 2.732
     - 2.079
     - 1.763
     - 1.806
     - 2.127
   * - wake.vref_ready_v
     - 1.176 to 1.224
     - 1.2000
     - 1.2034
     - 1.1886
     - 1.1906
     - 1.1931
     - 1.2011
   * - wake.vce_max_v
     - max 1.2 at 3.6 V
     - 0.950
     - 0.714
     - 0.717
     - 0.957
     - 0.874
     - 0.888
   * - wake.vbg_at_en_v
     - 
     - 1.2e-06
     - 6.4e-06
     - -4.7e-07
     - -1.9e-08
     - -7.4e-08
     - 5.1e-07
   * - wake.vref_after_ready_mv
     - max 1
     - 2.8e-05
     - 6.2e-07
     - 1.5e-06
     - 7.2e-07
     - 1.0e-06
     - 7.3e-06
   * - loop.phase_margin_core_deg
     - min 45
     - 94.50
     - 88.44
     - 77.69
     - 83.60
     - 82.02
     - 92.42
   * - loop.phase_margin_buffer_deg
     - min 45
     - 60.63
     - 60.14
     - 54.89
     - 55.60
     - 56.46
     - 59.58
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
     - 93.77
     - 104.54
     - 107.27
     - 96.62
     - 102.21
     - 102.01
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
     - 51.78
     - 41.81
     - 54.65
     - 62.87
     - 88.37
     - 94.71
   * - psrr.psrr_100k_db
     - 
     - 16.57
     - 15.31
     - 18.94
     - 20.04
     - 19.62
     - 16.60
   * - psrr.g_headroom_v
     - 
     - 0.392
     - 0.445
     - 0.556
     - 0.501
     - 1.006
     - 1.125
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
     - 0.040
     - 0.159
     - 0.005
     - 0.015
     - 0.034
     - 0.046
   * - burst.idd_conversion_ua
     - max 180 at tt
     - 79.3
     - 79.9
     - 96.8
     - 96.4
     - 97.3
     - 81.0

The limits are the specification's, except for the two VREF peaks (the project's rows vref_peak and
vref_peak_supply), vref_after_ready_mv (the project's row ready_settled) and phase_margin_boost_deg (the
project's row of the same name). The vce_max row holds at 3.6 V, and the crossings run at 2.7 and 3.3 V, so
the figures here only show the trend. The conversion current is the specification's at typical alone.

Rows that miss
--------------

The DC supply rejection misses at slow_hot_low, at 41.81 dB against the specification's 45 dB. vbg alone
rejects far more there, and the loss is in the level shift, whose mirror devices for Ir and Ib sit at unequal
drain voltages (finding RD-6 of the design review). The case is a row of the project's own in the sign-off
(psrr_dc_slow_hot), listed in the pending list.

The stretch goal of a 2 us wake-up is met only at fast_cold_low (1.76 us) and slow_fast_passives (1.81 us).
It is missed at slow_cold (2.58 us), slow_hot_low (2.73 us), fast_hot_low (2.08 us) and fast_slow_passives
(2.13 us). It gates nothing.

Every other figure meets its row. The start-up at slow_cold, 1.98 us against 2 us, has the least margin.
At fast_cold_low the startup bench shows no stuck case: on the 1 ms ramp the loop leaves the low state that
the review found before AVDD reaches 2.7 V, where that case's time starts, so the case reads zero. The low
state itself is listed in the pending list (rd2_low_state) until the DC bench that counts the loop's
operating points is built.

Changes since the last run
--------------------------

The run before this one, at commit b17221b, ran five corners with Sparse 1.3 and the old start-up measure.
This run adds fast_cold_low, solves with KLU except in the loop_boost bench, and judges each start-up case
against the core's on level from the case with EN raised after the ramp. Most figures that both runs give at
the five corners agree within 0.2 %. The loop bench's phase margins moved by up to 0.14 deg, because it now
takes 10 points a decade instead of 20. The supply bench's step recovery moved by up to 0.08 us (1.55 to 1.63
us at fast_hot_low) and the burst bench's vref_deviation_mv by up to 7 uV, because their time step may now
grow to 50 ns and 20 ns where it was held to 5 ns. vbg at EN and VREF after READY lie at the microvolt level
and differ more. No operating point fell back to a transient. The loop runs at slow_cold, slow_hot_low and
fast_slow_passives, the loop_boost runs at slow_hot_low and fast_slow_passives, and the psrr runs at slow_cold
and fast_slow_passives needed ngspice's dynamic gmin stepping, which completed each time; elsewhere Newton
iteration converged alone.

Mismatch samples on every start-up case
---------------------------------------

CI runs the start-up's ten mismatch samples only on the two cases that decide them, EN raised after the ramp
and EN high through the 1 ms ramp (the startup_slow_ramp bench). ``make samples`` runs the whole startup
bench on the same ten samples at tt and 2.7 V, with the three blocks extracted, through
``crossings/samples.toml``, which CI never reads. The run reported here was made on 26 December 2026 from
13:03 to 13:09 UTC on the circuits and benches of commit 85df98b, and every one of its eleven runs gave its
figures.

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
