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
does not follow the supply. Two self-biased inverter buffers drive the 30 fF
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
| en             | input        | High enables the core and the buffers         |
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
blocks' schematics alone, and the model row compares the fitted tank model
with the extracted transistors. The figures were made by `.ci/run` on a
clean clone of commit 22fcec3 with an empty HOME and 8 cores (1497 s for
`make test`). The tail-loop and oxide rows are the project's own. The
oxide limit is the kit's rating of the LV MOS, and the figure covers the
varactor, the band switch and both pairs.

| Row | Limit | tt | ss | ff | ss_hot | Status |
|---|---|---|---|---|---|---|
| Clock swing at the prescaler (% of vdd) | ≥ 80 | 105.8 | 109.5 | 103.5 | 105.4 | met |
| Low band at vtune 1.1 V (GHz) | ≤ 2.36 | 2.250 | 2.306 | 2.193 | 2.240 | met |
| High band at vtune 0.1 V (GHz) | ≥ 2.52 | 2.646 | 2.704 | 2.573 | 2.658 | met |
| Band overlap (MHz) | ≥ 30 | 101.0 | 122.7 | 69.5 | 83.7 | met |
| Band overlap, 20 mismatch samples (MHz) | ≥ 30 | | | 67.3 (least) | | met |
| Peak KVCO, low band (MHz/V) | ≤ 700 | 487 | 479 | 490 | 469 | met |
| Peak KVCO, high band (MHz/V) | ≤ 700 | 530 | 511 | 543 | 510 | met |
| Tank amplitude, low band (V peak, diff.) | ≥ 0.4 | 0.664 | 0.731 | 0.607 | 0.661 | met |
| Tank amplitude, high band (V peak, diff.) | ≥ 0.4 | 0.720 | 0.785 | 0.663 | 0.736 | met |
| Start-up, EN to 90% amplitude (ns) | ≤ 100 | 8.8 | 11.0 | 8.8 | 10.3 | met |
| EN to full-swing clock (ns) | ≤ 100 | 9.2 | 11.2 | 9.3 | 10.6 | met |
| Buffer self-bias loop phase margin (deg) | ≥ 60 | 87.1 | 73.7 | 102.2 | 85.9 | met |
| Tail reference loop phase margin (deg) | ≥ 60 | 66.5 | 66.8 | 71.4 | 69.3 | met |
| Supply pushing at vtune 0.6 V (MHz/V) | ≤ 60 | 22.1 | 20.3 | 3.3 | 25.6 | met |
| Supply current at 1.2 V, 27 °C (mA) | ≤ 5 | 3.39 | | | | met |
| Peak gate-oxide voltage (V) | ≤ 1.65 (kit) | 1.470 | 1.492 | 1.433 | 1.497 | met |
| Tank amplitude of the core alone (V, `laitune_core.toml`) | ≥ 0.4 | 0.664 | 0.730 | 0.606 | | met |
| Core area (µm², stretch) | ≤ 50000 | 81174 | | | | missed |
| Model frequency against transistors (%) | ≤ 1 | 0.209 | 0.885 | 0.159 | 0.207 | met |
| Phase noise at 1 MHz (dBc/Hz, estimate from the model with the gate bias, stretch) | ≤ −112 | −116.3 | −118.8 | −116.3 | −115.8 | met |

The bands were re-centred on this netlist with margins for silicon: the
high band at ff ends 53.2 MHz above 2.52 GHz, the low band at ss 54.2 MHz
below 2.36 GHz, the least overlap is 69.5 MHz (67.3 MHz over the mismatch
samples) and the steepest KVCO 543 MHz/V. The model row has the least
margin, 0.885% at ss against 1%, because the model takes the varactor and
the band switch as lossless charge (design notes, section 20). The tune benches drive the
vtune pin through its 10 kΩ with a sense drive (design notes, section 13),
and print the drop that a plain source would have left across the 10 kΩ:
at most 2.60 mV in that run, under 1.5 MHz at the peak KVCO.

