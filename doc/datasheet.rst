.. ============================================================================
.. datasheet.rst  Laitune 2.4 GHz LC VCO datasheet
.. ============================================================================

=================
Laitune datasheet
=================

1. Description
==============

Laitune is a 2.4 GHz LC voltage-controlled oscillator for the radio of a
wireless microcontroller, delivered as hard IP on IHP SG13G2. A
complementary cross-coupled −Gm core of sg13_lv NMOS and PMOS pairs drives
an external centre-tapped 2 nH coil. The NMOS pair is 130/0.35 µm and the
PMOS pair 240/0.13 µm per side, both in 5 µm fingers. The tank is tuned
from vtune by PMOS inversion-mode varactors, which are AC-coupled to it and
whose gates are held at ground through 1.1 kΩ of rppd each. The band bit
adds a switched MIM pair, so two overlapping bands cover 2.36 to 2.52 GHz
at every corner without trim. An NMOS tail mirror fed from a 50 µA
reference sets the core current and is switched by EN. Its reference drain
tracks the tail node, so the current does not follow the supply. Two
self-biased inverter buffers, AC-coupled from the tank, drive the 30 fF
prescaler inputs.

The hierarchy is shown below. ``laitune_core`` (pairs, tail, varactor and
band switch) is one drawn layout, and the VCO benches simulate its
extracted netlist. The buffers stay schematic, and the coil stays outside
the core as a lumped model (``laitune_coil``).

::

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

2. Pins
=======

The top level ``laitune_vco`` has the pins below.

==============  ============  ==============================================
Pin             Direction     Description
==============  ============  ==============================================
vdd, vss        supply        1.20 V nominal, 1.14 to 1.26 V
en              input         High enables the core and the buffers. Raise
                              it only after vdd is within 1.14 to 1.26 V
                              (section 3)
band            input         High selects the high band (switch open)
vtune           analog input  0.1 to 1.1 V through the 10 kΩ loop filter
iref            analog input  50 µA into the mirror
tank_p, tank_n  analog        Coil terminals, centre tap open
clk_p, clk_n    output        CMOS clock to the prescaler, 30 fF each
==============  ============  ==============================================

3. Operating conditions
=======================

The IP is specified over the conditions below.

===========================  ==========  =========  =========  =====
Condition                    Min         Typ        Max        Unit
===========================  ==========  =========  =========  =====
Supply (vdd)                 1.14        1.20       1.26       V
Temperature                  −40         27         85         °C
vtune at the pin             0.1                    1.1        V
Loop-filter resistance                   10                    kΩ
Reference current (iref)                 50                    µA
Coil inductance, diff.                   2                     nH
Coil Q at 2.44 GHz                       10
Coil capacitance per side                100                   fF
Load per clock output                    30                    fF
===========================  ==========  =========  =========  =====

EN must rise only after vdd is within 1.14 to 1.26 V, and the start-up
time counts from that edge. With EN held high while the supply ramps, the
bypass can release before the supply is up, and the start-up then fails
its 100 ns row.

vtune must stay at or below 1.1 V, because with vtune at the supply the
varactor oxide exceeds the kit's rating (section 11).

The benches feed vdd through 1 Ω (the two loop benches of section 4 from
an ideal source), en and band through 200 Ω with 100 ps
edges, vtune through the 10 kΩ loop-filter resistance and iref from a 50 µA
source on vdd. The coil model loads the tank, and a 30 fF kit MIM loads
each clock output. The figures are given at the four corners below. The
MIM corner is crossed against the MOS corner, so ss carries the least
capacitance and ff the most.

======  =====  ========  ================  ==============
Corner  MOS    vdd (V)   Temperature (°C)  Res. and MIM
======  =====  ========  ================  ==============
tt      tt     1.20      27                typical
ss      ss     1.14      −40               bcs
ff      ff     1.26      85                wcs
ss_hot  ss     1.26      85                wcs
======  =====  ========  ================  ==============

The mismatch run draws 20 fixed-seed samples at ff, where the band overlap
is least.

4. Specification
================

The table below gives every row of the specification at the four corners.
The figures come from the CI run of commit 9226fe1, the pair wiring of
section 12 with the whole noise estimate (``.ci/run``, which runs ``make
test`` on a clean clone with an empty HOME, with 8 cores). It exited 0:
the core's configuration ended SIGNOFF PASS and the VCO's SIGNOFF OPEN,
because the tail's turn-on row (section 7.1) misses at ss and stands in
the pending list. All three planted faults were caught. The rows of the
tail testbench simulate schematics that the wiring left as they were, and
read as in the CI run of commit 1c6e07d. The two loop rows come from
``signoff sim signoff/laitune.toml bufloop tailloop --corner
tt,ss,ff,ss_hot`` on commit 41f8729, on the schematics. The CI run of
commit fe1fb05 (clean clone, empty HOME, 8 cores) exited 0 with the same
loop figures, and with the least and greatest figure of every other row,
every verdict and every fault as in the CI run of commit 9226fe1.
Sections 5 to 9, 11 and 13 give the CI run of commit 1c6e07d, before the
pair wiring, where they name it. In the column
Netlist, "extracted" stands for the project's reduced extraction of the
drawn ``laitune_core`` with the buffers as schematics, and "schematic" for
a block bench that simulates the named blocks' schematics alone. The
reduced extraction writes each merged group of fingers as one single-finger
card with m equal to the finger count, keeps the parasitic capacitance, and
gives every net that carries RF or tail current its route resistance with
every via counted (design notes, sections 15 and 18). Each tank line has
its own route branch to the drains and to the gates of each pair type, and
its branch to the coupling capacitors weights their near and far halves by
the current each carries (design notes, section 15.3). The sign-off's own
table labels the rows of ``signoff/laitune.toml`` "met on the schematic",
because the buffers are not extracted. The cells file of every VCO run of
that configuration holds the extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss_hot
     - Netlist
     - Status
   * - Clock swing at the prescaler (% of vdd)
     - ≥ 80
     - 105.9
     - 109.6
     - 103.6
     - 105.4
     - extracted
     - met
   * - Low band at vtune 1.1 V (GHz)
     - ≤ 2.36
     - 2.250
     - 2.305
     - 2.195
     - 2.241
     - extracted
     - met
   * - High band at vtune 0.1 V (GHz)
     - ≥ 2.52
     - 2.632
     - 2.689
     - 2.563
     - 2.646
     - extracted
     - met
   * - Band overlap (MHz)
     - ≥ 30
     - 97.9
     - 119.2
     - 68.3
     - 81.5
     - extracted
     - met
   * - Band overlap, 20 mismatch samples (MHz)
     - ≥ 30
     -
     -
     - 65.1 (least)
     -
     - extracted
     - met
   * - Peak KVCO, low band (MHz/V)
     - ≤ 700
     - 463
     - 454
     - 470
     - 448
     - extracted
     - met
   * - Peak KVCO, high band (MHz/V)
     - ≤ 700
     - 495
     - 478
     - 512
     - 479
     - extracted
     - met
   * - Tank amplitude, low band (V peak, diff.)
     - ≥ 0.4
     - 0.694
     - 0.761
     - 0.626
     - 0.688
     - extracted
     - met
   * - Tank amplitude, high band (V peak, diff.)
     - ≥ 0.4
     - 0.757
     - 0.826
     - 0.688
     - 0.774
     - extracted
     - met
   * - Start-up, EN to 90% amplitude (ns)
     - ≤ 100
     - 11.4
     - 16.0
     - 10.8
     - 13.2
     - extracted
     - met
   * - EN to full-swing clock (ns)
     - ≤ 100
     - 11.4
     - 15.4
     - 10.7
     - 13.0
     - extracted
     - met
   * - Buffer self-bias loop phase margin (deg)
     - ≥ 60
     - 67.3
     - 60.4
     - 75.4
     - 67.8
     - schematic (buffer)
     - met
   * - Tail reference loop phase margin (deg)
     - ≥ 60
     - 75.8
     - 79.3
     - 79.0
     - 77.5
     - schematic (tail and pair)
     - met
   * - Supply pushing at vtune 0.6 V (MHz/V)
     - ≤ 60
     - 19.8
     - 17.7
     - 3.1
     - 20.3
     - extracted
     - met
   * - Supply current at 1.2 V, 27 °C (mA)
     - ≤ 5
     - 4.58
     -
     -
     -
     - extracted
     - met
   * - Peak gate-oxide voltage (V)
     - ≤ 1.65 (kit)
     - 1.454
     - 1.473
     - 1.428
     - 1.484
     - extracted
     - met
   * - Tank amplitude of the core alone (V peak, diff.)
     - ≥ 0.4
     - 0.687
     - 0.753
     - 0.623
     -
     - extracted
     - met
   * - Core area (µm², stretch)
     - ≤ 50000
     - 140317
     -
     -
     -
     - layout
     - missed
   * - Model frequency against transistors (%)
     - ≤ 1
     - 0.298
     - 0.232
     - 0.197
     - 0.291
     - model against extracted
     - met
   * - Phase noise at 1 MHz (dBc/Hz, estimate, stretch)
     - ≤ −112
     - −116.7
     - −119.0
     - −116.4
     - −116.2
     - model
     - met

