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
below). The schematic columns come from `signoff sim signoff/leywake.toml wake burst off trim psrr loop
loop_boost startup supply --schematic --samples 0` (transistors with estimated wire loads everywhere). Both
were run on 26 December 2026 on the circuits and benches of this commit. Every bench runs at the mid trim code
at tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 105 C, bcs passives),
and the worst column gives the worst of the three. The sign-off writes its own table to
`build/signoff/leywake/spec/table.md`, where it calls every figure of a configuration of kind models "on the
schematic", although the three drawn blocks are extracted there. The last CI run, `.ci/run` on a clean clone
on 8 cores at commit 50f0c99, took 9 min 27 s and 59 CPU minutes, and its extracted figures equal those
of the table.

| Figure | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Bench |
|---|---|---|---|---|---|---|
| VREF at READY | 1.176 to 1.224 V | 1.1959 V | 1.1887 V (fast_hot) | 1.1959 V | 1.1887 V (fast_hot) | wake |
| Wake-up to 1 mV of final, from EN | 5 us | 1.85 us | 2.58 us (slow_cold) | 2.18 us | 3.12 us (fast_hot) | wake |
| Wake-up, 10 mismatch samples at tt | 5 us | not run | | | 2.22 us (sample 1) | wake |
| VREF after READY, distance from final | 1 mV | 7.3e-07 mV | 2.8e-05 mV (slow_cold) | 0.00019 mV | 0.0091 mV (fast_hot) | wake |
| vbg when EN rises |  | 9.9e-09 V | -1.2e-06 V (fast_hot) | 1.1e-07 V | -2.2e-06 V (fast_hot) | wake |
| VREF at the end of the boost |  | 1.150 V | 1.122 V (slow_cold) | 1.151 V | 1.108 V (fast_hot) | wake |
| Largest VCE of any npn13G2, 3.6 V | 1.2 V | 0.899 V | 0.997 V (slow_cold) | 0.830 V | 0.946 V (slow_cold) | wake |
| VREF at bit decisions, from static | 0.5 mV | 0.025 mV | 0.040 mV (slow_cold) | 0.126 mV | 0.189 mV (fast_hot) | burst |
| Supply current during conversion | 180 uA at tt | 88.3 uA |  | 88.3 uA |  | burst |
| VREF error after trim | 0.3 % | +0.019 % | -0.161 % (slow_cold) | +0.019 % | -0.161 % (slow_cold) | trim |
| VREF error after trim, 30 mismatch samples at tt | 0.3 % | not run | | | +0.206 % (sample 20) | trim |
| VREF error at the mid code, sigma of 30 samples | reported | not run | | | 0.91 % | trim |
| Temperature coefficient after trim | 50 ppm/C | 15.2 ppm/C | 16.0 ppm/C (fast_hot) | 15.2 ppm/C | 16.0 ppm/C (fast_hot) | trim |
| Temperature coefficient, 30 mismatch samples at tt | 50 ppm/C | not run | | | 33.5 ppm/C (sample 20) | trim |
| DC PSRR | 45 dB | 93.7 dB | 51.8 dB (slow_cold) | 93.7 dB | 51.8 dB (slow_cold) | psrr |
| DC PSRR at ss, 2.7 V, 105 C | 45 dB | 41.8 dB | | 41.8 dB | | psrr |
| PSRR at 100 kHz | reported | 18.0 dB | 16.6 dB (slow_cold) | 17.7 dB | 16.3 dB (slow_cold) | psrr |
| Phase margin, reference loop | 45 deg | 87.5 deg | 78.5 deg (fast_hot) | 68.2 deg | 59.6 deg (fast_hot) | loop |
| Phase margin, buffer loop | 45 deg | 58.2 deg | 54.5 deg (fast_hot) | 60.5 deg | 56.4 deg (fast_hot) | loop |
| Phase margin, x held during the boost | 45 deg | 101.2 deg | 93.8 deg (slow_cold) | 101.2 deg | 93.8 deg (slow_cold) | loop_boost |
| Start-up, worst case of the bench | 2 us | 1.33 us | 1.98 us (slow_cold) | 1.48 us | 2.34 us (fast_hot) | startup |
| Start-up, 10 mismatch samples at tt, 2.7 V | 2 us | not run | | | 8 us or more (sample 8, stuck) | startup_slow_ramp |
| VREF peak, start-up cases | 1.6 V | 1.244 V | 1.278 V (fast_hot) | 1.245 V | 1.549 V (fast_hot) | startup |
| vbg peak, start-up cases |  | 1.42 V | 1.52 V (fast_hot) | 1.44 V | 1.78 V (fast_hot) | startup |
| VREF peak, AVDD step and second boost | 1.6 V | 1.506 V | 1.506 V (tt) | 1.542 V | 1.542 V (tt) | supply |
| vbg peak, AVDD step and second boost |  | 1.69 V | 1.75 V (slow_cold) | 1.75 V | 1.82 V (slow_cold) | supply |
| Recovery from a 2.7 to 3.6 V AVDD step, to 0.5 mV |  | 1.06 us | 2.03 us (slow_cold) | 3.03 us | 3.58 us (fast_hot) | supply |
| Powered-down current | 200 nA at fast_hot | not run | 2.52 nA (fast_hot) | not run | 2.23 nA (fast_hot) | off |

