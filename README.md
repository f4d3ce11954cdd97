# Leywake

Leywake is a 1.2 V bandgap reference with its own buffer and a 100 pF on-chip decoupling capacitor, for the
10-bit SAR ADC of a low-power microcontroller on IHP SG13G2. It wakes from all nodes at zero to within 1 mV
of its final value in under 5 us with CLK at 10 MHz, so the reference can be powered down between
conversion bursts instead of being kept alive through sleep. It runs from a 2.7 to 3.6 V analog supply and
a 1.2 V logic supply over -40 to 105 C.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the sequencer is synthesisable
SystemVerilog that runs inside the whole-circuit transients through ngspice's d_cosim. The Brokaw core, its
error amplifier and the start-up circuit are drawn, and the sign-off simulates them from their extracted
layouts. A timed real-number model of VREF, fitted from block simulations at each corner, runs the
sequencer's own testbench and long conversion bursts, and the sequencer goes through the kit's stock
OpenROAD flow. The datasheet (`doc/datasheet.rst`) is the user guide.

## Block diagram

```
 DVDD side                   AVDD side
 EN -----------[up shifter]-- en_hv ----> startup, bias, amp, buffer
 TRIM[3:0] ----[up shifters]- short[3:0] -> core (R2 segments)
 CLK --[sequencer]-- BOOST --[up shifter]-- boost_hv --> boost, buffer
          ^    '--- READY
          '-------- ALIVE --[down shifter]-- alive_hv <-- startup

        startup --kick--> g, o1       n2 --> startup
  vbg --[Ra/Rb]-- vb --> [core: Q1 8x, Q2 64x, cascodes, RL] -- n1, n2 --> [amp] --> vbg
  vbg --> [buffer: Mr lifts g, FVF M1/M2 with level shift] --> VREF
  g   --> [boost: 250 uA through follower Mb]              --> VREF --+-- decap 100 pF
                                                                      '-- SAR CDAC
```

The error amplifier holds the Brokaw cell's collector currents equal and drives vbg, which feeds the bases
through the divider Ra/Rb. Its NMOS input pair folds into resistors that drop only 0.3 V, so it keeps its gain
with n1 and n2 at AVDD, and the loop has one operating point besides zero. A flipped voltage follower copies
vbg onto VREF through the matched level shift Mr/M1, so the core never sees the 100 pF capacitor or the CDAC's
charge steps. The start-up circuit compares the drop across the core's load RL with a drop set by a copy of
the bias. While the core's current is below 60 % of its own value at 27 C (48 % at 105 C, 77 % at -40 C) it
kicks g and pulls the amplifier's output low, and once the current is up it stops and raises ALIVE. ALIVE
follows the core, so a dip of AVDD or any other loss of the core drops ALIVE and kicks again. The sequencer
then runs the boost, which charges the capacitor through a follower that stops just below vbg, and the buffer
takes VREF the last few millivolts. While EN is low, vbg and g are held at AVSS and o1 and pb at AVDD, so
every wake starts from the same state however long the sleep was.

## Results

The extracted columns come from `signoff run signoff/leywake.toml`, which simulates the core, the amplifier
and the start-up from their extracted layouts (the core from Magic's netlist with self-heating turned off, see
below). It was run on 26 December 2026 on commit ceb780f, and CI ran it again on commit 4a1ae88, whose
circuits are the same, with the same values for every row. The schematic columns come from `signoff sim signoff/leywake.toml
wake burst off trim psrr loop loop_boost startup supply operating_points --schematic --samples 0`
(transistors with estimated wire loads everywhere), run on the same circuits on the same day. Every bench
runs at the mid trim code at tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives) and fast_hot (ff,
3.6 V, 105 C, bcs passives), and the worst column gives the worst of the three. The sign-off writes its own
table to `build/signoff/leywake/spec/table.md`, where it calls every figure of a configuration of kind models
"on the schematic", although the three drawn blocks are extracted there. The last CI run,
`.ci/run` on a clean clone of commit 4a1ae88 with an empty HOME, passed. It took 24 min 38 s and 119.8 CPU
minutes on 8 cores, measured while another job of this work ran up to three ngspice runs on the same
machine. The CI run before it, on commit 90c40c3, whose circuits and benches differ only in the flow
script's environment, took 15 min 38 s and 83.3 CPU minutes, and failed because the flow bench could not
run under `make test` (see the design failures). That job also ran beside it for part of the time. The
flow bench takes about 1.1 CPU minutes, so by that run CI needs about 85 CPU minutes, about 45 minutes of
wall time on 2 cores.

