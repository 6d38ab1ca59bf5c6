<!-- ============================================================================
     README.md  Laitune 2.4 GHz LC VCO
     ============================================================================ -->

# Laitune

Laitune is a 2.4 GHz LC voltage-controlled oscillator, delivered as hard IP on
IHP SG13G2 for the radio of a wireless microcontroller. A complementary
cross-coupled −Gm core drives an external centre-tapped 2 nH coil. The tank is
tuned by PMOS inversion-mode varactors that are AC-coupled to it, and one band
bit adds a switched MIM pair, so two overlapping bands cover 2.36 to 2.52 GHz.
An NMOS tail mirror fed from a 50 µA reference sets the core current and is
switched by EN. Its reference drain tracks the tail node, so the current
does not follow the supply, and its output gate is filtered by an RC to
vss, with a bypass that holds it on the bias for 57 to 81 ns after EN. Two self-biased inverter buffers drive the 30 fF
prescaler inputs.

## 1. Block diagram

The hierarchy is shown below. `laitune_core` is drawn as one layout
(`doc/laitune_core.png`), and the benches simulate its extracted netlist.
The buffers stay schematic, and the coil stays outside as a lumped model.

```
                 vdd                                 vtune (10 kohm loop filter)
                  |                                    |
  +---------------+------------------------------------+------------+
  | laitune_core                                                    |
  |   laitune_gm           PMOS and NMOS cross-coupled pairs        |
  |   laitune_tail         1:50 mirror from iref, switched by en    |
  |   laitune_varactor     tank_p -Cc- PMOS -(vtune)- PMOS -Cc- tank_n
  |   laitune_band_switch  tank_p -Cm- NMOS switch -Cm- tank_n      |
  +---------------------------+----------------+--------------------+
                              |  tank_p        |  tank_n ---- laitune_coil
                  laitune_buffer -> clk_p   laitune_buffer -> clk_n
```

## 2. Pins

The top level `laitune_vco` has the pins below.

| Pin            | Direction    | Description                                   |
|----------------|--------------|-----------------------------------------------|
| vdd, vss       | supply       | 1.20 V nominal, 1.14 to 1.26 V                |
| en             | input        | High enables the core and the buffers; raise it only after vdd is within 1.14 to 1.26 V (datasheet, section 3) |
| band           | input        | High selects the high band (switch open)      |
| vtune          | analog input | 0.1 to 1.1 V through the 10 kΩ loop filter    |
| iref           | analog input | 50 µA into the mirror                         |
| tank_p, tank_n | analog       | Coil terminals, centre tap open               |
| clk_p, clk_n   | output       | CMOS clock to the prescaler, 30 fF each       |

## 3. Results

The table below gives each specification row at the corners tt, ss, ff and
ss_hot. The VCO figures come from the extracted core with the buffers as
schematics. The extracted core is the project's reduced netlist of the
drawn `laitune_core`: every group of fingers as one single-finger card
with m set to the count, so that it carries every finger's fringe as
Magic's own netlist does, all of Magic's parasitic capacitance, and the
resistance of every net that carries RF or tail current with every via
counted. The buffer-loop and tail-loop margins come from benches of those
blocks' schematics alone, by double injection at two cuts of each loop
that must agree (datasheet, section 4), and the model row compares the
fitted tank model with the extracted transistors. The figures were made
by `.ci/run` on a clean clone of commit 9226fe1 (the pair wiring and the
whole noise estimate) with an empty HOME and 8 cores, which exited 0 and
ended SIGNOFF PASS for the core and SIGNOFF OPEN for the VCO: the tail's
turn-on misses at ss and stands in the pending list (section 6), and
every other row passed and all three planted faults were caught. The two
loop rows come from `signoff sim signoff/laitune.toml bufloop tailloop
--corner tt,ss,ff,ss_hot` on commit 41f8729, whose benches replaced the
former ones; the CI run of commit fe1fb05 read the same figures, with
the least and greatest figure of every other row, and every verdict and
fault, as in the CI run of commit 9226fe1. The tail-loop, tail
and oxide rows are the project's own, and the tail rows come from the
tail's testbench on its schematic. The
oxide limit is the kit's rating of the LV MOS, and the figure covers the
varactor, the band switch and both pairs.

