# Leywake

Leywake is a 1.2 V bandgap reference with its own buffer and a 100 pF on-chip decoupling capacitor, for the
10-bit SAR ADC of a low-power microcontroller on IHP SG13G2. It wakes from all nodes at zero to within 1 mV
of its final value in under 5 us, so the reference can be powered down between conversion bursts instead of
being kept alive through sleep. It runs from a 2.7 to 3.6 V analog supply and a 1.2 V logic supply over
-40 to 105 C.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the sequencer is synthesisable
SystemVerilog that runs inside the whole-circuit transients through ngspice's d_cosim. The Brokaw core, its
error amplifier and the start-up circuit are drawn, and the sign-off simulates them from their extracted
layouts. The real-number model, the sequencer's own bench and flow, and the datasheet are not built yet.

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
below), as run by CI on a clean clone at commit 29ca819. The schematic columns come from `signoff sim
signoff/leywake.toml wake burst off trim psrr loop loop_boost startup supply operating_points --schematic
--samples 0` (transistors with estimated wire loads everywhere), run on the same circuits. Both were run on 26
December 2026. Every bench runs at the mid trim code at tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs
passives) and fast_hot (ff, 3.6 V, 105 C, bcs passives), and the worst column gives the worst of the three.
The sign-off writes its own table to `build/signoff/leywake/spec/table.md`, where it calls every figure of a
configuration of kind models "on the schematic", although the three drawn blocks are extracted there. The last
CI run, `.ci/run` on a clean clone with an empty HOME at commit 34cd9af, which differs from 29ca819 only in
comments, a row's description, documents and a renamed constant of a layout script with unchanged geometry,
took 13 min 60 s and 83 CPU minutes on 8 cores, and its table equals that of 29ca819.

| Figure | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Bench |
|---|---|---|---|---|---|---|
| VREF at READY | 1.176 to 1.224 V | 1.1963 V | 1.1895 V (fast_hot) | 1.1963 V | 1.1895 V (fast_hot) | wake |
| Wake-up to 1 mV of final, from EN | 5 us | 2.75 us | 3.77 us (slow_cold) | 2.92 us | 3.74 us (slow_cold) | wake |
| Wake-up, 10 mismatch samples at tt | 5 us | not run | | | 3.04 us (sample 6) | wake |
| VREF after READY, distance from final | 1 mV | 0.0016 mV | 0.0021 mV (fast_hot) | 0.0010 mV | 0.0013 mV (fast_hot) | wake |
| vbg when EN rises |  | -1.7e-07 V | -2.0e-07 V (fast_hot) | -1.2e-07 V | -6.7e-07 V (fast_hot) | wake |
| VREF at the end of the boost |  | 1.166 V | 1.140 V (fast_hot) | 1.167 V | 1.160 V (slow_cold) | wake |
| Largest VCE of any npn13G2, 3.6 V | 1.2 V | 1.037 V | 1.145 V (slow_cold) | 0.908 V | 1.117 V (slow_cold) | wake |
| VREF at bit decisions, from static | 0.5 mV | 0.079 mV | 0.148 mV (slow_cold) | 0.124 mV | 0.204 mV (slow_cold) | burst |
| Supply current during conversion | 180 uA at tt | 112.7 uA |  | 112.8 uA |  | burst |
| VREF error after trim | 0.3 % | +0.052 % | -0.156 % (slow_cold) | +0.052 % | -0.156 % (slow_cold) | trim |
| VREF error after trim, 30 mismatch samples at tt | 0.3 % | not run | | | -0.202 % (sample 4) | trim |
| VREF error at the mid code, sigma of 30 samples | reported | not run | | | 1.02 % | trim |
| Temperature coefficient after trim | 50 ppm/C | 15.5 ppm/C | 16.2 ppm/C (fast_hot) | 15.5 ppm/C | 16.2 ppm/C (fast_hot) | trim |
| Temperature coefficient, 30 mismatch samples at tt | 50 ppm/C | not run | | | 62.9 ppm/C (sample 20) | trim |
| DC PSRR | 45 dB | 63.5 dB | 57.6 dB (slow_cold) | 63.5 dB | 57.6 dB (slow_cold) | psrr |
| DC PSRR at ss, 2.7 V, 105 C | 45 dB | 56.1 dB | | 56.1 dB | | psrr |
| PSRR at 100 kHz | reported | 46.7 dB | 43.1 dB (slow_cold) | 43.8 dB | 40.9 dB (slow_cold) | psrr |
| Phase margin, reference loop | 45 deg | 83.0 deg | 82.0 deg (fast_hot) | 64.9 deg | 63.9 deg (fast_hot) | loop |
| Phase margin, buffer loop | 45 deg | 65.6 deg | 60.8 deg (fast_hot) | 65.6 deg | 61.0 deg (fast_hot) | loop |
| Phase margin, x held during the boost | 45 deg | 99.1 deg | 91.0 deg (slow_cold) | 99.1 deg | 91.0 deg (slow_cold) | loop_boost |
| Operating points of the loop besides zero | exactly 1 (project) | 1 | 1 | 1 | 1 | operating_points |
| Start-up, worst case of the bench | 2 us | 1.60 us | 2.00 us (slow_cold) | 1.82 us | 2.76 us (slow_cold) | startup |
| Start-up, 4 us AVDD ramp with EN high | 2 us | 0.92 us | 0.97 us (slow_cold) | 0.88 us | 1.56 us (slow_cold) | startup |
| Start-up after an AVDD dip to 0.8 V | 2 us | 0 us | 0 us | 0 us | 0 us | startup |
| Start-up, 10 mismatch samples at tt, 2.7 V | 2 us | not run | | | 2.17 us (sample 3) | startup_slow_ramp |
| VREF peak, start-up cases | 1.6 V | 1.244 V | 1.249 V (slow_cold) | 1.245 V | 1.249 V (slow_cold) | startup |
| vbg peak, start-up cases |  | 1.34 V | 1.34 V (tt) | 1.37 V | 1.47 V (slow_cold) | startup |
| VREF peak, AVDD step and second boost | 1.6 V | 1.260 V | 1.272 V (slow_cold) | 1.282 V | 1.297 V (slow_cold) | supply |
| vbg peak, AVDD step and second boost |  | 1.26 V | 1.28 V (slow_cold) | 1.34 V | 1.47 V (slow_cold) | supply |
| Recovery from a 2.7 to 3.6 V AVDD step, to 0.5 mV |  | 0.95 us | 1.02 us (slow_cold) | 1.59 us | 1.65 us (slow_cold) | supply |
| Powered-down current | 200 nA at fast_hot | not run | 3.81 nA (fast_hot) | not run | 4.12 nA (fast_hot) | off |