| Figure | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Bench |
|---|---|---|---|---|---|---|
| VREF at READY | 1.176 to 1.224 V | 1.1963 V | 1.1895 V (fast_hot) | 1.1963 V | 1.1895 V (fast_hot) | wake |
| Wake-up to 1 mV of final, from EN | 5 us | 2.85 us | 3.87 us (slow_cold) | 3.02 us | 3.84 us (slow_cold) | wake |
| Wake-up, 10 mismatch samples at tt | 5 us | not run | | | 3.03 us (sample 10) | wake |
| VREF after READY, distance from final | 1 mV | 0.0016 mV | 0.0021 mV (fast_hot) | 0.0010 mV | 0.0013 mV (fast_hot) | wake |
| vbg when EN rises |  | -1.7e-07 V | -5.2e-07 V (fast_hot) | -1.1e-07 V | -1.3e-06 V (fast_hot) | wake |
| VREF at the end of the boost |  | 1.166 V | 1.141 V (fast_hot) | 0.123 V (first boost cut short) | 1.161 V (slow_cold) | wake |
| Largest VCE of any npn13G2, 3.6 V | 1.2 V | 1.053 V | 1.151 V (slow_cold) | 0.911 V | 1.111 V (slow_cold) | wake |
| VREF at bit decisions, from static | 0.5 mV | 0.072 mV | 0.140 mV (slow_cold) | 0.108 mV | 0.186 mV (slow_cold) | burst |
| Supply current during conversion | 180 uA at tt | 112.7 uA |  | 112.8 uA |  | burst |
| VREF error after trim | 0.3 % | +0.051 % | -0.156 % (slow_cold) | +0.051 % | -0.156 % (slow_cold) | trim |
| VREF error after trim, 30 mismatch samples at tt | 0.3 % | not run | | | +0.179 % (sample 22) | trim |
| VREF error at the mid code, sigma of 30 samples | reported | not run | | | 0.91 % | trim |
| Temperature coefficient after trim | 50 ppm/C | 15.5 ppm/C | 16.2 ppm/C (fast_hot) | 15.5 ppm/C | 16.2 ppm/C (fast_hot) | trim |
| Temperature coefficient, 30 mismatch samples at tt | 50 ppm/C (project) | not run | | | 37.2 ppm/C (sample 22) | trim |
| DC PSRR | 45 dB | 63.7 dB | 57.7 dB (slow_cold) | 63.6 dB | 57.7 dB (slow_cold) | psrr |
| DC PSRR at ss, 2.7 V, 105 C | 45 dB | 56.2 dB | | 56.2 dB | | psrr |
| PSRR at 100 kHz | reported | 47.0 dB | 43.4 dB (slow_cold) | 44.1 dB | 41.1 dB (slow_cold) | psrr |
| Phase margin, reference loop | 45 deg | 82.8 deg | 81.7 deg (fast_hot) | 64.9 deg | 63.9 deg (fast_hot) | loop |
| Phase margin, buffer loop | 45 deg | 65.8 deg | 61.0 deg (fast_hot) | 65.8 deg | 61.1 deg (fast_hot) | loop |
| Phase margin, x held during the boost | 45 deg | 99.1 deg | 91.0 deg (slow_cold) | 99.1 deg | 91.0 deg (slow_cold) | loop_boost |
| Operating points of the loop besides zero | exactly 1 (project) | 1 | 1 | 1 | 1 | operating_points |
| Start-up, worst case of the bench | 2 us | 1.75 us | 2.10 us (slow_cold) | 1.93 us | 2.87 us (slow_cold) | startup |
| Start-up, 4 us AVDD ramp with EN high | 2 us | 0.98 us | 1.05 us (slow_cold) | 0.93 us | 1.63 us (slow_cold) | startup |
| Start-up after an AVDD dip to 0.8 V | 2 us | 0 us | 0 us | 0 us | 0 us | startup |
| Start-up, 10 mismatch samples at tt, 2.7 V | 2 us | not run | | | 2.32 us (sample 5) | startup_slow_ramp |
| VREF peak, start-up cases | 1.6 V | 1.244 V | 1.249 V (slow_cold) | 1.245 V | 1.249 V (slow_cold) | startup |
| vbg peak, start-up cases |  | 1.39 V | 1.39 V (tt) | 1.44 V | 1.49 V (slow_cold) | startup |
| VREF peak, AVDD step and second boost | 1.6 V | 1.256 V | 1.269 V (slow_cold) | 1.277 V | 1.293 V (slow_cold) | supply |
| vbg peak, AVDD step and second boost |  | 1.26 V | 1.28 V (slow_cold) | 1.40 V | 1.49 V (slow_cold) | supply |
| Recovery from a 2.7 to 3.6 V AVDD step, to 0.5 mV |  | 0.93 us | 1.00 us (slow_cold) | 1.57 us | 1.64 us (slow_cold) | supply |
| Powered-down current | 200 nA at fast_hot | not run | 3.82 nA (fast_hot) | not run | 4.12 nA (fast_hot) | off |
| Model wake-up against the transistors | 10 % | | | 5.0 % | 6.1 % (fast_hot) | model |
| Model's largest reference error at a decision, 1024 conversions | reported | | | 0.081 LSB | 0.160 LSB (slow_cold) | model |
| Failures of the sequencer's testbench | 0 | | | 0 | | sequencer |
| Unknown outputs after reset | 0 | | | 0 | | sequencer |
| Violations after detailed routing | 0 | | | 0 | | flow |
| Worst slack at the slow corner, 5 % derate | 0 ns | | | 0.435 ns (hold) | | flow |
| Worst slack at the fast corner, 5 % derate | 0 ns | | | 0.152 ns (hold) | | flow |