The tail-loop and oxide rows are the project's own, and the oxide limit is
the kit's rating of the LV MOS. Both loop rows are measured by
Middlebrook's double injection ("Measurement of loop gain in feedback
systems", 1975): a series voltage source and a shunt current source at a
cut, two AC runs, and T = (Tv·Ti − 1)/(Tv + Ti + 2), which holds whatever
the impedances on the two sides of the cut. Each loop is cut at two places
(the buffer at the feedback resistor's end beside the first-stage output
and at the first-stage gates, the tail at its follower's gate and source),
the two margins must agree within 0.01°, and the row takes the lesser.
The supply is ideal in these two benches. The buffer is loaded by a 30 fF
kit MIM and 10 fF. The buffer's loop crosses unity at 59 to 112 MHz. The
tail row is the lesser of its two bypass states, and the closed bypass
sets it at every corner; with the bypass open the tail reads 86.9 / 81.9
/ 89.9 / 87.0° at tt / ss / ff / ss_hot. The buffer row holds by 0.4° at
ss, and it misses at ss with the supply at 1.26 V (section 14). The tail's own rows are given in section
7.1. The 20 mismatch samples read 65.1 MHz of overlap at the least. The
core-alone row comes from ``signoff/laitune_core.toml``, which runs the
drawn core with the lumped coil in the low band at vtune 1.1 V at tt, ss
and ff. The phase-noise row includes the varactor gate-bias term (section
10). The stretch rows are printed and gate nothing. The model row missed at
ss (1.285%) in the former run of commit fabf1f2, where the model's
amplitude read 0.840 V against 0.732 V from the transistors in the low band
at 1.1 V, because the model bench's sine drive held the filtered tail gate
at the level that the tracking loop sets without oscillation. The bench
now starts each drive with the gate at the level of the transistor run at
the same point (design notes, section 21.3).

The table below compares the worst figure of the rows that moved most with
those of the former netlist, which was reduced with one instance of ng = N
per group and carried no via resistance, with pairs of 190 and 340 µm and
R_b of 2.25 kΩ (CI run of commit b582b0d). Both are the extracted core.

=========================================  ==============  ==============
Row (worst corner)                         Former          22fcec3
=========================================  ==============  ==============
Low band at vtune 1.1 V (GHz)              2.310 (ss)      2.306 (ss)
High band at vtune 0.1 V (GHz)             2.571 (ff)      2.573 (ff)
Band overlap (MHz)                         72.9 (ff)       69.5 (ff)
Band overlap, mismatch least (MHz)         70.3 (ff)       67.3 (ff)
Peak KVCO, low band (MHz/V)                456 (ff)        490 (ff)
Peak KVCO, high band (MHz/V)               521 (ff)        543 (ff)
Tank amplitude, low band (V)               0.708 (ff)      0.607 (ff)
Tank amplitude, high band (V)              0.753 (ff)      0.663 (ff)
Phase noise at 1 MHz (dBc/Hz)              −119.8 (ff)     −115.8 (ss_hot)
=========================================  ==============  ==============

The former phase-noise row did not include the gate-bias term. With it,
``make pn-estimate`` on commit 14822f9 read −113.5 dBc/Hz at ss_hot on the
former netlist.

The table below gives the worst figure of the rows that the pair wiring
moved most, in the CI runs of commit 1c6e07d (pair branches of 4.2 to
6.7 Ω) and commit 9226fe1 (at most 1.431 Ω, section 12).

=========================================  ==============  ==============
Row (worst corner)                         1c6e07d         9226fe1
=========================================  ==============  ==============
Low band at vtune 1.1 V (GHz, ss)          2.306           2.305
High band at vtune 0.1 V (GHz, ff)         2.575           2.563
Band overlap (MHz, ff)                     71.7            68.3
Band overlap, mismatch least (MHz, ff)     68.5            65.1
Peak KVCO, high band (MHz/V, ff)           545             512
Tank amplitude, low band (V, ff)           0.604           0.626
Tank amplitude, high band (V, ff)          0.662           0.688
Core alone (V, ff)                         0.602           0.623
Phase noise at 1 MHz (dBc/Hz, ss_hot)      −115.7          −116.2
=========================================  ==============  ==============

The amplitude rose by 3.5 to 3.9% at ff, and the 13.5 fF added between the
tank lines lowered the high band's top by 12 MHz (design notes, section
22.4).

5. Tuning
=========

5.1 Tuning curves
-----------------

The tune benches (``tune_lo``, ``tune_hi``) step vtune by continuation
within one transient, from 0.1 to 1.1 V in 0.1 V steps, and then refine the
steepest interval in 0.025 V steps in a second transient. A frequency is
taken only where two successive windows of 50 cycles agree within 0.5 MHz.
The vtune pin is driven through its 10 kΩ by a sense drive that settles the
pin faster than a plain source. The benches print the drop that a plain
source would have left across the 10 kΩ, at most 2.60 mV (ff, low band),
which is under 1.5 MHz at the peak KVCO.

The table below gives the coarse points of both bands, read from the
benches' ``post.log`` files of the CI run of commit 1c6e07d (extracted
core with the filtered tail). Against the CI run of commit 22fcec3, before
the filter, no point moved by more than 3.2 MHz.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Band       Low band (GHz)                  High band (GHz)
---------  ------------------------------  ------------------------------
vtune (V)  tt      ss      ff      ss_hot  tt      ss      ff      ss_hot
=========  ======  ======  ======  ======  ======  ======  ======  ======
0.1        2.4813  2.5492  2.4031  2.4718  2.6450  2.7027  2.5745  2.6569
0.2        2.4567  2.5355  2.3677  2.4496  2.6145  2.6832  2.5336  2.6285
0.3        2.4186  2.5064  2.3222  2.4145  2.5719  2.6491  2.4834  2.5886
0.4        2.3725  2.4660  2.2735  2.3711  2.5217  2.6048  2.4293  2.5413
0.5        2.3245  2.4194  2.2330  2.3248  2.4694  2.5550  2.3816  2.4909
0.6        2.2838  2.3725  2.2118  2.2837  2.4226  2.5047  2.3542  2.4438
0.7        2.2633  2.3330  2.2024  2.2596  2.3958  2.4600  2.3421  2.4121
0.8        2.2553  2.3146  2.1976  2.2491  2.3855  2.4356  2.3362  2.3979
0.9        2.2517  2.3088  2.1952  2.2441  2.3809  2.4279  2.3332  2.3913
1.0        2.2500  2.3065  2.1940  2.2415  2.3788  2.4251  2.3317  2.3880
1.1        2.2493  2.3057  2.1935  2.2402  2.3780  2.4241  2.3311  2.3864
=========  ======  ======  ======  ======  ======  ======  ======  ======

The fine points lie between 0.3 and 0.4 V at ff in both bands, between 0.5
and 0.6 V at ss in the high band, and between 0.4 and 0.5 V elsewhere.

.. figure:: laitune_tuning.png

   Tuning curves of both bands at the four corners, drawn by
   ``scripts/plots.py`` from the tune runs of the CI run of commit 22fcec3,
   coarse and fine points together. The dotted lines mark 2.36 and
   2.52 GHz.

5.2 KVCO
--------

KVCO is taken by finite differences between neighbouring points of one
transient, so no interval mixes the coarse and the fine pass. The coarse
interval that the fine pass refines is replaced by its four fine
intervals, as in the benches' own peak. The table below gives the peak and
the fine or coarse interval where it lies (CI run of commit 22fcec3,
extracted core).

======  ==================  ===============  ==================  ===============
Corner  Low band (MHz/V)    at vtune (V)     High band (MHz/V)   at vtune (V)
======  ==================  ===============  ==================  ===============
tt      487.1               0.425 to 0.45    529.8               0.425 to 0.45
ss      479.4               0.475 to 0.5     511.2               0.5 to 0.525
ff      490.2               0.325 to 0.35    542.8               0.35 to 0.375
ss_hot  468.5               0.425 to 0.45    510.0               0.45 to 0.475
======  ==================  ===============  ==================  ===============

Each peak equals the bench's printed ``kvco_peak_mhz_v``. The intervals
were located from the same run's waveform files with the benches' own
measurement package (``tune_points`` of ``meas/post.tcl``), outside CI,
because the fine pass measures its end points again and ``post.log`` keeps
only the coarse ones.

.. figure:: laitune_kvco.png

   KVCO against vtune at the interval midpoints, both bands, four corners,
   drawn by ``scripts/plots.py`` from the tune runs of the CI run of commit
   22fcec3.

