.. ============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ============================================================================

=======================
Laitune design review
=======================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through
it at the worst corners. Each finding is listed below with its failing case,
its severity, the fix taken into the design and the test or run that covers
it. Runs named here are ``signoff sim`` or ``signoff run`` on the schematic
unless the entry says otherwise.

.. list-table:: The table below holds the findings of the first review.
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ss, 1.14 V, −40 °C with a small minimum-length core leaves the tail in
       triode, 1.3 to 1.7 mA and 0.35 to 0.45 V of amplitude
     - Blocks amplitude, start-up and pushing at ss
     - Pairs sized at ss first with ``core_iv``. NMOS 210 µm / 0.35 µm, PMOS
       380 µm / 0.13 µm, 84 mV for the tail at 2.09 mA
     - ``core_iv`` at ss (section 2 of the design notes), amplitude and
       startup rows at ss
   * - DR-2
     - Extraction with pre_layout=0 takes 7 to 20% off the varactor swing and
       the overlap at ff
     - Blocks overlap, risks coverage_top
     - Varactor sized from pre_layout=0 runs of ``bench/blocks/varactor_cv.sp``.
       Every varactor device carries pre_layout=0 in the schematic
     - coverage and overlap rows at every corner
   * - DR-3
     - ss MOS with cap wcs gives the least overlap
     - Risks overlap
     - ss_hot corner, mismatch row there
     - overlap and overlap_mismatch at ss_hot
   * - DR-4
     - Low amplitude at ss steepens KVCO past 700 MHz/V
     - Risks kvco rows
     - Two varactor segments of different L share one gate, and the
       coupling capacitor is five times the varactor so that the gate sees
       most of the swing
     - kvco_lo and kvco_hi at every corner, at most 521 MHz/V (ff, high
       band) in the CI run of commit 89ef3d4
   * - DR-5
     - The mirror gate charges for 20 to 29 ns while the 1 mV imbalance
       decays, and a DC ``.ic`` starts a coil current
     - Risks startup
     - Reference loop runs while EN is low, EN only moves the output gate.
       The startup bench injects a differential charge at the EN edge with
       both signs, and t90 fails without growth
     - startup row at every corner, tail block bench (t_on_ns), the tcltest
       no-growth case, and one startup run at tt with reltol 1e-5 that gave
       t90 = 6.343 ns against 6.343 ns at 1e-4 (a change under 0.01%, run
       before the imbalance was resized to 2.28 pF)
   * - DR-6
     - A tune point started from a fresh operating point reads 10 to 55 MHz
       high while the gate bias recovers
     - Risks coverage, overlap, kvco and model rows
     - Frequencies only from two agreeing 50-cycle windows. Tune benches
       sweep by continuation and the first point of every bench is held
       350 ns, every later hold is long enough for the gate bias to
       recover
     - tcltest chirp case, every frequency row
   * - DR-7
     - Model with missing core, buffer and wiring capacitance reads 12% off
     - Blocks model_agreement
     - The coil is modelled exactly as ``laitune_coil``. The core's I-V
       and the charge of everything else on the tank (drawn core, buffer
       inputs, wire loads) come from a sine drive of the extracted VCO
       without its coil at the oscillation frequency and amplitude. The
       comparison includes the KVCO peak (vtune 0.45 V in both bands)
     - model_agreement row at every corner, at most 0.28% (ss) in
       ``make pn-estimate`` (design notes, section 14)
   * - DR-8
     - Low band at 1.1 V leaves R_p at 193 Ω and the start-up ratio at 2.2
     - Costs margin
     - gm_n + gm_p is 35 mS at ss from ``core_iv``
     - amplitude and startup rows, ``core_iv``
   * - DR-9
     - The gate-bias resistors add −111 to −114 dBc/Hz outside the estimate
     - Costs margin
     - Gate-bias rppd of 2.25 kΩ, set by settling. ``make pn-estimate``
       prints both forms and the gate-bias and tune-line terms beside the
       estimate
     - ``make pn-estimate``: gate-bias terms −114.3 to −124.1 dBc/Hz at
       the 0.45 V and 0.1 V points, tune line −105.3 to −114.1 dBc/Hz,
       against Leeson estimates of −119.8 to −123.6 dBc/Hz
   * - DR-10
     - The EN step pulls the varactor gates below ground, so \|V_GS\| reaches
       1.9 V at vtune 1.1 V
     - Reliability
     - The startup bench prints the peak \|V_GS\| of both varactor halves for
       both imbalance signs
     - startup bench figure vgs_peak_v at every corner, at most 1.538 V
       (ss) in the CI run of commit 89ef3d4
   * - DR-11
     - Hundreds of separate varactor devices slow the extracted tune bench
     - Risks CI time
     - Magic extracts 1714 devices for the core. The project's reduction
       merges the fingers into 31 MOS, leaves out the two dummy groups
       whose terminals share one net, and keeps every parasitic element, so
       the extracted core costs about 1.4 times the schematic. The CI time
       that grew with it was cut by a sense drive on the vtune pin,
       trapezoidal integration and shorter holds
     - ``core_osc`` cut to 20 ns on each netlist (section 10.1 of the design
       notes), the run-time cuts in section 13, CI time recorded in the
       closing record of each landing

