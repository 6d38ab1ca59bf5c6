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
en              input         High enables the core and the buffers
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

vtune must stay at or below 1.1 V, because with vtune at the supply the
varactor oxide exceeds the kit's rating (section 11).

The benches feed vdd through 1 Ω, en and band through 200 Ω with 100 ps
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
The figures come from the CI run of commit 3c84195 (``.ci/run``, which runs
``make test`` on a clean clone with an empty HOME, with 8 cores). Both
sign-off configurations of that run ended SIGNOFF PASS. In the column
Netlist, "extracted" stands for the project's reduced extraction of the
drawn ``laitune_core`` with the buffers as schematics, and "schematic" for
a block bench that simulates the named blocks' schematics alone. The
reduced extraction writes each merged group of fingers as one
single-finger card with m equal to the finger count, keeps the parasitic
capacitance, and gives every net that carries RF or tail current its route
resistance with every via counted (design notes, sections 15 and 18). The
sign-off's own table labels the rows of ``signoff/laitune.toml`` "met on
the schematic", because the buffers are not extracted. The cells file of
every VCO run of that configuration holds the extracted core.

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
     - 105.8
     - 109.6
     - 103.6
     - 105.4
     - extracted
     - met
   * - Low band at vtune 1.1 V (GHz)
     - ≤ 2.36
     - 2.250
     - 2.306
     - 2.193
     - 2.241
     - extracted
     - met
   * - High band at vtune 0.1 V (GHz)
     - ≥ 2.52
     - 2.643
     - 2.701
     - 2.570
     - 2.655
     - extracted
     - met
   * - Band overlap (MHz)
     - ≥ 30
     - 100.9
     - 122.7
     - 69.3
     - 83.9
     - extracted
     - met
   * - Band overlap, 20 mismatch samples (MHz)
     - ≥ 30
     -
     -
     - 67.0 (least)
     -
     - extracted
     - met
   * - Peak KVCO, low band (MHz/V)
     - ≤ 700
     - 479
     - 470
     - 481
     - 461
     - extracted
     - met
   * - Peak KVCO, high band (MHz/V)
     - ≤ 700
     - 518
     - 499
     - 531
     - 500
     - extracted
     - met
   * - Tank amplitude, low band (V peak, diff.)
     - ≥ 0.4
     - 0.680
     - 0.746
     - 0.623
     - 0.677
     - extracted
     - met
   * - Tank amplitude, high band (V peak, diff.)
     - ≥ 0.4
     - 0.737
     - 0.802
     - 0.681
     - 0.754
     - extracted
     - met
   * - Start-up, EN to 90% amplitude (ns)
     - ≤ 100
     - 8.5
     - 10.5
     - 8.4
     - 9.9
     - extracted
     - met
   * - EN to full-swing clock (ns)
     - ≤ 100
     - 9.0
     - 10.8
     - 8.9
     - 10.4
     - extracted
     - met
   * - Buffer self-bias loop phase margin (deg)
     - ≥ 60
     - 87.1
     - 73.7
     - 102.2
     - 85.9
     - schematic (buffer)
     - met
   * - Tail reference loop phase margin (deg)
     - ≥ 60
     - 66.5
     - 66.8
     - 71.4
     - 69.3
     - schematic (tail and pair)
     - met
   * - Supply pushing at vtune 0.6 V (MHz/V)
     - ≤ 60
     - 23.2
     - 21.0
     - 3.1
     - 26.4
     - extracted
     - met
   * - Supply current at 1.2 V, 27 °C (mA)
     - ≤ 5
     - 3.39
     -
     -
     -
     - extracted
     - met
   * - Peak gate-oxide voltage (V)
     - ≤ 1.65 (kit)
     - 1.477
     - 1.503
     - 1.441
     - 1.505
     - extracted
     - met
   * - Tank amplitude of the core alone (V peak, diff.)
     - ≥ 0.4
     - 0.679
     - 0.746
     - 0.623
     -
     - extracted
     - met
   * - Core area (µm², stretch)
     - ≤ 50000
     - 81174
     -
     -
     -
     - layout
     - missed
   * - Model frequency against transistors (%)
     - ≤ 1
     - 0.210
     - 0.805
     - 0.134
     - 0.208
     - model against extracted
     - met
   * - Phase noise at 1 MHz (dBc/Hz, estimate, stretch)
     - ≤ −112
     - −116.4
     - −118.9
     - −116.3
     - −115.9
     - model
     - met

