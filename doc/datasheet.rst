Leywake datasheet
=================

Leywake is a 1.2 V bandgap reference with a buffer and a 100 pF on-chip decoupling capacitor, for the 10-bit
SAR ADC of a low-power microcontroller on IHP SG13G2. It wakes from all nodes at zero to within 1 mV of its
final value in under 5 us with CLK at 10 MHz and the default counts, so you can power it down between
conversion bursts instead of keeping it alive through sleep. Once it has settled after EN falls, it draws a
few nanoamperes at fast_hot. Right after a wake it draws far more, longest at 27 C and below, because clamp
nodes of the error amplifier float while EN is low and keep a path from its output to AVSS on until they
leak away. It runs from a 2.7 to 3.6 V analog supply and a 1.2 V logic supply over -40 to 105 C, and a
4-bit trim sets VREF within 0.3 % of 1.2 V.

Design
------

A Brokaw cell with an 8:1 npn13G2 pair and rppd resistors sets vbg. Its two-stage error amplifier, an NMOS
pair folded into resistors and a PMOS output stage compensated by a capacitor from vbg to the cascode's
source, holds the cell's two collector currents equal and drives vbg, which feeds the bases through the divider Ra/Rb. A flipped voltage follower copies vbg onto VREF
through a matched level shift, so the core never sees the 100 pF capacitor or the DAC's charge steps.

The start-up compares the drop across the core's load with a drop set from a copy of the bias. While the core
current is low it kicks the bias node g and pulls the amplifier's output down, and once the core conducts it
stops and raises ALIVE. ALIVE follows the core, so any loss of the core (a dip of AVDD, for example) drops
ALIVE and starts the kick again. While EN is low every internal node is held at a rail, so every wake starts
from the same state however long the sleep was.

During a wake the sequencer runs a boost of about 250 uA through a follower on g, which charges the 100 pF
capacitor to just below vbg and stops there whatever its current or length. The buffer then takes VREF the
last few millivolts, and the sequencer raises READY after a fixed count of CLK cycles.

.. code-block:: text

    DVDD side                   AVDD side
    EN -----------[up shifter]-- en_hv ----> start-up, bias, amplifier, buffer
    TRIM[3:0] ----[up shifters]- short[3:0] -> core (PTAT resistor segments)
    CLK --[sequencer]-- BOOST --[up shifter]-- boost_hv --> boost, buffer
             ^    '--- READY
             '-------- ALIVE --[down shifter]-- alive_hv <-- start-up

           start-up --kick--> g, o1        n2 --> start-up
     vbg --[Ra/Rb]-- vb --> [core: Q1 8x, Q2 64x, cascodes, RL] -- n1, n2 --> [amplifier] --> vbg
     vbg --> [buffer: level shift Mr/M1, flipped voltage follower] --> VREF
     g   --> [boost: follower Mb]                                  --> VREF --+-- 100 pF
                                                                             '-- SAR DAC

The analog macro ``leywake`` (analog/leywake.sp) contains the reference, the buffer, the boost, the
capacitor and the level shifters. The sequencer ``leywake_sequencer`` (rtl/leywake_sequencer.sv) is
synthesisable SystemVerilog that is placed in the microcontroller's logic domain.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD, AVSS
     - supply
     - 2.7 to 3.6 V
     - analog supply and ground
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - logic side of the level shifters
   * - EN
     - input
     - DVDD
     - high wakes the reference, low powers it down and resets the sequencer
   * - CLK
     - input
     - DVDD
     - sequencer clock, 1 to 10 MHz, may stop while EN is low
   * - BOOST_CYCLES[3:0]
     - static input
     - DVDD
     - longest boost in CLK cycles, 0 disables the boost (8 by default)
   * - READY_CYCLES[5:0]
     - static input
     - DVDD
     - CLK cycles from the release to READY, at least 48 are always counted (30 by default)
   * - TRIM[3:0]
     - static input
     - DVDD
     - PTAT resistor trim, 1000 is the mid code
   * - VREF
     - output
     - 1.2 V
     - reference on 100 pF, drives the DAC
   * - READY
     - output
     - DVDD
     - VREF may be converted against

Change the static inputs only while EN is low. The sequencer's flow does not time them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - AVDD
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - DVDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - CLK frequency
     - 1 MHz
     - 10 MHz
     - 10 MHz
   * - Load on VREF
     - 
     - 10-bit binary DAC of 20 fF units, 100 kS/s in 12 cycles of a 1.2 MHz clock (2 to sample, then one
       a bit)
     - 

Electrical characteristics
--------------------------

Each figure is the least, the typical (tt, 3.3 V, 27 C) and the largest over the three corners of the
sign-off, tt, slow_cold (ss, 2.7 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 105 C, bcs passives), or
over the mismatch samples where the row says so, at the mid trim code unless the row is after trim. They
come from one run of ``signoff run signoff/leywake.toml`` on 26 December 2026 (commit ceb780f), which
simulates the Brokaw core, the error amplifier and the start-up from their extracted layouts and the other
blocks from their schematics with estimated wire loads. A row marked "model" compares the real-number model
with those transistors at the same corner. The powered-down current is given at fast_hot and the conversion
current at tt alone, as the specification gives them. The start-up rows are not met at 2.7 V, as the next
section explains.

.. include:: characteristics.rst

The sequencer's cells, placed by the kit's stock OpenROAD flow, leak 63.0 nW at the slow corner
(1.08 V, 125 C) and 13.9 nW at typical, from the kit's Liberty data. That current flows from the
microcontroller's logic supply and is not part of the powered-down current above.

