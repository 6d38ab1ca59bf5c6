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
an external centre-tapped 2 nH coil. The tank is tuned from vtune by PMOS
inversion-mode varactors, which are AC-coupled to it and whose gates are
held at ground through rppd. The band bit adds a switched MIM pair, so two
overlapping bands cover 2.36 to 2.52 GHz at every corner without trim. An
NMOS tail mirror fed from a 50 µA reference sets the core current and is
switched by EN. Its reference drain tracks the tail node, so the current
does not follow the supply. Two self-biased inverter buffers, AC-coupled
from the tank, drive the 30 fF prescaler inputs.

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
The figures come from the CI run of commit b582b0d (``.ci/run``, which runs
``make test`` on a clean clone, with 8 cores). Every row other than the
model's read exactly as in the CI run of commit 89ef3d4, whose run folders
the later sections and the plots cite: the two runs' tables of figures,
every post script's output and the oxide bench's figures were compared and
are equal. In the column Netlist,
"extracted" stands for the project's reduced extraction of the drawn
``laitune_core`` (parasitic capacitance and route resistance) with the
buffers as schematics, and "schematic" for a block bench that simulates the
named blocks' schematics alone. The sign-off's own table of that run labels
the rows of ``signoff/laitune.toml`` "met on the schematic". The cells file
of every VCO run of that configuration holds the extracted core, and only
the buffers as schematics.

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
     - 106.3
     - 110.1
     - 103.8
     - 105.8
     - extracted
     - met
   * - Low band at vtune 1.1 V (GHz)
     - ≤ 2.36
     - 2.252
     - 2.310
     - 2.188
     - 2.256
     - extracted
     - met
   * - High band at vtune 0.1 V (GHz)
     - ≥ 2.52
     - 2.659
     - 2.723
     - 2.571
     - 2.691
     - extracted
     - met
   * - Band overlap (MHz)
     - ≥ 30
     - 109.1
     - 136.6
     - 72.9
     - 91.1
     - extracted
     - met
   * - Band overlap, 20 mismatch samples (MHz)
     - ≥ 30
     -
     -
     - 70.3 (least)
     -
     - extracted
     - met
   * - Peak KVCO, low band (MHz/V)
     - ≤ 700
     - 454
     - 444
     - 456
     - 436
     - extracted
     - met
   * - Peak KVCO, high band (MHz/V)
     - ≤ 700
     - 509
     - 492
     - 521
     - 495
     - extracted
     - met
   * - Tank amplitude, low band (V peak, diff.)
     - ≥ 0.4
     - 0.773
     - 0.851
     - 0.708
     - 0.791
     - extracted
     - met
   * - Tank amplitude, high band (V peak, diff.)
     - ≥ 0.4
     - 0.819
     - 0.895
     - 0.753
     - 0.851
     - extracted
     - met
   * - Start-up, EN to 90% amplitude (ns)
     - ≤ 100
     - 6.2
     - 6.7
     - 6.1
     - 6.9
     - extracted
     - met
   * - EN to full-swing clock (ns)
     - ≤ 100
     - 6.8
     - 7.1
     - 7.2
     - 7.5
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
     - 66.1
     - 68.7
     - 72.0
     - 68.6
     - schematic (tail and pair)
     - met
   * - Supply pushing at vtune 0.6 V (MHz/V)
     - ≤ 60
     - 28.6
     - 23.2
     - 19.1
     - 32.2
     - extracted
     - met
   * - Supply current at 1.2 V, 27 °C (mA)
     - ≤ 5
     - 3.40
     -
     -
     -
     - extracted
     - met
   * - Peak gate-oxide voltage (V)
     - ≤ 1.65 (kit)
     - 1.515
     - 1.550
     - 1.482
     - 1.546
     - extracted
     - met
   * - Tank amplitude of the core alone (V peak, diff.)
     - ≥ 0.4
     - 0.773
     - 0.851
     - 0.708
     -
     - extracted
     - met
   * - Core area (µm², stretch)
     - ≤ 50000
     - 72690
     -
     -
     -
     - layout
     - missed
   * - Model frequency against transistors (%)
     - ≤ 1
     - 0.238
     - 0.279
     - 0.143
     - 0.259
     - model against extracted
     - met
   * - Phase noise at 1 MHz (dBc/Hz, estimate, stretch)
     - ≤ −112
     - −120.7
     - −121.8
     - −119.8
     - −120.6
     - model
     - met