2. Cases from the second review
===============================

A second reading of the plan raised three cases. Each is listed below with
what was done about it.

.. list-table:: The table below holds the cases of the second review.
   :header-rows: 1
   :widths: 6 40 30 24

   * - No.
     - Case
     - Action
     - Covered by
   * - R2-1
     - Extraction with capacitance only hides 0.6 Ω of route resistance per
       tank side, which takes the ss low-band amplitude from 0.49 to 0.38 V
       and eats the tail headroom
     - The project's reduced extraction of the drawn core keeps every
       parasitic capacitor and puts the route resistance computed from the
       drawn geometry in series with the tank, tail and supply routes.
       Every binding row of ``signoff/laitune.toml`` simulates it
     - every binding row on the extracted core, section 10.4 of the
       design notes
   * - R2-2
     - Tuning is steepest at ff with cap bcs and −40 °C, a crossing that no
       tune bench visits
     - tune_hi and tune_lo were run once at ff, cap bcs, −40 °C and
       1.14 V on the schematic. ``make crossings`` is to repeat them there
       with the kvco limit held
     - ``make crossings``, recorded in section 8 of the design notes
   * - R2-3
     - A 60 mV pushing step averages away the tail's steep slope at 1.14 V
     - The push bench adds a third supply point 10 mV from the corner's
       supply, and pushing_mhz_v is the largest of both slopes in both bands
     - push row at every corner, tcltest pushing cases

3. Findings on the built schematic
==================================

A review of the first whole schematic raised five findings. Each is listed
below with the fix and the run that covers it. Figures named here come from
the drawn and extracted core unless the entry says otherwise.

.. list-table:: The table below holds the findings on the built schematic.
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The extraction gives every MOS pre_layout=0, which takes about
       0.25 pF off the tank and moves the low band bottom past 2.36 GHz
     - Blocks coverage_bottom once drawn
     - Every MOS carries pre_layout=0. The band plan was then made on the
       extracted core itself, because the extraction adds back about
       0.3 pF of device fringe and plate capacitance that no schematic
       estimate carried. The fixed MIM left and the pairs went to 190 and
       340 µm
     - coverage, overlap and kvco rows at every corner on the extracted
       core, section 6 of the design notes
   * - DR-13
     - The open band switch's nodes sat at vdd, so V_DG reached 1.71 V at
       ss_hot in the high band
     - Reliability
     - Open nodes biased at 0.555 vdd from an rppd divider. The oxide bench
       prints the peak gate-oxide voltage of the varactor, the switch and
       the pairs, in both bands, from the EN edge on, and with vtune at the
       supply
     - oxide row (kit limit 1.65 V) at every corner, oxide_rail_v recorded
       (section 9 of the design notes)
   * - DR-14
     - The tail current followed the supply at ss, so pushing reached
       116 MHz/V
     - Blocks pushing
     - The cause was split by runs (ideal tail current, held buffer
       supply). The reference drain now tracks the tail node, so the 1:50
       ratio holds from 80 to 300 mV
     - pushing row at every corner, split runs in section 7.1 of the design
       notes
   * - DR-15
     - A supply step reaches the varactor gates through the tank common
       mode, which the settled pushing row cannot see
     - Costs margin in use
     - ``make ripple`` measures the dynamic pushing at 1, 5 and 20 MHz
     - recorded run at ss and tt (section 7.5 of the design notes)
   * - DR-16
     - The MIM plates' capacitance to substrate was not in the schematic
     - Costs margin
     - One ``signoff extract`` of a 30 µm unit showed 10.38 fF from the
       bottom plate and 4.24 fF from the top plate, so the extraction
       carries it, and the schematic estimates left with the drawn core
     - recorded extraction run (section 10.2 of the design notes), coverage
       rows on the extracted core