6. Amplitude and clock swing
============================

The table below gives the differential tank amplitude (V peak) at both ends
of each sweep. The least amplitude of every sweep falls at vtune 1.1 V,
which is the specification's figure. The amplitudes at 0.1 V were taken
from the waveform files of the CI run of commit 22fcec3 with the benches'
measurement package, outside CI. The core-alone column is the drawn core
with the lumped coil and without buffers, low band at 1.1 V
(``laitune_core.toml``, same CI run, not run at ss_hot). Every column is
from the extracted core.

======  ==========  ==========  ==========  ==========  ===========
Sweep   Low band                High band               Core alone
------  ----------------------  ----------------------  -----------
Corner  0.1 V       1.1 V       0.1 V       1.1 V       1.1 V
======  ==========  ==========  ==========  ==========  ===========
tt      0.761       0.664       0.835       0.720       0.664
ss      0.839       0.731       0.910       0.785       0.730
ff      0.688       0.607       0.762       0.663       0.606
ss_hot  0.766       0.661       0.864       0.736
======  ==========  ==========  ==========  ==========  ===========

The ``sim`` bench holds the low band at vtune 0.6 V and reads a settled
span from 200 ns to the end of its 300 ns run. The table below gives its
figures in the same CI run (extracted core). The start-up time of this
bench has no injected imbalance, unlike the start-up row (section 7).

======  ===============  ===============  ==================  ===========
Corner  Frequency (GHz)  Amplitude (V)    Clock swing (%)     t90 (ns)
======  ===============  ===============  ==================  ===========
tt      2.2795           0.683            105.8               10.20
ss      2.3659           0.771            109.5               12.07
ff      2.2086           0.615            103.5               11.31
ss_hot  2.2785           0.687            105.4               11.96
======  ===============  ===============  ==================  ===========

The clock swing is the smaller of clk_p and clk_n, as a percentage of vdd.

7. Start-up
===========

The ``startup`` bench injects a differential charge equal to 1 mV on the
tank at the EN edge, through small kit capacitors, in the low band at
vtune 1.1 V. It runs both signs of the imbalance and takes the larger time
of the two. t90 is the time from the EN edge until the envelope stays above
90% of its final amplitude, and the clock time is when both clocks reach
full swing. The bench also prints the peak \|V_GS\| of both varactor
halves. The table below gives the CI run of commit 1c6e07d (extracted
core).

======  ==========  =================  =======================
Corner  t90 (ns)    Clock (ns)         Varactor \|V_GS\| (V)
======  ==========  =================  =======================
tt      11.65       11.40              1.424
ss      16.37       15.66              1.449
ff      10.99       10.90              1.396
ss_hot  13.47       13.27              1.448
======  ==========  =================  =======================

Before the tail's gate was filtered (CI run of commit 22fcec3) t90 read
8.8 to 11.0 ns. The filtered tail turns on 4.1 to 5.2 ns after EN (section
7.1), and the bypass keeps it on the reference loop for the first 57 to
81 ns. When the tail never starts, as with the bypass tied off, the bench
reads t90 and the clock time as the run's span after EN (149 ns), which
fails the row.
The plot below shows the envelope at tt.

.. figure:: laitune_startup.png

   Differential tank voltage after the EN edge and its envelope for both
   imbalance signs, tt, low band at vtune 1.1 V, drawn by
   ``scripts/plots.py`` from the ``startup`` run of the CI run of commit
   22fcec3.

7.1 Tail enable and filter
--------------------------

The mirror's output gate is filtered by four rppd units (0.24 MΩ at tt)
and eight NMOS capacitors of 700 µm × 2 µm to vss, so that the reference
and its bias chain reach the tail only below a few kHz. A level bypass
connects the fast bias straight to the gate while EN is low and for 57 to
81 ns after EN rises. It is a main transmission gate released by a timer
(a PMOS charging 1 pF through an rppd, reset by EN falling) and a trim gate
an eighth of its size with half-size dummies, released about 20 ns later
through its own RC delay, so that the main gate's charge decays through
the trim gate and only the trim gate steps the filtered gate. With EN low
the bias side of the filter is held at vss, and the bypass empties the gate
with it.

The tail testbench (``bench/blocks/tail.sp``, bench ``tail`` of
``signoff/laitune.toml``) drives four EN edges, the first after a long
EN-low state and the others after EN-low gaps of 3, 20 and 60 ns. The
tail-on time runs from EN to 90% of the final current, the reset time from
EN falling until the timer node is back near vss, and the release step is
the gate's jump at the bypass release, corrected for the gate's slope over
the 10 ns before. The gate-drain ratio is xmo's gate-drain capacitance
against the whole gate node's, with the tail at 150 and 300 mV. The table
below gives the testbench at each corner on the tail's schematic, as the
CI run of commit 1c6e07d read it. The testbench holds the tail node on a
fixed pair at its DC point, so at ss it sits at 32 mV, in triode, where
the VCO's tail stays at 165 mV or more in oscillation.

==============================  ==========  ========  ========  ========  ========
Figure                          Limit       tt        ss        ff        ss_hot
==============================  ==========  ========  ========  ========  ========
Tail on, worst edge (ns)        ≤ 5         4.11      5.22      4.15      4.36
Bypass after EN (ns)            40 to 90    64.5      57.2      76.1      80.6
Timer reset (ns)                ≤ 5         0.78      0.95      0.69      0.92
Release step (mV)               ≤ 0.3       −0.179    −0.086    −0.023    +0.020
Gate-drain ratio (%)            ≤ 1         0.70      0.56      0.95      0.97
Gate node (pF)                              107.8     121.9     104.9     104.9
Filter resistance (MΩ)                      0.239     0.216     0.251     0.269
R·C² (1e-15 Ω·F²)               ≥ 2         2.78      3.21      2.76      2.96
Settled gate offset (mV)                    −1.27     −0.62     −2.70     −0.25
Tail current (mA)                           2.589     2.024     2.670     2.597
==============================  ==========  ========  ========  ========  ========

The tail-on time at ss misses the 5 ns budget by 0.22 ns on the first
edge and stands in ``signoff/pending``. The VCO's start-up at ss (section
7) includes it. The R·C² limit comes from the filter resistor's own noise
(review item DR-29) and is printed, not a row.

The settled gate offset is the gate's DC level against the fast bias with
EN high. It comes from the thin-oxide gate leakage of the capacitors and
xmo through the filter resistor, about 18 nA at ff and 85 °C, and lowers
the tail current there by about 5%. It settles with the filter's time
constant of about 25 µs, so no VCO testbench sees it, and the VCO's
figures at ff hold a tail about 5% stronger than the settled one.

The release step shows in the frequency only where the gate's slow offsets
move it most, at ss in the high band. The ``tune_return`` bench of
``bench/datasheet.toml`` (``make tune-return CORNER=ss BAND=hi``) runs the
coarse tune sweep from vtune 0.1 to 1.1 V and then holds 0.1 V again for
180 ns. On the extracted core of commit 1c6e07d, outside CI, it read
2.7027 GHz at the first 0.1 V point and 2.7028 GHz at the return, a shift
of +0.069 MHz, with at most 1.65 mV across the bench's 10 kΩ tune-line
resistor. A run at tt on the schematic core with the first cut of the
filter had read the return 0.176 MHz lower.

7.2 Restart after a short EN-low gap
------------------------------------

The ``restart`` bench of ``bench/datasheet.toml`` (``make restart``) runs
the VCO in the low band at vtune 1.1 V, drops EN for a gap of 3, 20 or
60 ns after the oscillation has settled, and reads t90 from the second EN
edge. The dip is the least envelope after EN falls, against the settled
amplitude. The table below gives ``make restart CORNER=ss`` and ``make
restart CORNER=ff`` on the extracted core of commit 1c6e07d, outside CI.

======  ========  ===========  ==========  ==================
Corner  Gap (ns)  t90 (ns)     Dip (%)     Amplitude (V)
======  ========  ===========  ==========  ==================
ss      3         9.09         82.9        0.731
ss      20        14.94        0.0002      0.731
ss      60        15.19        0.0000      0.731
ff      3         4.73         80.6        0.601
ff      20        11.20        0.017       0.601
ff      60        10.81        0.0000      0.601
======  ========  ===========  ==========  ==================

A 3 ns gap leaves about four fifths of the amplitude, and the tank
recovers within 9.1 ns at ss. After 20 and 60 ns the oscillation has died,
and the restart takes about as long as the first start-up (16.4 ns at ss
and 11.0 ns at ff in section 7), because the level bypass is closed again
at the second edge.

8. Supply pushing
=================

8.1 Settled pushing
-------------------

