.. ============================================================================
.. design_notes.rst  design failures met on the way, cause and fix
.. ============================================================================

=====================
Laitune design notes
=====================

1. Purpose
==========

Each failure met while sizing the first cut is kept here with its cause and
its fix. Together the notes are the record of attempts for every row that is
still missed. Figures name the bench and corner that gave them, all on the
schematic (sg13_lv devices with junction areas from w and ng, estimated wire
loads).

2. Core pairs
=============

The pairs were sized at ss (1.14 V, −40 °C) with ``core_iv`` before any other
block, because the stack V_GS,n + |V_GS,p| must leave the tail 80 mV.

.. list-table:: The table below lists the core sizing attempts in order.
   :header-rows: 1

   * - Attempt
     - Result at ss
     - Cause
     - Fix
   * - NMOS and PMOS 20 to 80 µm wide at minimum L
     - tail node at −0.37 to −0.04 V, tail in triode
     - minimum-length thresholds nearly fill the 1.14 V supply
     - longer L and wider devices
   * - both pairs at L = 1 to 2 µm
     - tail node still below 80 mV
     - the PMOS |V_GS| grows with L at ss and −40 °C, unlike the NMOS
     - PMOS back to 0.13 µm, NMOS at the halo minimum of 0.35 µm
   * - NMOS 300 µm / 0.35 µm, PMOS 450 µm / 0.13 µm
     - tail at 103 mV, but 1.21 pF differential core capacitance at tt
     - too much fixed capacitance for the 2.67 GHz band top
     - NMOS narrowed to 250 µm
   * - NMOS 250 µm / 0.35 µm, PMOS 450 µm / 0.13 µm
     - 2.01 mA, tail at 0.104 V, stack 1.034 V, gm_n + gm_p = 36.4 mS
       (first tail, 1:50)
     - met the headroom, but 1.10 pF of small-signal differential
       capacitance at tt left the band top at ff at 2.465 GHz (section 6)
     - narrowed to 210 µm / 380 µm
   * - NMOS 210 µm / 0.35 µm, PMOS 380 µm / 0.13 µm (kept)
     - 2.09 mA, tail at 0.084 V, stack 1.054 V (tail 1:52)
     - none
     - none

Note that W hardly moves the headroom, because the pairs run near weak
inversion where V_GS changes by only n·U_T·ln of the width ratio. L is the
lever, and W is set by the fixed capacitance. The kept core gives the
figures below in ``signoff sim signoff/laitune.toml core_iv`` (zero
differential input, tail 1:52).

.. list-table:: The table below gives the core operating point by corner.
   :header-rows: 1

   * - Corner
     - Tail current (mA)
     - Tail node (V)
     - Stack (V)
     - gm_n + gm_p (mS)
   * - tt
     - 2.70
     - 0.272
     - 0.926
     - 35.3
   * - ss
     - 2.09
     - 0.084
     - 1.054
     - 35.2
   * - ff
     - 3.17
     - 0.462
     - 0.795
     - 34.7
   * - ss_hot
     - 2.69
     - 0.273
     - 0.984
     - 31.3

3. Varactor
===========

The varactor was sized from large-signal runs of
``bench/blocks/varactor_cv.sp`` (0.5 V peak differential at 2.4 GHz, every
varactor device at pre_layout=0).

.. list-table:: The table below lists the varactor attempts.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - One L of 0.5 µm, 400 µm per side, 6.2 pF coupling
     - 0.73 to 1.27 pF with 0.46 pF fixed, peak 1.4 to 1.5 pF/V
     - one threshold, and the gate carried only 73% of the tank swing
     - coupling raised to five times the varactor, two L segments
   * - Segments of 0.18 µm (756 µm) and 0.75 µm (98 µm) on one gate,
       9.85 pF coupling per side (kept)
     - swing 0.476 pF, peak 1.20 pF/V at tt and 1.25 pF/V at ss in the
       block bench
     - L moves |Vth| by only about 50 mV in this kit, so segments spread
       the transition little
     - none needed in the VCO: at the real tank amplitude (0.8 V) the
       peak KVCO is 382 MHz/V at tt (``tune_hi``)
   * - Fixed MIM of 0.13 pF across the tank
     - high band top 2.534 GHz at tt (``tune_hi``)
     - too much fixed capacitance
     - fixed MIM removed, high band top 2.584 GHz at tt

4. Bias blocks
==============

.. list-table:: The table below lists the tail and buffer attempts.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - Tail as first drawn up (1:50, 40 µm follower)
     - 1.91 mA at 80 mV and 4.88 ns turn-on at ss
     - follower and pass switch too weak
     - follower 80 µm, pass switch 40 µm, ratio 1:52
   * - Tail with a weaker level-shift device
     - 2.1 to 2.4 mA at ss, but 4 to 10 mA at ff
     - the reference drain fell to 30 to 60 mV at ff
     - reverted
   * - Tail output at L = 0.5 or 0.35 µm
     - 1.75 and 1.63 mA at 80 mV at ss
     - lower output resistance in weak inversion
     - kept at L = 1 µm
   * - Buffer with an NMOS footer as EN switch
     - 84% swing at ss
     - the footer's drop moved the first trip point away from the second
     - transmission gate in the feedback path and a gate clamp
   * - Tapered four-stage buffer with 1 to 2 µm fingers
     - 0 to 13% swing at ss
     - near weak inversion at the self-biased trip point at −40 °C, the
       stage gain is about 1 at 2.67 GHz
     - 3 to 6 µm fingers, 98 fF coupling, three stages
   * - Single 100 kΩ rppd feedback
     - 9 fF on the first-stage output
     - the model places the body capacitance at the two ends
     - three segments with short end pieces
   * - Buffer input loss
     - 5.5 to 9.2 kΩ per side against the 20 kΩ planned
     - Miller conductance through the first-stage gate-drain overlap
     - not fixed, R_p falls by about 2% at the top of the high band
       (estimate, not simulated)