Every row is now measured with the three blocks extracted at every corner and sample. The trim bench searches
the 16 codes at 27 C by DC sweeps and then sweeps the temperature alone at the kept code, and every static
bench finds its operating point within ngspice's default limits, by Newton iteration or gmin stepping and
never by a transient fallback. Magic's netlist gives each drawn npn13G2 the kit's default self-heating, which
ends a DC sweep over temperature in a NaN temperature, so `make extracted` writes a copy with `selft=0` on
each of them (`layout/no_selfheat.py`), as the schematic has. The review of the drawn blocks found that one Q1
unit heats by about 3 mK there, which moves VREF by about 40 uV. The DC figures are the same on the schematic
and extracted, because the extraction adds only capacitance.

Three rows are open, all on the start-up at 2.7 V. At slow_cold the case with EN raised again after 1 us
takes 2.87 us extracted (2.10 us on the schematic), and at tt and 2.7 V the ten mismatch samples take 2.04
to 2.32 us, against 2 us. The same case takes 2.31 us in the start-up's own configuration. At tt and fast_hot
every case meets the row. The kick lifts vbg faster than the amplifier's NMOS mirror, which carries 6 uA, can
hold the compensation capacitor's lower plate b1, so b1 rises with vbg and pulls vbg back down once the
mirror is biased, and the loop then climbs with M5 at its limiter. The design failures keep the seventeen
attempts. The same fall-back makes ALIVE rise once early at tt, so the sequencer's first boost is cut short
and runs again, and it costs wake-up time: 3.84 us worst extracted, where the first drawn circuit took
3.12 us. The amplifier's NMOS mirror is now 14 by 11 um, which brings the worst of the 30 mismatch samples to
37.2 ppm/C after trim against the project's 50 ppm/C (62.9 ppm/C before). The stretch goal of a 2 us
wake-up is missed at every corner, while the TC meets its 30 ppm/C stretch goal at the three corners. Every
row that is not met is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | logic side of the level shifters |
| EN | input | DVDD | high wakes the reference, low powers it down and resets the sequencer |
| CLK | input | DVDD | sequencer clock, 1 to 10 MHz (10 MHz nominal; with the default counts the 5 us wake-up holds at 10 MHz and fails at 1 MHz), may stop while EN is low |
| BOOST_CYCLES[3:0] | static input | DVDD | longest boost in CLK cycles, 0 disables the boost (default 8) |
| READY_CYCLES[5:0] | static input | DVDD | CLK cycles from alive to READY (default 30) |
| TRIM[3:0] | static input | DVDD | PTAT resistor trim, 1000 is the mid code |
| VREF | output | 1.2 V | reference on 100 pF, drives the CDAC at 100 kS/s in 12 cycles of a 1.2 MHz clock |
| READY | output | DVDD | VREF may be converted against |