The tail-loop and oxide rows are the project's own, and the oxide limit is
the kit's rating of the LV MOS. The 20 mismatch samples read 70.3 to
76.4 MHz of overlap (least at sample 5). The core-alone row comes from
``signoff/laitune_core.toml``, which runs the drawn core with the lumped
coil in the low band at vtune 1.1 V at tt, ss and ff. The stretch rows are
printed and gate nothing. In the CI run of commit b582b0d both sign-off
configurations ended SIGNOFF PASS, and ``signoff/pending`` held only the
missed area row.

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
source would have left across the 10 kΩ, at most 2.79 mV (ff, high band),
which is under 1.5 MHz at the peak KVCO.

The table below gives the coarse points of both bands, read from the
benches' ``post.log`` files of the CI run of commit 89ef3d4 (extracted
core).

=========  ======  ======  ======  ======  ======  ======  ======  ======
Band       Low band (GHz)                  High band (GHz)
---------  ------------------------------  ------------------------------
vtune (V)  tt      ss      ff      ss_hot  tt      ss      ff      ss_hot
=========  ======  ======  ======  ======  ======  ======  ======  ======
0.1        2.4902  2.5656  2.3963  2.4960  2.6587  2.7234  2.5706  2.6911
0.2        2.4613  2.5445  2.3602  2.4693  2.6238  2.6968  2.5284  2.6581
0.3        2.4223  2.5118  2.3170  2.4329  2.5793  2.6590  2.4790  2.6156
0.4        2.3779  2.4708  2.2717  2.3907  2.5295  2.6132  2.4271  2.5676
0.5        2.3328  2.4266  2.2319  2.3472  2.4789  2.5646  2.3801  2.5182
0.6        2.2928  2.3832  2.2080  2.3073  2.4328  2.5167  2.3498  2.4718
0.7        2.2687  2.3446  2.1972  2.2794  2.4024  2.4731  2.3360  2.4366
0.8        2.2591  2.3211  2.1921  2.2663  2.3900  2.4440  2.3295  2.4189
0.9        2.2549  2.3133  2.1894  2.2604  2.3848  2.4338  2.3262  2.4112
1.0        2.2531  2.3106  2.1881  2.2574  2.3825  2.4303  2.3245  2.4074
1.1        2.2523  2.3097  2.1876  2.2559  2.3815  2.4291  2.3240  2.4055
=========  ======  ======  ======  ======  ======  ======  ======  ======

The fine points lie between 0.3 and 0.4 V at ff and between 0.4 and 0.5 V
at the other corners, in both bands. They are drawn in the plot below.

.. figure:: laitune_tuning.png

   Tuning curves of both bands at the four corners, extracted core, from
   the coarse and fine points of ``tune_lo`` and ``tune_hi`` in the CI run
   of commit 89ef3d4. The dotted lines mark 2.36 and 2.52 GHz.

5.2 KVCO
--------

KVCO is taken by finite differences between neighbouring points of one
transient, so no interval mixes the coarse and the fine pass. The coarse
interval that the fine pass refines is replaced by its four fine
intervals, as in the benches' own peak. The table below gives the peak and
the fine interval where it lies (CI run of commit 89ef3d4, extracted core).