Every row is now measured with the three blocks extracted at every corner and sample. The trim bench searches
the 16 codes at 27 C by DC sweeps and then sweeps the temperature alone at the kept code, and every static
bench finds its operating point within ngspice's default limits, by Newton iteration or gmin stepping and
never by a transient fallback. Magic's netlist gives each drawn npn13G2 the kit's default self-heating, which
ends a DC sweep over temperature in a NaN temperature, so `make extracted` writes a copy with `selft=0` on
each of them (`layout/no_selfheat.py`), as the schematic has. The review of the drawn blocks found that one Q1
unit heats by about 3 mK there, which moves VREF by about 40 uV. The DC figures are the same on the schematic
and extracted, because the extraction adds only capacitance.

Four rows are open. The start-up is slow at 2.7 V: at slow_cold the case with EN raised again after 1 us takes
2.76 us extracted (2.00 us on the schematic), and at tt and 2.7 V the ten mismatch samples take 2.05 to 2.17
us, against 2 us. The seed current that runs the core monitor and pulls the amplifier's output down comes from
a long PMOS with AVDD on its gate, so it is smallest at 2.7 V and -40 C, and the loop rises slowly until the
core conducts. The same case misses in the start-up's own configuration (2.22 us). The worst of the 30
mismatch samples trims to 62.9 ppm/C against the project's 50 ppm/C, because a sample far from the mid code
needs several trim steps and each tilts the coefficient. The redesign also cost wake-up time: 3.74 us worst
extracted, where the first drawn circuit took 3.12 us, and in the wake at tt and 3.6 V ALIVE still rises
early, so the boost ends with VREF at 0.13 V and the buffer charges the capacitor. The loop's second stable
low state, the kick that ended on the bias current, the start-up that did not re-arm after a dip, the
overdrive on a 4 us ramp and the DC PSRR at ss, 2.7 V, 105 C are mended (see the design review). The stretch
goal of a 2 us wake-up is missed at every corner, while the TC meets its 30 ppm/C stretch goal at the three
corners. Every row that is not met, and every part that is not built yet, is listed in `signoff/pending`,
which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | logic side of the level shifters |
| EN | input | DVDD | high wakes the reference, low powers it down and resets the sequencer |
| CLK | input | DVDD | sequencer clock, 1 to 10 MHz (10 MHz nominal), may stop while EN is low |
| BOOST_CYCLES[3:0] | static input | DVDD | longest boost in CLK cycles, 0 disables the boost (default 8) |
| READY_CYCLES[5:0] | static input | DVDD | CLK cycles from alive to READY (default 30) |
| TRIM[3:0] | static input | DVDD | PTAT resistor trim, 1000 is the mid code |
| VREF | output | 1.2 V | reference on 100 pF, drives the CDAC |
| READY | output | DVDD | VREF may be converted against |