.. image:: plot_temperature.png

VREF against temperature at the code trimmed at 27 C, at the three corners (trim bench of the same run).

.. image:: plot_trim.png

VREF at 27 C against the trim code (trim bench of the same run).

.. image:: plot_psrr.png

Supply rejection from AVDD to VREF (psrr bench of the same run).

.. image:: plot_burst.png

VREF at each bit decision of the burst after READY, from its static value (burst bench of the same run).
The grey lines are the specification's 0.5 mV. The 0.5 mV at the bit decisions holds for the DAC timing
given under the operating conditions. A SAR with much shorter bit cycles fails it, because the buffer cannot
restore VREF between decisions. These figures come from noiseless transients and leave out the reference's
own device noise, which this datasheet does not give.

Wake-up timing
--------------

A wake starts with every node at zero. Once EN is high, the start-up kicks the reference loop, and ALIVE
rises when the core's current is up. The sequencer synchronises the release of EN and ALIVE in two CLK
cycles and raises BOOST for BOOST_CYCLES cycles. The boost charges the 100 pF capacitor to 20 to 40 mV
below vbg, and the buffer takes VREF the rest of the way. READY rises 50 to 51 cycles after the later of EN
and ALIVE. The figures below come from the wake bench of the same run (default counts, CLK at 10 MHz).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event, time after EN
     - tt
     - slow_cold
     - fast_hot
   * - BOOST rises
     - 0.90 us, again 1.90 us
     - 2.60 us
     - 1.50 us
   * - BOOST falls
     - 0.90 us, again 2.70 us
     - 3.40 us
     - 2.30 us
   * - VREF last enters 1 mV of final
     - 3.02 us
     - 3.84 us
     - 3.04 us
   * - READY rises
     - 6.70 us
     - 7.40 us
     - 6.30 us

At tt ALIVE rises once about 0.7 us after EN, on the loop's first rise, and falls again about 0.2 us later
when that rise falls back, so the first boost lasts 3 ns. The sequencer restarts its count and runs the
whole boost again once ALIVE returns, and VREF still settles 3.02 us after EN.

At 2.7 V and -40 C the start-up takes up to 2.87 us against its 2 us row, and at tt and 2.7 V up to 2.32 us
in the mismatch samples. The wake-up still meets its 5 us limit there, and READY does not rise before VREF is
within 1 mV, because READY's count starts from ALIVE.

.. image:: plot_wake.png

VREF after EN at the three corners (wake bench of the same run).

.. image:: plot_wake.png

Application notes
-----------------

EN and READY
   Raise EN to wake the reference and wait for READY before the first conversion. READY rises once BOOST is
   low and the count from the synchronised release of EN and ALIVE reaches the largest of READY_CYCLES,
   BOOST_CYCLES + 2 and 48, so no pin setting raises it early. Lower EN to power the reference down. This
   clears BOOST and READY at once, with or without a clock, and the next rise of EN starts a full wake. If
   ALIVE falls while EN is high (the core was lost, for example in a dip of AVDD), READY falls, and the
   sequencer runs the boost again once ALIVE returns.

CLK range
   Run CLK between 1 and 10 MHz. The counts are in CLK cycles, and READY comes at least 50 cycles after EN,
   which is 5 us at 10 MHz, the wake-up limit. A faster clock could raise READY before VREF has settled. A
   slower clock lengthens the boost, and VREF comes within 1 mV of its final value only after the boost
   ends, so the 5 us wake-up fails at 1 MHz with the default counts. A slower clock also delays READY. CLK
   may stop while EN is low.

DVDD sequencing
   Lower EN before you remove DVDD. The up shifters draw no static current, so they cannot tell that DVDD has
   gone, and an input that was high when DVDD was removed stays high on the AVDD side. At power-up with DVDD
   absent every shifter output is low, so AVDD may come up first.

Trim procedure
   Trim once at 27 C, for example at test. With EN high and the reference settled, measure VREF at each of
   the 16 codes and keep the code nearest 1.2 V. A step is about 4.4 mV (0.37 %), so the 16 codes cover
   about 2.8 % either side of the mid code and the trimmed VREF is within half a step of 1.2 V. Then hold
   TRIM at that code. The trim acts on the PTAT resistor, so it moves the temperature coefficient by about
   10 ppm/C a step, and a part far from the mid code has a larger coefficient after trim.

Layout
------

The Brokaw core, the error amplifier and the start-up are drawn with the kit's KLayout cells and simulated
from their extracted netlists. The sequencer goes through the kit's stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Size
     - Matching
   * - leywake_core
     - 272.4 x 129.6 um
     - Q1 (8) and Q2 (64) in one common-centroid array inside a ring of 56 dummies, the rppd units of the
       loads, R1, R2 with its trim segments and the divider interleaved in one row with dummy ends
   * - leywake_amp
     - 145.3 x 97.7 um
     - input pair in ABBA units with dummy fingers, folding resistors side by side between dummy bars, the
       lower NMOS mirror as four 7 by 11 um units crossed A B over B A
   * - leywake_startup
     - 292.1 x 39.7 um
     - comparator pair as B A B with symmetric loads, the reference resistors in one array with dummy bars
   * - leywake_sequencer
     - 140 x 140 um die
     - 83 standard cells and 640 fill cells, routed with no violation

.. image:: layout_core.png

.. image:: layout_amp.png

.. image:: layout_startup.png

.. image:: layout_sequencer.png