======  ==================  ===============  ==================  ===============
Corner  Low band (MHz/V)    at vtune (V)     High band (MHz/V)   at vtune (V)
======  ==================  ===============  ==================  ===============
tt      454.4               0.425 to 0.45    508.7               0.425 to 0.45
ss      443.9               0.475 to 0.5     491.8               0.425 to 0.45
ff      455.6               0.325 to 0.35    520.9               0.35 to 0.375
ss_hot  436.4               0.425 to 0.45    495.3               0.425 to 0.45
======  ==================  ===============  ==================  ===============

Each peak equals the bench's printed ``kvco_peak_mhz_v``. The intervals and
the curves below were taken from the same waveform files by
``scripts/plots.py``, which reads the points through the benches'
measurement package, outside CI.

.. figure:: laitune_kvco.png

   KVCO against vtune at the interval midpoints, both bands, four corners,
   extracted core, CI run of commit 89ef3d4.

6. Amplitude and clock swing
============================

The table below gives the differential tank amplitude (V peak) at both ends
of each sweep. The least amplitude of every sweep falls at vtune 1.1 V,
which is the specification's figure. The amplitudes at 0.1 V were taken
from the CI waveform files of commit 89ef3d4 with the benches' measurement
package, outside CI. The core-alone column is the drawn core with the
lumped coil and without buffers, low band at 1.1 V (``laitune_core.toml``,
same CI run, not run at ss_hot). Every column is from the extracted core.

======  ==========  ==========  ==========  ==========  ===========
Sweep   Low band                High band               Core alone
------  ----------------------  ----------------------  -----------
Corner  0.1 V       1.1 V       0.1 V       1.1 V       1.1 V
======  ==========  ==========  ==========  ==========  ===========
tt      0.831       0.773       0.881       0.819       0.773
ss      0.916       0.851       0.964       0.895       0.851
ff      0.757       0.708       0.806       0.753       0.708
ss_hot  0.855       0.791       0.921       0.851
======  ==========  ==========  ==========  ==========  ===========

The ``sim`` bench holds the low band at vtune 0.6 V and reads a settled
span from 300 ns to the end of its 400 ns run. The table below gives its
figures in the same CI run (extracted core). The start-up time of this
bench has no injected imbalance, unlike the start-up row (section 7).

======  ===============  ===============  ==================  ===========
Corner  Frequency (GHz)  Amplitude (V)    Clock swing (%)     t90 (ns)
======  ===============  ===============  ==================  ===========
tt      2.2907           0.788            106.3               7.40
ss      2.3810           0.879            110.1               8.09
ff      2.2060           0.714            103.8               7.54
ss_hot  2.3049           0.811            105.8               8.38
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
halves. The table below gives the CI run of commit 89ef3d4 (extracted
core).

======  ==========  =================  =======================
Corner  t90 (ns)    Clock (ns)         Varactor \|V_GS\| (V)
======  ==========  =================  =======================
tt      6.17        6.82               1.499
ss      6.66        7.15               1.538
ff      6.11        7.16               1.465
ss_hot  6.94        7.50               1.525
======  ==========  =================  =======================

The plot below shows the envelope at tt. The envelope (peak of each half
cycle) reaches 0.96 V about 9.1 ns after the EN edge and stays within 2% of
its final 0.77 V from about 37 ns on, read from the plotted waveform. Both
signs of the imbalance give the same envelope after the first nanoseconds.

.. figure:: laitune_startup.png

   Differential tank voltage after the EN edge and its envelope for both
   imbalance signs, tt, low band at vtune 1.1 V, extracted core, from the
   ``startup`` run of the CI run of commit 89ef3d4.

8. Supply pushing
=================

8.1 Settled pushing
-------------------

The ``push`` bench holds each band at vtune 0.6 V and steps the supply
between three points. At ss, ff and ss_hot these are the corner's supply,
a point 60 mV inside the range and a point 10 mV from the corner's supply.
At tt the first two are 1.17 and 1.23 V. The figure is the largest
magnitude of both slopes. The table below gives
each band in the CI run of commit 89ef3d4 (extracted core).