The analog macro `leywake` (analog/leywake.sp) has the ports AVDD, AVSS, DVDD, EN, BOOST, TRIM0 to TRIM3,
ALIVE and VREF. The sequencer `leywake_sequencer` (rtl/leywake_sequencer.sv) sits in the microcontroller's
logic domain, takes CLK, EN, ALIVE and the two counts, and drives BOOST and READY.

READY rises once BOOST is low and the count from the synchronised release of EN and ALIVE reaches the
largest of READY_CYCLES, BOOST_CYCLES + 2 and 48. With the synchroniser's two cycles, READY therefore
comes at least 50 cycles after EN, which is 5 us at the fastest CLK of 10 MHz. That is the wake-up limit, so
no pin setting and no allowed clock raises READY before VREF is within 1 mV. A faster CLK is not allowed for
this reason. With the synchroniser, READY comes 50 to 51 cycles after the later of EN and ALIVE, which the wake bench shows as
6.4 us after EN at tt on the schematic and 6.6 us extracted, and 7.3 us at slow_cold on both (the runs of
the results table).

Lower EN before you remove DVDD. The up shifters draw no static current, so they cannot tell that DVDD has
gone, and an input that was high when DVDD was removed stays high on the AVDD side. At power-up with DVDD
absent every shifter output is low.

## Layout

Each drawn block is one Python script on KLayout's Python module and the kit's PCells, in `layout/`.
`make layout` writes `build/gds/CELL.gds`, which stays out of git.

| Block | Size | Matching |
|---|---|---|
| leywake_core | 272.4 x 129.6 um | Q1 (8) and Q2 (64) in one common-centroid array inside a ring of 56 dummies (a row above and below, two columns at each side), which run as one diode on dd with 0.5 uA from the bias so that ngspice's Newton iteration converges, and a 120 fF MIM beside the array that gives c1 the collector capacitance of c2; the rppd units of RL1, RL2, R1, R2 with its trim segments, Ra and Rb interleaved in one row with dummy ends |
| leywake_amp | 145.3 x 97.7 um | input pair in ABBA units with dummy fingers and its degeneration bars interleaved, the two folding resistors side by side between dummy bars, the cascodes and both halves of the NMOS mirror as adjacent pairs on one centre line, compensation capacitor between the bias row and the mirror |
| leywake_startup | 292.1 x 39.7 um | comparator pair as B A B with its loads symmetric above it, the 18 bars of the reference resistors in one array with dummy bars at both ends and its own substrate ring, the four bars of the kick resistor along the bottom, the alive gate's long PMOS at the end of the PMOS row and its capacitor right of the resistor array |

![Brokaw core](doc/layout_core.png)

![Error amplifier](doc/layout_amp.png)

![Start-up](doc/layout_startup.png)

`make pictures` redraws these images from the GDS files. `make rules` runs the project's own measure of two
of the kit's rules on every drawn block and prints each rule's worst figure and violation count: LU.b
(every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide metal
(0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um or 0.6 um on Metal2 to Metal5, 5 um on
TopMetal2). DRC with the kit's deck, LVS and the extraction are run by `signoff`.

## Getting started

You need the machine's tools: ngspice 45 with its d_cosim code model and the vlnggen script, Verilator, the
IHP SG13G2 kit under `PDK_ROOT`, Python 3 with pytest, KLayout's Python module (the Makefile takes the
interpreter from `KLAYOUT_PYTHON`, by default `$PYTHON_EXE`), and the sign-off command `signoff`, which the
project needs to judge itself against its locked limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

Run the whole circuit at typical, woken from all nodes at zero and then through a conversion burst, printing
its figures:

    make typical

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
and benches of commit 29ca819, from the schematics. Every one of its 42 runs gave its figures. The start-up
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
| rtl/ | the sequencer, its co-simulation wrapper and its d_cosim subcircuit |
| benches/ | the ngspice benches, the CDAC fixture and its generator, and the measurement module |
| signoff/ | the locked limits and corners, the configuration and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| layout/ | one drawing script per drawn block, the rule script, the picture script and the script that turns self-heating off in the core's extracted netlist |
| crossings/ | the corners and configuration of the crossings, which CI never reads |
| doc/ | the design review, the design failures, the crossings and the layout pictures |