The tail-loop and oxide rows are the project's own, and the oxide limit is
the kit's rating of the LV MOS. The 20 mismatch samples read 67.0 to
72.0 MHz of overlap (least at sample 20). The core-alone row comes from
``signoff/laitune_core.toml``, which runs the drawn core with the lumped
coil in the low band at vtune 1.1 V at tt, ss and ff. The phase-noise row
includes the varactor gate-bias term (section 10). The stretch rows are
printed and gate nothing. The sign-off's pending list of that run held the
missed area row and two open review items: DR-23 (the model refits its
charge at each compared vtune, so the model row judges fitted points only)
and DR-25 (the tail noise path, section 10).

The table below compares the worst figure of the rows that moved most with
those of the former netlist, which was reduced with one instance of ng = N
per group and carried no via resistance, with pairs of 190 and 340 µm and
R_b of 2.25 kΩ (CI run of commit b582b0d). Both are the extracted core.

=========================================  ==============  ==============
Row (worst corner)                         Former          Now
=========================================  ==============  ==============
Low band at vtune 1.1 V (GHz)              2.310 (ss)      2.306 (ss)
High band at vtune 0.1 V (GHz)             2.571 (ff)      2.570 (ff)
Band overlap (MHz)                         72.9 (ff)       69.3 (ff)
Band overlap, mismatch least (MHz)         70.3 (ff)       67.0 (ff)
Peak KVCO, low band (MHz/V)                456 (ff)        481 (ff)
Peak KVCO, high band (MHz/V)               521 (ff)        531 (ff)
Tank amplitude, low band (V)               0.708 (ff)      0.623 (ff)
Tank amplitude, high band (V)              0.753 (ff)      0.681 (ff)
Phase noise at 1 MHz (dBc/Hz)              −119.8 (ff)     −115.9 (ss_hot)
=========================================  ==============  ==============

The former phase-noise row did not include the gate-bias term. With it,
``make pn-estimate`` on commit 14822f9 read −113.5 dBc/Hz at ss_hot on the
former netlist.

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
source would have left across the 10 kΩ, at most 2.63 mV (ff, high band),
which is under 1.5 MHz at the peak KVCO.

The table below gives the coarse points of both bands, read from the
benches' ``post.log`` files of the CI run of commit 3c84195 (extracted
core).

=========  ======  ======  ======  ======  ======  ======  ======  ======
Band       Low band (GHz)                  High band (GHz)
---------  ------------------------------  ------------------------------
vtune (V)  tt      ss      ff      ss_hot  tt      ss      ff      ss_hot
=========  ======  ======  ======  ======  ======  ======  ======  ======
0.1        2.4803  2.5480  2.3996  2.4710  2.6430  2.7006  2.5698  2.6553
0.2        2.4549  2.5331  2.3639  2.4479  2.6121  2.6801  2.5290  2.6264
0.3        2.4164  2.5033  2.3189  2.4123  2.5693  2.6458  2.4795  2.5864
0.4        2.3704  2.4625  2.2713  2.3688  2.5196  2.6015  2.4267  2.5392
0.5        2.3229  2.4162  2.2319  2.3229  2.4680  2.5520  2.3803  2.4894
0.6        2.2834  2.3700  2.2112  2.2827  2.4224  2.5026  2.3535  2.4432
0.7        2.2638  2.3317  2.2019  2.2595  2.3969  2.4592  2.3417  2.4126
0.8        2.2561  2.3143  2.1973  2.2493  2.3871  2.4364  2.3359  2.3990
0.9        2.2526  2.3088  2.1949  2.2444  2.3828  2.4292  2.3329  2.3927
1.0        2.2509  2.3066  2.1937  2.2419  2.3807  2.4266  2.3315  2.3895
1.1        2.2503  2.3059  2.1933  2.2407  2.3800  2.4256  2.3310  2.3879
=========  ======  ======  ======  ======  ======  ======  ======  ======

The fine points lie between 0.3 and 0.4 V at ff in both bands, between 0.5
and 0.6 V at ss in the high band, and between 0.4 and 0.5 V elsewhere.