The ``push`` bench holds each band at vtune 0.6 V at three supply points.
At ss, ff and ss_hot these are the corner's supply, a point 60 mV inside
the range and a point 10 mV from the corner's supply. At tt the first two
are 1.17 and 1.23 V. Each point is its own 215 ns run from the EN edge at
that supply, and every run is read over the same span after EN, because
the filtered tail gate holds its level for tens of microseconds once the
bypass opens, so a supply step within one run would read a frozen gate
(review item DR-30). The figure is the largest magnitude of both slopes.
The table below gives each band in the CI run of commit 1c6e07d (extracted
core), read 214 ns after EN.

======  ==================  ===================  ============
Corner  Low band (MHz/V)    High band (MHz/V)    Row (MHz/V)
======  ==================  ===================  ============
tt      13.0                19.1                 19.1
ss      10.2                18.3                 18.3
ff      1.3                 3.3                  3.3
ss_hot  12.8                19.9                 19.9
======  ==================  ===================  ============

Before the filter, when one run stepped the supply (CI run of commit
22fcec3), the row read 22.1 / 20.3 / 3.3 / 25.6 MHz/V.

8.2 Dynamic pushing
-------------------

A supply ripple reaches the varactor gates through the tank common mode,
which the settled figure cannot show. The ``ripple`` bench (``make
ripple``) holds the low band at vtune 0.6 V and adds a 20 mV peak sine to
the supply, centred 20 mV inside the supply range (1.16 V at ss, 1.20 V at
tt). The period-by-period frequency and the supply are both fitted with a
sine at the ripple frequency plus a linear drift. The phase is positive
where the frequency lags the supply. The ripple bench holds the low band
only. The high band, whose settled pushing is the larger (section 8.1),
was not run with ripple, so every figure of this section is the low
band's.

The table below gives the figures of ``make ripple`` at ss and tt, run
outside CI through ``bench/datasheet.toml`` on the extracted core of commit
1c6e07d, with the tail's gate filtered. At 100 kHz and 1 MHz the filter
holds the tail gate against the supply (a time constant of about 25 µs),
so these are the low band's frozen-gate pushing, and the report prints the
larger of the two as such: 21.8 MHz/V at tt and 35.9 MHz/V at ss. One period at
100 kHz took about 90 minutes of one core.

==========  ===============  ==========  ===============  ==========
Ripple      ss (MHz/V)       ss (deg)    tt (MHz/V)       tt (deg)
==========  ===============  ==========  ===============  ==========
100 kHz     35.7             −180.0      21.0             −179.7
1 MHz       35.9             −139.9      21.8             −127.5
5 MHz       34.8             −36.0       25.0             −15.2
==========  ===============  ==========  ===============  ==========

The frozen-gate pushing is 1.7 (tt) to 3.5 (ss) times the settled figure
of the low band (13.0 and 10.2 MHz/V, section 8.1), most likely because
the tail's current then follows the supply through the output device's
drain while the filter holds its gate, where the settled figure lets the
tracking loop set the gate (not isolated by a run). At 100 kHz the frequency falls as the
supply rises (−180°). It has no row in the specification. Before the
filter (CI netlist of commit 22fcec3) the same bench read 29.2 / 72.6 /
83.3 MHz/V at ss and 28.7 / 61.0 / 76.7 MHz/V at tt, at 1 / 5 / 20 MHz,
and on the former netlist (``make ripple`` on commit 9dd0056) 48.1 /
123.3 / 154.6 MHz/V at ss and 48.6 / 111.5 / 135.0 MHz/V at tt. A run of
the 1 MHz point on the schematic core with the first cut of the filter
had read 50.1 MHz/V at tt.

9. Supply current
=================

The table below gives the total supply current with EN high and with EN
low. Both include the 50 µA reference, which the fixture draws from vdd,
and both buffers. The enabled current is the mean over the settled span of
the ``sim`` bench (low band, vtune 0.6 V) in the CI run of commit 1c6e07d,
on the extracted core. Only tt is a row of the specification. The EN-low
current comes from ``make idle``, a 2 µs transient with EN low whose last
two 200 ns windows agree within 1%, run outside CI on the extracted core of
commit 1c6e07d. The last column gives the same bench on the extracted core
of commit 3c84195, before the tail's filter (design notes, section 19.2).

======  =======================  =====================  ======================
Corner  EN high, 1c6e07d (mA)    EN low, 1c6e07d (µA)   EN low, 3c84195 (µA)
======  =======================  =====================  ======================
tt      4.584                    2155                   226.1
ss      4.671                    2262                   235.7
ff      4.757                    2097                   254.3
ss_hot  4.645                    2205                   230.5
======  =======================  =====================  ======================

The filtered tail raised the EN-low current about ninefold. The follower
load xms, sized at 1080 µm for about 1.35 mA so that the follower charges
the filter's 105 to 122 pF within the tail-on budget, runs whatever the
state of EN. With EN low its bias rests higher than with EN high, because
the reference's drain then rests on xrt at 40 to 80 mV: an operating point
of the tail's schematic alone with EN low and its tail node at 0.7 V (a
scratch run at tt) drew 2.32 mA from vdd with the bias at 0.319 V. The
specification has no EN-low row. A power-down state (review item DR-28)
is later work.

With EN low the tail's reference loop keeps running, so that the tail
turns on within a few nanoseconds. The attempts to lower the EN-low
current are listed in the design notes (section 7.2).

10. Phase-noise estimate
========================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise is an estimate from the fitted tank model,
not a simulation of the transistors. The row's estimate covers the tank,
the core and the varactor bank, whose gate-bias resistors are part of it.
Its tank and core term is given in two forms, at the corner's temperature
T, with the model's amplitude A (V peak, differential) and its frequency f0:

::

    Leeson:      L(df) = 10 log10[ (2kT F / P) (f0 / (2 Q_L df))^2 ],  P = A^2 / (2 R_p)
    Equation 3:  L(df) = 10 log10[ k T R_eff F (f0 / df)^2 / (A^2 / 2) ]

R_p is the parallel resistance of the loaded tank, Q_L its loaded Q and
R_eff its equivalent series resistance. The noise factor F is 1 plus the
start-up ratio (the core's small-signal negative conductance times R_p),
as the reference paper on the complementary −Gm VCO takes it ("A 0.35 µm
CMOS 2.5 GHz Complementary −GM VCO Using PMOS Inversion Mode Varactors",
Section II, equation 3), which also gives the second form. F is assumed,
not simulated.

The two 1.1 kΩ varactor gate-bias resistors add frequency modulation
through the KVCO. Each gate carries half the varactor, so half the KVCO,
and the two are uncorrelated:

::

    Gate bias:   L(df) = 10 log10[ 2 (K/2)^2 4kT R_b / (2 df^2) ]

R_b is the resistance that the model bench measures on the kit's rppd at
the corner (1098 Ω at tt, 991 Ω at ss and 1209 Ω at ff and ss_hot in the
``model_noise`` runs of ``make pn-estimate`` on commit 705667e, as in the
CI run of commit 22fcec3). The row's figure is the sum of Leeson's form and
the gate-bias term, at the worst point of a corner. The thermal noise of
the 10 kΩ tune-line resistance is the one contribution left out, and it is
printed apart for the loop design.

The ``model_noise`` bench of ``bench/datasheet.toml`` evaluates the row's
terms at six points a corner, both bands at vtune 0.1, 0.45 and 1.1 V, at
100 kHz, 1 MHz and 3 MHz offset. The ``model`` bench of the CI run keeps
its four points (the band edge and 0.45 V of each band), and the stretch
row takes the largest of its totals. The table below gives the model's
tank figures at the six points, from ``make pn-estimate JOBS=8`` on commit
705667e, which carries the layout of commit 57626c8 (outside CI, the
extracted core, run folder ``build/model/estimate``). R_p is the coil's
parallel resistance with the loss that the sine drive shows beyond the
core's DC I-V (the varactor, band switch and bias resistors, and what the
core loses at the oscillation frequency), and the start-up ratio is the
core's small-signal conductance from the DC I-V times R_p. The six model
points agree with the transistors within 0.298% at every corner in that
run.

