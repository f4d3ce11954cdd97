Crossings of the specification's ranges
=======================================

Leywake is signed off at three corners, typical, slow_cold and fast_hot. Those corners move process, supply,
temperature and the passives together, so they never show a slow process at a hot, low supply, or fast
transistors on slow resistors and capacitors. The crossings fill that gap. Each block's shortest bench runs
once at five further corners, and you compare its figures with the specification's limits by hand, because
the crossings configuration holds no rows and judges nothing.

Running the crossings
---------------------

Run them from the project's root::

    make -k -j 3 crossings

The target builds the sequencer's co-simulation library first, then runs
``signoff sim crossings/leywake.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER -j 1`` for the
benches startup, supply, wake, loop, loop_boost, psrr and burst at each corner below. Each run prints its
figures and keeps its deck and log under its own folder. A run that fails, times out or gives void figures
makes the target fail, and ``-k`` lets the other runs finish. The configuration has no layout keys, so every
figure comes from the schematics.

The run reported here was started with ``make -k -j 8 crossings`` on a machine of eight cores, on 26
December 2026 from 07:18 to 07:25 UTC; a half-minute sign-off run of the amplifier overlapped its start. It ran on the circuits and benches of commit b17221b,
from the working tree just before that commit was made, and every one of its 35 runs gave its figures.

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

The table gives each figure as its bench printed it, at the mid trim code.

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
     - 1.981
     - 1.643
     - 1.014
     - 0.934
     - 1.827
   * - startup.vref_peak_v
     - max 1.6 (project)
     - 1.250
     - 1.259
     - 1.234
     - 1.250
     - 1.240
   * - startup.vbg_peak_v
     - 
     - 1.380
     - 1.420
     - 1.449
     - 1.448
     - 1.410
   * - supply.vref_peak_v
     - max 1.6 (project)
     - 1.493
     - 1.524
     - 1.326
     - 1.528
     - 1.417
   * - supply.vbg_peak_v
     - 
     - 1.748
     - 1.670
     - 1.577
     - 1.721
     - 1.619
   * - supply.step_recovery_us
     - 
     - 2.043
     - 1.471
     - 1.546
     - 1.398
     - 1.896
   * - wake.wakeup_us
     - max 5 (stretch 2)
     - 2.576
     - 2.730
     - 2.076
     - 1.806
     - 2.128
   * - wake.vref_ready_v
     - 1.176 to 1.224
     - 1.2000
     - 1.2034
     - 1.1886
     - 1.1931
     - 1.2011
   * - wake.vce_max_v
     - max 1.2 at 3.6 V
     - 0.949
     - 0.714
     - 0.717
     - 0.874
     - 0.888
   * - wake.vbg_at_en_v
     - 
     - 8.3e-08
     - -8.4e-08
     - -6.1e-07
     - -1.0e-07
     - -4.2e-07
   * - wake.vref_after_ready_mv
     - max 1
     - 2.8e-05
     - 6.0e-08
     - 9.0e-07
     - 1.0e-07
     - 6.4e-06
   * - loop.phase_margin_core_deg
     - min 45
     - 94.52
     - 88.36
     - 77.64
     - 81.88
     - 92.42
   * - loop.phase_margin_buffer_deg
     - min 45
     - 60.62
     - 60.14
     - 54.88
     - 56.45
     - 59.61
   * - loop.op_fallbacks
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
   * - loop_boost.phase_margin_boost_deg
     - min 45
     - 93.81
     - 104.55
     - 107.28
     - 102.24
     - 102.01
   * - loop_boost.op_fallbacks
     - 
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
     - 88.37
     - 94.71
   * - psrr.psrr_100k_db
     - 
     - 16.57
     - 15.31
     - 18.94
     - 19.62
     - 16.60
   * - psrr.g_headroom_v
     - 
     - 0.392
     - 0.445
     - 0.556
     - 1.006
     - 1.125
   * - psrr.op_fallbacks
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
   * - burst.vref_deviation_mv
     - max 0.5
     - 0.043
     - 0.152
     - 0.008
     - 0.032
     - 0.050
   * - burst.idd_conversion_ua
     - max 180 at tt
     - 79.3
     - 79.9
     - 96.8
     - 97.3
     - 81.0

The limits are the specification's, except for the two VREF peaks (the project's rows vref_peak and
vref_peak_supply), vref_after_ready_mv (the project's row ready_settled) and phase_margin_boost_deg (the
project's row of the same name). The vce_max row holds at 3.6 V, and the crossings run at 2.7 and 3.3 V, so
the figures here only show the trend. The conversion current is the specification's at typical alone.

Rows that miss
--------------

The DC supply rejection misses at slow_hot_low, at 41.81 dB against the specification's 45 dB. The psrr bench
prints an AVDD to g headroom of 0.445 V there. The Design review, finding DR-3, ties the DC PSRR to that
headroom. The case is a row of the project's own in the sign-off (psrr_dc_slow_hot), listed in the pending
list.

The stretch goal of a 2 us wake-up is met only at slow_fast_passives (1.81 us). It is missed at slow_cold
(2.58 us), slow_hot_low (2.73 us), fast_hot_low (2.08 us) and fast_slow_passives (2.13 us). It gates nothing.

Every other figure meets its row. The start-up at slow_cold, 1.98 us against 2 us, has the least margin.

Changes since the last run
--------------------------

The run before this one, at commit 6541d7c, left seven runs without figures: the loop bench timed out or
fell back at slow_cold, fast_hot_low and slow_fast_passives, the psrr bench fell back at slow_cold and
slow_fast_passives, and the startup bench's 1 ms ramp case stopped on "Timestep too small" in the core's Q1
at fast_hot_low. Since then the array dummies run as one diode on dd, the static benches start from node
sets on the core, the amplifier and the buffer, the boost's hold loop has a bench of its own, and the AVDD
step and the second boost moved from the startup bench into the supply bench. In this run no operating point
fell back to a transient. At slow_hot_low and fast_slow_passives the psrr, loop and loop_boost runs needed
ngspice's dynamic gmin stepping for every operating point, which completed each time, and elsewhere Newton
iteration converged alone. The 1 ms ramp case finished at fast_hot_low.

What was not run
----------------

Only these seven benches ran. The trim bench (trimmed error and temperature coefficient) and the off bench
(powered-down current) were not run at the crossings, and no mismatch samples were drawn.