The phase-noise row's figure includes the varactor gate-bias resistors,
and only the 10 kΩ tune-line resistor is printed apart by `make
pn-estimate`. That call also prints the tail noise path, an estimate
outside the row: the tail's `.noise` at the VCO's tail voltage times the
measured df/dI_tail gives −102.6 to −112.3 dBc/Hz at 1 MHz (datasheet,
section 10), above the row's figure at every point, so the IP's full phase
noise is set by the tail until its mirror is filtered.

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
oxide reached 1.578, 1.544, 1.601 and 1.667 V at tt, ss, ff and ss_hot
(`make oxide-rail`, outside CI), so a loop must keep vtune at or below
1.1 V.

The simulator runs of `make test` in that CI run added up to 10,191 s over
74 runs (2.83 CPU-hours, the longest tune_lo at ss with 346 s), within the
4 CPU-hours budget. Niced simulations outside CI ran beside it on the same
machine, so its 1497 s are a little pessimistic. CI ran once more on a
clean clone of commit 7ff6f4f, after a fix of the reference netlist and a
shared ngspice runner for the model benches: every figure of both
configurations was the same, `make test` took 1461 s and the runs 9,888 s
(2.75 CPU-hours, the longest tune_lo at ss with 397 s).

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
by side. The second runs
the tcltest cases, draws and extracts the core, measures the two kit rules on
it, runs `signoff run` on `signoff/laitune_core.toml` and
`signoff/laitune.toml`, prints the sum of the ngspice run times and then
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
| `make ripple CORNER=ss`              | Dynamic pushing at 1, 5 and 20 MHz of supply ripple, on the extracted core |
| `make idle CORNER=tt`                | Supply current with EN low, from a transient, on the extracted core |
| `make oxide-rail CORNER=ss_hot`      | Peak oxide voltage with vtune held at the supply  |
| `make test-meas`                     | The tcltest cases alone (the reduced-netlist case needs `make extract` first) |
| `make model-fit CORNER=ss`           | Fits the tank model at one corner and prints its parameters beside the agreement |
| `make pn-estimate JOBS=2`            | Runs the model bench and the tail noise bench (`bench/datasheet.toml`) at the four corners, and prints the phase-noise estimate, the tune-line term apart and the tail path beside it |
| `make reference`                     | Simulates 80 ns of the sim bench on the reduced netlist and on Magic's finger-by-finger netlist with the same routes, outside CI |
| `make plots`                         | Reruns the tune, start-up and model benches and redraws the datasheet plots, outside CI |

## 5. Files

| Path          | Contents                                                     |
|---------------|--------------------------------------------------------------|
| `ip/`         | One hand-written SPICE subcircuit per block, the parents and the coil |
| `layout/`     | Magic script of the core with its route resistance, the finger reduction of its extraction, the gate-capacitance comparison, the kit-rule check and the picture script |
| `bench/`      | ngspice testbenches of the specification rows, `bench/blocks/` for the blocks, configurations of the runs outside CI |
| `meas/`       | Tcl packages `laitune::meas` (waveform measurements) and `laitune::model` (tank fit and noise estimate), and the benches' post script |
| `model/`      | Verilog-A tank model and the model bench                     |
| `scripts/`    | Checks of the make variables, sum of the ngspice run times of a sign-off, the model bench's report tables, the reference comparison and the datasheet plots |
| `tests/`      | tcltest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`    | Sign-off configurations, the copied limits and the pending list |
| `doc/`        | Datasheet with its plots, review table, design notes and the layout picture |

## 6. Open items

Rows not met and parts not built yet stand in `signoff/pending`, which
`make test` prints. Four items stand there. The core-area stretch row is
missed (the drawn core's bounding box is 81,174 µm² against 50,000 µm²),
printed and gating nothing. The model is judged only at the vtune points
where it is fitted (design review, DR-23). The tail noise path (DR-25) is
estimated but not fixed. Against Magic's own resistance extraction, run
once outside CI, the reduced netlist reads the frequency within 0.2% but
the amplitude 4.2% high, past the 3% that the comparison allows (design
notes, section 15.3).