.. figure:: laitune_tuning.png

   Tuning curves of the former netlist (CI run of commit 89ef3d4), both
   bands at the four corners. The plot was not redrawn for the present
   netlist, whose points are the table above. The dotted lines mark 2.36
   and 2.52 GHz.

5.2 KVCO
--------

KVCO is taken by finite differences between neighbouring points of one
transient, so no interval mixes the coarse and the fine pass. The coarse
interval that the fine pass refines is replaced by its four fine
intervals, as in the benches' own peak. The table below gives the peak and
the fine or coarse interval where it lies (CI run of commit 3c84195,
extracted core).

======  ==================  ===============  ==================  ===============
Corner  Low band (MHz/V)    at vtune (V)     High band (MHz/V)   at vtune (V)
======  ==================  ===============  ==================  ===============
tt      478.9               0.425 to 0.45    518.2               0.425 to 0.45
ss      470.0               0.475 to 0.5     499.5               0.5 to 0.525
ff      480.9               0.325 to 0.35    530.6               0.35 to 0.375
ss_hot  461.0               0.425 to 0.45    499.8               0.45 to 0.475
======  ==================  ===============  ==================  ===============

Each peak equals the bench's printed ``kvco_peak_mhz_v``. The intervals
were located from the same run's waveform files with the benches' own
measurement package (``tune_points`` of ``meas/post.tcl``), outside CI,
because the fine pass measures its end points again and ``post.log`` keeps
only the coarse ones.

.. figure:: laitune_kvco.png

   KVCO against vtune at the interval midpoints, both bands, four corners,
   of the former netlist (CI run of commit 89ef3d4). The plot was not
   redrawn for the present netlist.

6. Amplitude and clock swing
============================

The table below gives the differential tank amplitude (V peak) at both ends
of each sweep. The least amplitude of every sweep falls at vtune 1.1 V,
which is the specification's figure. The amplitudes at 0.1 V were taken
from the waveform files of the CI run of commit 3c84195 with the benches'
measurement package, outside CI. The core-alone column is the drawn core
with the lumped coil and without buffers, low band at 1.1 V
(``laitune_core.toml``, same CI run, not run at ss_hot). Every column is
from the extracted core.

======  ==========  ==========  ==========  ==========  ===========
Sweep   Low band                High band               Core alone
------  ----------------------  ----------------------  -----------
Corner  0.1 V       1.1 V       0.1 V       1.1 V       1.1 V
======  ==========  ==========  ==========  ==========  ===========
tt      0.772       0.680       0.847       0.737       0.679
ss      0.850       0.746       0.921       0.802       0.746
ff      0.701       0.623       0.775       0.681       0.623
ss_hot  0.778       0.677       0.877       0.754
======  ==========  ==========  ==========  ==========  ===========

The ``sim`` bench holds the low band at vtune 0.6 V and reads a settled
span from 200 ns to the end of its 300 ns run. The table below gives its
figures in the same CI run (extracted core). The start-up time of this
bench has no injected imbalance, unlike the start-up row (section 7).

======  ===============  ===============  ==================  ===========
Corner  Frequency (GHz)  Amplitude (V)    Clock swing (%)     t90 (ns)
======  ===============  ===============  ==================  ===========
tt      2.2806           0.699            105.8               9.78
ss      2.3666           0.786            109.6               11.59
ff      2.2089           0.631            103.6               10.56
ss_hot  2.2797           0.703            105.4               11.43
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
halves. The table below gives the CI run of commit 3c84195 (extracted
core).

======  ==========  =================  =======================
Corner  t90 (ns)    Clock (ns)         Varactor \|V_GS\| (V)
======  ==========  =================  =======================
tt      8.48        8.96               1.459
ss      10.51       10.79              1.492
ff      8.41        8.86               1.420
ss_hot  9.85        10.36              1.481
======  ==========  =================  =======================

On the former netlist (CI run of commit b582b0d) t90 read 6.1 to 6.9 ns.
The plot below shows the envelope at tt on that former netlist and was
not redrawn.

.. figure:: laitune_startup.png

   Differential tank voltage after the EN edge and its envelope for both
   imbalance signs, tt, low band at vtune 1.1 V, former netlist, from the
   ``startup`` run of the CI run of commit 89ef3d4.