Every row is now measured with the three blocks extracted at every corner and sample. The trim bench searches
the 16 codes at 27 C by DC sweeps and then sweeps the temperature alone at the kept code, and every static
bench finds its operating point within ngspice's default limits, by Newton iteration or gmin stepping and
never by a transient fallback. Magic's netlist gives each drawn npn13G2 the kit's default self-heating, which
ends a DC sweep over temperature in a NaN temperature, so `make extracted` writes a copy with `selft=0` on
each of them (`layout/no_selfheat.py`), as the schematic has. The review of the drawn blocks found that one Q1
unit heats by about 3 mK there, which moves VREF by about 40 uV. The DC figures are the same on the schematic
and extracted, because the extraction adds only capacitance.

Three rows are open. With EN high through a 4 us AVDD ramp at fast_hot, the start-up takes 2.34 us, above its
2 us limit, because the ramp detector does not trip and the amplifier's output slews behind AVDD. In mismatch
sample 8 at 2.7 V, the loop falls into a second stable low state on the 1 ms ramp and the core stays at 10 %
of its current to the end of the run. At ss, 2.7 V, 105 C the DC PSRR is 41.8 dB, because the mirror devices
of Ir and Ib sit at unequal drain voltages. The start-up's redesign takes these over (see the design review).
The stretch goal of a 2 us wake-up is missed at every corner, while the TC meets its 30 ppm/C stretch goal at
the three corners. Every row that is not met, and every part that is not built yet, is listed in
`signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | logic side of the level shifters |
| EN | input | DVDD | high wakes the reference, low powers it down and resets the sequencer |
| CLK | input | DVDD | sequencer clock, 10 MHz nominal, may stop while EN is low |
| BOOST_CYCLES[3:0] | static input | DVDD | longest boost in CLK cycles, 0 disables the boost (default 8) |
| READY_CYCLES[5:0] | static input | DVDD | CLK cycles from alive to READY (default 30) |
| TRIM[3:0] | static input | DVDD | PTAT resistor trim, 1000 is the mid code |
| VREF | output | 1.2 V | reference on 100 pF, drives the CDAC |
| READY | output | DVDD | VREF may be converted against |

The analog macro `leywake` (analog/leywake.sp) has the ports AVDD, AVSS, DVDD, EN, BOOST, TRIM0 to TRIM3,
ALIVE and VREF. The sequencer `leywake_sequencer` (rtl/leywake_sequencer.sv) sits in the microcontroller's
logic domain, takes CLK, EN, ALIVE and the two counts, and drives BOOST and READY.

READY rises once BOOST is low and the count from the synchronised release of EN and ALIVE reaches the
largest of READY_CYCLES, BOOST_CYCLES + 2 and 48. The fixed 48 cycles (4.8 us at 10 MHz) cover the slowest
settling that the wake-up limit allows, so no pin setting raises READY before VREF is within 1 mV. With the
synchroniser, READY comes 50 to 51 cycles after the later of EN and ALIVE, which the wake bench shows as
5.5 us after EN at tt and 5.8 us at slow_cold, on the schematic and extracted alike (the runs of the
results table).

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
| leywake_startup | 292.1 x 39.7 um | comparator pair as B A B with its loads symmetric above it, the 18 bars of the reference resistors in one array with dummy bars at both ends and its own substrate ring, the four bars of the kick resistor along the bottom |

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
and benches of commit 3557902, from the schematics. Every one of its 42 runs gave its figures, and only the DC
PSRR at slow and hot at low supply (41.8 dB) misses a limit; the stretch goal of a 2 us wake-up is missed at
four of the six.

Run the whole startup bench on the ten mismatch samples at 2.7 V with the blocks extracted, outside CI (CI
runs those samples on the two cases that decide them):

    make samples

The crossings document gives that run's figures too.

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