The analog macro `leywake` (analog/leywake.sp) has the ports AVDD, AVSS, DVDD, EN, BOOST, TRIM0 to TRIM3,
ALIVE and VREF. The sequencer `leywake_sequencer` (rtl/leywake_sequencer.sv) sits in the microcontroller's
logic domain, takes CLK, EN, ALIVE and the two counts, and drives BOOST and READY.

READY rises once BOOST is low and the count from the synchronised release of EN and ALIVE reaches the
largest of READY_CYCLES, BOOST_CYCLES + 2 and 48. With the synchroniser's two cycles, READY therefore
comes at least 50 cycles after EN, which is 5 us at the fastest CLK of 10 MHz. That is the wake-up limit, so
no pin setting and no allowed clock raises READY before VREF is within 1 mV. A faster CLK is not allowed for
this reason. READY comes 50 to 51 cycles after the later of EN and ALIVE, which the wake bench shows as
6.5 us after EN at tt on the schematic and 6.7 us extracted, and 7.4 us at slow_cold on both (the runs of
the results table). Change the counts and TRIM only while EN is low, because the sequencer's flow does not time
them.

Lower EN before you remove DVDD. The up shifters draw no static current, so they cannot tell that DVDD has
gone, and an input that was high when DVDD was removed stays high on the AVDD side. At power-up with DVDD
absent every shifter output is low.

## Layout

Each drawn block is one Python script on KLayout's Python module and the kit's PCells, in `layout/`.
`make layout` writes `build/gds/CELL.gds`, which stays out of git.

| Block | Size | Matching |
|---|---|---|
| leywake_core | 272.4 x 129.6 um | Q1 (8) and Q2 (64) in one common-centroid array inside a ring of 56 dummies (a row above and below, two columns at each side), which run as one diode on dd with 0.5 uA from the bias so that ngspice's Newton iteration converges, and a 120 fF MIM beside the array that gives c1 the collector capacitance of c2; the rppd units of RL1, RL2, R1, R2 with its trim segments, Ra and Rb interleaved in one row with dummy ends |
| leywake_amp | 145.3 x 97.7 um | input pair in ABBA units with dummy fingers and its degeneration bars interleaved, the two folding resistors side by side between dummy bars, the NMOS cascodes as an adjacent pair, the lower NMOS mirror as four 10 by 16 um units crossed A B over B A, compensation capacitor between the bias row and the mirror |
| leywake_startup | 292.1 x 39.7 um | comparator pair as B A B with its loads symmetric above it, the 18 bars of the reference resistors in one array with dummy bars at both ends and its own substrate ring, the four bars of the kick resistor along the bottom, the alive gate's long PMOS at the end of the PMOS row and its capacitor right of the resistor array |

![Brokaw core](doc/layout_core.png)

![Error amplifier](doc/layout_amp.png)

![Start-up](doc/layout_startup.png)