| Row | Limit | tt | ss | ff | ss_hot | Status |
|---|---|---|---|---|---|---|
| Clock swing at the prescaler (% of vdd) | ≥ 80 | 105.9 | 109.6 | 103.6 | 105.4 | met |
| Low band at vtune 1.1 V (GHz) | ≤ 2.36 | 2.250 | 2.305 | 2.195 | 2.241 | met |
| High band at vtune 0.1 V (GHz) | ≥ 2.52 | 2.632 | 2.689 | 2.563 | 2.646 | met |
| Band overlap (MHz) | ≥ 30 | 97.9 | 119.2 | 68.3 | 81.5 | met |
| Band overlap, 20 mismatch samples (MHz) | ≥ 30 | | | 65.1 (least) | | met |
| Peak KVCO, low band (MHz/V) | ≤ 700 | 463 | 454 | 470 | 448 | met |
| Peak KVCO, high band (MHz/V) | ≤ 700 | 495 | 478 | 512 | 479 | met |
| Tank amplitude, low band (V peak, diff.) | ≥ 0.4 | 0.694 | 0.761 | 0.626 | 0.688 | met |
| Tank amplitude, high band (V peak, diff.) | ≥ 0.4 | 0.757 | 0.826 | 0.688 | 0.774 | met |
| Start-up, EN to 90% amplitude (ns) | ≤ 100 | 11.4 | 16.0 | 10.8 | 13.2 | met |
| EN to full-swing clock (ns) | ≤ 100 | 11.4 | 15.4 | 10.7 | 13.0 | met |
| Buffer self-bias loop phase margin (deg) | ≥ 60 | 67.3 | 60.4 | 75.4 | 67.8 | met |
| Tail reference loop phase margin (deg) | ≥ 60 | 75.8 | 79.3 | 79.0 | 77.5 | met |
| Tail on after EN, worst of four edges (ns) | ≤ 5 | 4.11 | 5.22 | 4.15 | 4.36 | missed at ss |
| Bypass release after EN (ns) | 40 to 90 | 64.5 | 57.2 | 76.1 | 80.6 | met |
| Bypass timer reset after EN falls (ns) | ≤ 5 | 0.78 | 0.95 | 0.69 | 0.92 | met |
| Tail gate step at the bypass release (mV) | ≤ 0.3 | 0.179 | 0.086 | 0.023 | 0.020 | met |
| Output gate-drain against gate-node capacitance (%) | ≤ 1 | 0.70 | 0.56 | 0.95 | 0.97 | met |
| Supply pushing at vtune 0.6 V (MHz/V) | ≤ 60 | 19.8 | 17.7 | 3.1 | 20.3 | met |
| Supply current at 1.2 V, 27 °C (mA) | ≤ 5 | 4.58 | | | | met |
| Peak gate-oxide voltage (V) | ≤ 1.65 (kit) | 1.454 | 1.473 | 1.428 | 1.484 | met |
| Tank amplitude of the core alone (V, `laitune_core.toml`) | ≥ 0.4 | 0.687 | 0.753 | 0.623 | | met |
| Core area (µm², stretch) | ≤ 50000 | 140317 | | | | missed |
| Model frequency against transistors (%) | ≤ 1 | 0.298 | 0.232 | 0.197 | 0.291 | met |
| Phase noise at 1 MHz (dBc/Hz, estimate from the model with the gate bias, stretch) | ≤ −112 | −116.7 | −119.0 | −116.4 | −116.2 | met |

The bands keep their margins for silicon on the pair wiring: the high
band at ff ends 43.3 MHz above 2.52 GHz, the low band at ss 54.5 MHz below
2.36 GHz, the least overlap is 68.3 MHz (65.1 MHz over the mismatch
samples) and the steepest KVCO 512 MHz/V. The model row reads 0.298% at
worst (0.885% before the filter). Its bench starts each sine drive with
the tail gate at the level that the transistor run read at the same point,
because the filter would otherwise hold the gate where the tracking loop
sets it without oscillation (design notes, section 21.3). The tail draws 1.2 mA
more than before, mostly in the follower that charges the filter at EN,
so the supply current at tt is 4.58 mA. The tune benches drive the vtune
pin through its 10 kΩ with a sense drive (design notes, section 13), and
print the drop that a plain source would have left across the 10 kΩ: at
most 2.59 mV in that run, under 1.5 MHz at the peak KVCO.