8. Supply pushing
=================

8.1 Settled pushing
-------------------

The ``push`` bench holds each band at vtune 0.6 V and steps the supply
between three points. At ss, ff and ss_hot these are the corner's supply,
a point 60 mV inside the range and a point 10 mV from the corner's supply.
At tt the first two are 1.17 and 1.23 V. The figure is the largest
magnitude of both slopes. The table below gives each band in the CI run of
commit 3c84195 (extracted core).

======  ==================  ===================  ============
Corner  Low band (MHz/V)    High band (MHz/V)    Row (MHz/V)
======  ==================  ===================  ============
tt      16.6                23.2                 23.2
ss      14.4                21.0                 21.0
ff      2.4                 3.1                  3.1
ss_hot  15.9                26.4                 26.4
======  ==================  ===================  ============

8.2 Dynamic pushing
-------------------

A supply ripple reaches the varactor gates through the tank common mode,
which the settled figure cannot show. The ``ripple`` bench (``make
ripple``) holds the low band at vtune 0.6 V and adds a 20 mV peak sine to
the supply, centred 20 mV inside the supply range (1.16 V at ss, 1.20 V at
tt). The period-by-period frequency and the supply are both fitted with a
sine at the ripple frequency plus a linear drift. The phase is positive
where the frequency lags the supply.

The table below gives the figures of ``make ripple`` at ss and tt, run
outside CI through ``bench/datasheet.toml`` on the extracted core of the CI
run of commit 3c84195.

==========  ===============  ==========  ===============  ==========
Ripple      ss (MHz/V)       ss (deg)    tt (MHz/V)       tt (deg)
==========  ===============  ==========  ===============  ==========
1 MHz       30.0             −39.6       29.7             −30.9
5 MHz       71.4             −3.6        62.6             5.0
20 MHz      85.3             69.4        77.9             80.2
==========  ===============  ==========  ===============  ==========

The dynamic pushing is 1.8 to 5.9 times the settled figure of the low band
(section 8.1), because the varactor gates follow the tank common mode. It
has no row in the specification. On the former netlist (``make ripple`` on
commit 9dd0056) the same bench read 48.1 / 123.3 / 154.6 MHz/V at ss and
48.6 / 111.5 / 135.0 MHz/V at tt, at 1 / 5 / 20 MHz.

9. Supply current
=================

The table below gives the total supply current with EN high and with EN
low. Both include the 50 µA reference, which the fixture draws from vdd,
and both buffers. The enabled current is the mean over the settled span of
the ``sim`` bench (low band, vtune 0.6 V) in the CI run of commit 3c84195,
on the extracted core. Only tt is a row of the specification. The EN-low
current comes from ``make idle``, a 2 µs transient with EN low whose last
two 200 ns windows agree within 1%, run outside CI on the extracted core
of the CI run's netlist (design notes, section 19.2).

======  =============================  ===============================
Corner  EN high, extracted (mA)        EN low, extracted (µA)
======  =============================  ===============================
tt      3.392                          226.1
ss      3.319                          235.7
ff      3.699                          254.3
ss_hot  3.430                          230.5
======  =============================  ===============================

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
CI run of commit 3c84195). The row's figure is the sum of Leeson's form and
the gate-bias term, at the worst point of a corner. The thermal noise of
the 10 kΩ tune-line resistance is the one contribution left out, and it is
printed apart for the loop design.

The model bench evaluates each band at two points: the band edge (vtune
1.1 V in the low band, 0.1 V in the high band) and vtune 0.45 V, next to
the KVCO peak. The table below gives the model's tank figures there, from
the ``model`` bench of the CI run of commit 3c84195. ``make pn-estimate``
printed the same figures outside CI on the same netlist. R_p is the coil's
parallel resistance with the loss that the sine drive shows beyond the
core's DC I-V (the varactor, band switch and bias resistors, and what the
core loses at the oscillation frequency), and the start-up ratio is the
core's small-signal conductance from the DC I-V times R_p.