`make pictures` redraws these images from the GDS files. `make rules` runs the project's own measure of two
of the kit's rules on every drawn block and prints each rule's worst figure and violation count: LU.b
(every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide metal
(0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um or 0.6 um on Metal2 to Metal5, 5 um on
TopMetal2). DRC with the kit's deck, LVS and the extraction are run by `signoff`.

## Real-number model

`leywake_model` (rtl/leywake_model.sv) is a timed real-number SystemVerilog model of VREF against EN,
BOOST, TRIM, AVDD, temperature and the DAC's load current, stepped every 2 ns in Icarus. While EN is low
VREF decays to zero. After EN rises ALIVE comes after a start-up delay, the buffer drives VREF after a core
delay, and vbg's start-up ring is added to the static value. While BOOST is high a square-law follower with
a current limit charges the capacitor to vbg less its overdrive. Otherwise a first-order buffer with slew
limits drives VREF towards the static value, less its DC output resistance times the load, plus the
reference's ring after each charge drawn. The static value is the mid-code VREF plus a weight for each trim
bit, linear and square temperature terms, a trim-temperature term and the DC supply slope. The supply
current is given for each state.

Its command bench (`python3 -m benches.model`, the sign-off's bench `model`) fits every parameter at the
corner from its own block simulations: the reference from all nodes at zero with BOOST held low, the buffer
and boost driven from the reference's levels, a charge step and a steady load on the whole circuit, DC sweeps
of code, temperature and supply, and a 1 ms powered-down transient. It then runs the whole-circuit wake-up
on transistors and the model's wake-up with the real sequencer at the same clock and counts, and prints
`wakeup_error_pct`. Last it runs 1024 conversions at 100 kS/s in the model, with the DAC's charge drawn at
each bit decision as the burst bench draws it, and prints the largest error at a decision in 10-bit LSB.

| Corner | Wake-up, transistors | Wake-up, model | Model against transistors | Largest error at a decision, model | Boost current, fitted | ALIVE after EN, fitted |
|---|---|---|---|---|---|---|
| tt | 3.018 us | 3.170 us | +5.0 % | 0.081 LSB | 351 uA | 1.67 us |
| slow_cold | 3.835 us | 3.866 us | +0.8 % | 0.160 LSB | 236 uA | 2.39 us |
| fast_hot | 3.039 us | 3.224 us | +6.1 % | 0.039 LSB | 421 uA | 1.21 us |

The figures come from the sign-off run of the results table. The model is slower than the transistors at
every corner, most at fast_hot and tt, because its buffer settles without the transistors' overshoot after
the boost ends. A 10-bit LSB of a 1.2 V reference is 1.17 mV, so the model's largest error at a decision is
0.19 mV at slow_cold, where the transistors' burst bench gives 0.19 mV as well.

## Sequencer testbench and flow

The sequencer's testbench (benches/sequencer_bench.sv) puts the sequencer around the model and checks in
every case that BOOST rises within three cycles of the release and lasts its count, that READY comes at
its count and never before VREF is within 1 mV of its final value, and that EN falling clears both outputs
at once. Its cases are the default counts, both counts at 0 and at their maximum, READY_CYCLES below
BOOST_CYCLES, ALIVE late by 3 us, the slowest CLK with the default and the largest counts, EN falling
during the boost, EN low and EN high for a third of a clock, and CLK stopped while EN is low. The default
cases run at 10 MHz, the fastest CLK allowed. The model's parameters there are a slow reference written
for the testbench (tests/cases/slow_reference.params), whose VREF enters 1 mV of final 4.75 us after EN
with the default counts, just inside the wake-up limit. The reset test (benches/sequencer_reset.sv) starts
every input and register unknown, lowers EN, and counts outputs that are not 0 or 1 at every clock edge
through wakes and resets with every count setting. Both run in Icarus (`benches/sequencer.sh`, the
sign-off's bench `sequencer`).

`flow/run.sh` (`make flow`) takes the sequencer through the kit's stock OpenROAD flow for ihp-sg13g2 in
`build/flow`, at the slow and fast Liberty corners, with the clock constrained at 20 MHz, twice the fastest
CLK allowed. It then times each corner alone on the routed database with a 5 % derate and sums the kit's
Liberty leakage over the placed cells.

| Figure | Value |
|---|---|
| Cells, without fill | 83, of which 10 flip-flops |
| Cell area | 1130 um2, in a 100 by 100 um core |
| Violations after detailed routing | 0 |
| Worst slack at the slow corner (slow_1p08V_125C), 5 % derate | 0.435 ns (hold), setup 24.0 ns |
| Worst slack at the fast corner (fast_1p32V_m40C), 5 % derate | 0.152 ns (hold), setup 24.6 ns |
| Leakage from the kit's Liberty, slow_1p08V_125C | 63.0 nW |
| Leakage from the kit's Liberty, typ_1p20V_25C | 13.9 nW |

The figures come from the flow bench of the results table's sign-off run. The sequencer's leakage flows
from DVDD in the microcontroller's logic domain and is not part of the powered-down current.

## Planted faults

The sign-off plants each fault in a copy of the project and requires a check that passes on the clean copy to
fail. Each patch in tests/faults/ begins by saying that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| bias_pulldown_rail | the bias's power-down switch on the wrong rail | the powered-down current (`idd_off`) |
| boost_switch_on | the boost mirror's enable switch with its gate on AVDD, so the mirror draws current whenever AVDD is up; in a run of the model's bench at tt with the patch, the fitted powered-down current rose from 2.8 nA to 58.5 uA and the current after ALIVE from 112.8 to 171.3 uA | the powered-down current (`idd_off`) |
| amp_tie_dropped | the amplifier's bottom substrate strip left out of its layout | the rule script (LU.b) |
| sequencer_boost_count | BOOST compared with its count by "less or equal", one cycle too long | the sequencer's testbench (`sequencer_bench`) |

## Getting started

You need the machine's tools: ngspice 45 with its d_cosim code model and the vlnggen script, Verilator,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` and Yosys, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with pytest and NumPy (matplotlib for `make plots` only), KLayout's Python module (the Makefile takes the
interpreter from `KLAYOUT_PYTHON`, by default `$PYTHON_EXE`), and the sign-off command `signoff`, which the
project needs to judge itself against its locked limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

Run the whole circuit at typical, woken from all nodes at zero and then through a conversion burst, printing
its figures:

    make typical

Run the model's bench at typical, the sequencer's flow, or the datasheet's plots from the last sign-off
run of the whole circuit:

    make model
    make flow
    make plots

Run the tests (the measurement module's pytest tests, the rule script, then `signoff run` on every
configuration in `signoff/`, the four side by side with each line marked by its configuration's name):

    make test

`make test` also draws the blocks and writes the core's extracted netlist without self-heating (`make
extracted`, which runs `signoff extract` on the core and then `layout/no_selfheat.py`). Each command builds
the sequencer's co-simulation library first (`make` alone does only that). CI runs `.ci/run`, which installs
what it needs, runs `make test` and prints `signoff/pending`. Every simulation solves with KLU, except the
loop_boost bench, which selects Sparse 1.3 for itself because KLU finds no operating point for it at tt. No
bench has a time limit, so a verdict never depends on the machine's load.

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold, slow and hot
at low supply, fast and hot at low supply, fast and cold at low supply, and passives against transistors),
outside CI:

    make -k -j 3 crossings

The crossings document gives the figures of the last such run, made on 26 December 2026 on the circuits
and benches of commit 29ca819, from the schematics. It was not run again after the amplifier's NMOS mirror
grew to 14 by 11 um, which slows the start-up by about 0.1 us. Every one of its 42 runs gave its figures. The start-up
misses at the three crossings with AVDD at 2.7 V (up to 2.84 us at slow and hot at low supply), and the
stretch goal of a 2 us wake-up is missed at all six.

Run the whole startup bench on the ten mismatch samples at 2.7 V with the blocks extracted, outside CI (CI
runs those samples on the two cases that decide them):

    make samples

The crossings document gives the figures of its last run, made before the start-up's redesign.

## Files

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit per block, and the top level `leywake` |
| rtl/ | the sequencer, its co-simulation wrapper and its d_cosim subcircuit, and the real-number model |
| benches/ | the ngspice benches, the CDAC fixture and its generator, the measurement module, the model's command bench with its decks and fits, and the sequencer's testbench and reset test |
| signoff/ | the locked limits and corners, the configuration and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| layout/ | one drawing script per drawn block, the rule script, the picture script and the script that turns self-heating off in the core's extracted netlist |
| crossings/ | the corners and configuration of the crossings, which CI never reads |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and figure scripts |
| doc/ | the datasheet and its plots with their script, the design review, the design failures, the crossings and the layout pictures |