======  ==================  ===================  ============
Corner  Low band (MHz/V)    High band (MHz/V)    Row (MHz/V)
======  ==================  ===================  ============
tt      20.5                28.6                 28.6
ss      13.8                23.2                 23.2
ff      17.8                19.1                 19.1
ss_hot  21.0                32.2                 32.2
======  ==================  ===================  ============

8.2 Dynamic pushing
-------------------

A supply ripple reaches the varactor gates through the tank common mode,
which the settled figure cannot show. The ``ripple`` bench (``make
ripple``) holds the low band at vtune 0.6 V and adds a 20 mV peak sine to
the supply, centred 20 mV inside the supply range (1.16 V at ss, 1.20 V at
tt). The period-by-period frequency and the supply are both fitted with a
sine at the ripple frequency plus a linear drift. The phase is positive
where the frequency lags the supply. The table below gives the figures of
``make ripple`` at ss and tt, run outside CI on commit 9dd0056 through
``bench/datasheet.toml``, which simulates the extracted core as the
sign-off does. The design notes (section 7.5) also keep the earlier
figures of the schematic core, which read up to 26 MHz/V higher at 5 and
20 MHz.

==========  ===============  ==========  ===============  ==========
Ripple      ss (MHz/V)       ss (deg)    tt (MHz/V)       tt (deg)
==========  ===============  ==========  ===============  ==========
1 MHz       48.1             −47.4       48.6             −44.1
5 MHz       123.3            8.1         111.5            14.8
20 MHz      154.6            86.0        135.0            92.5
==========  ===============  ==========  ===============  ==========

The dynamic pushing is 2.4 to 11 times the settled figure of the low band
(section 8.1), because the varactor gates follow the tank common mode. It
has no row in the specification.

9. Supply current
=================

The table below gives the total supply current with EN high and with EN
low. Both include the 50 µA reference, which the fixture draws from vdd,
and both buffers. The enabled current is the mean over the settled span of
the ``sim`` bench (low band, vtune 0.6 V) in the CI run of commit 89ef3d4,
on the extracted core. Only tt is a row of the specification. The EN-low
current comes from ``make idle``, a 2 µs transient with EN low whose last
two 200 ns windows agree within 1%, run outside CI on commit 9dd0056 on
the extracted core. The schematic core had read the same within 0.2 µA
(design notes, section 7.4).

======  =============================  ===============================
Corner  EN high, extracted (mA)        EN low, extracted (µA)
======  =============================  ===============================
tt      3.404                          225.9
ss      3.332                          235.5
ff      3.721                          254.7
ss_hot  3.442                          230.4
======  =============================  ===============================

With EN low the tail's reference loop keeps running, so that the tail
turns on within a few nanoseconds, and its reference drain rests at 40 to
80 mV. The attempts to lower the EN-low current are listed in the design
notes (section 7.2).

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

The two 2.25 kΩ varactor gate-bias resistors add frequency modulation
through the KVCO. Each gate carries half the varactor, so half the KVCO,
and the two are uncorrelated:

::

    Gate bias:   L(df) = 10 log10[ 2 (K/2)^2 4kT R_b / (2 df^2) ]

The row's figure is the sum of Leeson's form and the gate-bias term, at
the worst point of a corner. The thermal noise of the 10 kΩ tune-line
resistance is the one contribution left out, and it is printed apart for
the loop design.

The model bench evaluates each band at two points: the band edge (vtune
1.1 V in the low band, 0.1 V in the high band) and vtune 0.45 V, next to
the KVCO peak. The table below gives the model's tank figures there, from
the ``model`` bench of the CI run of commit b582b0d; ``make pn-estimate``
of commit 14822f9 (folder ``build/noise/pn``) printed the same figures. R_p
is the coil's parallel resistance with the loss that the sine drive shows
beyond the core's DC I-V (the varactor, band switch and bias resistors,
and what the core loses at the oscillation frequency), and the start-up
ratio is the core's small-signal conductance from the DC I-V times R_p.