======  =====  =========  =========  ========  ========  ===============
Corner  Band   vtune (V)  f0 (GHz)   A (V)     R_p (Ω)   Start-up ratio
======  =====  =========  =========  ========  ========  ===============
tt      low    1.1        2.2475     0.697     213.2     3.24
tt      low    0.45       2.3500     0.742     226.3     3.44
tt      high   0.1        2.6379     0.854     262.1     3.99
tt      high   0.45       2.4989     0.804     246.7     3.75
ss      low    1.1        2.2986     0.790     241.9     3.44
ss      low    0.45       2.4375     0.852     262.0     3.73
ss      high   0.1        2.6789     0.968     298.8     4.25
ss      high   0.45       2.5728     0.919     284.9     4.05
ff      low    1.1        2.1915     0.631     185.2     2.55
ff      low    0.45       2.2523     0.656     192.8     2.66
ff      high   0.1        2.5682     0.778     230.8     3.18
ff      high   0.45       2.4049     0.720     211.8     2.92
ss_hot  low    1.1        2.2382     0.699     214.0     2.90
ss_hot  low    0.45       2.3489     0.753     229.7     3.12
ss_hot  high   0.1        2.6498     0.889     273.5     3.71
ss_hot  high   0.45       2.5193     0.837     256.8     3.48
======  =====  =========  =========  ========  ========  ===============

The table below gives the estimate at 1 MHz offset (dBc/Hz) with the
model's KVCO (MHz/V) that converts the gate-bias and tune-line terms. The
total is Leeson's form with the gate bias, and the stretch row takes the
largest total of a corner, against −112 dBc/Hz. The figures come from the
same model runs (CI run of commit 3c84195, model against the extracted
core).

======  =====  =========  ========  ========  ==========  =========  ========  ============  =================
Corner  Band   vtune (V)  KVCO      Leeson    Equation 3  Gate bias  Total     Eq. 3 + gate  Tune line (apart)
======  =====  =========  ========  ========  ==========  =========  ========  ============  =================
tt      low    1.1        1         −121.6    −118.6      −171.2     −121.6    −118.6        −158.6
tt      low    0.45       518       −121.5    −118.5      −119.1     −117.1    −115.8        −106.5
tt      high   0.1        282       −120.8    −117.8      −124.4     −119.2    −117.0        −111.8
tt      high   0.45       579       −121.2    −118.2      −118.2     −116.4    −115.2        −105.6
ss      low    1.1        2         −123.8    −120.8      −171.2     −123.8    −120.8        −158.1
ss      low    0.45       472       −123.5    −120.5      −121.5     −119.4    −118.0        −108.4
ss      high   0.1        190       −123.1    −120.1      −129.4     −122.2    −119.6        −116.3
ss      high   0.45       511       −123.3    −120.3      −120.8     −118.9    −117.5        −107.8
ff      low    1.1        0         −120.6    −117.6      −199.1     −120.6    −117.6        −186.9
ff      low    0.45       400       −120.5    −117.5      −120.2     −117.3    −115.6        −108.0
ff      high   0.1        379       −119.9    −116.9      −120.7     −117.3    −115.4        −108.5
ff      high   0.45       486       −120.3    −117.3      −118.5     −116.3    −114.8        −106.3
ss_hot  low    1.1        7         −121.4    −118.3      −155.9     −121.4    −118.3        −143.7
ss_hot  low    0.45       488       −121.2    −118.2      −118.5     −116.6    −115.3        −106.3
ss_hot  high   0.1        263       −120.8    −117.8      −123.8     −119.0    −116.8        −111.6
ss_hot  high   0.45       547       −121.1    −118.0      −117.5     −115.9    −114.7        −105.3
======  =====  =========  ========  ========  ==========  =========  ========  ============  =================

The high band at 0.45 V sets the row at every corner. The estimate meets
the −112 dBc/Hz stretch row by 3.9 dB at the worst point (ss_hot), where
the former netlist with R_b of 2.25 kΩ had left 1.5 dB (``make
pn-estimate`` on commit 14822f9). At the high band's 0.45 V point the
gate-bias term lies 1.8 to 3.6 dB above Leeson's form. The tune-line term (−105.3 to −108.4 dBc/Hz
at 0.45 V) exceeds the total there by 9 to 11 dB, so a loop filter must be
designed with it in view. Both resistor terms leave out the pole of their
node, so they err high. The model's KVCO is the difference of two model
runs 50 mV apart, and it reads up to 12% above the tune benches' local
slope (579 against 517 MHz/V at tt, high band, 0.45 V, the mean of the two
fine intervals beside that point), because each drive leaves the varactor
gates a few millivolts from their settled bias. The resistor terms
therefore err high by up to 1 dB.

