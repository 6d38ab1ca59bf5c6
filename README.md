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

The table below gives each specification row at the
corners tt, ss, ff and ss_hot. Every figure comes from the schematic
(sg13_lv devices with junction areas from w and ng, estimated wire loads),
because the core is not drawn yet, and was made by the
whole `signoff run signoff/laitune.toml` that `.ci/run` calls, on a clean
clone with 8 cores (1872 s for the run, 1957 s for `make test`). The
tail-loop row is the project's own, and the gate-oxide figure is the
startup bench's `vgs_peak_v`, held to the kit's 1.65 V.

| Row | Limit | tt | ss | ff | ss_hot | Status |
|---|---|---|---|---|---|---|
| Clock swing at the prescaler (% of vdd) | ≥ 80 | 108.8 | 113.0 | 105.6 | 108.1 | met |
| Low band at vtune 1.1 V (GHz) | ≤ 2.36 | 2.261 | 2.345 | 2.178 | 2.282 | met |
| High band at vtune 0.1 V (GHz) | ≥ 2.52 | 2.685 | 2.806 | 2.561 | 2.744 | met |
| Band overlap (MHz) | ≥ 30 | 79.8 | 118.4 | 41.1 | 59.9 | met |
| Band overlap, 20 mismatch samples (MHz) | ≥ 30 | | | | 56.8 (least) | met |
| Peak KVCO, low band (MHz/V) | ≤ 700 | 403 | 421 | 382 | 396 | met |
| Peak KVCO, high band (MHz/V) | ≤ 700 | 471 | 492 | 447 | 464 | met |
| Tank amplitude, low band (V peak, diff.) | ≥ 0.4 | 0.845 | 0.880 | 0.798 | 0.871 | met |
| Tank amplitude, high band (V peak, diff.) | ≥ 0.4 | 0.889 | 0.921 | 0.845 | 0.927 | met |
| Start-up, EN to 90% amplitude (ns) | ≤ 100 | 6.4 | 6.9 | 6.4 | 7.2 | met |
| EN to full-swing clock (ns) | ≤ 100 | 7.3 | 7.6 | 8.1 | 8.3 | met |
| Buffer self-bias loop phase margin (deg) | ≥ 60 | 91.6 | 79.8 | 108.2 | 89.9 | met |
| Tail reference loop phase margin (deg) | ≥ 60 | 62.0 | 62.6 | 66.8 | 64.6 | met |
| Supply pushing at vtune 0.6 V (MHz/V) | ≤ 60 | 70.7 | 116.2 | 45.8 | 48.9 | missed |
| Supply current at 1.2 V, 27 °C (mA) | ≤ 5 | 3.80 | | | | met |
| Peak varactor gate-oxide voltage (V) | ≤ 1.65 (kit) | 1.528 | 1.536 | 1.509 | 1.548 | met |
| Model frequency against transistors (%) | ≤ 1 | | | | | not built |
| Phase noise at 1 MHz (dBc/Hz, stretch) | ≤ −112 | | | | | not built |


## 4. Getting started

The project needs ngspice 45, tclsh 8.6 with tcllib, GNU make, Magic and
Netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`, the
sign-off tool that judges the benches against the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands cover the daily work:

```
make sim CORNER=tt BAND=lo VTUNE=0.6
make test
```

The first runs one start-up transient and a settled run, and prints the
frequency, the differential amplitude and the start-up time. The second runs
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
| `make ripple CORNER=ss`              | Dynamic pushing at 1, 5 and 20 MHz of supply ripple |
| `make idle CORNER=tt`                | Supply current with EN low, from a transient      |
| `make test-meas`                     | The tcltest cases alone                           |
| `make model-fit`, `make pn-estimate` | Not built yet, they stop with an error            |

## 5. Files

| Path          | Contents                                                     |
|---------------|--------------------------------------------------------------|
| `ip/`         | One hand-written SPICE subcircuit per block, the parents and the coil |
| `layout/`     | Magic script of the core, the finger reduction of its extraction, the kit-rule check and the picture script |
| `bench/`      | ngspice testbenches of the specification rows, `bench/blocks/` for the blocks, configurations of the runs outside CI |
| `meas/`       | Tcl package `laitune::meas` and the benches' post script     |
| `scripts/`    | Sum of the ngspice run times of a sign-off                   |
| `tests/`      | tcltest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`    | Sign-off configurations, the copied limits and the pending list |
| `doc/`        | Review table, design notes and the layout picture            |

## 6. Open items

Rows not met and parts not built yet stand in `signoff/pending`, which
`make test` prints. The tank model, its comparison with the transistors and
the phase-noise estimate are not built yet, so the model_agreement and
phase_noise rows are not measured.