The phase-noise row's figure includes the varactor gate-bias resistors.
`make pn-estimate` prints the whole estimate, every source inside the IP,
at both bands and vtune 0.1, 0.45 and 1.1 V of every corner, at 100 kHz,
1 MHz and 3 MHz: the row's terms, the tail path (the tail's `.noise` times
the measured df/dI_tail) and the band-switch bias resistors (their
`.noise` at the band nodes times df/dV from a step there), with the 10 kΩ
tune-line resistor printed apart. On the pair wiring (`make pn-estimate
JOBS=8` on commit 705667e, outside CI, extracted core; datasheet, section
10) the worst total at 1 MHz is −114.9 dBc/Hz at ff in the high band at
vtune 0.1 V, and −115.7 / −116.6 / −114.9 / −115.4 dBc/Hz at tt / ss / ff
/ ss_hot, within −112 dBc/Hz at all 24 points. The figure of merit with
every source counted is −175.3 dBc/Hz at worst, with the IP's whole supply
power (buffers included). An iref noise of 81.4 pA/√Hz at 1 MHz would add
1 dB to the worst total, so the reference that feeds the IP must stay
below it. It is an estimate: the pairs' flicker noise, the tail's noise
near 2 f0 and any correlation between the terms are not counted.

The pairs' cross-coupling and drain routes are now at most 1.431 Ω a
branch, against 4.2 to 6.7 Ω before (design notes, section 22). At ff, in
the high band at vtune 0.1 V, `make sim` on the extracted core reads 0.7859 V against 0.7557 V
on the former wiring, and the core's area stays at 140,317 µm².

The former netlist wrote each group of fingers as one ng = N instance,
which carries one finger's fringe, and left out the via resistance and
the varactor's return path. Written as m cards, the former layout's band
top at tt fell from 2.659 to 2.501 GHz (design notes, section 18.2), and
with its 54 Ω varactor return path in place the low band at vtune 1.1 V
read 2.527 GHz and 0.353 V at tt (section 16.1). Its figures from the CI
run of commit b582b0d are kept below only as history.

| Former netlist (b582b0d) | tt | ss | ff | ss_hot |
|---|---|---|---|---|
| Low band at vtune 1.1 V (GHz) | 2.252 | 2.310 | 2.188 | 2.256 |
| High band at vtune 0.1 V (GHz) | 2.659 | 2.723 | 2.571 | 2.691 |
| Band overlap (MHz) | 109.1 | 136.6 | 72.9 | 91.1 |
| Tank amplitude, low band (V) | 0.773 | 0.851 | 0.708 | 0.791 |

With vtune held at the supply, as an unlocked loop leaves it, the varactor
oxide reached 1.544, 1.501, 1.576 and 1.634 V at tt, ss, ff and ss_hot
(`make oxide-rail` on commit 1c6e07d, outside CI, extracted core), within the kit's
1.65 V. Before the filter the same call read 1.667 V at ss_hot.

With EN low the IP draws 2.16 mA at tt (`make idle` on commit 1c6e07d,
extracted core),
against 0.23 mA before the filter, mostly in the tail follower's load,
which runs whatever the state of EN (datasheet, section 9). The
specification has no EN-low row, and a power-down state is later work.

The ripple bench holds the low band only. The high band, whose settled
pushing is the larger (datasheet, section 8.1), was not run with ripple.
A 20 mV supply ripple at 100 kHz or 1 MHz, which finds the tail's gate
held by its filter, moves the low band by 22.0 MHz/V at tt and 39.7 MHz/V
at ss, against 13.0 and 10.2 MHz/V settled (`make ripple` on the layout of
commit 57626c8, outside CI, extracted core; the ss run at 100 kHz was run
again after the memory limit stopped it, design notes, section 24). At the
seven crossing corners (`make crossings JOBS=2` on the layout of commit
57626c8, extracted core in the VCO benches, the blocks' schematics in the
block benches) every printed row is met except the tail testbench's
turn-on (schematic) at three ss crossings, up to 5.45 ns against 5 ns,
the same miss as at the locked ss corner. The buffer's self-bias loop
reads 59.9° against 60° at the locked ss corner with the supply at 1.26 V
(`signoff sim ... --corner ss --at vdd=1.26` on commit 41f8729, outside
CI), which no locked corner or crossing holds (datasheet, section 14).