5. Settling in the VCO benches
==============================

.. list-table:: The table below lists the bench failures met in the VCO.
   :header-rows: 1

   * - Bench
     - Failure
     - Cause
     - Fix
   * - sim
     - two windows 0.79 MHz apart at 150 ns
     - the varactor gates recover from the common-mode step at EN with a
       time constant near 70 ns (5.2 kΩ with 9.85 pF)
     - settled span from 300 ns, run to 400 ns
   * - tune_lo, tune_hi
     - 0.74 and 0.88 MHz apart after 120 ns holds of 0.1 V steps
     - the same gate recovery after each vtune step
     - first point 350 ns, coarse points 200 ns, fine points 120 ns
   * - overlap
     - 3.5 MHz apart at the high band at 0.1 V after a 1 V vtune step
     - the last point was at the steepest part of the curve
     - points reordered so that the large step ends at 1.1 V, where the
       curve is flat
   * - push
     - 0.12 MHz apart against 0.05 MHz at 1.17 V after 290 ns
     - each supply step moves the tank common mode and the gates recover
       slowly
     - holds of 450, 400 and 260 ns for the b, a and f points
   * - push at ss_hot
     - 0.053 MHz apart against 0.05 MHz
     - the same recovery, slower at 85 °C
     - a and f points held 450 and 320 ns
   * - startup
     - the imbalance charge was sized on the planned 2.52 pF, which gave
       about 1.1 mV on the 2.28 pF that the tank has at ss
     - the plan's capacitance no longer held after the resizing
     - charge sized on 2.28 pF, the least over the corners, so the
       imbalance is at most 1 mV
   * - overlap at ss_hot
     - 0.56 MHz apart at the high band at 1.1 V after 150 ns
     - the curve is not flat at 1.1 V when hot
     - that point held 250 ns

6. Frequency plan
=================

The first full ``signoff run`` on the schematic gave the band edges below
with the core at 250 µm / 450 µm and the varactor segments at 756 µm and
98 µm. The corners spread the frequencies far more than the plan allowed:
the high band top moves from 2.700 GHz at ss to 2.465 GHz at ff, about 9%,
because ss is cold with cap bcs and ff is hot with cap wcs.

.. list-table:: The table below lists the frequency-plan attempts.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - Core 250 / 450 µm, varactor 756 / 98 µm, band MIM 21 µm
     - coverage_top 2.465 GHz at ff (limit 2.52), coverage_bottom
       2.324 GHz at ss, overlap 41 MHz at ff
     - the core's 1.10 pF (small-signal, tt) leaves too little tuning ratio
       for the ff to ss spread
     - smaller core and a larger varactor
   * - Core 220 / 400 µm, varactor ×1.15
     - 2.525 GHz at ff, 2.342 GHz at ss (``tune_hi`` ff, ``tune_lo`` ss)
     - met, but with 5 MHz of margin at ff
     - core reduced further
   * - Core 210 / 380 µm, varactor ×1.15
     - 2.561 GHz at ff, but 2.365 GHz at ss, overlap 65 MHz at ff
     - the low band no longer reaches down far enough at ss
     - band MIM raised from 21 to 22.5 µm to move the low band down

7. Supply pushing
=================

The push bench misses the 60 MHz/V limit. A higher supply lowers the
frequency in both bands, and the slope is steepest at ss, where the 10 mV
step from 1.14 V gives the largest figure.

.. list-table:: The table below lists the pushing attempts.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - Core 250 / 450 µm (first full ``signoff run``)
     - 79.3 MHz/V at tt, 125.9 at ss, 52.0 at ff, 59.0 at ss_hot
     - not isolated. The tail sits 80 to 100 mV above ground at ss, where
       its current still rises with V_DS, and the tank amplitude follows.
       This is the suspect, not yet shown by a run
     - none yet
   * - Core 210 / 380 µm, a and f held 450 and 320 ns (whole
       ``signoff run`` in CI)
     - 70.7 MHz/V at tt, 116.2 at ss, 45.8 at ff, 48.9 at ss_hot
     - as above
     - none yet, the row stays pending

The next attempts are a longer tail output device, which raises its output
resistance in weak inversion, and a run that holds the tail current
constant with the supply to separate its share from that of the junctions.

8. Steepest-tuning crossing
===========================

Tuning is expected to be steepest at ff with cap bcs, −40 °C and 1.14 V,
which no locked corner visits. Both tune benches were run there once on the
schematic with ``signoff sim`` and a private corner, outside CI. The high
band gave 459.7 MHz/V peak KVCO (2.361 to 2.617 GHz, amplitude at least
0.856 V) and the low band 405.2 MHz/V (2.235 to 2.455 GHz, amplitude at
least 0.822 V), both within the 700 MHz/V limit. ``make crossings``, which
is to repeat these runs with the limit held, is not built yet.