======  =====  =========  =========  ========  ========  ========  ===============
Corner  Band   vtune (V)  f0 (GHz)   A (V)     R_p (Ω)   Q_L       Start-up ratio
======  =====  =========  =========  ========  ========  ========  ===============
tt      low    1.1        2.2479     0.781     236       8.36      3.93
tt      low    0.45       2.3588     0.807     245       8.28      4.08
tt      high   0.1        2.6566     0.879     269       8.06      4.47
tt      high   0.45       2.5099     0.851     258       8.19      4.30
ss      low    1.1        2.3038     0.865     265       9.16      5.04
ss      low    0.45       2.4508     0.902     276       8.98      5.25
ss      high   0.1        2.7157     0.968     298       8.73      5.66
ss      high   0.45       2.5937     0.945     291       8.94      5.53
ff      low    1.1        2.1851     0.709     204       7.43      3.10
ff      low    0.45       2.2524     0.727     209       7.37      3.17
ff      high   0.1        2.5735     0.799     234       7.22      3.55
ff      high   0.45       2.4058     0.769     223       7.37      3.39
ss_hot  low    1.1        2.2522     0.803     244       8.62      3.61
ss_hot  low    0.45       2.3716     0.836     255       8.55      3.77
ss_hot  high   0.1        2.6869     0.923     281       8.33      4.17
ss_hot  high   0.45       2.5494     0.890     272       8.48      4.02
======  =====  =========  =========  ========  ========  ========  ===============

The table below gives the estimate at 1 MHz offset (dBc/Hz) with the
model's KVCO (MHz/V) that converts the gate-bias and tune-line terms. The
total is Leeson's form with the gate bias, and the stretch row takes the
largest total of a corner, against −112 dBc/Hz. The figures come from the
three commands of ``make pn-estimate JOBS=1 MODEL_OUT=build/noise/pn``,
issued one at a time on commit 14822f9, on the extracted core.

======  =====  =========  ========  ========  ==========  =========  ========  ============  =================
Corner  Band   vtune (V)  KVCO      Leeson    Equation 3  Gate bias  Total     Eq. 3 + gate  Tune line (apart)
======  =====  =========  ========  ========  ==========  =========  ========  ============  =================
tt      low    1.1        2         -122.4    -119.4      -164.7     -122.4    -119.4        -155.2
tt      low    0.45       505       -121.9    -118.9      -116.2     -115.2    -114.3        -106.7
tt      high   0.1        334       -120.7    -117.7      -119.8     -117.2    -115.6        -110.3
tt      high   0.45       583       -121.3    -118.3      -115.0     -114.1    -113.3        -105.5
ss      low    1.1        2         -123.6    -120.6      -164.2     -123.6    -120.6        -154.2
ss      low    0.45       456       -122.9    -119.9      -118.7     -117.3    -116.2        -108.7
ss      high   0.1        245       -121.8    -118.8      -124.1     -119.8    -117.7        -114.1
ss      high   0.45       524       -122.4    -119.4      -117.5     -116.3    -115.3        -107.5
ff      low    1.1        0         -121.5    -118.5      -179.7     -121.5    -118.5        -170.7
ff      low    0.45       427       -121.2    -118.2      -116.5     -115.2    -114.2        -107.4
ff      high   0.1        400       -119.8    -116.8      -117.0     -115.2    -113.9        -108.0
ff      high   0.45       513       -120.6    -117.6      -114.9     -113.8    -113.0        -105.8
ss_hot  low    1.1        8         -122.3    -119.3      -151.4     -122.3    -119.3        -142.3
ss_hot  low    0.45       472       -121.8    -118.8      -115.6     -114.7    -113.9        -106.6
ss_hot  high   0.1        312       -120.6    -117.6      -119.2     -116.8    -115.3        -110.2
ss_hot  high   0.45       549       -121.1    -118.1      -114.3     -113.5    -112.8        -105.3
======  =====  =========  ========  ========  ==========  =========  ========  ============  =================