======  =====  =========  =========  ========  ========  ===============
Corner  Band   vtune (V)  f0 (GHz)   A (V)     R_p (Ω)   Start-up ratio
======  =====  =========  =========  ========  ========  ===============
tt      low    0.1        2.4753     0.789     248.0     3.55
tt      low    0.45       2.3548     0.743     232.0     3.32
tt      low    1.1        2.2498     0.694     216.3     3.10
tt      high   0.1        2.6307     0.865     272.2     3.90
tt      high   0.45       2.4987     0.817     257.0     3.68
tt      high   1.1        2.3741     0.764     240.5     3.44
ss      low    0.1        2.5416     0.867     271.7     3.33
ss      low    0.45       2.4468     0.832     259.9     3.18
ss      low    1.1        2.3047     0.765     237.6     2.91
ss      high   0.1        2.6838     0.948     298.0     3.65
ss      high   0.45       2.5773     0.911     281.7     3.45
ss      high   1.1        2.4186     0.836     259.9     3.19
ff      low    0.1        2.3985     0.710     222.2     2.84
ff      low    0.45       2.2567     0.657     204.2     2.61
ff      low    1.1        2.1943     0.628     195.3     2.49
ff      high   0.1        2.5632     0.787     249.1     3.18
ff      high   0.45       2.4075     0.728     226.7     2.89
ff      high   1.1        2.3291     0.690     215.1     2.74
ss_hot  low    0.1        2.4672     0.797     247.7     3.23
ss_hot  low    0.45       2.3539     0.750     230.5     3.01
ss_hot  low    1.1        2.2413     0.690     212.8     2.78
ss_hot  high   0.1        2.6444     0.899     277.0     3.61
ss_hot  high   0.45       2.5196     0.847     260.0     3.39
ss_hot  high   1.1        2.3839     0.781     240.9     3.14
======  =====  =========  =========  ========  ========  ===============

10.1 Every source inside the IP
-------------------------------

The whole estimate adds in power four terms at each point: Leeson's form
and the gate-bias term of the row, the tail path and the band-switch bias
resistors. The tune-line resistor lies outside the IP and is printed
apart. The tail path is the tail's output noise current from ``.noise`` of
``laitune_tail`` alone, with its output held at the VCO's mean tail
voltage, times the larger df/dI of a ±100 µA step into the tail node of the
VCO on the extracted core (L = (K i_n)² / (2 df²)). The band-switch term is
``.noise`` of ``laitune_band_switch`` alone at the sum of its two node
voltages, with the tank ports held at the VCO's mean tank voltage, times
the larger df/d(V_p + V_n) of a ±2 µA step into both band nodes of the
same VCO run. Both come from the ``tail_noise`` bench. The figure of merit
is FoM = L − 20 log10(f0/df) + 10 log10(P / 1 mW), with P the vdd pin's
voltage times the current into it in that VCO run before its steps, which
covers the core, the tail, both buffers and the 50 µA reference. The
table below gives the terms at 1 MHz offset (dBc/Hz) with the model's KVCO
(MHz/V), from the same run.

======  =====  =====  =====  ========  =========  ========  ========  ========  ==========  ========
Corner  Band   vtune  KVCO   Leeson    Gate bias  Tail      Band      Total     Tune line   FoM
               (V)                                          switch              (apart)
======  =====  =====  =====  ========  =========  ========  ========  ========  ==========  ========
tt      low    0.1    217    −121.4    −126.7     −119.9    −137.3    −117.0    −114.1      −177.5
tt      low    0.45   517    −121.7    −119.2     −124.9    −142.9    −116.5    −106.6      −176.5
tt      low    1.1    2      −121.8    −168.3     −125.6    −144.6    −120.3    −155.7      −179.9
tt      high   0.1    270    −121.2    −124.8     −117.9    −145.1    −115.7    −112.2      −176.6
tt      high   0.45   560    −121.6    −118.5     −122.4    −146.4    −115.7    −105.9      −176.2
tt      high   1.1    3      −121.8    −165.0     −123.3    −147.7    −119.5    −152.4      −179.6
ss      low    0.1    113    −123.5    −133.9     −120.3    −135.2    −118.4    −120.8      −179.2
ss      low    0.45   474    −123.7    −121.4     −121.9    −137.8    −117.4    −108.4      −177.9
ss      low    1.1    2      −123.9    −169.0     −125.2    −141.9    −121.5    −155.9      −181.5
ss      high   0.1    171    −123.4    −130.3     −118.4    −147.6    −117.0    −117.2      −178.2
ss      high   0.45   508    −123.7    −120.8     −120.2    −148.4    −116.6    −107.8      −177.4
ss      high   1.1    3      −124.0    −165.6     −123.1    −149.8    −120.5    −152.5      −181.0
ff      low    0.1    314    −120.5    −122.3     −120.2    −139.3    −116.1    −110.1      −176.0
ff      low    0.45   410    −120.8    −120.0     −128.0    −147.1    −117.0    −107.8      −176.3
ff      low    1.1    0      −120.9    −181.8     −125.9    −146.3    −119.7    −169.6      −178.7
ff      high   0.1    365    −120.4    −121.0     −118.2    −143.6    −114.9    −108.8      −175.3
ff      high   0.45   494    −120.7    −118.4     −125.1    −145.7    −115.8    −106.2      −175.7
ff      high   1.1    1      −120.8    −174.4     −123.5    −146.3    −118.9    −162.2      −178.5
ss_hot  low    0.1    193    −121.1    −126.5     −121.4    −136.0    −117.6    −114.4      −177.7
ss_hot  low    0.45   487    −121.3    −118.5     −126.5    −141.6    −116.2    −106.3      −176.0
ss_hot  low    1.1    7      −121.3    −155.4     −127.8    −144.0    −120.4    −143.2      −179.8
ss_hot  high   0.1    252    −121.0    −124.2     −119.0    −143.7    −116.1    −112.0      −176.8
ss_hot  high   0.45   530    −121.3    −117.7     −123.5    −145.1    −115.4    −105.6      −175.7
ss_hot  high   1.1    9      −121.5    −152.7     −124.9    −146.2    −119.8    −140.5      −179.7
======  =====  =====  =====  ========  =========  ========  ========  ========  ==========  ========

The worst total at 1 MHz is −114.9 dBc/Hz at ff in the high band at vtune
0.1 V, within the −112 dBc/Hz of the stretch row at every point, and
0.1 dB short of the −115 dBc/Hz aim at that point only. Equation 3 with
the same figures reads 3.0 dB above Leeson's form at every point, because
the two forms differ by exactly a factor of 2 (the model bench prints
both). The tune-line term, −105.6 to −108.4 dBc/Hz at the 0.45 V points,
exceeds the total there by 8.8 to 9.9 dB, so a loop filter must be
designed with it in view. Both resistor terms leave out the pole of their
node, so they err high, and the model's KVCO, the difference of two model
runs 50 mV apart, read up to 12% above the tune benches' local slope in
the CI run of commit 22fcec3, so they may err high by up to 1 dB. The
table below gives the worst point of each corner and its total at the
three offsets.

======  ==================  ===========  ===========  ===========  =========
Corner  Worst at 1 MHz      100 kHz      1 MHz        3 MHz        FoM
======  ==================  ===========  ===========  ===========  =========
tt      high band, 0.1 V    −82.9        −115.7       −126.4       −176.6
ss      high band, 0.45 V   −84.6        −116.6       −127.0       −177.4
ff      high band, 0.1 V    −83.5        −114.9       −125.2       −175.3
ss_hot  high band, 0.45 V   −88.4        −115.4       −125.2       −175.7
======  ==================  ===========  ===========  ===========  =========

The worst figure of merit with every source counted is −175.3 dBc/Hz (ff,
high band, 0.1 V, 6.01 mW), and the best −181.5 dBc/Hz (ss, low band,
1.1 V). At 100 kHz the tail path sets the total at every point, −82.9
dBc/Hz at worst (tt and ss, high band, 0.1 V), because above the filter's
corner each of the four filter resistors leaves about 83 pA/√Hz at the
output, ten times its 1 MHz figure. At 1 MHz the row's terms and the tail
path are within a few dB of each other, and the band switch lies 20 dB or
more below the total at every point. The row's own figure (Leeson's form
and the gate bias at the four points of the ``model`` bench) reads
−116.7 / −119.0 / −116.4 / −116.2 dBc/Hz at tt / ss / ff / ss_hot in
these runs.

The iref input is not filtered before the mirror, so the reference's own
noise adds to the tail path through the tail's gain from iref (onoise over
inoise of its ``.noise``). At the worst point (gain 0.284, 55.85 MHz/mA) an
iref noise of 81.4 pA/√Hz at 1 MHz adds 1 dB to the worst total, so the
reference that feeds the IP must stay below that density at 1 MHz.

The table below gives the band-switch figures at vtune 0.1 V of each band
(the node sum and its noise do not move with vtune, and the slopes fall
towards 1.1 V). In the low band the switch is on and the nodes sit near
0 V, and in the high band they sit at the divider's 0.555 vdd each.

======  =====  ================  ====================  ====================
Corner  Band   V_p + V_n (V)     df/d(V_p + V_n),      Noise at 1 MHz
                                 +/− step (MHz/V)      (nV/√Hz)
======  =====  ================  ====================  ====================
tt      low    0.024             4.67 / 2.55           41.1
tt      high   1.288             1.87 / 1.34           41.8
ss      low    0.027             7.05 / 4.00           34.8
ss      high   1.219             1.65 / 1.65           35.5
ff      low    0.024             3.30 / 1.57           46.5
ff      high   1.357             1.99 / 1.13           47.0
ss_hot  low    0.022             4.82 / 3.20           46.3
ss_hot  high   1.351             1.68 / 1.95           47.2
======  =====  ================  ====================  ====================