The tail's baseband noise lies outside the row, because the specification
limits the estimate to the tank and core (review item DR-25). It modulates
the amplitude, and the amplitude moves the frequency through the
varactor's large-signal capacitance. The ``tail_noise`` bench of
``bench/datasheet.toml`` (outside CI) takes df/dI from a ±100 µA step into
the tail node of the VCO on the extracted core, against the pairs' current,
and the tail's output noise current from ``.noise`` of ``laitune_tail``
alone with its output held at the VCO's mean tail voltage. The estimate is
L = (K i_n)² / (2 df²) at 1 MHz, with K the larger of the two slopes. The
table below gives it at vtune 0.45 V from ``make pn-estimate`` on commit
5d734ad, whose model part repeated the CI run's figures. The last column
adds the path to the row's total at the same point. It is an estimate, not
a simulation of the oscillator's noise.

======  =====  ========  =================  ===========  ==========  ==========  ============
Corner  Band   Tail (V)  df/dI, +/− step    Tail noise   Reference   Tail path   With the
                         (MHz/mA)           (pA/√Hz)     device (%)  (dBc/Hz)    row's total
======  =====  ========  =================  ===========  ==========  ==========  ============
tt      low    0.350     −28.3 / −28.8      204.5        81.1        −107.6      −107.2
tt      high   0.333     −38.6 / −38.7      204.6        80.7        −105.0      −104.7
ss      low    0.214     −41.5 / −41.1      208.7        76.9        −104.3      −104.1
ss      high   0.198     −52.2 / −51.7      208.9        76.5        −102.3      −102.2
ff      low    0.484     −18.8 / −19.1      189.2        94.5        −111.9      −110.8
ff      high   0.467     −26.0 / −26.2      188.9        94.2        −109.1      −108.4
ss_hot  low    0.353     −23.7 / −24.1      206.3        78.6        −109.1      −108.4
ss_hot  high   0.335     −35.0 / −35.1      206.6        78.0        −105.8      −105.4
======  =====  ========  =================  ===========  ==========  ==========  ============

The frequency falls as the pairs' current rises at every point, and the two
signs of the step agree within 2.1%. The tail path lies 5 to 17 dB above the
row's total at the same point, and its worst, −102.3 dBc/Hz at ss in the
high band, misses −112 dBc/Hz by 10 dB. It is printed beside the row and
gates nothing. Most of it is the mirror's reference device (``xmd``, 77 to
95% of the tail's output noise at 1 MHz), multiplied by the 1:50 ratio. On
the former netlist the same path read −97.8 to −104.8 dBc/Hz (``make
pn-estimate`` on commit 14822f9), with df/dI about twice the present one.

``make plots`` draws the estimate with the gate bias against offset
(``laitune_phase_noise.png``) at each corner for the point with the
highest total at 1 MHz. The plot in this document is the former netlist's,
predates the gate-bias term and was not redrawn.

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
tt      1.477                   1.459                   1.578
ss      1.503                   1.492                   1.544
ff      1.441                   1.420                   1.601
ss_hot  1.505                   1.481                   1.667
======  ======================  ======================  =========================

The first two columns come from the CI run of commit 3c84195. In that run
the oxide probes read gate swings of at least 0.66 V, tail swings of at
least 0.53 V, the switch gate at 1.14 V or more and the open switch nodes
at 0.94 V or more. The last column comes from ``make oxide-rail``, run
outside CI on the netlist of the CI run (design notes, section 19.2). At
ss_hot it exceeds the kit's rating, as the former netlist's 1.707 V did, so
a loop must hold vtune at or below 1.1 V.

12. Layout and area
===================

The core is drawn in Magic from the kit's device generators by
``layout/laitune_core.tcl``, with the pairs in common centroid. Each side
of the core holds half of both varactor banks. Below the coupling
capacitors the p and n rows are paired around one channel that holds
gate_p, vtune and gate_n, so the differential RF current turns in the vtune
bus of its own row pair and stays local. The path from p to n through
vtune is 0.34 Ω, against 54 Ω with the vias counted on the former drawing
(review item DR-22). Every varactor row ends in a four-finger dummy on
vtune at each side. The Metal4 buses of the supplies, the tail and the band
switch meet their Metal5 spines through Via4 arrays (design notes,
sections 16 and 18.1).