The estimate meets the −112 dBc/Hz stretch row by 1.5 dB at the worst
point (ss_hot, high band, 0.45 V). The gate-bias term sets it at the KVCO
peak, 5 to 7 dB above Leeson's form. The tune-line term (−105.3 to
−108.7 dBc/Hz at the KVCO peak) exceeds the total by 8 to 9 dB, so a loop
filter must be designed with it in view. Both resistor terms leave out the
pole of their node (near 3.5 MHz for the tune line and 6 MHz for the
gates), so they err high. The model's KVCO is the difference of two model
runs 50 mV apart, and it reads 10 to 20% above the tune benches' local
slope (583 against 504 MHz/V at tt, high band, 0.45 V), because each drive
leaves the varactor gates a few millivolts from their settled bias. The
resistor terms therefore err high by up to 1.6 dB.

The tail's baseband noise lies outside the row, because the specification
limits the estimate to the tank and core. It modulates the amplitude, and
the amplitude moves the frequency through the varactor's large-signal
capacitance. The ``tail_noise`` bench of ``bench/datasheet.toml`` (outside
CI) takes df/dI from a ±100 µA step into the tail node of the VCO on the
extracted core, and the tail's output noise current from ``.noise`` of
``laitune_tail`` alone with its output held at the VCO's mean tail
voltage. The table below gives the estimate at 1 MHz and vtune 0.45 V from
the same ``make pn-estimate`` run. It is an estimate, not a simulation of
the oscillator's noise.

======  =====  ==========  ================  ==============  =============  ==================
Corner  Band   df/dI       Tail noise        Reference       Tail path      Tail path with the
               (MHz/mA)    (pA/√Hz)          device (%)      (dBc/Hz)       row's total
======  =====  ==========  ================  ==============  =============  ==================
tt      low    −56.7       204.4             81.9            −101.7         −101.5
tt      high   −72.1       204.4             81.5            −99.6          −99.5
ss      low    −70.5       208.6             77.7            −99.7          −99.6
ss      high   −87.7       208.6             77.3            −97.8          −97.7
ff      low    −42.7       190.2             95.2            −104.8         −104.4
ff      high   −54.8       189.6             94.9            −102.7         −102.4
ss_hot  low    −49.2       205.5             79.9            −102.9         −102.6
ss_hot  high   −66.2       205.9             79.2            −100.3         −100.1
======  =====  ==========  ================  ==============  =============  ==================

The tail path exceeds the row's total by 10 to 19 dB and misses −112 dBc/Hz
by up to 14 dB (ss, high band). Most of it is the mirror's reference
device, multiplied by the 1:50 ratio.

``make plots`` draws the estimate with the gate bias against offset
(``laitune_phase_noise.png``) at each corner for the point with the
highest total at 1 MHz. The plot in this document predates the gate-bias
term and was not redrawn.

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
tt      1.515                   1.499                   1.615
ss      1.550                   1.538                   1.590
ff      1.482                   1.465                   1.642
ss_hot  1.546                   1.525                   1.707
======  ======================  ======================  =========================

The first two columns come from the CI run of commit 89ef3d4. In that run
the oxide probes read gate swings of at least 0.81 V, tail swings of at
least 0.53 V, the switch gate at 1.17 V or more and the open switch nodes
at 0.99 V or more. The last column comes from the CI run of commit 0e22d44,
as recorded in section 3 of the README. Those runs now sit in ``make
oxide-rail`` outside CI, and ``make oxide-rail CORNER=ss_hot`` read
1.707 V again on the later sources (design notes, section 13). At ss_hot this exceeds the kit's
rating, so a loop must hold vtune at or below 1.1 V.