4. Findings on the drawn core and the model
===========================================

A review of the signed-off drawn core and the tank model found that the
netlist the benches simulated was not yet the drawn core. Each finding is
listed below with the fix and the test or run that covers it. DR-23 is left
open for later work.

.. list-table:: The table below holds the findings on the drawn core.
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - The p and n varactor banks met only through about 28 Ω of Metal5
       spines and a Metal4 rail, which the reduced netlist left out. Counted
       with its vias the path was 54 Ω, and the low band at vtune 1.1 V read
       2.527 GHz and 0.353 V at tt (limits 2.36 GHz and 0.4 V)
     - Blocks coverage_bottom and amplitude in silicon while CI passed
     - The varactor was redrawn with p and n rows paired around a shared
       vtune bus in every channel (0.34 Ω from p to n). Every net that
       carries RF or tail current keeps its resistance with every via
       array counted, written as route stars that the reduction applies.
       The spines, supplies, tail and band-switch plates gained Via4 arrays
     - tcltest reduce-real-1 (a listed net without resistance fails), the
       reference run against the finger-by-finger netlist (design notes,
       section 15), every row at every corner on the new netlist
   * - DR-23
     - The model's charge is refitted at every vtune where it is compared,
       so the agreement figure measures fitted points only
     - The model cannot serve a study across vtune
     - Open. The model must hold the charge as a function of vtune and be
       judged at points that the fit did not use
     - Not covered yet (``signoff/pending``)
   * - DR-24
     - The phase-noise row left out the varactor gate-bias resistors
     - Overstated the stretch margin by about 6 dB
     - The row's figure includes the gate-bias term at every point, and
       only the tune-line resistor is printed apart. R_b came down from
       2.25 to 1.1 kΩ, which lowers that term and the gates' settling time
     - phase_noise row, ``make pn-estimate``, design notes section 17
   * - DR-25
     - The tail's baseband noise modulates the amplitude, which moves the
       frequency, and no estimate showed it
     - The IP's phase noise is far past the stretch row
     - Measured and printed as an estimate beside the row: the tail's
       ``.noise`` at the VCO's tail voltage times df/dI_tail from a current
       step into the VCO's tail node. The mirror's output gate is now
       filtered (section 5). ``make pn-estimate`` now sums every source
       inside the IP (the row's terms, the tail path and the band-switch
       bias resistors) at six points a corner and three offsets, with the
       figure of merit and the iref noise requirement, and the row's own
       figure stays the specification's Leeson-form estimate
     - ``make pn-estimate JOBS=8`` on commit 705667e: worst total
       −114.9 dBc/Hz at 1 MHz (ff, high band, vtune 0.1 V), FoM −175.3
       dBc/Hz at worst; tcltest cases of every term (datasheet, section
       10, design notes, sections 23 and 24.2)

5. Findings on the tail's noise
===============================

A review of the silicon-true core found that the tail-path estimate was
made at one tuning point (DR-26) and that the core's own wiring costs a
tenth of the amplitude (DR-27). A review of the plan to filter the mirror
gate then found DR-29 to DR-33. The tail's output gate is now filtered by
an rppd chain and NMOS capacitors to vss, with a level bypass beside the EN
switch (design notes, section 21). The pair routes of DR-27 are now
widened and stacked. DR-28 belongs to later work and DR-31 to the
amplitude loop, so they stay open here.