The table below gives the layout checks of the CI run of commit 3c84195
(``signoff/laitune_core.toml`` and the project's kit-rule script in
``make test``).

=========================================  ===============================
Check                                      Result
=========================================  ===============================
Area, bounding box                         81,174 µm²
Specification's stretch row                ≤ 50,000 µm², missed
DRC                                        no violation
LVS                                        56 devices and 8 ports match
Extracted wiring                           3905 fF and 30 resistors
Planted layout fault (pair finger moved)   caught by LVS
LU.b (project's script)                    0 violations
Wide-metal spacing (project's script)      0 violations
=========================================  ===============================

The area row is a stretch row, printed as missed, and gates nothing. The
former drawing measured 72,690 µm², and the redrawn varactor adds the
plate straps above the core and wider capacitor columns. The sign-off ran
no density and no antenna rules on the core.

.. figure:: laitune_core.png

   The drawn core with the redrawn varactor (``make layout-png``). The
   picture was committed with commit 33acf91, and the layout script has
   not changed since.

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
points, in the CI run of commit 3c84195. The row takes the largest error of
a corner, against the specification's 1%. The amplitudes are differential
peak values.

======  =====  =========  ===========  ============  =========  ==========  =========
Corner  Band   vtune (V)  Model (GHz)  Trans. (GHz)  Error (%)  A mod. (V)  A tr. (V)
======  =====  =========  ===========  ============  =========  ==========  =========
tt      low    1.1        2.2475       2.2502        0.123      0.697       0.680
tt      low    0.45       2.3500       2.3464        0.156      0.742       0.729
tt      high   0.1        2.6379       2.6431        0.197      0.854       0.847
tt      high   0.45       2.4989       2.4936        0.210      0.804       0.795
ss      low    1.1        2.2986       2.3058        0.313      0.790       0.747
ss      low    0.45       2.4375       2.4396        0.085      0.852       0.813
ss      high   0.1        2.6789       2.7006        0.805      0.968       0.921
ss      high   0.45       2.5728       2.5770        0.164      0.919       0.878
ff      low    1.1        2.1915       2.1933        0.082      0.631       0.623
ff      low    0.45       2.2523       2.2495        0.126      0.656       0.651
ff      high   0.1        2.5682       2.5698        0.064      0.778       0.775
ff      high   0.45       2.4049       2.4016        0.134      0.720       0.715
ss_hot  low    1.1        2.2382       2.2406        0.106      0.699       0.677
ss_hot  low    0.45       2.3489       2.3457        0.137      0.753       0.734
ss_hot  high   0.1        2.6498       2.6553        0.208      0.889       0.877
ss_hot  high   0.45       2.5193       2.5142        0.201      0.837       0.823
======  =====  =========  ===========  ============  =========  ==========  =========

The largest errors are 0.210 / 0.805 / 0.134 / 0.208% at tt / ss / ff /
ss_hot. The worst lies at ss in the high band at 0.1 V, where the model's
amplitude reads 5% above the transistors (0.968 against 0.921 V) and its
frequency 0.8% below. On the former netlist the row read 0.238 / 0.279 /
0.143 / 0.259% (CI run of commit b582b0d). With the planted coil fault
(each coil half given the series resistance of the whole coil) the CI run
of commit 3c84195 read 1.61 to 2.15%, so the row failed as it must.

14. Crossing corners
====================

``make crossings JOBS=5`` runs the short benches of every block at seven
corners that no locked corner visits, and the tune benches at the steepest
one, outside CI, with the extracted core of the CI run in the VCO benches
and the blocks' schematics in the block benches (design notes, section
19.1). The table below gives its figures. The sim and start-up columns
are on the extracted core, and the others on the blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - sim f (GHz), amp (V), swing (%)
     - Start-up t90, clock (ns)
     - Tail loop PM (deg), tail on (ns)
     - Buffer swing (%), PM (deg)
     - Switch Q, core_iv gm (mS)
   * - ss, 1.14 V, −40 °C
     - 2.336, 0.770, 109.2
     - 10.9, 11.4
     - 68.7, 4.55
     - 106.9, 73.6
     - 48.3, 29.6
   * - ss, 1.26 V, −40 °C
     - 2.337, 0.780, 107.5
     - 8.6, 9.2
     - 67.7, 3.37
     - 106.2, 77.8
     - 57.9, 33.3
   * - ff, 1.14 V, 85 °C
     - 2.236, 0.625, 104.4
     - 8.3, 8.5
     - 67.2, 2.88
     - 104.2, 95.4
     - 43.5, 26.2
   * - ff, cap and res bcs, 1.26 V, −40 °C
     - 2.281, 0.700, 105.1
     - 7.1, 7.6
     - 62.1, 2.69
     - 104.5, 96.8
     - 66.9, 33.5
   * - ff, cap and res bcs, 1.26 V, 85 °C
     - 2.267, 0.658, 103.7
     - 7.8, 7.8
     - 68.2, 2.71
     - 103.5, 100.3
     - 53.6, 26.6
   * - ss, cap and res wcs, 1.14 V, −40 °C
     - 2.308, 0.754, 108.9
     - 11.3, 11.8
     - 70.3, 4.72
     - 106.9, 73.7
     - 43.9, 29.6
   * - ss, cap and res wcs, 1.14 V, 85 °C
     - 2.278, 0.694, 106.6
     - 11.2, 11.5
     - 75.1, 4.58
     - 105.7, 79.3
     - 36.6, 26.9

Tuning is steepest at ff with cap bcs, −40 °C and 1.14 V. There the high
band gave 531.4 MHz/V peak KVCO (2.371 to 2.626 GHz, amplitude at least
0.722 V) and the low band 496.1 MHz/V (2.259 to 2.485 GHz, amplitude at
least 0.679 V). The open band switch's oxide read 0.851 to 0.918 V at the
crossings. Every printed row was met.

15. Runs
========

The table below lists the runs behind the figures of this datasheet.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Sections
   * - CI run of commit 3c84195, ``make test`` on a clean clone with an
       empty HOME and 8 cores
     - extracted core, buffers as schematics (block benches on
       schematics), and the model
     - 4 to 9, 10 (row and model tables), 11 to 13
   * - Fine end points, amplitudes at 0.1 V and KVCO intervals, from the
       waveform files of that CI run through the benches' measurement
       package, outside CI
     - extracted core
     - 5.2, 6
   * - ``make pn-estimate`` on commit 5d734ad, outside CI, whose model
       part repeated the CI run's figures
     - model against the extracted core, tail noise bench on the extracted
       core with the tail schematic alone for ``.noise``
     - 10 (tail path)
   * - ``make idle`` and ``make oxide-rail`` at the four corners, outside
       CI, on the netlist of the CI run
     - extracted core
     - 9, 11
   * - ``make crossings JOBS=5``, outside CI, on the netlist of the CI run
     - extracted core, block benches on schematics
     - 14
   * - CI run of commit b582b0d (former netlist)
     - former extracted core, and the model
     - 4, 7, 13 (history)
   * - ``make pn-estimate`` on commit 14822f9 (former netlist)
     - model against the former extracted core, tail noise bench
     - 4, 10 (history)
   * - ``make ripple`` at ss and tt, outside CI, on the netlist of the CI
       run
     - extracted core
     - 8.2
   * - ``make ripple`` at ss and tt, outside CI on commit 9dd0056 (former
       netlist)
     - former extracted core
     - 8.2 (history)
   * - CI run of commit 89ef3d4 (former netlist), through
       ``scripts/plots.py``
     - former extracted core
     - plots of 5 and 7

The CI run's ``make test`` took 1564 s. Its ngspice runs added up to
10,382 s over 74 runs (2.88 CPU-hours), the longest ``tune_lo`` at ff with
451 s. One other simulation ran on the machine during that run, so these
times are somewhat pessimistic.

``make plots`` reruns the tune benches at the four corners, the start-up
bench at tt and the model bench at the four corners on the current tree,
and redraws the plots from those runs. It has not been run on the present
netlist, so every plot in this document except the layout picture shows
the former netlist.