The two signs of the band-node step differ by up to two times in the low
band, because the slope is read against a window 600 to 800 ns ahead of
the band steps and the VCO drifts by 0.03 to 0.2 MHz in that time. The
larger slope is taken, so the term errs high (design notes, section 23.1).

10.2 Tail path
--------------

The table below gives the tail path at all six points at the four
corners from the same run.

======  =====  =========  ========  =================  ===========  ==========  ==========
Corner  Band   vtune (V)  Tail (V)  df/dI, +/− step    Tail noise   Tail path   Tail path
                                    (MHz/mA)           1 MHz        100 kHz     1 MHz
                                                       (pA/√Hz)     (dBc/Hz)    (dBc/Hz)
======  =====  =========  ========  =================  ===========  ==========  ==========
tt      low    0.1        0.323     −44.9 / −44.2      31.7         −85.0       −119.9
tt      low    0.45       0.333     −25.3 / −25.4      31.7         −89.9       −124.9
tt      low    1.1        0.344     −23.4 / −23.3      31.8         −90.6       −125.6
tt      high   0.1        0.294     −57.0 / −55.9      31.6         −83.0       −117.9
tt      high   0.45       0.314     −34.0 / −33.7      31.7         −87.4       −122.4
tt      high   1.1        0.334     −30.5 / −30.2      31.7         −88.3       −123.3
ss      low    0.1        0.189     −42.0 / −41.8      32.4         −84.9       −120.3
ss      low    0.45       0.198     −35.0 / −34.7      32.4         −86.5       −121.9
ss      low    1.1        0.209     −23.9 / −23.9      32.5         −89.8       −125.2
ss      high   0.1        0.162     −52.8 / −51.6      32.3         −83.0       −118.4
ss      high   0.45       0.179     −42.8 / −42.3      32.4         −84.8       −120.2
ss      high   1.1        0.202     −30.3 / −30.3      32.5         −87.7       −123.1
ff      low    0.1        0.458     −44.2 / −43.1      31.2         −85.7       −120.2
ff      low    0.45       0.473     −17.9 / −18.0      31.3         −93.5       −128.0
ff      low    1.1        0.479     −22.9 / −22.7      31.3         −91.3       −125.9
ff      high   0.1        0.429     −55.8 / −54.2      31.0         −83.7       −118.2
ff      high   0.45       0.454     −25.3 / −25.1      31.2         −90.5       −125.1
ff      high   1.1        0.466     −30.3 / −29.8      31.2         −88.9       −123.5
ss_hot  low    0.1        0.331     −38.9 / −38.7      31.0         −87.1       −121.4
ss_hot  low    0.45       0.337     −21.2 / −21.6      31.0         −92.2       −126.5
ss_hot  low    1.1        0.343     −18.3 / −18.6      31.0         −93.5       −127.8
ss_hot  high   0.1        0.298     −51.6 / −51.2      30.9         −84.7       −119.0
ss_hot  high   0.45       0.317     −30.6 / −30.7      30.9         −89.2       −123.5
ss_hot  high   1.1        0.336     −25.8 / −25.9      31.0         −90.6       −124.9
======  =====  =========  ========  =================  ===========  ==========  ==========

The worst tail point is the high band at vtune 0.1 V at tt, −117.9 dBc/Hz
at 1 MHz, where the tail path read −100.4 dBc/Hz before the gate was
filtered (review item DR-26) and −118.4 on the netlist of commit 1c6e07d.
df/dI lies between −17.9 MHz/mA (ff, low band, 0.45 V) and −57.0 MHz/mA
(tt, high band, 0.1 V), up to 7% steeper than on the former wiring because
the amplitude rose by about 3.5%. The frequency falls as the pairs'
current rises at every point.

Of what could move df/dI, only the pairs' current does. Scratch copies of
the bench's step deck on the extracted core of commit 1c6e07d at tt, high
band, 0.1 V, run by hand outside any bench, read −58.0 and −49.1 MHz/mA
with 0.5 mA less and 0.5 mA more in the pairs, against −53.5 MHz/mA at
2.55 mA, while both gate-bias resistors doubled (−53.7) or the coupling
capacitors cut to 80% of their area (−53.6) left it where it was (design
notes, section 21.4). The supply current leaves no room for more pair
current, so the design keeps it.

The table below gives the largest terms of the tail's output noise at the
worst tail point (tt, high band, 0.1 V) in the same run. Above the
filter's corner of about 6 kHz the output device's own channel noise sets
the tail, and the four filter resistors add the rest, while the reference
device, multiplied by the 1:50 mirror, no longer shows at 1 MHz. At
100 kHz the filter resistors lead.

=====================================  ==========  ==========  ==========  ==========
Device                                 100 kHz     1 MHz       3 MHz       Share at
                                       (pA/√Hz)    (pA/√Hz)    (pA/√Hz)    1 MHz (%)
=====================================  ==========  ==========  ==========  ==========
xmo (output)                           50.2        26.3        23.7        69.4
xrf1 to xrf4 (filter), each            82.7        8.3         2.8         6.9
xcf1 to xcf8 (capacitors), each        9.0         1.8         1.6         0.33
xmd (reference)                        20.7        1.1         0.35        0.12
Total                                  176.3       31.6        24.8        100
=====================================  ==========  ==========  ==========  ==========

10.3 Estimate against offset
----------------------------

``make estimate-plot`` draws every term against offset at the worst point
of the whole estimate, and the worst total of every other corner, from the
runs of ``make pn-estimate`` above (``laitune_noise_terms.png``).

.. image:: laitune_noise_terms.png

``scripts/plots.py`` also draws the row's estimate with the gate bias
against offset (``laitune_phase_noise.png``) at each corner for the point
with the highest total at 1 MHz. The plot below was drawn from the model
runs of the CI run of commit 22fcec3, where that point is the high band at
0.45 V at every corner. It leaves out the tail path and the band switch.

.. image:: laitune_phase_noise.png

11. Gate-oxide voltage
======================

The ``oxide`` bench runs four 250 ns transients from the EN edge, each band
with vtune at 1.1 V and then at 0.1 V. It prints the largest \|V_GS\| or
\|V_GD\| of the varactor, the band switch and both pairs, and prints no
figure unless its probes show every probed net moving. The start-up
figure is the varactor's peak \|V_GS\| in the ``startup`` bench (section
7). The last column holds vtune at the supply, as an unlocked loop leaves
it. The table below gives all three against the kit's 1.65 V, each on the
extracted core.

======  ======================  ======================  =========================
Corner  Oxide bench (V)         Start-up (V)            vtune at the supply (V)
======  ======================  ======================  =========================
tt      1.444                   1.424                   1.544
ss      1.461                   1.449                   1.501
ff      1.417                   1.396                   1.576
ss_hot  1.473                   1.448                   1.634
======  ======================  ======================  =========================

The first two columns come from the CI run of commit 1c6e07d. The last
column comes from ``make oxide-rail`` at the four corners, run outside CI
on the extracted core of commit 1c6e07d. On the filtered tail every figure
is within the kit's rating, also with vtune at the supply. Before the
filter (CI run of commit 22fcec3, and ``make oxide-rail`` on commit
3c84195) they read 1.470 / 1.492 / 1.433 / 1.497 V, 1.452 / 1.480 /
1.413 / 1.474 V and 1.578 / 1.544 / 1.601 / 1.667 V, the last past the
rating at ss_hot. Why the rail figure fell by 33 mV at ss_hot was not
looked into.

12. Layout and area
===================

The core is drawn in Magic from the kit's device generators by
``layout/laitune_core.tcl``, with the pairs in common centroid. Each side
of the core holds half of both varactor banks. Below the coupling
capacitors the p and n rows are paired around one channel that holds
gate_p, vtune and gate_n, so the differential RF current turns in the vtune
bus of its own row pair and stays local. The path from p to n through
vtune is 0.34 Ω, against 54 Ω with the vias counted on the former drawing
(review item DR-22). Every varactor row carries four dummy fingers on
vtune at each end, at the active finger pitch inside the row's own well
and guard ring. The drains and gates of both pairs reach the TopMetal1
tank buses through drop stacks of Metal3 and Metal4 with Via2 strips on
the drain bands, seven-cut Via2 under each gate drop and bus-wide Via3,
Via4 and TopVia1 arrays, so every pair branch is 0.80 to 1.431 Ω, against
4.2 to 6.7 Ω before (review item DR-27, design notes, section 22). The
Metal4 buses of the supplies, the tail and the band
switch meet their Metal5 spines through Via4 arrays (design notes,
sections 16 and 18.1). The tail's filter, bypass and timer sit in a band
below the core. The filter's eight NMOS capacitors lie under its rppd
chain, and the gate, fast and bias buses of the bypass run in the band's
first channel, so that each branch of the path that charges the gate at EN
is 1.3 to 3.4 Ω (design notes, section 21.2). The gate reaches the mirror
through a TopMetal1 strap 4.2 µm wide.