.. list-table:: The table below holds these findings and what covers them.
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - The tail path was estimated at vtune 0.45 V only, while the
       amplitude-to-frequency conversion is steepest at the top of each
       band
     - Understated the IP's phase noise by 2 to 5 dB
     - Every term is evaluated at vtune 0.1, 0.45 and 1.1 V in both bands
       at every corner, and the worst point is named
     - ``make pn-estimate`` (``bench/tail_noise.tcl`` and the
       ``model_noise`` bench), datasheet section 10. Every term at all 24
       points on commit 705667e: tail path −117.9 dBc/Hz at worst (tt,
       high band, vtune 0.1 V), whole estimate −114.9 dBc/Hz at worst
   * - DR-27
     - The cross-coupling and drain routes carry 4.2 to 6.7 Ω a branch
     - Costs about 9% of the amplitude at ff
     - The pair drops are stacked on Metal3 and Metal4 with Via2 strips on
       the drain bands, seven-cut gate Via2 and bus-wide Via3, Via4 and
       TopVia1 arrays, so every pair branch is 0.80 to 1.431 Ω (design
       notes, section 22)
     - Route table of ``make layout`` on commit 57626c8 (design notes,
       section 22.2). ``make sim CORNER=ff BAND=hi VTUNE=0.1`` read
       0.7859 V against 0.7557 V before; the rest of the gap sits in the
       supply, tail and coupling-capacitor routes and in 13.5 fF added
       between the tank lines
   * - DR-28
     - With EN low the IP still draws its reference and follower current,
       and it has no power-down state
     - Costs standby current in use. With the filtered tail's follower
       load the EN-low current rose from 226 µA to 2155 µA at tt
       (``make idle`` on commit 1c6e07d)
     - Open, later work with the placeable macro
     - Idle current recorded by ``make idle`` (datasheet, section 9)
   * - DR-29
     - An rppd of tens of kΩ on the output's own 11 pF gate makes the tail
       noisier
     - Blocked the change's purpose
     - The filter is sized from its own resistor's noise, R·C² at least
       2e-15 Ω·F² with the capacitors to vss. The capacitors are short,
       wide NMOS, so their channel noise stays small
     - ``filter_rc2`` of the tail testbench at every corner, every device's
       term at 100 kHz and 1 MHz in ``make pn-estimate``
   * - DR-30
     - A filter of tens of µs freezes the drain tracking, so the push
       bench's hold reads the frozen gate, and xmo's overlap kicks the
       gate
     - Blocked the pushing row
     - Each supply point of the push bench is its own run from EN, read at
       the same time after EN. The output's gate-drain capacitance is held
       to 1% of the gate node's
     - pushing row at every corner, gate_drain_ratio row, ``make ripple``
       at tt and ss for the frozen-gate pushing of the low band (21.8 and
       35.9 MHz/V on the netlist of commit 1c6e07d); the high band was not
       run with ripple
   * - DR-31
     - The amplitude loop's DAC switches segments behind the filter
     - Would block the loop's rows
     - Open, with the amplitude loop
     - Not covered yet
   * - DR-32
     - The bypass release steps the gate by 1 to 2 mV, which outlasts every
       bench window
     - Costs KVCO and model margin
     - A main bypass gate released by the timer and a trim gate an eighth
       of its size with dummies released about 20 ns later
     - release_step row at every corner, ``make tune-return`` at ss (the
       0.1 V point read again +0.069 MHz from the first, commit 1c6e07d)
   * - DR-33
     - A one-shot of the usual form gives no bypass after a short EN-low
       gap
     - Blocked start-up after a short gap
     - A level bypass, closed while EN is low and for 40 to 90 ns after EN
       rises, its timer reset by EN falling
     - tail_on, bypass_window and bypass_reset rows of the tail testbench
       (EN-low gaps of 3, 20 and 60 ns), ``make restart`` at ss and ff
       (t90 at most 15.19 ns after the second edge, commit 1c6e07d)

6. Findings on the loop benches and the power-up sequence
=========================================================

.. list-table:: The table below holds these findings and what covers them.
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - Loop benches forced both sides of the cut through 1 F; the buffer
       read 13 to 27° high
     - Hid a 0.4° margin at ss
     - Double injection at two cuts that must agree, ideal supply
     - buffer_stability and tail_stability rows, tests/loop.test
   * - DR-35
     - EN tied to a ramping supply: the bypass releases before vdd is up
     - Fails start-up
     - EN rises only after vdd is within 1.14 to 1.26 V
     - Datasheet sections 2 and 3; no project bench ramps the supply

7. Findings on the CI run time
==============================

.. list-table:: The table below holds these findings and what covers them.
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-36
     - The tracker's CI stopped at its 7200 s on a machine of 2.0 GHz
       cores; the runs summed 13.36 CPU-hours there
     - Nothing lands
     - KLU solver, the model bench's runs side by side, longest benches
       first, the core's sign-off beside the VCO's (design notes, section
       27)
     - The CI run of commit b1a34e5: 93 minutes on the same kind of
       machine; ci_runtime in ``signoff/pending``, open against 30 minutes
       and 4 CPU-hours
   * - DR-37
     - The overlap deck's low-band and high-band bottom points end their
       holds 0.09 and 0.17 MHz apart between windows at ff; the overlap
       may read about 0.6 MHz high
     - Minor: 65 MHz least against 30 MHz
     - Open: longer holds, or a settling bound in the overlap's post
     - Design notes, section 27.5; no bench yet

