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
ss_hot. The VCO figures come from the extracted core (the project's reduced
netlist of the drawn `laitune_core`, with its parasitic capacitance and
route resistance) with the buffers as schematics. The buffer-loop and
tail-loop margins come from benches of those blocks' schematics alone, and
the model row compares the fitted tank model with the extracted
transistors. The figures were made by the whole `make test` that `.ci/run`
ran on a clean clone of commit b582b0d with 8 cores (1394 s for `make
test`). Every row other than the model's read exactly as in the earlier CI
run of commit 89ef3d4. The tail-loop and oxide rows are the project's own.
The oxide limit is the kit's rating of the LV MOS, and the figure covers
the varactor, the band switch and both pairs.

| Row | Limit | tt | ss | ff | ss_hot | Status |
|---|---|---|---|---|---|---|
| Clock swing at the prescaler (% of vdd) | ≥ 80 | 106.3 | 110.1 | 103.8 | 105.8 | met |
| Low band at vtune 1.1 V (GHz) | ≤ 2.36 | 2.252 | 2.310 | 2.188 | 2.256 | met |
| High band at vtune 0.1 V (GHz) | ≥ 2.52 | 2.659 | 2.723 | 2.571 | 2.691 | met |
| Band overlap (MHz) | ≥ 30 | 109.1 | 136.6 | 72.9 | 91.1 | met |
| Band overlap, 20 mismatch samples (MHz) | ≥ 30 | | | 70.3 (least) | | met |
| Peak KVCO, low band (MHz/V) | ≤ 700 | 454 | 444 | 456 | 436 | met |
| Peak KVCO, high band (MHz/V) | ≤ 700 | 509 | 492 | 521 | 495 | met |
| Tank amplitude, low band (V peak, diff.) | ≥ 0.4 | 0.773 | 0.851 | 0.708 | 0.791 | met |
| Tank amplitude, high band (V peak, diff.) | ≥ 0.4 | 0.819 | 0.895 | 0.753 | 0.851 | met |
| Start-up, EN to 90% amplitude (ns) | ≤ 100 | 6.2 | 6.7 | 6.1 | 6.9 | met |
| EN to full-swing clock (ns) | ≤ 100 | 6.8 | 7.1 | 7.2 | 7.5 | met |
| Buffer self-bias loop phase margin (deg) | ≥ 60 | 87.1 | 73.7 | 102.2 | 85.9 | met |
| Tail reference loop phase margin (deg) | ≥ 60 | 66.1 | 68.7 | 72.0 | 68.6 | met |
| Supply pushing at vtune 0.6 V (MHz/V) | ≤ 60 | 28.6 | 23.2 | 19.1 | 32.2 | met |
| Supply current at 1.2 V, 27 °C (mA) | ≤ 5 | 3.40 | | | | met |
| Peak gate-oxide voltage (V) | ≤ 1.65 (kit) | 1.515 | 1.550 | 1.482 | 1.546 | met |
| Tank amplitude of the core alone (V, `laitune_core.toml`) | ≥ 0.4 | 0.773 | 0.851 | 0.708 | | met |
| Core area (µm², stretch) | ≤ 50000 | 72690 | | | | missed |
| Model frequency against transistors (%) | ≤ 1 | 0.238 | 0.279 | 0.143 | 0.259 | met |
| Phase noise at 1 MHz (dBc/Hz, estimate from the model, stretch) | ≤ −112 | −120.7 | −121.8 | −119.8 | −120.6 | met |

The schematic of the same sizes reads far higher (a scratch deck of the
four band edges by continuation, as the overlap bench takes them, run with
`signoff sim --schematic` outside CI, with gear integration and the plain
10 kΩ drive), because pre_layout=0 leaves the devices' fringe and the MIM
plates to the extraction. The table below compares the band edges. The
extracted edges are those of the table above; the trapezoidal integration
and the sense drive moved them by +1.1 to +2.8 MHz against the CI run of
commit 0e22d44, far less than the gap to the schematic.

| Band edge (GHz) | tt | ss | ff | ss_hot |
|---|---|---|---|---|
| High band at 0.1 V, extracted | 2.659 | 2.723 | 2.571 | 2.691 |
| High band at 0.1 V, schematic | 2.971 | 3.057 | 2.861 | 3.034 |
| Low band at 1.1 V, extracted | 2.252 | 2.310 | 2.188 | 2.256 |
| Low band at 1.1 V, schematic | 2.408 | 2.474 | 2.332 | 2.423 |

With vtune held at the supply, as an unlocked loop leaves it, the varactor
oxide reached 1.615, 1.590, 1.642 and 1.707 V at tt, ss, ff and ss_hot in
the CI run of commit 0e22d44. These runs now sit in `make oxide-rail`,
outside CI, which read 1.707 V at ss_hot again on the current sources. A
loop must keep vtune at or below 1.1 V.

The simulator runs of `make test` (the deck runs and the model bench, which
runs its ngspice runs one after another) add up to 9,935 s over 74 runs
(2.76 CPU-hours, the longest tune_lo at tt with 396 s), within the
3 CPU-hours that a 2-core machine affords within CI's 120 minutes. The
model bench takes 182 to 202 s of one core per corner, and its planted
fault as much again. The run itself printed 8,448 s over 66 runs, because
`scripts/runtimes.tcl` then counted deck runs only. It now counts the
command benches too and read the 9,935 s from that run's folders. The CI
run of the review commit c0840d8 gave the same figures, but took 3458 s
and 24,722 s of runs (6.87 CPU-hours) on a machine that ran about 1.8
times slower per core (design notes, section 14, "CI with the model"), so the budget holds on
a machine as fast as the one that ran b582b0d and not on a slower one. The
tune, overlap and push benches drive the vtune pin
through its 10 kΩ with a sense drive and integrate with the trapezoidal
rule (design notes, section 13). The tune benches print the drop that a
plain source would have left across the 10 kΩ: at most 2.32 / 1.70 / 2.79 /
2.24 mV at tt / ss / ff / ss_hot, under 1.5 MHz at the peak KVCO.

The datasheet, `doc/datasheet.rst`, gives these figures with the tuning
points, KVCO, start-up, pushing, current, oxide, phase-noise and model
figures by corner, and names the run behind each. Its plots are drawn by `scripts/plots.py`
through `make plots`, outside CI, which needs Python with matplotlib
(`pip install matplotlib`).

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
`make test` prints. Only the core-area stretch row stands there: the drawn
core's bounding box is 72,690 µm² against the 50,000 µm² of the stretch
row, which is printed and gates nothing.
