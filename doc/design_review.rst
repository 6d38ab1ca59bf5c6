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
     - kvco_lo and kvco_hi at every corner, at most 492 MHz/V (ss, high
       band)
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
     - Model bench not built yet
     - listed in signoff/pending
   * - DR-8
     - Low band at 1.1 V leaves R_p at 193 Ω and the start-up ratio at 2.2
     - Costs margin
     - gm_n + gm_p is 35 mS at ss from ``core_iv``
     - amplitude and startup rows, ``core_iv``
   * - DR-9
     - The gate-bias resistors add −111 to −114 dBc/Hz outside the estimate
     - Costs margin
     - Gate-bias rppd of 5.2 kΩ. The noise estimate is not built yet
     - listed in signoff/pending (``make pn-estimate``)
   * - DR-10
     - The EN step pulls the varactor gates below ground, so |V_GS| reaches
       1.9 V at vtune 1.1 V
     - Reliability
     - The startup bench prints the peak |V_GS| of both varactor halves for
       both imbalance signs
     - startup bench figure vgs_peak_v at every corner, at most 1.548 V
       (ss_hot)
   * - DR-11
     - Hundreds of separate varactor devices slow the extracted tune bench
     - Risks CI time
     - Two device instances per varactor half. The drawn core is not built
       yet
     - CI time recorded in the closing record of each landing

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
     - The drawn core is not built yet. Its extraction must include the
       resistance of the tank, tail and supply routes in the netlist used by
       every binding row
     - listed in signoff/pending
   * - R2-2
     - Tuning is steepest at ff with cap bcs and −40 °C, a crossing that no
       tune bench visits
     - tune_hi and tune_lo were run once at ff, cap bcs, −40 °C and
       1.14 V on the schematic. ``make crossings`` is to repeat them there
       with the kvco limit held
     - recorded run (section 8 of the design notes), ``make crossings``
       listed in signoff/pending
   * - R2-3
     - A 60 mV pushing step averages away the tail's steep slope at 1.14 V
     - The push bench adds a third supply point 10 mV from the corner's
       supply, and pushing_mhz_v is the largest of both slopes in both bands
     - push row at every corner, tcltest pushing cases