EN must rise only after vdd is within 1.14 to 1.26 V, and the start-up
time counts from that edge. With EN held high while the supply ramps, the
bypass can release before the supply is up, and the start-up then fails
its 100 ns row.

The CI run of commit 9226fe1 took 58 minutes for `make test` and its
simulator runs 6.08 CPU-hours over 83 runs, with two record runs at the
lowest priority beside it. The CI run of commit c14002d, with the machine
to itself, took 56 minutes and 5.85 CPU-hours. The CI run of commit
fe1fb05 (the double-injection loop benches), with the machine to itself,
took 7421 s (124 minutes) and 13.36 CPU-hours on a machine whose cores
ran the same decks 1.7 to 1.9 times slower (sim at tt 290 s against
171 s, the coil fault 1901 s against 1015 s), past the 120 minutes that
CI allows. On the same kind of machine, the CI run of commit b1a34e5
(the KLU solver, the model bench's runs side by side, the core's sign-off
beside the VCO's) took 5578 s (93 minutes), within the 120 minutes, and
its runs summed 13.04 CPU-hours, a sum that reads high where more runs
than cores shared the machine (design notes, section 27). All four miss
the run-time budget of section 6. Before the filter, the CI run of commit
7ff6f4f took 1461 s for `make test` and 9,888 s of runs (2.75
CPU-hours).

The datasheet, `doc/datasheet.rst`, gives these figures with the tuning
points, KVCO, start-up, pushing, current, oxide, phase-noise and model
figures by corner, and names the run behind each. Its plots are drawn by
`scripts/plots.py` through `make plots`, outside CI.

## 4. Getting started

The project needs ngspice 45, tclsh 8.6 with tcllib, GNU make, Magic and
Netgen, KLayout, OpenVAF (for the tank model), the IHP SG13G2 PDK under
`$PDK_ROOT` and `signoff`, the sign-off tool that judges the benches
against the specification. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `make plots` also needs Python 3 with matplotlib, numpy
and Pillow (`pip install matplotlib numpy pillow`), and `make layout-png`
the KLayout Python module under `$PYTHON_EXE`. Both targets check for them
before they start.

On a fresh machine, two commands cover the daily work:

```
make sim CORNER=tt BAND=lo VTUNE=0.6
make test
```

The first runs one start-up transient and a settled run, and prints the
frequency, the differential amplitude and the start-up time. It draws and
extracts the core first when the reduced netlist is missing or older than
its sources, as every target that simulates the core does. CORNER, BAND
and VTUNE (0.1 to 1.1 V) are checked before anything starts, and
`OUT=build/NAME` gives a run its own folder, so that two runs can go side
by side. The second draws and extracts the core and measures the two kit
rules on it. It then runs `signoff run` on `signoff/laitune.toml`, and
beside it the tcltest cases and `signoff run` on
`signoff/laitune_core.toml`, whose reports it prints when the first ends.
Last it prints the sum of the ngspice run times, the tcltest report and
`signoff/pending`.

The other calls are listed below.

| Call                                 | Does                                              |
|--------------------------------------|---------------------------------------------------|
| `make tune-curve CORNER=ss BAND=hi`  | Sweeps vtune from 0.1 to 1.1 V and prints KVCO    |
| `make core-iv CORNER=ff`             | Core I-V with the tank replaced by a test source  |
| `make block BLOCK=tail CORNER=tt`    | One block testbench (tail, buffer, varactor_cv, band_switch) |
| `make layout`                        | Draws `laitune_core` in Magic into `build/layout/` |
| `make extract`                       | Extracts the core and writes the reduced netlist to `build/extracted/` |
| `make kit-rules`                     | Counts LU.b and wide-metal spacing violations on the drawn core |
| `make layout-png`                    | Writes `doc/laitune_core.png` from the layout      |
| `make crossings`                     | Runs the short benches at the crossing corners, outside CI |
| `make ripple CORNER=ss`              | Dynamic pushing of the low band at 100 kHz, 1 MHz and 5 MHz of supply ripple, and its frozen-gate pushing at 100 kHz and 1 MHz, on the extracted core |
| `make restart CORNER=ff`             | Start-up after EN-low gaps of 3, 20 and 60 ns, t90 after the second edge |
| `make tune-return CORNER=ss BAND=hi` | The coarse tune sweep, then vtune 0.1 V read again at its end |
| `make idle CORNER=tt`                | Supply current with EN low, from a transient, on the extracted core |
| `make oxide-rail CORNER=ss_hot`      | Peak oxide voltage with vtune held at the supply  |
| `make test-meas`                     | The tcltest cases alone (the reduced-netlist case needs `make extract` first) |
| `SCHEMATIC=1`                        | Runs `ripple`, `restart`, `tune-return` or `pn-estimate` on the schematic core instead of the extracted one |
| `make model-fit CORNER=ss`           | Fits the tank model at one corner and prints its parameters beside the agreement |
| `make pn-estimate JOBS=8`            | Runs the model_noise and tail_noise benches (`bench/datasheet.toml`) at the four corners and prints the whole phase-noise estimate at six points and three offsets, the tune-line term apart, the figure of merit and the iref noise requirement |
| `make estimate-plot`                 | Draws every term of the whole estimate against offset at its worst point from the runs of `make pn-estimate` (`doc/laitune_noise_terms.png`) |
| `make reference`                     | Simulates 80 ns of the sim bench on the reduced netlist and on Magic's finger-by-finger netlist with the same routes, outside CI |
| `make plots`                         | Reruns the tune, start-up and model benches and redraws the datasheet plots, outside CI |

## 5. Files

| Path          | Contents                                                     |
|---------------|--------------------------------------------------------------|
| `ip/`         | One hand-written SPICE subcircuit per block, the parents and the coil |
| `layout/`     | Magic script of the core with its route resistance, the finger reduction of its extraction, the gate-capacitance comparison, the kit-rule check and the picture script |
| `bench/`      | ngspice testbenches of the specification rows, `bench/blocks/` for the blocks, configurations of the runs outside CI |
| `meas/`       | Tcl packages `laitune::meas` (waveform measurements), `laitune::model` (tank fit and noise estimate) and `laitune::loop` (loop cuts and double injection), and the benches' post script |
| `model/`      | Verilog-A tank model and the model bench                     |
| `scripts/`    | Checks of the make variables, sum of the ngspice run times of a sign-off, the model bench's report tables, the reference comparison and the datasheet plots |
| `tests/`      | tcltest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`    | Sign-off configurations, the copied limits and the pending list |
| `doc/`        | Datasheet with its plots, review table, design notes and the layout picture |

## 6. Open items

Rows not met and parts not built yet stand in `signoff/pending`, which
`make test` prints. Nine items stand there. The tail's own turn-on row
reads 5.22 ns at ss against its 5 ns budget, on a testbench that holds the
tail node at 32 mV there (datasheet, section 7.1). The buffer's self-bias
loop reads 59.9° against 60° at ss with the supply at 1.26 V, outside the
locked corners (datasheet, section 14). The core-area stretch
row is missed (the drawn core's bounding box is 140,317 µm² with the
filtered tail, against 50,000 µm²), printed and gating nothing. The model
is judged only at the vtune points where it is fitted (design review,
DR-23). Against Magic's own resistance extraction, run once outside CI on
the former wiring, the reduced netlist read the frequency within 0.2% but
the amplitude 4.2% high, past the 3% that the comparison allows (design
notes, section 15.3), and that comparison has not been completed on the
pair wiring. The CI run (58 minutes and 6.08 CPU-hours for commit
9226fe1; 93 minutes and 13.04 CPU-hours for commit b1a34e5 on a slower
machine, where commit fe1fb05 took 124 minutes) exceeds the run-time
budget of 30 minutes and 4 CPU-hours, because the tail's filter, bypass
and timer make each VCO run about 1.76 times slower. The amplitude loop of the architecture, a power-down state
(design review, DR-28) and a placeable macro of the whole VCO are not
built yet.