12. Layout and area
===================

The core is drawn in Magic from the kit's device generators by
``layout/laitune_core.tcl``, with the pairs in common centroid. The table
below gives the layout checks of the CI run of commit 89ef3d4
(``signoff/laitune_core.toml`` and the project's kit-rule script).

=========================================  ===============================
Check                                      Result
=========================================  ===============================
Area, bounding box                         72,690 µm²
Specification's stretch row                ≤ 50,000 µm², missed
DRC                                        no violation
LVS                                        56 devices and 8 ports match
LU.b (project's script)                    0 violations
Wide-metal spacing (project's script)      0 violations
=========================================  ===============================

The area row is a stretch row, printed as missed, and gates nothing. The
sign-off ran no density and no antenna rules on the core.

.. figure:: laitune_core.png

   The drawn core (``make layout-png``). The picture was committed with
   commit 41af4e8, and the layout script has not changed since.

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
model's parameters at a corner are printed by ``make model-fit
CORNER=...``.

The table below compares the model with the transistor VCO (extracted core,
coil, buffers and prescaler loads, as the tune benches run it) at the same
points. The row takes the largest error of a corner, against the
specification's 1%. The amplitudes are differential peak values.

======  =====  =========  ===========  ============  =========  ==========  =========
Corner  Band   vtune (V)  Model (GHz)  Trans. (GHz)  Error (%)  A mod. (V)  A tr. (V)
======  =====  =========  ===========  ============  =========  ==========  =========
tt      low    1.1        2.2479       2.2523        0.196      0.781       0.773
tt      low    0.45       2.3588       2.3548        0.168      0.807       0.805
tt      high   0.1        2.6566       2.6586        0.075      0.879       0.881
tt      high   0.45       2.5099       2.5040        0.238      0.851       0.852
ss      low    1.1        2.3038       2.3096        0.252      0.865       0.851
ss      low    0.45       2.4508       2.4487        0.085      0.902       0.893
ss      high   0.1        2.7157       2.7233        0.279      0.968       0.964
ss      high   0.45       2.5937       2.5889        0.185      0.945       0.940
ff      low    1.1        2.1851       2.1877        0.117      0.709       0.708
ff      low    0.45       2.2524       2.2497        0.118      0.727       0.726
ff      high   0.1        2.5735       2.5703        0.124      0.799       0.805
ff      high   0.45       2.4058       2.4023        0.143      0.769       0.773
ss_hot  low    1.1        2.2522       2.2559        0.163      0.803       0.791
ss_hot  low    0.45       2.3716       2.3683        0.142      0.836       0.829
ss_hot  high   0.1        2.6869       2.6909        0.146      0.923       0.921
ss_hot  high   0.45       2.5494       2.5429        0.259      0.890       0.891
======  =====  =========  ===========  ============  =========  ==========  =========

The largest errors are 0.238 / 0.279 / 0.143 / 0.259% at tt / ss / ff /
ss_hot in the CI run of commit b582b0d, which ``make pn-estimate`` printed
as well. With the planted coil fault (each coil half given the series
resistance of the whole coil) the same run read 3.20 to 4.15%, so the row
failed as it must.

14. Crossing corners
====================

``make crossings`` runs the short benches of every block at seven corners
that no locked corner visits, outside CI, with the drawn core in the VCO
benches and the blocks' schematics in the block benches. The table below
gives the figures that the design notes record (section 8) from that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - sim f (GHz), amp (V), swing (%)
     - Tail loop PM (deg), tail on (ns)
     - Buffer swing (%), PM (deg)
     - Switch Q, core_iv gm (mS)
   * - ss, 1.14 V, −40 °C
     - 2.354, 0.869, 109.8
     - 70.4, 4.33
     - 106.9, 73.6
     - 48.3, 38.0
   * - ss, 1.26 V, −40 °C
     - 2.357, 0.879, 108.1
     - 66.9, 3.23
     - 106.2, 77.8
     - 57.9, 38.3
   * - ff, 1.14 V, 85 °C
     - 2.232, 0.701, 104.5
     - 68.5, 2.79
     - 104.2, 95.4
     - 43.5, 29.7
   * - ff, cap and res bcs, 1.26 V, −40 °C
     - 2.273, 0.774, 105.5
     - 61.8, 2.61
     - 104.5, 96.8
     - 66.9, 38.3
   * - ff, cap and res bcs, 1.26 V, 85 °C
     - 2.256, 0.730, 104.0
     - 68.8, 2.65
     - 103.5, 100.3
     - 53.6, 30.4
   * - ss, cap and res wcs, 1.14 V, −40 °C
     - 2.330, 0.860, 109.4
     - 71.9, 4.49
     - 106.9, 73.7
     - 43.9, 38.0
   * - ss, cap and res wcs, 1.14 V, 85 °C
     - 2.302, 0.802, 106.9
     - 72.0, 3.69
     - 105.7, 79.3
     - 36.6, 30.0

Tuning is steepest at ff with cap bcs, −40 °C and 1.14 V. There, with the
hold times of that run, the high band gave 517.9 MHz/V peak KVCO (2.353 to
2.616 GHz, amplitude at least 0.790 V) and the low band 466.1 MHz/V (2.243
to 2.475 GHz, amplitude at least 0.755 V). The open band switch's oxide
read 0.850 to 0.918 V at the crossings. The ``startup`` bench gave no
figure there in that run, and it has not been rerun at the crossings since
its probes were fixed.

15. Runs
========

The table below lists the runs behind the figures of this datasheet.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Sections
   * - CI run of commit b582b0d, ``make test`` on a clean clone
     - extracted core, buffers as schematics (block benches on schematics),
       and the model
     - 4, 10, 13
   * - CI run of commit c0840d8, ``make test`` on a clean clone, whose
       figures repeated those of b582b0d exactly (its run times were
       longer on a slower machine, design notes section 14)
     - extracted core, buffers as schematics, and the model
     - the same as b582b0d
   * - CI run of commit 89ef3d4, ``make test`` on a clean clone, whose
       figures the run of b582b0d repeated exactly
     - extracted core, buffers as schematics (block benches on schematics)
     - 4 to 9, 11, 12
   * - Amplitudes at 0.1 V, KVCO intervals and the plots, from the
       waveform files of that CI run through ``scripts/plots.py``, outside CI
     - extracted core
     - 5, 6, 7
   * - CI run of commit 0e22d44, as recorded in the README and the design
       notes
     - extracted core
     - 11 (vtune at the supply)
   * - ``make ripple`` at ss and tt, outside CI on commit 9dd0056
     - extracted core
     - 8.2
   * - ``make idle`` at the four corners, outside CI on commit 9dd0056
     - extracted core
     - 9
   * - ``make crossings``, design notes section 8
     - extracted core, block benches on schematics
     - 14
   * - ``make pn-estimate``, outside CI, the same figures as the CI run of
       b582b0d
     - model against the extracted core
     - 10 (the phase-noise plot)
   * - The commands of ``make pn-estimate JOBS=1 MODEL_OUT=build/noise/pn``
       on commit 14822f9, outside CI
     - model against the extracted core, tail noise bench on the extracted
       core with the tail schematic alone for ``.noise``
     - 10 (the phase-noise tables)

``make plots`` reruns the tune benches at the four corners, the start-up
bench at tt and the model bench at the four corners on the current tree,
and redraws the plots from those runs. The plots in this folder were drawn
by ``scripts/plots.py`` from the CI run folders of commit 89ef3d4 and the
run folders of ``make pn-estimate`` instead, and ``make plots`` has not
been run in full.