The table below gives the layout checks of the CI run of commit 1c6e07d
(``signoff/laitune_core.toml`` and the project's kit-rule script in
``make test``).

=========================================  ===============================
Check                                      Result
=========================================  ===============================
Area, bounding box                         140,317 µm²
Specification's stretch row                ≤ 50,000 µm², missed
DRC                                        no violation
LVS                                        103 devices and 8 ports match
Extracted wiring                           11,294 fF and 53 resistors
Planted layout fault (pair finger moved)   caught by LVS
LU.b (project's script)                    0 violations
Wide-metal spacing (project's script)      0 violations
=========================================  ===============================

The area row is a stretch row, printed as missed, and gates nothing. The
core measured 81,174 µm² before the tail's filter, which adds 59,143 µm²,
mostly for the 11,200 µm² of filter capacitors with their chain and the
bypass rows. The sign-off ran
no density and no antenna rules on the core.

.. figure:: laitune_core.png

   The drawn core with the filtered tail in its lower band (``make
   layout-png`` on the layout of commit 57626c8, the pair wiring).

13. Model agreement
===================

The tank model (``model/laitune_tank.va``) is written in Verilog-A and
compiled by OpenVAF inside the ``model`` bench at every run. It solves the
tank equation of the reference paper on the complementary −Gm VCO
(Section II, equation 2) with the coil exactly as ``laitune_coil`` (two
1 nH halves with 1.533 Ω each and 100 fF per side), the core's I-V as an
odd polynomial to the ninth power, and the charge of everything else on
the tank as an odd polynomial to the fifth power with its slope in vtune.
The charge holds the drawn core (pairs, varactor bank, band switch and
their wiring, together because the extraction is one netlist), the buffer
inputs and the wire loads of ``laitune_vco``.

Both polynomials come from a sine drive of the VCO without its coil, on the
extracted core at the corner, the tank replaced by a test source as in
``core_iv``. The in-phase part of the drive current gives the I-V and the
quadrature part the charge. The drive amplitude is found by a secant search
on the drive's fundamental conductance against the coil's loss, at the
model's frequency. The DC I-V of ``core_iv`` gives only the small-signal
conductance (start-up ratio) and the first drive amplitude, because a model
built on it read the high band 1.3% high (design notes, section 14). The
model refits its charge at each compared vtune, so the row judges fitted
points only (review item DR-23, open). The model's parameters at a corner
are printed by ``make model-fit CORNER=...``.

The table below compares the model with the transistor VCO (extracted core,
coil, buffers and prescaler loads, as the tune benches run it) at the same
points, from the model runs of ``make pn-estimate JOBS=4`` on commit
1c6e07d (the bench and netlist of that commit's CI run, whose row read the
same largest error at each corner). The row takes the largest error of
a corner, against the specification's 1%. The amplitudes are differential
peak values.

======  =====  =========  ===========  ============  =========  ==========  =========
Corner  Band   vtune (V)  Model (GHz)  Trans. (GHz)  Error (%)  A mod. (V)  A tr. (V)
======  =====  =========  ===========  ============  =========  ==========  =========
tt      low    1.1        2.2489       2.2500        0.048      0.672       0.667
tt      low    0.45       2.3547       2.3490        0.241      0.719       0.716
tt      high   0.1        2.6415       2.6450        0.135      0.838       0.836
tt      high   0.45       2.5025       2.4954        0.281      0.789       0.787
ss      low    1.1        2.3047       2.3065        0.079      0.742       0.732
ss      low    0.45       2.4495       2.4441        0.222      0.808       0.799
ss      high   0.1        2.6967       2.7027        0.225      0.917       0.909
ss      high   0.45       2.5854       2.5802        0.200      0.880       0.870
ff      low    1.1        2.1931       2.1939        0.035      0.606       0.602
ff      low    0.45       2.2544       2.2513        0.138      0.632       0.631
ff      high   0.1        2.5731       2.5745        0.056      0.758       0.757
ff      high   0.45       2.4077       2.4036        0.172      0.699       0.698
ss_hot  low    1.1        2.2402       2.2405        0.015      0.668       0.663
ss_hot  low    0.45       2.3537       2.3481        0.236      0.724       0.722
ss_hot  high   0.1        2.6543       2.6569        0.101      0.868       0.865
ss_hot  high   0.45       2.5234       2.5160        0.291      0.815       0.814
======  =====  =========  ===========  ============  =========  ==========  =========

The largest errors are 0.281 / 0.225 / 0.172 / 0.291% at tt / ss / ff /
ss_hot, which leaves a margin of 0.709% to the specification's 1% limit at
ss_hot (high band, 0.45 V). Before the filter (CI run of commit 22fcec3)
they were 0.209 / 0.885 / 0.159 / 0.207%, the worst at ss in the high band
at 0.1 V, where the model's amplitude read 6% above the transistors. The
bench now starts each drive with the tail gate at the level of the
transistor run at the same point (section 4), and the model's amplitude
lies 0.1 to 1.4% above the transistors' at every point. The model takes
the varactor and the band switch as lossless charge, so it misses the
loss of the varactor branch through the 1.1 kΩ gate bias and the gate
route resistance. Its swing is therefore larger, and a larger swing reads
a larger large-signal capacitance. On the former netlist the row read
0.238 / 0.279 / 0.143 / 0.259% (CI run of commit b582b0d). With the planted coil fault (each coil
half given the series resistance of the whole coil) the CI run of commit
22fcec3 read 1.46 to 2.04%, so the row failed as it must.

14. Crossing corners
====================

``make crossings JOBS=6`` runs the short benches of every block at seven
corners that no locked corner visits, and the tune benches at the steepest
one, outside CI, with the extracted core of commit 1c6e07d in the VCO
benches and the blocks' schematics in the block benches (design notes,
section 21.4). The table below gives its figures, except the two loop
margins, which come from the double-injection benches of section 4
(``signoff sim bench/crossings.toml bufloop tailloop`` at the seven
crossings on commit 41f8729). The tail loop's figure is the lesser of its
two bypass states. The sim and start-up columns are on the extracted
core, and the others on the blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - sim f (GHz), amp (V), swing (%)
     - Start-up t90, clock (ns)
     - Tail loop PM (deg), tail on (ns)
     - Buffer swing (%), PM (deg)
     - Switch Q, core_iv gm (mS)
   * - ss, 1.14 V, −40 °C
     - 2.338, 0.757, 109.1
     - 17.3, 16.7
     - 80.2, 5.33
     - 106.9, 60.7
     - 48.3, 29.3
   * - ss, 1.26 V, −40 °C
     - 2.340, 0.769, 107.4
     - 12.4, 12.3
     - 77.1, 4.22
     - 106.2, 60.9
     - 57.9, 33.1
   * - ff, 1.14 V, 85 °C
     - 2.237, 0.609, 104.3
     - 11.2, 11.0
     - 75.8, 3.76
     - 104.2, 72.4
     - 43.5, 25.4
   * - ff, cap and res bcs, 1.26 V, −40 °C
     - 2.281, 0.689, 105.1
     - 9.7, 9.5
     - 72.8, 3.66
     - 104.5, 68.4
     - 66.9, 32.7
   * - ff, cap and res bcs, 1.26 V, 85 °C
     - 2.268, 0.639, 103.6
     - 10.3, 9.7
     - 76.9, 3.98
     - 103.5, 72.9
     - 53.6, 26.0
   * - ss, cap and res wcs, 1.14 V, −40 °C
     - 2.310, 0.742, 108.8
     - 18.3, 17.9
     - 81.0, 5.45
     - 106.8, 61.1
     - 43.9, 29.3
   * - ss, cap and res wcs, 1.14 V, 85 °C
     - 2.279, 0.683, 106.4
     - 16.3, 15.8
     - 83.7, 5.26
     - 105.7, 65.4
     - 36.6, 26.7

Tuning is steepest at ff with cap bcs, −40 °C and 1.14 V. There the high
band gave 547.2 MHz/V peak KVCO (2.369 to 2.628 GHz, amplitude at least
0.717 V) and the low band 505.1 MHz/V (2.257 to 2.487 GHz, amplitude at
least 0.673 V). The open band switch's oxide read 0.851 to 0.918 V at the
crossings, and the supply current 4.75 mA at most (ff, bcs, 85 °C). Every
printed row was met except the tail testbench's turn-on at three ss
crossings (5.33, 5.45 and 5.26 ns against 5 ns), where, as at the locked
ss corner (section 7.1), the testbench's fixed pair holds the tail node
in triode, at 32 mV at −40 °C and 87 mV at 85 °C. The buffer loop holds
by 0.7° at its least crossing (ss, 1.14 V, −40 °C). Before the filter (CI
netlist of commit 22fcec3, loop margins by the former loop benches) every
printed row was met, with 545.3 / 505.6 MHz/V at the steepest corner.

The buffer's self-bias loop misses at the locked ss corner with the supply
at 1.26 V (bcs resistors and MIM, −40 °C), which is not one of the seven
crossings: it reads 59.9° against 60° (``signoff sim
signoff/laitune.toml bufloop tailloop --corner ss --at vdd=1.26`` on
commit 41f8729). The tail loop reads 76.2° there.

On the pair wiring (``make crossings JOBS=2`` on the layout of commit
57626c8, design notes, section 24.3) the same rows were met and the same
three ss crossings missed the tail's turn-on (5.33, 5.45 and 5.26 ns, the
testbench unchanged). Start-up read 17.6 ns at worst (ss, wcs, −40 °C),
the supply current 4.744 mA at most, and the least amplitude at the sim point
0.631 V (ff, 1.14 V, 85 °C). At the
steepest corner the high band gave 507.3 MHz/V and the low band
476.5 MHz/V, with coverage from 2.2574 to 2.6129 GHz and the amplitude at
least 0.695 V. The table above was not redrawn from that run.

15. Runs
========

The table below lists the runs behind the figures of this datasheet.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Sections
   * - CI run of commit 9226fe1, the pair wiring and the whole estimate,
       ``make test`` on a clean clone with an empty HOME and 8 cores
     - extracted core with the pair wiring, buffers as schematics, the
       tail's testbench on its schematic, and the model
     - 4, 12, 15 (run time)
   * - CI run of commit fe1fb05, the double-injection loop benches,
       ``make test`` on a clean clone with an empty HOME and 8 cores
     - as the CI run of commit 9226fe1
     - 4 (loop rows confirmed), 15 (run time)
   * - CI run of commit b1a34e5, the KLU solver and the model bench's runs
       side by side, ``make test`` on a clean clone with an empty HOME and
       8 cores
     - as the CI run of commit 9226fe1
     - 15 (run time; every row's figures as in the run of commit fe1fb05)
   * - ``signoff sim signoff/laitune.toml bufloop tailloop`` at the four
       corners and at ss with ``--at vdd=1.26``, and ``signoff sim
       bench/crossings.toml bufloop tailloop`` at the seven crossings,
       outside CI, on commit 41f8729
     - buffer, and tail with the pair and coil, as schematics
     - 4 (loop rows), 14 (loop margins)
   * - ``make pn-estimate JOBS=8`` (the ``model_noise`` and
       ``tail_noise`` benches of ``bench/datasheet.toml``) at the four
       corners, outside CI, on commit 705667e (layout of commit 57626c8)
     - extracted core and the model, the tail and band-switch schematics
       alone for ``.noise``
     - 10
   * - ``make crossings JOBS=2`` and ``make ripple`` at tt and ss
       (1 MHz and 5 MHz at ss), outside CI, on the layout of commit
       57626c8
     - extracted core, block benches on schematics
     - 14, 8.2 (design notes, sections 24.3)
   * - CI run of commit 1c6e07d, ``make test`` on a clean clone with an
       empty HOME and 8 cores, before the pair wiring
     - extracted core with the filtered tail, buffers as schematics, the
       tail's testbench on its schematic, and the model
     - 4 (comparison), 7, 7.1, 8.1, 9 (EN high)
   * - CI run of commit c14002d, the same design, ``make test`` on a clean
       clone with an empty HOME and 8 cores
     - as above
     - 15 (run time)
   * - ``make pn-estimate JOBS=4`` (the model bench, then the
       ``tail_noise`` bench of ``bench/datasheet.toml``) at the four
       corners, outside CI, on the netlist of commit 1c6e07d
     - extracted core and the model, the tail schematic alone for
       ``.noise``
     - 10 (df/dI study), 13
   * - ``make restart`` at ss and ff, ``make tune-return CORNER=ss
       BAND=hi``, ``make idle`` and ``make oxide-rail`` at the four
       corners, outside CI, on the netlist of commit 1c6e07d
     - extracted core
     - 7.1, 7.2, 9 (EN low), 11
   * - CI run of commit 22fcec3, ``make test`` on a clean clone with an
       empty HOME and 8 cores, before the tail's filter
     - extracted core, buffers as schematics (block benches on
       schematics), and the model
     - 5.2, 6, and the figures before the filter
   * - Fine end points, amplitudes at 0.1 V and KVCO intervals, from the
       waveform files of that CI run through the benches' measurement
       package, outside CI
     - extracted core
     - 5.2, 6
   * - ``make idle`` and ``make oxide-rail`` at the four corners, outside
       CI, on the netlist of commit 3c84195 (not rerun on that of commit
       22fcec3)
     - extracted core
     - 9, 11
   * - ``make crossings JOBS=6``, outside CI, on the netlist of commit
       1c6e07d
     - extracted core, block benches on schematics
     - 14
   * - CI run of commit b582b0d (former netlist)
     - former extracted core, and the model
     - 4, 7, 13 (history)
   * - ``make pn-estimate`` on commit 14822f9 (former netlist)
     - model against the former extracted core, tail noise bench
     - 4, 10 (history)
   * - ``make ripple`` at ss and tt, outside CI, on the netlist of commit
       1c6e07d
     - extracted core
     - 8.2
   * - ``make ripple`` at ss and tt, outside CI, on the netlist of the CI
       run of commit 22fcec3
     - extracted core
     - 8.2 (before the filter)
   * - ``make ripple`` at ss and tt, outside CI on commit 9dd0056 (former
       netlist)
     - former extracted core
     - 8.2 (history)
   * - ``scripts/plots.py`` on the folders of the CI run of commit 22fcec3
     - extracted core, and the model
     - plots of 5, 7 and 10

The CI run of commit b1a34e5, with the machine to itself, took 5578 s
(93 minutes) for ``make test`` on the same kind of machine as the run of
commit fe1fb05 below, within the 120 minutes that CI allows. It sets
ngspice's KLU solver, runs the model bench's ngspice runs side by side,
and runs the core's sign-off and the tcltest cases beside the VCO's
sign-off. The rows took 4614 s against 5058 s and the faults 882 s against
1902 s, and every row's least and greatest figure read as below to the
printed digits, but for the clock swing at tt (105.8412 against
105.8626%). Its runs summed 46,941 s over 83 runs (13.04 CPU-hours), the
longest push at ss with 1590 s; the sum reads high where more runs than
cores shared the machine (design notes, section 27.5). It misses the
budget of 30 minutes and 4 CPU-hours (``signoff/pending``).

The CI run of commit fe1fb05, with the machine to itself, took 7421 s
(124 minutes) for ``make test``, and its ngspice runs added up to
48,086 s over 83 runs (13.36 CPU-hours), the longest the coil fault's
model run with 1901 s. Its machine ran the same decks 1.7 to 1.9 times
slower than that of the runs below (sim at tt 290 s against 171 s, the
coil fault 1901 s against 1015 s). It misses the budget of 30 minutes
and 4 CPU-hours and the 120 minutes that CI allows (``signoff/pending``).

The CI run of commit 9226fe1 took 3501 s (58 minutes) for ``make test``,
and its ngspice runs added up to 21,873 s over 83 runs (6.08 CPU-hours),
the longest the coil fault's model run with 1015 s. Two record runs at the
lowest priority (a ripple run and the reference run on Magic's resistance
extraction) shared the machine for the whole run, so the figures may read
a few percent high. The run misses the budget of 30 minutes and 4
CPU-hours (``signoff/pending``).

The CI run of commit c14002d, which changes only documents, the
pending list and a Makefile comment against commit 1c6e07d, exited 0 with the least and largest
figure of every row as in the run of commit 1c6e07d. With the machine to
itself, ``make test`` took 3362 s (56 minutes) and its ngspice runs added
up to 21,075 s over 83 runs (5.85 CPU-hours), the longest the coil fault's
model run with 840 s. The filtered tail makes each VCO run about 1.76
times slower, and the run misses the budget of 30 minutes and 4 CPU-hours
(``signoff/pending``). The CI run of commit 1c6e07d read 113 minutes and
13.13 CPU-hours, because records ran beside it for its first 92 minutes
(design notes, section 21.6). The CI run of commit 22fcec3, before the
filter, took 1497 s for ``make test`` and 10,191 s of runs (2.83
CPU-hours).

``make plots`` reruns the tune benches at the four corners, the start-up
bench at tt and the model bench at the four corners on the current tree,
and redraws the plots from those runs. It was not run. The plots of
sections 5, 7 and 10 were drawn instead by ``scripts/plots.py`` from the
folders of the CI run of commit 22fcec3, which reruns nothing.
