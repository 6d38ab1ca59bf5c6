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
block, because the stack V_GS,n + \|V_GS,p\| must leave the tail 80 mV.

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
     - the PMOS \|V_GS\| grows with L at ss and −40 °C, unlike the NMOS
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
     - L moves \|Vth\| by only about 50 mV in this kit, so segments spread
       the transition little
     - none needed in the VCO: at the real tank amplitude (0.8 V) the
       peak KVCO is 382 MHz/V at tt (``tune_hi``)
   * - Fixed MIM of 0.13 pF across the tank
     - high band top 2.534 GHz at tt (``tune_hi``)
     - too much fixed capacitance
     - fixed MIM removed, high band top 2.584 GHz at tt
   * - Segments widened 10% (960 µm and 124 µm), gate bias 5.2 kΩ
     - ``tune_hi`` at ff not settled at 0.4 V (0.624 MHz between windows)
     - the wider varactor lengthens R_b (Cc + Cv) to about 60 ns
     - R_b cut to 3.9 kΩ
   * - Gate bias 3.9 kΩ
     - ``tune_hi`` at ff still 0.537 MHz apart at 0.4 V, decay near 55 ns
     - the gate pole and the vtune pin (10 kΩ against the varactor) interact
     - R_b cut to 2.25 kΩ (rppd 1 × 8.5 µm), gate pole near 26 ns, 6.4 kΩ
       differential loss (about 2% of amplitude) and less gate noise at
       1 MHz (DR-9)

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
   * - tune_lo, tune_hi with the tracking tail
     - fine points 0.50 to 0.62 MHz apart after 120 ns at tt, ss and ff
     - the tail's reference loop follows the amplitude as vtune moves the
       tank loss, and the fine step decays near 60 ns against 35 to 38 ns
       with the first tail (scratch run of the fine sweep at ss on each tail)
     - fine points held 160 ns, every point settled in a scratch run at ff
   * - tune_lo, tune_hi on the extracted core (whole ``signoff run`` in
       the working tree)
     - 7 of 8 runs stopped with points 0.507 to 0.555 MHz apart after the
       200 ns and 160 ns holds
     - the drawn core carries more capacitance on the vtune and gate nets
       than the schematic
     - coarse points held 240 ns and fine points 200 ns, tune_hi at ff then
       settled at every point (2.569 GHz top, 526 MHz/V)
   * - startup, oxide on the extracted core
     - "no such vector" for the varactor gates
     - the extracted core names the inner nets xvar_gate_p where the
       schematic has xvar.gate_p, and the sign-off renames neither at the
       top of a deck nor in its control block
     - each probed net is tied to a probe node under both names through
       1 mΩ, and the name that the netlist lacks is a stub

The tune, overlap and push holds in this table were cut again once the
fixture gained its sense drive (section 13).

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
   * - pre_layout=0 on every MOS, coupling MIMs as 28.5 µm units
       (scratch band-edge deck, schematic)
     - low band bottom 2.376 GHz at tt, 2.466 at ss, 2.396 at ss_hot
     - pre_layout=0 takes 0.26 to 0.30 pF off the differential tank (DR-12)
     - fixed MIM across the tank and a wider varactor
   * - Fixed MIM of 160 fF differential, varactor 960 / 124 µm, floorplan
       wire and plate loads (schematic, ``tune_*`` and ``overlap``)
     - ff top 2.611 GHz, ss bottom 2.330 GHz, ff overlap 62.8 MHz, peak
       KVCO 516 to 551 MHz/V
     - met on the schematic with 25 MHz kept at each edge
     - checked on the drawn core
   * - The same sizes on the extracted core (scratch band-edge bench,
       ``build/lead/integ/edges_r0``)
     - ff top 2.412 GHz, ss bottom 2.209 GHz, tt top 2.501 GHz
     - the extraction carries about 0.3 pF differential that the
       pre_layout=0 schematic lacks: the devices' own gate fringe (318 fF
       from each varactor gate to vtune), the MIM bottom plates on the tank
       lines (about 94 fF a side) and the pairs' gate-to-drain fringe
     - fixed MIM removed, pairs narrowed to 190 / 340 µm, band planned on
       the extracted core from here on
   * - Fixed MIM removed, NMOS 190 µm, PMOS 340 µm, centre column back to
       112 µm (extracted core, ``build/lead/integ/edges_r1``), kept
     - ff top 2.569 GHz, ss bottom 2.307 GHz, overlap 73 MHz at ff
       (least), 91 at ss_hot, 109 at tt, 137 at ss
     - none
     - none

The margins kept on the extracted core are about 50 MHz at each coverage
edge (2.569 against 2.52 GHz at ff, 2.307 against 2.36 GHz at ss) and
43 MHz of overlap at ff. Each equals about 4% of tank capacitance, which
covers the mismatch draw, a change of amplitude of about 7% (the first
tracking tail moved the ff top by 46 MHz that way) and the difference
between the band-edge deck and the tune benches.

7. Supply pushing
=================

The first cut missed the 60 MHz/V limit. A higher supply lowered the
frequency in both bands, and the slope was steepest at ss, where the 10 mV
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
     - split by runs (section 7.1)
   * - Tail with its reference drain tracking the tail node, every MOS at
       pre_layout=0 (``push`` through ``signoff sim``, one corner a run)
     - 47.0 MHz/V at tt, 32.5 at ss, 21.5 at ff, 49.3 at ss_hot
     - the tail current followed the output device's V_DS against a
       reference drain fixed at 0.33 V
     - kept (section 7.2)

7.1 Splitting the cause
-----------------------

The pushing at ss was split by scratch runs of the whole VCO outside CI
(``build/tail_push/split``). Each run holds the low band at vtune 0.6 V,
1.15 V for 420 ns (start-up included) and then 1.14 V for 320 ns, with the
push bench's fixed 2 ps step. The frequency is the settled frequency of the
last 100 periods of each hold (``measure_split.tcl``). Every MOS carries
pre_layout=0, and the tree was the one of the last commit.

.. list-table:: The table below gives the split runs at ss, low band.
   :header-rows: 1

   * - Run
     - f at 1.15 V (GHz)
     - f at 1.14 V (GHz)
     - Slope (MHz/V)
     - Tail current (mA)
   * - As built (``split_base``)
     - 2.566854
     - 2.568153
     - −129.9
     - 2.505 and 2.488
   * - Tail replaced by an ideal 2.31 mA source (``split_a``)
     - 2.588333
     - 2.587951
     - +38.3
     - 2.310
   * - Buffers fed from a fixed 1.14 V (``split_b``)
     - 2.566849
     - 2.568070
     - −122.1
     - 2.507 and 2.490
   * - Tail with drain tracking, first cut (``split_c1``)
     - 2.557994
     - 2.557991
     - +0.3
     - 2.605 and 2.599

The tail's share is about −168 MHz/V and the buffers' share about
−8 MHz/V. What is left with the current held is +38 MHz/V, a frequency
that rises with the supply. Its source was not split further. The high
band pushes more than the low band in every later run, which points at the
open band switch, whose nodes are biased from vdd. The buffers' share has
the opposite sign to the rest, so it was left alone.

Two figures of the review did not hold on this netlist. In oscillation at
ss the tail node does not sit at 85 to 93 mV but swings between 185 and
313 mV about a mean of 242 to 250 mV. The 85 mV is the operating point
without oscillation. The current still rose 0.7% per 10 mV of supply
there, so the cause is the output conductance of the 1 µm output device
against a reference whose drain sat at a fixed 0.33 V, rather than the
weak-inversion knee.

7.2 Tail with drain tracking
----------------------------

The reference drain now follows the tail node. A diode (xmb) fed with
about 5 µA sits on the tail node, and a follower of the same current
density (xmc) carries iref down to the reference drain, so the reference
and output devices see the same V_DS and the 1:50 ratio holds whatever the
tail voltage does. With EN low the tail node rises to about 0.7 V, so the
diode is switched onto a 16 kΩ rppd, which holds the reference drain at 40
to 80 mV until EN is asserted. The ratio moved from 1:52 to 1:50 because the
reference no longer works at a higher V_DS than the output, and both now
have 10 µm fingers.

.. list-table:: The table below lists the attempts at the fixed tail.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - Tracking with the bias mirror xmi at 4 µm
     - reference drain 37 mV above the tail, current still 1.7% per
       10 mV at ss (DC sweep of vdd with the pair and coil as load)
     - xmb ran at about 3 times the current density of xmc
     - xmi at 2 µm, offset −4 mV
   * - Tracking, 1.35 pF on the iref node (``tailloop`` with the real pair)
     - 53.4 degrees at tt, 59.8 at ss
     - the cascoded iref node raises the DC loop gain from 22 to 50 dB at tt
     - second 30 × 30 µm MIM unit, 2.7 pF
   * - Follower load split, 25 µA with EN low and 100 µA with EN high
     - idle 95 µA at ss, but the tail on in 6.7 to 7.3 ns at ss
     - the follower starts weak at the EN edge
     - reverted
   * - Follower load halved (40 µm), pass switch 60 µm
     - idle 146 µA and the tail on in 4.67 ns at ss, but 54.3 degrees at tt
       and 57.3 at ss_hot
     - lower follower gm moves the bias pole down
     - reverted
   * - Follower load halved with 4.05 pF (three units)
     - 62.4 degrees at tt, on in 5.11 ns at ss
     - slower loop, and the margin at tt is thin
     - reverted
   * - Follower load halved with 5.4 pF (four units)
     - 67.7 degrees at tt, on in 5.54 ns at ss
     - the loop has not settled by the end of the enable window
     - reverted
   * - EN-low rest at 26 kΩ in place of 16 kΩ
     - on in 4.93 ns (40 µm switch), idle 214 µA at ss
     - less start-up overshoot of the bias
     - kept at 16 kΩ
   * - Kept: 80 µm follower load, 2.7 pF, 60 µm pass switch, 16 kΩ rest
     - on in 4.03 ns at ss, 2.570 mA, phase margin 66.0 to 72.1 degrees
     - none
     - none

The tracking mirror holds its current from 80 to 300 mV of tail voltage at
ss (2.61, 2.59 and 2.61 mA at 80, 100 and 300 mV, ``make block BLOCK=tail
CORNER=ss``). Above about 0.5 V at ss the PMOS that feeds xmb runs out of
headroom and the current rises 6%, which the VCO never reaches at ss.

The operating point without oscillation now leaves the tail node at 62 mV
at ss (``tailloop`` at ss), below the 80 mV that the plan gave the first
tail. The plan asked for 80 mV to keep the output device saturated. The
tracking reference makes that unnecessary, and in oscillation the node
stays at 165 mV or more. Holding 80 mV without oscillation would need a
1:42 ratio (2.12 mA, DC sweep), which costs about 20% of the current at tt
and moves the ss frequencies up by about 40 MHz. That choice is left open.

7.3 Pushing figures
-------------------

The push bench was run unchanged through ``signoff sim signoff/laitune.toml
push --corner C --out build/tail_push/push_C_final``. Other blocks (the
varactor, the band switch and the wire loads) changed in the tree between
the first and the final runs, so the frequencies differ between them.

.. list-table:: The table below gives the pushing with the kept tail.
   :header-rows: 1

   * - Corner
     - Worst (MHz/V)
     - Low band (MHz/V)
     - High band (MHz/V)
   * - tt
     - 47.0
     - 33.9
     - 47.0
   * - ss
     - 32.5
     - 17.1
     - 32.5
   * - ff
     - 21.5
     - 21.5
     - 17.8
   * - ss_hot
     - 49.3
     - 27.6
     - 49.3

Every slope is now positive at tt, ss and ss_hot, a frequency that rises
with the supply. At ff the slopes are negative (−10.5 to −21.5 MHz/V). An
earlier run with the first kept tail (1.35 pF and a 40 µm pass switch) gave
52.4 MHz/V at tt and 36.0 at ss.

7.4 Idle current
----------------

The idle bench (``bench/idle.sp``, ``make idle``) runs the whole VCO with
EN low for 2 µs and takes the supply current from the transient. The
current of the last two 200 ns windows must agree within 1%. The figure
includes the 50 µA reference, which the fixture draws from vdd.

.. list-table:: The table below gives the supply current with EN low.
   :header-rows: 1

   * - Corner
     - Idle current (µA)
   * - tt
     - 225.9
   * - ss
     - 235.5
   * - ff
     - 254.9
   * - ss_hot
     - 230.4

The first tail drew 159 µA at ss with EN low (operating point of the push
bench, not a transient). The tracking tail draws more, because with EN low
the reference drain rests at 40 to 80 mV, in the knee, so the bias and with
it the 80 µm follower load sit higher. The attempts to lower it (section 7.2)
reached 95 to 146 µA at ss, but each cost either the 5 ns turn-on at ss or
the phase margin at tt, so none was kept. The reduction is not done.

The table above comes from the schematic core. With ``bench/datasheet.toml``
moved to the extracted core (commit 9dd0056), ``make idle`` read 225.9 /
235.5 / 254.7 / 230.4 µA at tt / ss / ff / ss_hot, within 0.2 µA of it.

7.5 Dynamic pushing
-------------------

The ripple bench (``bench/ripple.sp``, ``make ripple``) holds the low band
at vtune 0.6 V and adds a 20 mV peak sine to the supply from 400 ns on,
centred 20 mV inside the supply range (1.16 V at ss, 1.20 V at tt). The fit
starts 200 ns later and holds whole ripple periods, at least two and at
least 400 ns. The period-by-period frequency from the rising zero
crossings of the tank voltage and the supply at the middle of each period
are both fitted with a sine at the ripple frequency plus a linear drift
(``ripple_pushing`` in ``meas/``). The phase is positive where the frequency
lags the supply. The runs were made through ``signoff sim
bench/datasheet.toml ripple --corner C --at ripple_hz=1e6,5e6,20e6 -j 2
--out build/tail_push/ripple_C`` with the kept tail.

.. list-table:: The table below gives the dynamic pushing, low band.
   :header-rows: 1

   * - Ripple
     - ss (MHz/V)
     - ss phase (deg)
     - tt (MHz/V)
     - tt phase (deg)
   * - 1 MHz
     - 47.6
     - −48.5
     - 49.4
     - −50.4
   * - 5 MHz
     - 137.8
     - 7.7
     - 130.3
     - 12.7
   * - 20 MHz
     - 180.8
     - 97.1
     - 148.2
     - 102.6

The dynamic pushing is 3 to 10 times the settled figure (17.1 MHz/V at ss
and 33.9 at tt in the low band), as the review expected from the varactor
gates following the tank common mode. No circuit change was tried for it,
because the varactor is not part of this work.

On the extracted core (``bench/datasheet.toml`` of commit 9dd0056, same
command into ``build/ripple/C``) the low band read 48.1 / 123.3 / 154.6
MHz/V at ss (phase −47.4 / 8.1 / 86.0°) and 48.6 / 111.5 / 135.0 MHz/V at
tt (−44.1 / 14.8 / 92.5°) at 1 / 5 / 20 MHz, up to 26 MHz/V under the
schematic figures above.

7.6 Other checks with the kept tail
-----------------------------------

.. list-table:: The table below gives the tail block bench (``make block BLOCK=tail``).
   :header-rows: 1

   * - Corner
     - On time (ns)
     - Current (mA)
     - Tail node, no oscillation (mV)
     - Off leakage (µA)
   * - tt
     - 2.96
     - 2.596
     - 276
     - 1.5
   * - ss
     - 4.03
     - 2.570
     - 62
     - 0.005
   * - ff
     - 2.82
     - 2.736
     - 483
     - 44.8
   * - ss_hot
     - 3.23
     - 2.584
     - 279
     - 4.6

The block bench now loads the enable copy with the real pair, its tank
nodes joined, so the tail node rises while EN is low as in the VCO. The
off leakage at ff is that of the unchanged 2000 µm output device at 85 °C
with 1.26 V across it.

.. list-table:: The table below gives the tail loop bench with the real pair as load.
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Unity gain (MHz)
     - Tail node (mV)
   * - tt
     - 66.0
     - 19.8
     - 277
   * - ss
     - 69.1
     - 15.7
     - 62
   * - ff
     - 72.1
     - 15.8
     - 483
   * - ss_hot
     - 68.5
     - 15.4
     - 279

The old tail in the new loop bench gave 61.3 degrees at ss and 61.7 at tt.
The sim bench with the kept tail gave 7.80 ns start-up, 110.2% clock swing
and 3.34 mA at ss, and 7.67 ns, 106.4% and 3.41 mA at tt.

8. Crossing corners
===================

``make crossings`` runs the short benches of every block at seven corners
that no locked corner visits, with the drawn core in the VCO benches and
the children's schematics in the block benches (``bench/crossings.toml``).
The locked rows apply there too, and the configuration adds its own rows
for the tank amplitude, the tail loop, the tail turn-on, the buffer swing
and the band switch. The table below gives the run of the final design
(``build/crossings/blocks``, outside CI).

.. list-table:: The table below gives the crossing results.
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

Every own row and every locked row that these benches print was met. Two
benches gave no figure in that run, and both are listed rather than
passed:

- ``startup`` read the varactor gates by their schematic names, which the
  extracted core does not have ("no such vector"). The deck now reads them
  through probes tied to both names (section 5), and the startup bench
  passes at the four locked corners on the extracted core, but it was not
  rerun at the crossings.
- The row on the open switch's oxide voltage named a figure that the block
  bench does not print. It now names ``vox_off_v``, which the same run
  printed at 0.850 to 0.918 V, under the kit's 1.65 V.

The varactor's C-V bench has no supply, which the sign-off refuses at
corners that set one, so the varactor is seen at the crossings through the
VCO benches only.

Tuning is expected to be steepest at ff with cap bcs, −40 °C and 1.14 V
(ff_steep). Both tune benches first ran there on the extracted core with the
200 ns and 160 ns holds and stopped on the settling rule (0.525 and
0.526 MHz between windows), the failure that moved the holds to 240 ns and
200 ns. Rerun with the new holds (``build/crossings/steep2``), the high band
gave 517.9 MHz/V peak KVCO (2.353 to 2.616 GHz, amplitude at least 0.790 V)
and the low band 466.1 MHz/V (2.243 to 2.475 GHz, amplitude at least
0.755 V), within the 700 MHz/V limit, and every locked row that the tune
benches print was met there.

9. Band switch and gate oxide
=============================

The open switch nodes sat at vdd and carried most of their tank side's
swing while the switch gate sat at 0 V, so V_DG reached 1.71 V at ss_hot in
the high band (DR-13). They are now biased at 0.555 vdd (0.63 to 0.70 V)
from an rppd divider of 39 kΩ and 49 kΩ that the second decode inverter
feeds, so it draws 13.6 µA in the high band and nothing in the low band.
The switch stays off with V_GS near −0.67 V.

The table below gives the band-switch block bench at tt before and after
(``make block BLOCK=band_switch``, schematic).

.. list-table:: The table below compares the band switch with the nodes at vdd and at 0.555 vdd.
   :header-rows: 1

   * - Figure
     - Nodes at vdd
     - Nodes at 0.555 vdd
   * - Off capacitance (pF)
     - 0.036
     - 0.040
   * - Band step (pF)
     -
     - 0.342
   * - Q closed
     -
     - 50.8
   * - Peak oxide voltage, open (V)
     - 1.427
     - 0.885

The oxide bench (``bench/oxide.sp``) runs four 250 ns transients from the
EN edge, each band with vtune at 1.1 V and then 0.1 V, and both bands with
vtune at the supply. It prints the largest \|V_GS\| or \|V_GD\| of the varactor,
the band switch and both pairs. On the schematic (``signoff sim ... oxide``,
one corner a run) the varactor set the figure at every corner, in steady
state at vtune 1.1 V in the high band.

.. list-table:: The table below gives the oxide figures on the schematic.
   :header-rows: 1

   * - Corner
     - oxide_peak_v (V)
     - oxide_rail_v (V)
   * - tt
     - 1.543
     - 1.644
   * - ss
     - 1.569
     - 1.610
   * - ff
     - 1.513
     - 1.674
   * - ss_hot
     - 1.574
     - 1.736

With vtune at the supply the varactor passes the kit's 1.65 V at ff and
ss_hot, so a loop must keep vtune at or below about 1.15 V. The open switch
peaks at 1.05 to 1.12 V, the closed one at 1.43 to 1.50 V (gate at vdd,
nodes dipping below vss at the EN edge), and the pairs at 1.10 V or less.

10. Drawn core
==============

The core is drawn by ``layout/laitune_core.tcl`` from the kit's Magic
generators, with sizes read from ``ip/``. The pairs are common-centroid
with dummies, the mirror has one reference finger per output row, the
varactor is 2 µm fingers with gate contacts at both ends in its own n-well
at vtune, and the tank lines are 10 µm of TopMetal2.

10.1 Device count and run time
------------------------------

One 8-finger NMOS extracted as 8 devices, and the whole core as 1714
devices (1685 MOS fingers). ``layout/reduce.tcl`` merges fingers whose
model, length, finger width and four nets agree into one instance, which
gives 31 MOS (the schematic's 29 and two dummy groups), keeps every coupling
capacitor and adds the route resistors. The table below gives the CPU time
of ``core_osc`` cut to 20 ns at tt on one thread.

.. list-table:: The table below compares the netlists of the core.
   :header-rows: 1

   * - Netlist
     - MOS
     - CPU (s)
   * - Schematic
     - about 30
     - 4.8
   * - Reduced extraction
     - 31
     - 6.9
   * - Magic's flat extraction
     - 1685
     - 132.7

10.2 Plate capacitance
----------------------

``signoff extract`` on one 30 × 30 µm cap_cmim in a scratch configuration
gave 10.38 fF from the bottom plate and 4.24 fF from the top plate to
substrate, and 2.14 fF of fringe between the plates. The sign-off's
extraction carries the plate capacitance (DR-16), so the plate estimates
left ``laitune_vco`` with the drawn core.

10.3 Fixed capacitance
----------------------

The first drawing carried 520 fF from each varactor gate to vtune and
103 fF between the tank lines. A varactor row extracted alone showed
318 fF of the 520 fF in the generator's own fingers, which is the fringe
that pre_layout=0 leaves to the extraction (a scratch deck gave 365 fF per
side between pre_layout=1 and 0 at V_GS = 0). The rest came from the
drawing and was cut as listed below.

.. list-table:: The table below lists the layout attempts.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - Two 0.6 µm Metal2 bands per varactor finger, 0.27 µm from the gate
       rows
     - 121 fF of the gate-to-vtune capacitance
     - source and drain are both vtune, yet each had its own band
     - one centred 0.4 µm band, 0.82 µm from the gate rows
   * - One channel per varactor row
     - 8 gate and 7 vtune buses per bank
     - two rows can share a channel
     - 4 and 4, gate to vtune 420 fF in all
   * - Pair bands at the finger ends
     - 14 fF between the tank lines from Metal2 gate rows
     - bands 0.27 µm from the gate rows
     - bands inset 0.4 µm
   * - TopMetal1 tank buses 3 µm further apart
     - tank to tank 91 fF against 89, area 76268 µm²
     - the longer drops ran beside the other bus
     - reverted
   * - Centre column widened to 122 µm for the fixed MIM
     - 75218 µm²
     - the fixed MIM overlapped the NMOS dummy
     - the fixed MIM left the design (section 6), column back to 112 µm,
       72690 µm²

The table below gives Magic's extraction of the main nets of the final
drawing before the fixed MIM left (fF).

.. list-table:: The table below gives the extracted capacitance per net.
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - tank_p, tank_n
     - 439, 437
     - vss 153, vdd 109, the other tank line 89, gate 40, tail 40
   * - gate_p, gate_n
     - 506
     - vtune 420, vss 46, tank 40
   * - tail
     - 522
     - vss 224, tail gate 178, each tank line 40

Most of the 153 fF from each tank line to substrate comes from the MIM
bottom plates (about 94 fF), which face the tank to keep that capacitance
off the gates.

10.4 Route resistance
---------------------

Magic's resistance extraction of the core gave about 24,000 resistors, so
the cell is extracted with capacitance only and the reduction puts the
route resistance computed from the drawn geometry in series (typical
sheet resistance): 0.158 Ω on each tank line, 0.849 Ω on vdd, 0.342 Ω on
vss and 0.298 Ω from the NMOS pair sources to the mirror.

10.5 Drawing failures
---------------------

The list below holds the failures met while drawing, each with its fix.

- Procedures named ``drop``, ``port`` and ``split`` shadowed Magic and Tcl
  commands. A MIM array came out as one unit and the generators lost their
  labels without an error. They were renamed.
- A stale ``.mag`` in the run folder was loaded under the new drawing.
  ``make layout`` now empties ``build/layout`` first.
- LVS: a 1 µm inverter's drain strap reached its neighbour's strap, two
  inverters past the end of the centre buses floated, the dummy sources
  floated, and a resistor ring tie crossed the core to the wrong vss bus.
  Each was redrawn.
- DRC: pSD.i and pSD.j with gate contacts at one end only, M2.e and M2.b
  beside the bands, TM1.b, NW.b and TM2.b at bus ends. Gate contacts now
  sit at both ends of every device and the bands and ends were moved.
- LVS reported resistors without EXTBlock. ``layout/extblock.tcl`` adds
  layer 111/0 over every rppd.
- ``signoff extract`` refuses while ``extracted`` names a missing or stale
  file, so ``make extract`` clears it through ``-D reduced=``.
- The project's own kit-rule script found four Metal2 pairs at 0.22 µm
  beside a 0.6 µm band that the kit's deck passes. The band is 0.54 µm now.
- Magic's ``plot pnm`` drew almost nothing of this kit's layers, so the
  picture comes from KLayout (``layout/plot.py``).

11. Simulator settings tried
============================

Two scratch runs of the sim bench at tt, outside CI, tested whether the
transient benches could be made cheaper (``build/lead/tau``).

.. list-table:: The table below lists the settings tried.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - reltol 1e-3 in place of 1e-4
     - 46 s against 85 s, but the settled frequency 2.6 MHz lower
     - the looser truncation error shifts the frequency
     - kept at 1e-4
   * - Gate bias 2.6 kΩ against 5.2 kΩ after the EN edge
     - settled to 0.1 MHz by 250 ns against more than 350 ns, but the same
       decay after a 0.1 V vtune step (about 50 against 60 ns)
     - after a tune step the vtune pin's 10 kΩ sets the decay
     - the holds after tune steps stay, the gate bias went to 2.25 kΩ for
       the reasons in section 3

12. Hold check
==============

The settling rule compares two windows about 21 ns apart, against a 40 to
70 ns recovery after each tune step, so a point can pass with a residual
drift. ``tune_hi`` at ss was run once with every hold doubled (first point
700 ns, coarse points 480 ns, fine points 400 ns) on the extracted core
(``build/lead/holds``, outside CI) and compared with the CI run of the same
netlist. The top moved by +0.03 MHz (2.7209 against 2.72087 GHz), the
bottom by −0.03 MHz (2.4263 against 2.42633 GHz), the peak KVCO by
+2.8 MHz/V (492.9 against 490.2 MHz/V) and the least amplitude by less
than 0.1 mV. The holds leave far less than the margins of any row.


13. Run time of CI
==================

The CI run of the drawn core (commit 0e22d44) spent 20,537 s in 65 ngspice
runs (5.70 CPU-hours) against the 3 CPU-hours that a 2-core machine can
afford. The 8 tune runs took 1161 to 1368 s each, the 4 push runs 739 to
762 s, the 24 overlap runs about 200 s and the 4 oxide runs 228 to 256 s.

Where the time goes
-------------------

Scratch runs of the VCO at tt, high band, vtune 0.1 V, 300 ns from the EN
edge, on the CI run's netlist (``build/speed``, outside CI), one ngspice
each:

- Device evaluation took 88% of the time (``rusage``: 12.0 s of 13.8 s
  for the first 60 ns), so the time follows the count of Newton iterations
  and of devices.
- Without the two buffers (their input replaced by 20 fF, trapezoidal at
  5 ps) the run took 32.9 s against 62.5 s: the buffers are about half of
  the device load.
- With the 16 rppd resistors as ideal resistors it took 52.6 s against
  62.5 s.

.. list-table:: The table below gives the integration settings tried on
   that run; the reference is gear at a fixed 1 ps.
   :header-rows: 1

   * - Setting
     - CPU time (s)
     - Newton iterations
     - Frequency at 295 ns against the reference (MHz)
     - Peak differential voltage after 250 ns (V)
   * - gear, 1 ps
     - 205.6
     - 895,602
     - 0 (2659.266)
     - 0.8815
   * - gear, 2 ps
     - 101.3
     - 449,910
     - −0.67
     - 0.8814
   * - gear, 5 ps (CI until now)
     - 85.2
     - 381,497
     - −1.75
     - 0.8802
   * - trapezoidal, 5 ps
     - 62.5
     - 261,021
     - −1.06
     - 0.8812
   * - trapezoidal, 3 ps
     - 69.6
     - 306,339
     - −0.45
     - 0.8815
   * - trapezoidal, 10 ps
     - 74.9
     - 319,687
     - −0.73
     - 0.8807
   * - trapezoidal, 5 ps, reltol 1e-3
     - 41.7
     - 182,674
     - −2.90
     - not read

Trapezoidal integration reads closer to the reference than gear at the same
step for about two thirds of the iterations. At 3 ps it took 16 rejected
steps in a 500 ns run, so its step is nearly fixed; at 4 ps it took 4548
rejected steps and 417,136 iterations in 500 ns against 409,749 at 5 ps,
and read 0.04 MHz above 5 ps. The tune and overlap decks now run
trapezoidal at 4 ps and the push deck at 3 ps. The sim, startup, oxide and
core_osc decks, which read start-up edges and peaks, stay on gear.

Settling
--------

After a 0.1 V tune step (0.3 to 0.4 V, high band, tt) the frequency decayed
with one time constant of about 45 ns, which is the vtune pin's 10 kΩ
against the varactor's 4 to 5 pF. The fixture now has a sense drive
(``bench/fixture.sp``): behind the 10 kΩ the source senses the pin through
a 50 MHz low-pass and corrects it with a gain of 10. The DC current at the
pin is small, so the settled pin voltage is close to the source's either
way (see below).

.. list-table:: The table below gives the same step with and without the
   sense drive (scratch runs, trapezoidal at 5 ps).
   :header-rows: 1

   * - Drive
     - Deviation 16 ns after the step (MHz)
     - 79 ns after (MHz)
     - Deviation 145 ns after the EN edge (MHz)
   * - plain 10 kΩ
     - 34.9
     - 8.4
     - −2.9
   * - sense gain 4
     - 7.7
     - 0.89
     - −0.68
   * - sense gain 10
     - 4.5
     - 0.59
     - −0.53

What is left after the pin settles is the varactor gates' own recovery
through the 2.25 kΩ bias (about 30 ns). At vtune 0.1 V the sense drive
held the pin's mean at 0.1001 V against 0.1017 V with the plain source
(0.17 µA out of the pin), and the frequency read 0.4 MHz higher. The benches
that read start-up, peaks or ripple (sim, startup, oxide, ripple, idle)
keep the plain source (tune_sense_gain = 0).

Failures on the way
-------------------

.. list-table:: The table below lists them.
   :header-rows: 1

   * - Attempt
     - Failure
     - Cause
     - Fix
   * - sense drive written as ``v = {1 + tune_sense_gain}*v(vtune_src) -
       {tune_sense_gain}*v(tune_sense)``
     - overlap at tt read 85.97 MHz against 108.94 MHz in CI, and the oxide
       bench at gain 0 read the varactor at 1.402 V against 1.503 V
     - ngspice does not take braces inside a B-source expression: a
       three-line deck with ``v = {1 + g}*v(a) - {g}*v(s)`` gave 0 V
       where 11*0.1 − 10*0.2 = −0.9 V was due
     - the expression is quoted and names the parameter without braces;
       the oxide bench then read 1.5145 V at tt, as in CI
   * - ``make oxide-rail`` as a plain ``signoff sim`` call
     - the target exited 1 after printing oxide_rail_v = 1.7071 V at ss_hot
     - the sign-off reports the oxide row as not measured when the deck
       prints the rail figure in place of the row's
     - the target keeps the sign-off's log and passes only when the rail
       figure was printed

Other cuts
----------

- The reduced extraction leaves out the two dummy groups whose four
  terminals sit on one net (X6 on vdd, X410 on vss, 8 fingers each); they
  carry no current and their capacitances join the net to itself. The
  oxide bench read the same 1.5145 V at tt with and without them.
- The oxide bench's runs with vtune at the supply carry no row. They left
  CI for ``make oxide-rail``; their figures are those of the CI run of
  commit 0e22d44, and ``make oxide-rail CORNER=ss_hot`` read 1.707 V
  again after the change.

.. list-table:: The table below gives the new holds and the largest
   difference between the two settling windows that scratch runs read at
   them (``signoff sim``, ``build/speed/runs``, outside CI).
   :header-rows: 1

   * - Bench
     - Holds before (ns)
     - Holds now (ns)
     - Largest window difference (MHz, allowed)
   * - tune_lo, tune_hi
     - first 350, coarse 240, fine 200
     - first 220, coarse 140, fine 100
     - tune_hi at ss: 0.062 coarse, 0.072 fine (0.5)
   * - overlap
     - 350, 200, 250
     - 200, 200, 160
     - tt and ss: 0.091 (0.5)
   * - push
     - b 450, a 450, f 320, b 250
     - b 280, a 280, f 220, b 200
     - tt and ss: at most 0.003 at a and f (0.05), 0.009 at b (0.5)

Result in CI
------------

``.ci/run`` on a clean clone of commit 4aaef3a (empty HOME, 8 cores) took
1311 s for ``make test`` against 2981 s before. The ngspice runs added up
to 8,560 s over 65 runs (2.38 CPU-hours against 5.70), the longest
tune_lo at tt with 416 s.

.. list-table:: The table below splits the sum by bench.
   :header-rows: 1

   * - Bench
     - Runs
     - Sum (s)
   * - overlap (4 corners and 20 mismatch samples at ff)
     - 24
     - 2434
   * - tune_lo
     - 4
     - 1626
   * - tune_hi
     - 4
     - 1595
   * - push
     - 4
     - 1311
   * - oxide
     - 4
     - 427
   * - sim
     - 4
     - 363
   * - buffer_feedback_tap fault
     - 5
     - 336
   * - startup
     - 4
     - 262
   * - core_osc
     - 3
     - 202
   * - bufloop, tailloop, layout fault
     - 9
     - 4

Every row held at every corner. Against the CI run of commit 0e22d44 the
band edges moved by +1.1 to +2.8 MHz (gear at 5 ps had read low), the
overlap by at most +0.4 MHz (least mismatch sample 70.3 against
69.9 MHz), peak KVCO by −6.9 to +1.6 MHz/V, the amplitudes by at most
+1.1 mV, and pushing from 30.1 / 24.1 / 18.0 / 34.3 to 28.6 / 23.2 / 19.1 /
32.2 MHz/V at tt / ss / ff / ss_hot (3 ps trapezoidal against 2 ps gear,
and shorter holds). The sim and startup figures, whose decks keep gear and
the plain source, moved by less than 0.01%.

Checks added at review
----------------------

A reading of the change as a design review found three places where a
bench could print a figure that the circuit did not make. Each now fails or
shows it:

- The oxide bench reads the varactor gates, the switch and the tail through
  probe nodes tied to both the schematic and the extracted net names. Were
  both names missing (a renamed net), the probe would sit on stubs and read
  a flat line, and the peak would be that of the wells and rails alone.
  The deck now requires each gate to swing by 0.1 V, the tail by 50 mV, the
  switch gate to reach half of vdd in the low band and the open switch
  nodes a quarter of vdd in the high band, and prints no figure otherwise.
  At tt the probes read gate swings of 0.90 and 0.96 V, tail swings of 0.64
  and 0.67 V, the switch gate at 1.22 V and the open nodes at 0.99 V. A
  scratch copy with one gate probe renamed (``build/speed/oxbad``) printed
  "2 probe checks read no signal" and no figure.
- The startup post script requires the same 0.1 V gate movement before it
  takes the gate-oxide peak (tcltest case meas-9.24).
- With the sense drive the vtune pin sits at the source, so a current into
  the pin would no longer shift the tuning curve as the plain 10 kΩ does.
  The tune benches now write the drive and pin voltages, and print
  ``pin_drop_mv``, the largest mean drop across the 10 kΩ over the last
  20 ns of each hold, which is the offset that a plain source would have
  left (tcltest cases meas-10.21 and meas-10.22).

``signoff sim signoff/laitune.toml tune_lo --corner tt`` (``build/speed/runs/tl2``)
then printed ``pin_drop_mv`` = 1.13, about 0.5 MHz at 450 MHz/V, and every
other figure as in the CI run of commit 4aaef3a.

The whole CI ran again after these checks, on a clean clone of commit
89ef3d4: ``make test`` took 1301 s, the ngspice runs 8,454 s over 65 runs
(2.35 CPU-hours, the longest tune_lo at tt with 402 s). Every figure read as
in the run of 4aaef3a. The tune benches printed ``pin_drop_mv`` of 1.13 /
0.70 / 2.76 / 1.17 in the low band and 2.32 / 1.70 / 2.79 / 2.24 in the high
band at tt / ss / ff / ss_hot, and the oxide probes read gate swings of at
least 0.81 V, tail swings of at least 0.53 V, the switch gate at 1.17 V or
more and the open nodes at 0.99 V or more.

14. Tank model
==============

The tank model (``model/laitune_tank.va``, compiled by OpenVAF inside the
``model`` bench) holds the coil exactly as ``laitune_coil``, an odd
polynomial I-V of the core to the ninth power, and an odd polynomial charge
to the fifth power with its slope in vtune. The charge covers everything on
the tank besides the coil: the drawn core (pairs, varactor bank, band
switch and their wiring, measured together because the extraction is one
netlist), the buffer inputs and the estimated wire loads of ``laitune_vco``.
Both polynomials come from one sine drive of the VCO without its coil, the
tank replaced by a test source whose common mode only the core holds, as in
``core_iv``. The in-phase part of the drive current gives the I-V and the
quadrature part the charge. The DC I-V of ``core_iv`` still gives the
small-signal conductance for the start-up ratio and the first drive
amplitude. The bench compares the model with the transistor VCO at vtune
1.1 and 0.45 V in the low band and 0.1 and 0.45 V in the high band (the band
edges and the KVCO peak).

The drive settles in a few nanoseconds once its operating point holds the
common mode that a short first run reads (``.ic``). Without it the varactor
gates recover from the common-mode step with their 30 ns time constant. In
a scratch run at tt, high band, vtune 0.1 V, 0.88 V and 2.659 GHz, the
quadrature capacitance read 1.6733 pF 5 ns after the start with the
``.ic`` and 1.6726 pF after 140 ns without it, and a 3 ps step read within
0.05% of 2 ps.

.. list-table:: The table below lists the model attempts, all at tt unless named.
   :header-rows: 1

   * - Attempt
     - Largest error
     - Cause and fix
   * - DC I-V of ``core_iv`` as the core (odd to the 15th power within
       ±1 V, rms error 16 µA), a linear loss term for what the drive's
       fundamental shows beyond it, charge to the third power
     - 1.33% (high band, 0.1 V); 0.28 / 0.31 / 0.73% at the other points
     - The model's tank voltage held 3.2% third harmonic where the
       transistors' held 6.8%, and it ran high. The DC curve of a
       limiter misses what the core does at 2.7 GHz. The I-V is now the
       in-phase part of the drive current, fitted at the drive amplitude.
   * - Drive I-V, the model started from a 10 mV kick
     - none at ss: the model died out
     - Fitted at 0.9 V, the polynomial gave −0.9 mS at the origin against
       the coil's 3.7 mS, so it could not start. The model now starts at
       the drive amplitude. Holding that kick in the operating point put
       0.26 A of DC through the coil and stopped the run at 26 ps, so the
       model starts with ``uic``.
   * - Each drive at the model's amplitude from the drive before, stopped
       within 1.5% in amplitude and 0.5% in frequency
     - 1.19% (high band, 0.1 V); ss 0.64%, ff 0.30%, ss_hot 0.34%
     - The iteration closed on its own amplitude by about 40% a step and
       stopped at 0.835 V, where the transistors swing 0.881 V. Run to
       0.5% it settled at 0.858 V and 2.6733 GHz (0.55%). The model's own
       amplitude lies a few percent under the tank's, so the drive
       amplitude is now the secant root of the drive's fundamental
       conductance against the coil's loss, the sine that holds itself on
       the tank.
   * - Drive amplitude from the secant of the drive's fundamental
       conductance against the coil's loss at the model's frequency,
       within 1% of the coil's conductance and 0.1% in frequency
     - 0.08% at tt and 0.14% at ss with 8 ns of drive settling (scratch
       runs); 0.238 / 0.279 / 0.143 / 0.259% at tt / ss / ff / ss_hot
       with 5 ns (``make pn-estimate``)
     - Kept. The model's own amplitude lies within 1.6% of the
       transistors'. Cutting the settling from 8 to 5 ns saved about 20 s
       of the 230 s that a corner took and cost about 0.1% of agreement.

A corner of the model bench takes about 207 s of one core, 134 s of it in
the two transistor runs (120 + 180 ns in the low band, 180 + 180 ns in the
high band, trapezoidal at 4 ps), and the rest in 20 to 28 drives of about
3 s and as many model runs of under a second. The holds were checked on
the transistor runs at tt and ss: the two 50-cycle windows agreed within
0.23 MHz at the end of every hold, and within 0.46 MHz 20 ns earlier at
tt, low band, 0.45 V, the slowest point.

The model's KVCO, the difference of two model runs 50 mV apart, reads 10
to 20% above the tune benches' local slope (583 against 504 MHz/V at tt,
high band, 0.45 V). The drive at the second vtune leaves the varactor
gates a few millivolts from their settled bias after 5 ns, which is a
fifth of a 50 mV step. The figure only converts the excluded gate-bias and
tune-line noise terms, which therefore err high by up to 1.6 dB, so it was
left.

Review of the model code
------------------------

Two least-squares solvers stood in the measurement code: a Gaussian
elimination on the normal equations in ``sine_fit`` and a QR by modified
Gram-Schmidt in the model fit. The QR solver now lives in
``laitune::meas`` as ``least_squares`` and both use it, and
``laitune::model`` re-exports it. All
tcltest cases passed after the move (``tclsh tests/all.tcl``: 211 passed,
0 failed). The model bench gained two guards: it fails when the model does
not oscillate at the KVCO step point (a zero frequency would have read as a
huge KVCO and a wrong estimate), and when the transistor VCO's peak
differential voltage over the last 20 ns of a hold is below 0.05 V (solver
noise on a dead tank can still cross zero and give a frequency). The
guarded bench was run with ``make model-fit CORNER=ff`` only, after
``make layout extract``; it printed ``freq_error_pct`` 0.143153 and
``pn_1mhz_dbc_hz`` −119.808, the figures of the CI run of commit b582b0d.

Planted fault
-------------

The model measures every block on the tank under its drive, so a slip
inside the core, the buffers or the wire loads moves the model and the
transistors together and leaves the agreement. The coil is the block that
the model takes as written, and the fault ``coil_series_resistance``
(``tests/faults/coil_series_resistance.patch``) gives each 1 nH half the
series resistance of the whole 2 nH at a Q of 10. On a patched copy at tt
(``signoff sim ... model --corner tt``, outside CI) the transistor
amplitude fell to 0.52 to 0.68 V, the varactors' large-signal capacitance
with it, and the transistors ran 1.05 to 3.79% above the model, so
``freq_error_pct`` read 3.79 against the 1% limit. The sign-off reruns the
row at the four corners with the patch.

CI with the model
-----------------

The whole CI ran on a clean clone of commit b582b0d with an empty HOME and
``../shared`` beside it: ``make test`` took 1394 s on 8 cores and both
configurations ended SIGNOFF PASS. ``freq_error_pct`` read 0.238 / 0.279 /
0.143 / 0.259% and ``pn_1mhz_dbc_hz`` −120.7 / −121.8 / −119.8 / −120.6
dBc/Hz at tt / ss / ff / ss_hot, as ``make pn-estimate`` had printed. With
the coil fault the row read 3.84 / 4.15 / 3.20 / 3.42%, so the fault was
caught at every corner. Every other figure, every post script's output and
the oxide bench's figures equalled those of the CI run of commit 89ef3d4.

That run printed 8,448 s of ngspice over 66 runs, because
``scripts/runtimes.tcl`` counted deck runs only and the model bench is a
command. The script now counts a command bench from ``command.log.cmd`` to
``command.log`` as well (tcltest cases runtimes-command and
runtimes-command-unfinished), and on that run's folders it reads 9,935 s
over 74 runs (2.76 CPU-hours): 773 s for the model bench at the four
corners and 714 s for its fault. That is within the 3 CPU-hours of the
budget, with 0.24 CPU-hours to spare.

The whole CI ran again on a clean clone of commit c0840d8 (the review
commit: the shared least-squares solver and the model-bench guards), with
an empty HOME and ``../shared`` beside it. Both configurations ended
SIGNOFF PASS, and every figure in both reports, the model bench's
figures at the four corners and the coil fault's (3.84 / 4.15 / 3.20 /
3.42%) equalled those of the run of b582b0d. ``make test`` took 3458 s,
and ``scripts/runtimes.tcl`` printed 24,722 s over 74 runs (6.87
CPU-hours, the longest tune_lo at ss_hot with 1199 s). No deck changed
between the two runs; every bench took 1.9 to 2.8 times as long (tune_lo
4506 s against 1626 s, push 2949 s against 1311 s, core_osc 389 s against
202 s), and ``signoff sim signoff/laitune_core.toml core_osc --corner tt``
run alone afterwards on the idle machine took 120.6 s against 123 to
133 s per corner in that CI and 67 s per corner in the run of b582b0d.
The machine ran about 1.8 times slower per core on that day, so the
figure measures the machine, not the benches. On a machine of that speed
the 3 CPU-hour budget is missed and a 2-core machine would need about
3.4 hours; the budget holds only on machines at least as fast as the one
that ran b582b0d (and the CI of the landing of issue 6, 1444 s).

15. Reduced extraction
======================

Magic writes every finger of the drawn core as its own MOS (1661 lines).
``layout/reduce.tcl`` merges the lines that share model, nets, l, w and
every other parameter into one card of one finger with m set to the count,
and adds the route resistors that ``layout/laitune_core.tcl`` writes to
``build/layout/laitune_core.routes``. ``make reference`` compares the
result with Magic's own netlist outside CI.

15.1 Merged devices
-------------------

A merged card is ``ng=1``, ``w`` the finger width, ``m`` the finger count,
and ad, as, pd and ps the totals divided by m. The kit's wrapper passes m
to the model as mult. A scratch deck (``build/reduce/exp/mtest.sp``) showed
one card with m=4 and four separate fingers of 5/0.35 µm at exactly the
same drain current (820.085 µA) and gate capacitance (60.83 fF), where one
instance with ng=4 and w=20 µm read 54.84 fF. The wrapper computes its own
ad, as, pd and ps whenever as is 0, which Magic writes on all but one
finger of each varactor bank and dummy group, so the reduction applies the
same rule to each line before summing.

The gate capacitance of every group was measured by ``tclsh
layout/gatecap.tcl build/extracted/laitune_core.spice REDUCED
build/reduce/gatecap`` (AC at 100 MHz, tt, vgs = vds = 0.6 V), on the
layout of commit c5eda3d without route lines. Every one of the 29 groups
equals its fingers to the printed digit. The table gives the largest
groups, with the earlier form of one instance with ng = N for comparison.

=============================================  ======  ==========  ========  ==========
Group (model, d g s)                           Count   Fingers fF  m-card    ng = N fF
=============================================  ======  ==========  ========  ==========
NMOS pair, 5/0.35 µm (each half)               38      577.85      577.85    504.00
PMOS pair, 5/0.13 µm (each half)               68      306.08      306.08    238.88
Varactor, 2/0.18 µm (each side)                480     1288.51     1288.51   1095.48
Varactor, 2/0.75 µm (each side)                62      759.67      759.67    735.09
Band switch, 2/0.13 µm                         100     244.33      244.33    165.53
Tail mirror output, 10/1 µm                    200     16758.9     16758.9   15963.7
Tail reference diode, 10/1 µm                  8       670.35      670.35    642.38
=============================================  ======  ==========  ========  ==========

The tcltest case reduce-gatecap-1 repeats this on a few fingers written as
Magic writes them (``tests/cases/reduce_gatecap.spice``) and fails above
0.5%.

Copies made with m share one mismatch draw. The kit's mismatch cards scale
the delvto and factuo sigmas by 1/sqrt(m·l·w), so a card with m = N draws
exactly what the schematic's one instance of w = N·w_f draws. Two hundred
seeds of ``mos_tt_mismatch`` (scratch folder ``build/reduce/mismatch``, a
38-finger 5/0.35 µm NMOS at vgs 0.5 V, vds 0.6 V) gave the spread of drain
current below. The three agree within the 5% statistical error of 200
samples. The l and w draws (2 and 4 nm) are also taken once for the card,
as for the schematic instance, where 38 independent fingers would average
them.

=======================================  ================
Form                                     σ(I_D) / I_D
=======================================  ================
38 independent fingers (Magic)           0.386%
One card, m = 38                         0.418%
Schematic, w = 190 µm, ng = 38           0.421%
=======================================  ================

15.2 Route resistance
---------------------

Each net is a star. A trunk runs from the pin where the net is a port, and
a branch runs to each group of devices. A branch adds its via arrays, its
bus (fed at one end and uniformly loaded, so a third of its resistance),
the drop stacks in parallel and the Via1 columns of the devices in
parallel. Cut counts follow the squares-grid rules of the kit's cifoutput
section (Via1 to Via4: 0.19 µm cuts at 0.22 µm space, 0.29 µm where the
area holds a 1.42 µm square; TopVia1: 0.42 at 0.42, border 0.1; TopVia2:
0.9 at 1.06, border 0.5). A count of the GDS with KLayout agreed with the
rule on the TopVia1 arrays (a 2 µm wide strip gives two columns, a
0.8 µm square one cut) and found every Via4 a single cut except the two
reference-capacitor arrays of nine.

The routes file holds one route a line as a Tcl list, described at the
head of ``layout/reduce.tcl``::

    NET OHMS {WHY}                      trunk from the pin of a port
    NET OHMS {WHY} SELECTOR ...         branch to the matching elements

A selector is a list of key=value words (model, a parameter as written in
the output, or a terminal: d g s b for MOS with d the first of the two
diffusion nets in sort order, t1 t2 t3 for other elements). An unparsed
line, a selector that matches nothing and an element in two branches of
one net stop the reduction. ``reduce::unrouted`` lists the nets of a
netlist that carry no resistance, and tcltest cases reduce-star-3 to
reduce-star-6 and reduce-real-1 use it.

The table gives the route resistance of each net on the layout of commit
8568d34 (``make layout``, file ``build/layout/laitune_core.routes``).

==================  ==============================  ========  ==================================
Net                 Branch                          Ω         Largest part
==================  ==============================  ========  ==================================
tank_p, tank_n      pin to the pair bus             0.015     TopMetal2 line
tank_p, tank_n      gm pairs                        1.13      40 drop stacks of one cut each
tank_p, tank_n      coupling capacitors             0.08      TopMetal2 line
tank_p, tank_n      band capacitor                  0.34      215 µm of TopMetal2 line
xband_node_p, _n    plate to the switch             16.7      one Via4 cut (9), TopVia1 (2.2)
tail                pair sources                    9.96      one Via4 cut to the spine
tail                mirror drains                   2.72      four buses, one Via4 cut each
vdd                 pin to the spine                14.1      one Via4 cut at the rail
vdd                 PMOS pair sources               9.76      one Via4 cut to the spine
vss                 pin to the spine                11.4      one Via4 cut at the rail
vss                 mirror sources                  2.75      four buses, one Via4 cut each
==================  ==============================  ========  ==================================

The single pair branch and the coupling figure of this table were later
found too low against Magic's own resistance extraction and were split
and reweighted (section 15.3), and the single Via4 cuts gave way to
arrays (section 18.1). The varactor nets (vtune between the p and n banks,
xvar_gate_p and xvar_gate_n) are written by the varactor sides through the ``route``
procedure of ``layout/laitune_core.tcl``, so reduce-real-1 stays a listed
miss until they are.

15.3 Reference run
------------------

``make reference`` simulates ``bench/reference.sp`` (80 ns from EN at tt,
low band, vtune 0.6 V) on the reduced netlist and on Magic's own netlist
with every finger kept and the same route resistors (``reduce.tcl
-fingers``). Magic's full resistance extraction gave about 24,000
resistors and was not simulated. Frequency and amplitude are read from
70 to 80 ns.

The table gives the figures of ``make reference`` on commit 8568d34
(folder ``build/reduce/reference``), with wall time including signoff's
LVS match of the netlist. The last row is the same bench on the reduced
netlist with the five former route lines (tank 0.146 Ω, vdd 0.824 Ω,
vss 0.332 Ω, tail 0.274 Ω, no vias), run by hand in
``build/reduce/oldroutes``.

==================================  ==========  ===========  ========
Netlist                             f (GHz)     Amp. (V)     Run (s)
==================================  ==========  ===========  ========
Reduced, new routes                 2.197797    0.65775      24
Fingers, new routes                 2.197798    0.65775      619
Reduced, the former five routes     2.180866    0.75449      19
==================================  ==========  ===========  ========

The reduced netlist equals the finger-by-finger one to 0.5 ppm in
frequency and to the printed digit in amplitude, 26 times faster.

On the final layout and routes (commit 7ff6f4f, ``make reference
REFERENCE=build/lead/reference4``) the reduced netlist read 2.2755 GHz and
0.68233 V in 22 s and the finger-by-finger one 2.2755 GHz and 0.6824 V in
610 s. The first such run (``build/lead/reference3``) read 2.2786 GHz and
0.69409 V on the fingers, because the new branch selectors on a drain or
source net compared the nets as Magic writes them, and Magic writes half
of the fingers with drain and source swapped, so those fingers stayed on
the trunk. The selectors now put an unmerged finger's diffusion nets in
the merge's order first (tcltest reduce-star-swap-1).

Magic's own resistance extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparison above shares the route resistors, so it checks the merge
and not the routes. Magic's full resistance extraction of the re-centred
core (``signoff extract`` of a scratch copy of ``laitune_core.toml`` with
``parasitics = "rc"``, 22 s, 25,247 resistors and 1597 MOS fingers) was
simulated with ``bench/reference.sp`` in place of the reduced netlist, in
a scratch worktree of commit 11ec6ba (before the varactor dummies,
``/work/h-ref``). It took 53.3 minutes of one core and read 2.2798 GHz and
0.6558 V, where the reduced netlist of the same layout read 2.2770 GHz
and 0.6984 V: 0.12% in frequency, but 6.5% in amplitude, past the 3% that
the comparison allows.

The cause was found by reducing Magic's network per net (a scratch script
that solves each net's resistor network with the pin grounded and the
current injected evenly into one group of device terminals, and reads the
dissipated power). Most nets agreed with the route stars within a third
(tail 2.26 against 1.96 Ω, varactor gates 1.39 and 1.47 against 1.70 and
1.77 Ω, vtune from p to n 0.41 against 0.34 Ω, band-switch nodes 3.8 and
4.1 against 4.3 and 4.5 Ω). The tank did not. The stars had put the drains
and gates of both pairs behind one branch of 1.13 Ω with all their drop
stacks in parallel, but each group reaches the bus through its own drops
only: Magic's network gave 5.9 and 5.6 Ω to the NMOS drains, 4.1 and 4.3 Ω
to the PMOS drains, and 5.0 to 7.6 Ω to the gates. It also gave 0.37 and
0.45 Ω to the coupling capacitors, where the star had 0.06 Ω.

.. list-table:: The table below gives the reference bench at tt on the
   reduced netlist of that layout as the tank routes were changed
   (Magic's resistance extraction: 2.2798 GHz, 0.6558 V).
   :header-rows: 1

   * - Tank routes in the reduced netlist
     - f (GHz)
     - Amplitude (V)
     - Amplitude against Magic
   * - One pair branch of 1.13 Ω, coupling 0.06 Ω (as first written)
     - 2.2770
     - 0.6984
     - +6.5%
   * - Magic's figures: one pair branch of 1.54 Ω, coupling 0.35 and 0.43 Ω
     - 2.2793
     - 0.6810
     - +3.8%
   * - A branch for each pair group from the drawn drops (4.2 to 6.7 Ω),
       coupling 0.06 Ω
     - 2.2749
     - 0.6907
     - +5.3%
   * - As above, coupling at Magic's 0.37 and 0.45 Ω
     - 2.2772
     - 0.6722
     - +2.5%
   * - As above, coupling from the geometry with each half of the
       capacitors weighted by its current (0.20 Ω), kept
     - 2.2758
     - 0.6835
     - +4.2%

The layout script now writes a branch for the drains and the gates of
each pair type, from their own drops, and weights the near and far halves
of the coupling capacitors by the current each carries (they split it
evenly, so the two path resistances add in quarters). Magic's network
still puts more resistance on the coupling capacitors (0.55 Ω to the
nearest single capacitor, up to 1.48 Ω to the farthest). The likely
reason is that a device terminal is one node of its network, so the
current of a whole MIM plate enters at one point, while the plate's own
spreading resistance for a current drawn evenly over it is about 0.03 Ω.
This was not checked further. The remaining 4.2% sits in the coupling
capacitors' branch, and the comparison stands in ``signoff/pending`` as
unmet against the 3%.

The same comparison ran once more on the final layout with the dummies
(commit 22fcec3, a scratch worktree ``/work/h-ref2``, 26,053 resistors,
niced beside CI runs, about 70 minutes of one core). Magic's resistance
extraction read 2.2795 GHz and 0.65477 V against 2.2755 GHz and 0.68233 V
on the reduced netlist: 0.18% in frequency and 4.2% in amplitude, as on
the earlier layout.

15.4 Failures met
-----------------

- One instance with ng = N carried one finger's outer fringe, because the
  kit's cards set it as cfrw/ng, and lost 13 to 32% of the gate
  capacitance of the pairs and the band switch. Fixed by the m-card form.
- Magic writes as=0 on most varactor and dummy fingers and gives the whole
  diffusion of the net to one finger. The kit's wrapper then computes the
  junctions of the as=0 fingers itself, so plain summing would not equal
  Magic's netlist. The reduction now applies the wrapper's rule per line.
  Every such finger has its junctions shorted, so no figure moved.
- With vias counted, the band-switch nodes carry 16.7 Ω each, the tail
  10 Ω and each supply about 24 Ω to the pairs, almost all in single Via4
  cuts where a Metal4 bus meets its Metal5 spine or plate strap. With these
  routes the reference bench reads 0.658 V against 0.754 V with the former
  routes and 0.77% higher frequency. The fix is a Via4 array at each such
  crossing (a 1.0 µm by bus-width array holds 6 to 14 cuts) and a wider
  landing for the plate strap. It is not drawn yet.

16. Varactor redraw
===================

Each side of the core now holds half of both varactor banks. The inner
column of four coupling capacitors faces the tank line beside it, and the
outer column is fed from the far tank line over two straps above the core
(tank_p on TopMetal2 to the right, tank_n up a TopMetal1 riser under that
strap and back on TopMetal2 to the left, each 4.8 µm wide). Below the
capacitors, eight rows of 80 short or 31 long fingers pair a p row with an
n row around one channel that holds gate_p, vtune (1.6 µm) and gate_n, so
the differential current turns round in the vtune bus of its own row pair.
The order of p and n within a pair is swapped between the sides for a
common centroid. The inner gate leaves its column on a TopMetal1 tab and a
3 µm Metal5 spine over the rows, the outer gate on the old outer tab and a
2.4 µm spine, both with Via4 rows of five or six cuts at every bus. The two
halves of each gate net and of vtune meet only on the bottom rail, which
carries no RF current while the halves match. Finger size, finger count and
the total W and L of every segment are unchanged.

16.1 Failure answered (DR-22)
-----------------------------

The present layout was drawn and extracted again (``make layout extract``
at commit 0024646) and its vtune path was worked out from the drawn
geometry with the cuts counted: the pin sits on the rail beside the p
bank's spine, one Via4 cut joins each spine to the rail and to each of four
Metal4 buses, and each bus takes 37 to 44 single-cut drops. The table
below gives the figures, which a scratch copy of the reduced netlist
carried as a p and an n branch on the vtune pin
(``build/varactor/dr22``, run with ``signoff sim build/varactor/dr22/laitune.toml
sim --corner tt --at vtune_v=1.1 --at band_sel=0``).

=====================================  ==========
Path of the present layout             Ohms
=====================================  ==========
Pin to the p bank                      19.12
Pin to the n bank (adds the 1.5 µm     35.01
Metal4 rail, 270.8 µm)
p to n, vias counted                   54.1
p to n, metal only (as in DR-22)       27.8
Gate plate to varactor gates, a side   7.85
=====================================  ==========

With the vias counted the failure is worse than the review found: tt, low
band, vtune 1.1 V read 2.5266 GHz, 0.353 V and a start-up of 29.5 ns,
against 2.2503 GHz, 0.772 V and 7.5 ns without the route resistance
(``build/varactor/base_lo``, the same command on ``signoff/laitune.toml``).
Both rows (2.36 GHz and 0.4 V at most and at least) fail.

16.2 Route resistance of the redrawn bank
-----------------------------------------

The section "varactor resistance" of ``layout/laitune_core.tcl`` computes
the route lines from the drawn geometry and appends them to the routes
file. Cuts per via area follow the squares-grid rules of the kit's Magic
techfile (Via1 to Via4 0.19 µm cuts at 0.41 µm pitch, TopVia1 0.42 µm at
0.84 µm with a 0.1 µm border, TopVia2 0.9 µm at 1.96 µm with a 0.5 µm
border). Sheet and cut values are those of the kit's extraction file, and
the gate poly is taken as salicided gate poly at 7 Ω/sq with 15 Ω per gate
contact (SG13G2 Process Specification, sections 2.7 and 2.14). A line
drawn off evenly along its length counts by dissipation, and rows in
parallel by their share of gate area.

The table below gives the figures that ``make layout`` wrote to
``build/layout/laitune_core.routes`` and printed for the drawing committed
with this section.

=======================================  ==========
Path of the redrawn bank                  Ohms
=======================================  ==========
p to n through vtune (two branches of     0.341
0.170)
Gate plates to varactor gates, gate_p     1.677
Gate plates to varactor gates, gate_n     1.746
One half of a gate net                    3.30 to 3.53
Far-column strap with its vias            0.680
Pin to the banks (no RF current)          14.53
=======================================  ==========

The single-cut drops (nine per row on each gate, 15 to 19 on vtune) are
most of what remains. The far-column strap lies on the tank nets, in
series with the outer column only, and cannot be named by a selector of
the route format because both columns of a side have the same nets. It is
printed and left out of the routes.

16.3 Present against redrawn core
---------------------------------

Both cores were simulated at tt with their varactor resistance in place,
from scratch netlists made by hand from the route lines
(``build/varactor/old_r`` and ``build/varactor/new_r``, each run as
``signoff sim build/varactor/NAME/laitune.toml sim --corner tt`` at
``--at vtune_v=1.1 --at band_sel=0`` and ``--at vtune_v=0.1 --at band_sel=1``).
The table below gives the figures.

========================================  ==========  ==========
tt                                         Present     Redrawn
========================================  ==========  ==========
Low band at vtune 1.1 V (GHz)              2.6129      2.2273
Low band amplitude (V peak, diff.)         0.349       0.710
Low band start-up (ns)                     29.0        7.87
High band at vtune 0.1 V (GHz)             2.8967      2.5959
High band amplitude (V peak, diff.)        0.658       0.848
High band start-up (ns)                    5.87        5.64
Core area (µm², signoff bounding box)      72,690      80,326
========================================  ==========  ==========

Against the present core without route resistance the redrawn core sits
23 MHz lower in the low band (2.2273 against 2.2503 GHz, 0.710 against
0.772 V) and 62 MHz lower in the high band (2.5959 against 2.6576 GHz,
0.848 against 0.880 V, ``build/varactor/old_none``). The extra fixed
capacitance (longer gate buses, the TopMetal1 tabs and straps, one more
row channel a side) and the remaining gate resistance are the likely
causes, which these runs do not separate. Both band edges still hold at
tt, and the frequency plan is re-centred on the new netlist afterwards. The area grows by the straps above the core (17 µm) and the
wider capacitor columns (2.4 µm a side). The redrawn core passes DRC, LVS
and the planted layout fault of ``signoff run signoff/laitune_core.toml``
(``--out build/varactor/core_signoff``), and ``make kit-rules`` finds no
LU.b or wide-metal spacing violation.

16.4 Failures on the way
------------------------

- The two halves of each gate net were first joined nowhere, so LVS found
  25 nets against 24. They now meet on two Metal4 buses of the bottom rail.
- A row pair now lies below the last gate bus, so the bias resistor's head
  drop, which ran up to that bus, crossed a vtune drop of the long p row
  and shorted gate_n to vtune. The head drop now runs down to the rail.
- A Metal5 extension that stopped 0.1 µm inside the capacitor's bounding
  box left a 0.2 µm notch to the bottom plate (M5.b, M5.f), because the
  plate ends 0.3 µm inside the box. It now overlaps the plate.
- With the route lines of this section, ``layout/reduce.tcl`` as it stands
  writes several resistors of one name (``Rroute_vtune``), and core_osc
  stops with "device already exists". The lines need the branch format of
  the reduction that is being added beside this work, so ``signoff run
  signoff/laitune_core.toml`` passes DRC, LVS and the fault but errs on
  its bench until the two are merged.
- Plate straps on one column edge left TopMetal1 slivers under 1.64 µm
  (TM1.a), and the inner tab enclosed its TopVia1 by less than 0.42 µm
  (TV1.d). The straps now reach 1.2 µm past the edge and the tab carries
  one column of two cuts.

16.5 Not done
-------------

The rows carried no dummy fingers until "Varactor dummies" below. The
finger count was not revisited against the kit's per-finger fringe (at 2 µm a finger the gate poly adds
0.08 Ω a row, so wider fingers would cost little), only tt was simulated,
and the comparison with Magic's own resistance extraction was not run.

16.6 Varactor dummies
---------------------

Every varactor row now ends in a dummy of four fingers at each side, with
the row's own finger size (2/0.18 µm or 2/0.75 µm). The dummies are drawn
as those of the gm pair rows: one Metal2 strap joins the gate rows to the
shared source and drain band, the guard ring is tied through that band,
and a single drop takes the dummy to the vtune bus of its channel. Gate,
source, drain and n-well of a dummy are therefore all on vtune, and the
reduction leaves the 32 dummies out (two merged entries of m=96 and m=32
on vtune). The devices in the schematic are unchanged. The dummies fit in
the existing row space, which ends 6.3 µm short of the channel end on the
longest row, so the core area printed by Magic is unchanged at
81,372 µm² (``make layout``, ``build/layout/magic.log``). A check in the
drawing stops it when a row runs past the ends of its channel, because
drops there would end on no bus. Note that each generator cell carries
its own guard ring, so a dummy lies 1 µm and two rings away from the last
active finger, as in the gm rows. It evens out the metal, well and density
around the row ends, but the last poly finger still has no poly neighbour
at the finger pitch. Section 22.3 later moved the dummy fingers into the
row's own cell, at the finger pitch.

The route resistance was computed again with the dummies in the rows.
The dummies are left out by the row names that the resistance section
reads, and carry no current. The active rows move by one dummy (5.18 µm
for short rows, 7.46 µm for long rows) toward the tank line, away from the
outer gate spine and toward the inner one, and six of the twelve short rows lose one
vtune drop on the track grid (19 to 18). The table below compares the
routes file of ``make layout`` before (commit 11ec6ba, copied to
``build/dummy/before``) and after the change.

=======================================  ==========  ==========
Path                                      Before      After
=======================================  ==========  ==========
p to n through vtune (ohms)               0.341       0.345
Gate plates to varactor gates, gate_p     1.677       1.697
Gate plates to varactor gates, gate_n     1.746       1.766
Half of gate_p fed from the inner spine   3.41        3.34
Half of gate_p fed from the outer spine   3.30        3.44
Half of gate_n fed from the inner spine   3.53        3.47
Half of gate_n fed from the outer spine   3.45        3.60
=======================================  ==========  ==========

The reduced netlist gains a few fF on the varactor nets, and no pair of
a tank line moves by more than 0.2 fF. The table below sums its
capacitors per net pair, with route and branch nodes folded into their
net, for the pairs that moved by more than 0.1 fF (a scratch sum of
``build/dummy/before`` against ``build/extracted`` after ``make layout
extract``, kept in ``build/dummy/capsum_full.txt``).

=======================================  ==========  ==========
Net pair (fF)                             Before      After
=======================================  ==========  ==========
vtune to vss                              33.49       39.81
vtune to xvar_gate_p                      487.57      491.80
vtune to xvar_gate_n                      470.24      475.36
xvar_gate_p to vss                        78.59       77.28
xvar_gate_n to vss                        83.62       82.02
tank_p to vtune                           0.52        0.67
tank_n to vtune                           0.53        0.69
iref to vtune                             0.07        0.30
=======================================  ==========  ==========

The pairs of tank_p and tank_n with vss, with each other and with their
own gate net moved by less than 0.1 fF. The added capacitance to vtune
comes from the dummies' metal and diffusion, which lie on vtune beside the
gate buses and over the substrate. These runs do not separate it further.
The source and drain area that Magic gives one merged short varactor
grows by the dummies' diffusion, which lies on vtune, but the junction it
models is vtune to vtune and has no effect.

The drawn core with its dummies passed DRC, LVS and the planted layout
fault of ``signoff run signoff/laitune_core.toml --out
build/dummy/core_signoff``, and ``make kit-rules`` found no LU.b or
wide-metal spacing violation. The table below gives the core_osc amplitude
of that run beside the same bench on the earlier reduced netlist
(``signoff sim signoff/laitune_core.toml core_osc --corner tt,ss,ff -D
reduced=build/dummy/before/laitune_core_reduced.spice --out
build/dummy/core_osc_before``), and the sim bench at tt, high band and
vtune 0.1 V (``signoff sim signoff/laitune.toml sim --corner tt --at
vtune_v=0.1 --at band_sel=1``, ``--out build/dummy/sim_hi_before`` and
``build/dummy/sim_hi_after``).

=======================================  ==========  ==========
Figure                                    Before      After
=======================================  ==========  ==========
core_osc amplitude, tt (V)                0.6797      0.6789
core_osc amplitude, ss (V)                0.7468      0.7459
core_osc amplitude, ff (V)                0.6234      0.6227
sim, high band, vtune 0.1 V (GHz)         2.6405      2.6399
sim, high band, vtune 0.1 V (V)           0.8459      0.8455
=======================================  ==========  ==========

No design failure was met on the way.

17. Phase noise with the gate bias and the tail
===============================================

The stretch row's figure (``model.pn_1mhz_dbc_hz``) is now the worst point's
sum of two uncorrelated terms: Leeson's form from the model's amplitude and
tank loss, and the frequency modulation by the two varactor gate-bias
resistors (``xrb_p``, ``xrb_n``, R_b = 2.25 kΩ each). The gate resistors lie
inside the varactor bank, so only the 10 kΩ tune-line resistor is printed
apart (DR-24). Equation 3 of the reference paper, with the gate term added,
is printed beside the row's figure.

The noise factor is not simulated. It is F = 1 plus the start-up ratio (the
core's small-signal conductance from the DC I-V times R_p), as "A 0.35 µm
CMOS 2.5 GHz Complementary −GM VCO Using PMOS Inversion Mode Varactors"
assumes for its equation 3 (Section II). A ``.noise`` run of the core would
not give it either, because ngspice has no periodic noise analysis. The gate
term takes 4kT·R_b at each gate, half the model's KVCO per gate and the two
gates uncorrelated, and leaves out the gate pole (near 6 MHz), so it errs
high. The model's KVCO reads 10 to 20% above the tune benches' slope
(section 14), so the gate term errs high by up to a further 1.6 dB. The
kit's rppd shows its thermal noise in ``.noise`` (``xrt`` of the tail, in the
tail noise decks below).

Row with the gate bias
----------------------

The table below gives the figures at 1 MHz (dBc/Hz) from the three
commands of ``make pn-estimate JOBS=1 MODEL_OUT=build/noise/pn``, issued
one at a time on commit 14822f9 after ``make layout extract`` (extracted
core, model bench of ``signoff/laitune.toml``, folder
``build/noise/pn/noise``, report in ``build/noise/pn/report.txt``). The row's figure
is the total. The high band at 0.45 V, the KVCO peak, sets it at every
corner.

.. list-table:: Phase-noise estimate at 1 MHz, worst point of each corner
   :header-rows: 1

   * - Corner
     - Point
     - Leeson
     - Equation 3
     - Gate bias
     - Total (row)
     - Equation 3 with gate
     - Tune line (apart)
   * - tt
     - high, 0.45 V
     - −121.3
     - −118.3
     - −115.0
     - −114.1
     - −113.3
     - −105.5
   * - ss
     - high, 0.45 V
     - −122.4
     - −119.4
     - −117.5
     - −116.3
     - −115.3
     - −107.5
   * - ff
     - high, 0.45 V
     - −120.6
     - −117.6
     - −114.9
     - −113.8
     - −113.0
     - −105.8
   * - ss_hot
     - high, 0.45 V
     - −121.1
     - −118.1
     - −114.3
     - −113.5
     - −112.8
     - −105.3

The row reads −114.1 / −116.3 / −113.8 / −113.5 dBc/Hz at tt / ss / ff /
ss_hot, against −120.7 / −121.8 / −119.8 / −120.6 without the gate term,
and still meets the −112 dBc/Hz stretch by 1.5 dB. Equation 3 with the gate
term reads 0.7 to 1 dB higher. The agreement row read the same figures as
before (0.238 / 0.279 / 0.143 / 0.259%).

Tail noise path
---------------

The tail's baseband noise modulates the amplitude, and the amplitude moves
the frequency through the varactor's large-signal capacitance (DR-25). The
``tail_noise`` bench of ``bench/datasheet.toml`` measures the path outside
CI, at each band at vtune 0.45 V. It starts the VCO on the extracted core,
waits 350 ns, then injects +100 µA into the core's tail node for 250 ns and
−100 µA for 250 ns, and reads the settled frequency at the end of each hold
(two 50-cycle windows within 0.15 MHz). An injected current lowers the
pairs' current by the same amount, so df/dI is taken against the pairs'
current. The mean tail voltage of the first hold then sets a ``.noise``
deck of ``laitune_tail`` alone, with its output held at that voltage by a
source whose current is read through a noiseless 1 Ω transresistance. The
estimate is L = (K·i_n)² / (2·df²) at 1 MHz, with K the larger of the two
slopes.

The table below gives the figures of the same run (folder
``build/noise/pn/tail``). The last column adds the path to the row's total
at the same point.

.. list-table:: Tail noise path at 1 MHz, vtune 0.45 V
   :header-rows: 1

   * - Corner
     - Band
     - Mean tail (V)
     - Tail noise (pA/√Hz)
     - Reference device (%)
     - df/dI, +step / −step (MHz/mA)
     - Tail path (dBc/Hz)
     - With the row's total (dBc/Hz)
   * - tt
     - low
     - 0.390
     - 204.4
     - 81.9
     - −56.7 / −56.5
     - −101.7
     - −101.5
   * - tt
     - high
     - 0.369
     - 204.4
     - 81.5
     - −72.1 / −71.9
     - −99.6
     - −99.5
   * - ss
     - low
     - 0.250
     - 208.6
     - 77.7
     - −70.5 / −70.0
     - −99.7
     - −99.6
   * - ss
     - high
     - 0.229
     - 208.6
     - 77.3
     - −87.7 / −85.8
     - −97.8
     - −97.7
   * - ff
     - low
     - 0.524
     - 190.2
     - 95.2
     - −42.7 / −42.7
     - −104.8
     - −104.4
   * - ff
     - high
     - 0.505
     - 189.6
     - 94.9
     - −54.8 / −54.5
     - −102.7
     - −102.4
   * - ss_hot
     - low
     - 0.401
     - 205.5
     - 79.9
     - −49.2 / −49.3
     - −102.9
     - −102.6
   * - ss_hot
     - high
     - 0.376
     - 205.9
     - 79.2
     - −66.2 / −65.6
     - −100.3
     - −100.1

The frequency falls as the pairs' current rises at every point, and the two
signs of the step agree within 2.2%, so 100 µA is small enough for a slope.
At tt, low band, the path reads −101.7 dBc/Hz, and the review's −101.6
(58 MHz/mA, 4.2e-20 A²/Hz, 82% from the reference device) is reproduced.
The path lies 10 to 19 dB above the row's total at every point, and its
worst, −97.8 dBc/Hz at ss in the high band, misses the −112 dBc/Hz of the
stretch by 14 dB. It is printed beside the row and gates nothing. The
reference device (``xmd``) gives 77 to 95% of the tail's output noise at
1 MHz, and the output device (``xmo``) itself 1.7 to 2.1%. The fix is the
next building issue's.

The tail's noise depends on the held voltage. A first scratch ``.noise`` of
the tail at tt held at 0.15 V read 244 pA/√Hz with 53% from the reference
device, against 204 pA/√Hz and 82% at the VCO's mean of 0.39 V, so the
bench always takes the voltage from its own VCO run.

A corner of the bench takes two VCO runs of 850 ns (about 3 to 4 minutes
each on the shared machine) and two ``.noise`` runs of under a second. It
is kept out of ``signoff/laitune.toml``, so CI's run time does not change.

R_b for noise and settling
--------------------------

The gate-bias resistors set the gate pole τ = R_b (Cc + Cv) with Cc =
10.3 pF per side (eight MIM units and 0.5 pF of extracted wiring on
``xvar_gate_p``) and Cv up to 4.1 pF (the varactor's gate area times the
kit's oxide capacitance). A lower R_b lowers the gate term as R_b and adds
tank loss (2 R_b differential across the tank). Scratch runs in
``build/noise/rb`` changed only the length of both rppd in a copy of the
extracted netlist (``run_model.sh``, ``run_tune.sh``), and ran the model
bench at ss_hot, the worst corner of the row, and ``tune_hi`` at ff, the
corner whose recovery set R_b (section 3). The recovery is the largest gap
between the two 50-cycle windows at the end of a hold, against the
0.5 MHz that the tune measurement allows.

.. list-table:: R_b against noise and settling
   :header-rows: 1

   * - R_b (rppd 1 µm wide)
     - τ (ns)
     - ss_hot, high, 0.45 V: gate / Leeson / total (dBc/Hz)
     - tune_hi at ff: coarse / fine gap (MHz)
     - tune_hi at ff: top, KVCO peak, least amplitude
   * - 1.35 kΩ (l = 4.5 µm)
     - 14 to 19
     - −116.8 / −121.0 / −115.4
     - 0.025 / 0.050
     - 2.5780 GHz, 533 MHz/V, 0.745 V
   * - 2.25 kΩ (l = 8.5 µm, present)
     - 23 to 32
     - −114.3 / −121.1 / −113.5
     - 0.194 / 0.163
     - 2.5706 GHz, 521 MHz/V, 0.753 V
   * - 4.98 kΩ (l = 17.2 µm)
     - 51 to 72
     - −111.5 / −121.2 / −111.0
     - 0.897 / 1.244, not settled
     - not measured (the post script stops)

The present 2.25 kΩ row comes from ``make pn-estimate`` above and from
``signoff sim signoff/laitune.toml tune_hi --corner ff --out
build/noise/rb/tune_base``, the other rows from the scratch copies. The
resistances are those that the model bench measured on the kit's rppd at
ss_hot (1352, 2254 and 4982 Ω). At 4.98 kΩ the model bench's own
transistor run did not settle either (2.1 MHz between windows at the low
band, 0.45 V, after its 180 ns hold), so its figures come from a scratch
copy of the bench with 400 ns holds (``bench_long.tcl``), whose agreement
read 0.251%.

A higher R_b costs the row directly: 4.98 kΩ reads −111.0 dBc/Hz at
ss_hot and misses the −112 dBc/Hz stretch, and ``tune_hi`` at ff no longer
settles within its holds, so that row would fail. At 1.35 kΩ the row gains
1.9 dB at ss_hot and the tune holds settle four to eight times closer, but
the high band at ff moves up by 3 to 7 MHz, its KVCO peak by 2.4% (533
against 521 MHz/V, limit 700) and its least amplitude down by 1% (0.745
against 0.753 V, limit 0.4). Only ``tune_hi`` at ff and the model at ss_hot
were run at 1.35 kΩ, so the other rows and corners (overlap, oxide,
start-up, pushing, the core configuration) are not known there. R_b stays
at 2.25 kΩ in ``ip/laitune_varactor.spice``. 1.35 kΩ is recommended for the
next change of the varactor, with the whole sign-off rerun on it. The tail
path lies 12 dB or more above the gate term at every point, so it, not
R_b, sets the VCO's real phase noise.

The re-centring of section 18 made that change, with R_b at 1.1 kΩ (rppd
1 × 4 µm), and the whole sign-off ran on it (the CI run of commit 3c84195).
There the row reads −116.4 / −118.9 / −116.3 / −115.9 dBc/Hz at tt / ss /
ff / ss_hot, the worst point again ss_hot, high band, 0.45 V, with the gate
term at −117.5 and Leeson's form at −121.1 dBc/Hz (``make pn-estimate
JOBS=2 MODEL_OUT=build/lead/pn`` on the same netlist). Against 2.25 kΩ the
row gained 2.4 dB at ss_hot.

Failures met
------------

.. list-table:: The table below lists the failures met on the way.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The tail's ``.noise`` aborted with "Noise input source i_ref has
       no AC value"
     - ngspice needs an AC magnitude on the noise input source, even when
       only the output noise is read
     - ``i_ref`` carries ``dc 50u ac 1``
   * - A scratch ``.noise`` deck run outside ``signoff sim`` found no
       PSP model
     - the kit's OSDI models are loaded by the ``.spiceinit`` that
       ``signoff sim`` writes for its runs
     - scratch runs set ``SPICE_USERINIT_DIR`` to that run's ``spice``
       folder
   * - The device list of the noise log held the PSP parts (``_idid``,
       ``_igig``, ``_rgate`` and more) as devices
     - the first filter knew only the resistor parts ``_thermal`` and
       ``_1overf``
     - a name that extends another listed name by ``_`` is taken as a
       part (``noise_densities``)
   * - The model bench at R_b = 4.98 kΩ stopped at the transistor run
     - the gate pole (51 to 72 ns) outlasts the 180 ns hold
     - that study point was run with 400 ns holds in a scratch copy

18. Frequency plan on the drawn core
====================================

With every finger's fringe in the reduced netlist, the route resistance
with its vias and the redrawn varactor, the band plan of section 6 no
longer held, and the core was re-centred on the new netlist. The band
edges were read by a scratch deck of four points by continuation (high
band at 0.1 V, low band at 0.1 and 1.1 V, high band at 1.1 V, holds of
200, 200, 160 and 160 ns, ``build/lead/scratch/edges.sp`` through
``signoff sim``, outside CI), which takes about 160 s of one core per
corner.

18.1 Via arrays at the spines
-----------------------------

The route ledger of section 15.2 showed that every Metal4 bus met its
Metal5 spine through one Via4 cut (9 Ω), and so did the band-switch plate
straps. The spines of vdd, tail, the mirror gate, ref, bias and vss are
now 1.6 µm wide and carry a Via4 array as wide as the spine's cut area
(kept under 1.42 µm, where the kit's wider array spacing starts) and as
tall as the bus. The band-switch node buses widened from 1.0 to 2.5 µm,
and the plate straps land on them through TopVia1 and Via4 arrays of the
bus's width. The table gives the routes before and after (``make layout``
on the merged layout, ``build/layout/laitune_core.routes``).

=====================  =============================  ==========  ==========
Net                    Branch                         Before (Ω)  After (Ω)
=====================  =============================  ==========  ==========
xband_node_p           plate to the switch            16.6        4.27
xband_node_n           plate to the switch            16.8        4.54
tail                   pair sources                   9.96        1.39
tail                   mirror drains                  2.72        0.57
vdd                    pin to the spine               14.1        5.13
vdd                    PMOS pair sources              9.76        1.19
vss                    pin to the spine               11.4        2.61
vss                    mirror sources                 2.75        0.69
=====================  =============================  ==========  ==========

The drawn core passed DRC, LVS and the pex check of ``signoff run
signoff/laitune_core.toml --only drc,lvs,pex`` after one fix. The first
plate strap left its TopVia1 array 0.35 µm inside the TopMetal1 edge
(TV1.d, 8 places), so the strap now extends past the array.

18.2 Re-centring
----------------

The table lists the attempts in order. Frequencies are in GHz, the
overlap in MHz (low band at 0.1 V less high band at 1.1 V). The targets
were both coverage edges at least 25 MHz inside their limits (ff top at
2.545 GHz or more, ss bottom at 2.335 GHz or less) and an overlap of at
least 45 MHz at every corner.

.. list-table:: The table below lists the re-centring attempts.
   :header-rows: 1

   * - Netlist
     - tt top / bottom
     - ss bottom
     - ff top
     - Least overlap
     - Result
   * - Former sizes, merged fingers as m cards, former layout, no route
       resistance
     - 2.5006 / 2.1578
     - not run
     - about 2.42 (from the former ff to tt ratio)
     - 93.6 at tt
     - Failed: the fringe of every finger (about 0.4 fF per µm of W)
       took 6% off the top, about 0.2 pF differential of which the
       varactor's 1084 µm per side carry the most
   * - As above, varactor short segment cut to 720 µm (scratch)
     - 2.5467 / 2.2037
     - not run
     - not run
     - 80.0 at tt
     - Rejected: +1.8% for a quarter of the swing
   * - As above, pairs cut to 140 and 250 µm (scratch)
     - 2.6419 / 2.2442
     - 2.2976
     - 2.5667
     - 70.9 at ff
     - Met on that netlist: the pairs were about 15% of the tank
       capacitance
   * - Merged drawn core with the redrawn varactor and every route,
       pairs 140 and 250 µm, R_b 2.25 kΩ
     - 2.6091 / 2.2320
     - 2.2867
     - 2.5374
     - 66.0 at ff
     - Missed the 25 MHz target at the ff top (17.4 MHz)
   * - As above, pairs 130 and 240 µm, R_b 1.1 kΩ
     - 2.6437 / 2.2505
     - 2.3061
     - 2.5704
     - 69.4 at ff
     - Kept: ff top 50.4 MHz and ss bottom 53.9 MHz inside the limits

18.3 Gate bias resistance
-------------------------

R_b sets three things at once: the thermal noise that reaches the varactor
as a tuning voltage (the gate-bias term now inside the phase-noise row,
section 17), the time the gates take to recover from a common-mode step,
R_b (Cc + Cv), and a tank loss that grows as R_b falls. The edges deck was
run at tt on the scratch netlist with 140 and 250 µm pairs with R_b at
2.25 and 1.1 kΩ (rppd 1 × 4 µm, 1.098 kΩ at tt), and the frequency was read
in 10 ns windows against its settled value.

.. list-table:: The table below gives the deviation after the EN edge,
   high band at 0.1 V, and the settled figures.
   :header-rows: 1

   * - R_b
     - 40 ns (MHz)
     - 80 ns (MHz)
     - 120 ns (MHz)
     - Top (GHz)
     - Amplitude top / bottom (V)
   * - 2.25 kΩ
     - −4.41
     - −2.57
     - −0.60
     - 2.6419
     - 0.905 / 0.787
   * - 1.1 kΩ
     - +4.72
     - −0.10
     - −0.04
     - 2.6510
     - 0.888 / 0.775

The gates settle about twice as fast and the amplitude falls by 1.5 to 2%.
The band switch's turn-on (low band at 0.1 V after the high band) and turn-off
decays did not change (+0.49 and −0.06 MHz at 120 ns with either value),
because they are set by the switch nodes' bias, not by the gates.

18.4 Holds and run time
-----------------------

The faster gates allowed shorter holds. Each bench still takes its
frequencies only from two successive 50-cycle windows that agree within
0.5 MHz (0.05 MHz at the push bench's a and f points), so a hold that is
too short fails the run rather than passing a wrong figure.

.. list-table:: The table below gives the holds before and after.
   :header-rows: 1

   * - Bench
     - Holds before (ns)
     - Holds now (ns)
   * - tune_lo, tune_hi
     - first 220, coarse 140, fine 100 (1620 and 620 in all)
     - first 140, coarse 100, fine 80 (1140 and 460 in all)
   * - overlap
     - 200, 200, 160
     - 140, 200, 120 (the low band keeps 200 ns, because the band
       switch's turn-on decay is set by its node bias)
   * - push
     - b 280, a 280, f 220, b 200, a 280, f 220
     - b 200, a 180, f 150, b 160, a 180, f 150
   * - sim
     - 400 (settled span 300 to 400)
     - 300 (settled span 200 to 300)

``make signoff JOBS=6`` on commit 11ec6ba, without the varactor dummies
(``build/lead/full1_laitune``), ran every bench at every corner and the 20
mismatch samples with these holds, and every settling check passed. The
model bench failed on a regular expression that did not know the routed
gate node (fixed since, section 17), so its runs are missing from the sum:
the 74 runs took 8,007 s of one core (2.22 CPU-hours), the longest tune_lo
at tt with 405 s, and the whole call took 25.3 minutes on 6 cores.

18.5 Finger width and fringe
----------------------------

The kit sets the outer fringe per finger as cfrw/ng, and a scratch AC run
at tt with the gate and drain at 0 V (``/tmp/fr/fr.sp``, outside the
project) showed that this fringe scales with W, not with the finger count.
Five fingers of 2/0.35 µm read 13.91 fF of gate capacitance, one finger of
10/0.35 µm 13.52 fF, one card of 2 µm with m=5 13.91 fF, and one 10 µm
instance with ng=5 10.73 fF. Fewer, wider fingers would save about
0.1 fF a finger (3% of the fringe), while the bank's gate poly resistance
grows with the square of the finger width. The varactor keeps its 2 µm
fingers and the pairs their 5 µm fingers, and the fringe was taken out
of the tank by cutting the pairs' W instead (section 18.2).

19. Records outside CI on the re-centred core
=============================================

The runs below were made on the drawn core with the dummies and are kept
here because no row of CI covers them. Each names the netlist it ran on:
that of commit ac0970a, or that of commit 22fcec3, which adds the pair
branches of section 15.3.

19.1 Crossings
--------------

``make crossings JOBS=5`` on commit ac0970a (``build/crossings``, 9.6
minutes) met every printed row at the seven crossing corners and at the
steepest one, and so did ``make crossings JOBS=3`` again on the netlist of
commit 22fcec3, with the pair branches of section 15.3. The table gives
the worst figure of each in the second run.

=================================  ===========  ==============  =========
Row                                Worst        Where           Limit
=================================  ===========  ==============  =========
Clock swing (% of vdd)             103.7        ff_bcs_hot      ≥ 80
Start-up t90 (ns)                  11.9         ss_wcs_cold     ≤ 100
Clock full swing (ns)              12.4         ss_wcs_cold     ≤ 100
Buffer loop phase margin (deg)     73.6         ss_cold_low     ≥ 60
Supply current (mA)                3.68         ff_bcs_hot      ≤ 5
Amplitude, sim bench (V)           0.610        ff_hot_low      ≥ 0.4
Tail loop phase margin (deg)       62.1         ff_bcs_cold     ≥ 60
Tail on after EN (ns)              4.72         ss_wcs_cold     ≤ 5
Buffer swing, block bench (%)      103.5        ff_bcs_hot      ≥ 80
Band switch Q                      36.6         ss_wcs_hot      ≥ 30
Open-switch oxide (V)              0.918        ff_bcs_cold     ≤ 1.65
=================================  ===========  ==============  =========

At the steepest crossing (ff_steep) the low band spans 2.4867 to
2.2587 GHz with a peak KVCO of 505.6 MHz/V, and the high band 2.6298 to
2.3721 GHz with 545.3 MHz/V, the least amplitude 0.665 V.

19.2 Idle current and oxide with vtune at the supply
----------------------------------------------------

On the netlist of commit ac0970a (before the pair branches of section
15.3, not rerun after them), ``make idle`` read 226.1 / 235.7 / 254.3 /
230.5 µA with EN low at tt / ss / ff / ss_hot (``build/idle``), the
reference's 50 µA included, as before the re-centring. ``make oxide-rail`` read 1.578 / 1.544 / 1.601 /
1.667 V (``build/oxide_rail``). With vtune held at the supply the varactor
oxide still exceeds the kit's 1.65 V at ss_hot, as it did at 1.707 V
before, so vtune must stay at or below 1.1 V.

19.3 The first command on a clean clone
---------------------------------------

``make sim CORNER=tt BAND=lo VTUNE=0.6`` on a fresh clone of commit
a1dfa08 with an empty HOME (``/tmp/simcheck``) drew and
extracted the core, then printed 2.2806 GHz, 0.699 V, 9.78 ns start-up,
105.8% clock swing and 3.392 mA.

20. CI of the re-centred core
=============================

``.ci/run`` on a clean clone of commit 3c84195 (``git clone``, a copy of
``shared`` beside it, an empty HOME, ``CI=true``, 8 cores) exited 0.
``laitune_core.toml`` ended SIGNOFF PASS (DRC, LVS, pex, core_osc, the
layout fault) and ``laitune.toml`` SIGNOFF PASS (18 of 18 rows, both
faults caught). ``make test`` took 1564 s, and the ngspice runs added up
to 10,382 s over 74 runs (2.88 CPU-hours), the longest tune_lo at ff with
451 s. One scratch simulation (the reference run of section 15.3 on
Magic's resistance extraction) and, for the first 11 minutes, two tail
noise runs shared the machine, so the wall time is a little pessimistic.
Against the run of section 18.4 (8,007 s without the model bench) the
model bench and its fault added about 2,400 s.

The model row read 0.210 / 0.805 / 0.134 / 0.208% at tt / ss / ff /
ss_hot, against 0.238 / 0.279 / 0.143 / 0.259% on the former netlist. The
worst point is ss, high band at 0.1 V, where the model's amplitude reads
0.968 V against 0.921 V from the transistors. The model takes the varactor
and band switch as lossless charge, so the varactor branch's loss through
the 1.1 kΩ gate bias and the gate route resistance is missing from it, and
a larger swing reads a larger large-signal capacitance. It is within the
1% limit and was left as it is.

The route change of section 15.3 (a branch for each pair group, the
coupling capacitors weighted by current) came after that run, and CI ran
again on a clean clone of commit 22fcec3 in the same way. Both
configurations ended SIGNOFF PASS. ``make test`` took 1497 s, with niced
runs outside CI (crossings, the reference runs, tail noise, ripple) beside
it, and the ngspice runs added up to 10,191 s over 74 runs (2.83
CPU-hours), the longest tune_lo at ss with 346 s. Against the run of
3c84195 the amplitudes fell by 2.1 to 2.7%, the band tops rose by 2.3 to
3.5 MHz and the bottoms moved by less than 0.5 MHz, peak KVCO rose by 1.6 to 2.3%, and the model row's worst point
moved from 0.805 to 0.885% (ss, high band at 0.1 V), the least margin of
any row. The datasheet plots were redrawn by ``scripts/plots.py`` from that
run's folders (``python3 scripts/plots.py build/signoff/laitune doc`` in
the clone), not by ``make plots``, which would rerun the benches.

The last code changes (one ngspice runner for the model and tail-noise
benches, the mirror legs in one procedure of the layout script, and the
selector fix of section 15.3) went through CI once more, on a clean clone
of commit 7ff6f4f. Both configurations ended SIGNOFF PASS with every figure
equal to the run of 22fcec3 (``spec/values.csv`` of both runs compared),
tcltest gave 283 passed and 0 failed, ``make test`` took 1461 s, and the
ngspice runs 9,888 s over 74 runs (2.75 CPU-hours), the longest tune_lo at
ss with 397 s.

20.1 Failures met after the merge
---------------------------------

.. list-table:: The table below lists the failures met once the blocks
   were merged.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The model bench stopped at every corner with "0 rppd resistors
       found on the gate_p net" (``build/lead/full1_laitune``)
     - the route star renames the gate-bias resistor's net to
       ``xvar_gate_p_branch2``, which the bench's pattern did not take
     - the pattern takes the branch suffix
   * - The tail-noise bench stopped on the new netlist
     - it failed on ngspice's singular-matrix warning at the operating
       point (EN low floats the buffers' feedback nodes, and gmin
       stepping resolves it, as in every signoff bench), and its check
       for the tail net looked only at device lines, where the routed
       netlist has tail only on its route resistors
     - the warning no longer fails the run, an aborted run still does,
       and the net check takes route resistors too
   * - ``make reference`` read the fingers 0.14% and 1.7% off the reduced
       netlist
     - the diffusion selectors missed Magic's swapped fingers in
       ``-fingers`` mode
     - section 15.3, tcltest reduce-star-swap-1

21. The filtered tail
=====================

The output device's gate is filtered by an rppd chain and MOS capacitors
to vss, and a level bypass beside the EN switch connects the fast bias
straight to the gate while EN is low and for 40 to 90 ns after EN rises.
The timer is a PMOS that charges 1 pF through an rppd once EN is high, a
reset NMOS that empties it as soon as EN falls, and three inverters. The
EN-low switch sits on the bias side, so with EN low the bypass holds the
filter and the gate at vss together. Figures in this section come from the
tail's block testbench (``signoff sim bench/blocks/blocks.toml tail``) and
the tail loop (``signoff sim signoff/laitune.toml tailloop --schematic``)
on the schematic unless an entry names another run.

21.1 Sizing attempts
--------------------

.. list-table:: The table below lists the attempts on the tail in order.
   :header-rows: 1

   * - Attempt
     - Result
     - Cause
     - Fix
   * - 0.5 MΩ with four 140 µm / 10 µm MOS capacitors (about 60 pF), switches
       of 120 µm (first cut)
     - tail on after 6.9 ns at tt
     - about 40 Ω of switch resistance in series with 71 pF
     - xson and xbn widened to 480 µm (about 5 Ω each)
   * - The capacitors halved to 5 µm length (38 pF at the gate) with
       1.4 MΩ, to halve the start-up charge
     - gate-drain ratio 1.58% and R·C² 1.86e-15 Ω·F² at tt
     - too little capacitance for xmo's 0.6 pF overlap
     - back to 10 µm capacitors, 0.6 MΩ
   * - 65 pF and 0.6 MΩ with the follower load at 0.3 mA
     - tail on after 5.9 / 5.9 / 6.9 ns at tt / ss / ff, 58° in the tail
       loop with the bypass closed at tt, and the tail overshot by 48%
     - the follower ran in weak inversion and could not charge 65 pF
       quickly, and its gate rested about 50 mV high with EN low
     - more standing current in the follower
   * - Follower load at 0.6 mA
     - tail on after 4.90 / 5.02 ns at tt / ss, 68 to 70° in the loop
     - still short of the ss budget
     - more follower current, and more capacitance for the ratio
   * - An extra 0.6 mA load switched in only while the bypass is closed
       with EN high
     - tail on after 7.4 / 7.0 ns at tt / ss, and the gate moved 15 mV
       against the bias at release
     - the extra load takes the follower's current at the edge where the
       gate needs it
     - dropped, and the load made permanent
   * - Follower load at 0.75 mA with 65 pF
     - gate-drain ratio 1.18% at tt with the tail at 150 mV
     - too little capacitance
     - five capacitors (78 pF at tt) and 0.9 mA in the follower
   * - Bypass NMOS dummy driven from byp_b
     - release step −1.1 mV at tt
     - the dummy turned on while xbn still held the gate, and the loop took
       that charge back
     - a fourth inverter drives the dummy after xbn is off
   * - Five capacitors, 0.6 MΩ, follower at 0.9 mA, NMOS dummy 0.625 of xbn
     - tail on 4.76 / 5.11 / 5.17 / 5.28 ns, release step +0.04 / +0.85 /
       −0.51 / +0.01 mV, gate-drain ratio 0.98 / 0.77 / 1.45 / 1.35% and
       settled gate offset −1.0 / −0.9 / +9.3 / +0.9 mV at tt / ss / ff /
       ss_hot
     - the dummy nulls the channel charge at tt only, the follower charges
       78 pF at a fixed standing current, and at 85 °C the NMOS dummy,
       held on with about 1 V across its thin oxide, leaks through its gate
       into the 0.6 MΩ filter
     - see the following rows
   * - The release step read as gate minus bias after the opening
     - read the bias's own settling and its kick at the release
     - the wrong difference
     - the bench reads the gate's jump at the opening, corrected for the
       gate's slope over the 10 ns before, and prints the offset apart
   * - Release by a low-threshold inverter on the timer node, with a
       second, smaller trim gate released by the normal inverter
     - release step −0.92 mV at tt and +1.58 mV at ss
     - at cold ss the low threshold lay close to the normal one, so the main
       gate opened only about 2 ns before the trim gate
     - the trim gate has its own RC delay of about 20 ns
   * - Trim gate on its own RC delay, reset through two long-gate inverters
     - at ss the bypass stayed open for about 2.5 ns after EN fell, so a
       3 ns gap never emptied the gate, and the bench reused the previous
       period's tail-on figure (−118 ns)
     - the reset ran through the slow inverters
     - en_b drives the last gates directly and a reset NMOS empties the
       delay node. The bench takes the current's minimum over each period
       and fails when a dip below 90% has no crossing
   * - Main bypass gate (xbmn, xbmp) released by the timer, trim gate an
       eighth of its size with dummies released about 20 ns later
     - release step −0.243 / −0.203 / −0.055 / −0.024 mV at tt / ss / ff /
       ss_hot, within 0.3 mV
     - the main gate's step decays through the trim gate, which alone steps
       the gate
     - kept
   * - Three of the five gate capacitors as MIM of 100 µm × 100 µm, to
       remove the MOS capacitors' gate leakage
     - settled gate offset −0.82 / −0.48 / +0.40 / +0.54 mV, but each MIM
       is past the kit's 5625 µm² device limit and Magic's 30 µm MIM
       generator, 30,000 µm² in all, and the gate node rose to 87 pF at the
       hot corners, so the tail turned on after 6.19 / 6.44 ns at ff /
       ss_hot
     - MIM holds 1.5 fF/µm² against about 9.6 fF/µm² for the NMOS at
       0.3 V
     - back to NMOS capacitors (next rows)
   * - Follower xmf doubled to 640 µm
     - tail on after 5.11 / 5.30 / 5.80 / 5.98 ns, loop 70° or more
     - at ff the follower's gate (iref) rises at about 18 mV/ns at the edge,
       50 µA into 2.7 pF
     - kept, see the next rows
   * - Back to NMOS capacitors, eight units of 700 µm × 2 µm (ng = 70,
       11,200 µm² in all), the filter cut to four rppd units (0.24 MΩ)
     - gate node 105 to 122 pF, gate-drain ratio 0.95% at ff and 0.97% at
       ss_hot, R·C² 2.8e-15 Ω·F² or more, but tail on after 5.51 / 5.72 /
       6.16 / 6.31 ns and release step −0.354 mV at tt
     - more capacitance on the same follower, and at tt the bias still
       drifted by 0.77 mV per 10 ns when the bypass opened
     - a stronger follower load
   * - Follower load xms widened to 1080 µm (about 1.35 mA at tt)
     - tail on after 4.91 / 5.30 / 5.56 ns at tt / ff / ss_hot (3 ns gap
       the worst), release step −0.179 mV at tt
     - a 3 ns EN-low gap emptied most of the gate through xsoff, and the
       refill set the time
     - xsoff cut to 8 µm, so a short gap takes out less of the gate charge
   * - xsoff at 8 µm
     - tail on after 4.11 / 5.22 / 4.15 / 4.36 ns at tt / ss / ff / ss_hot
       (ss worst on the first edge)
     - at ss the settling goes as 122 pF over the follower's weak-inversion
       gm, about 2.3 ns a time constant
     - kept. ss stays 0.22 ns past the 5 ns budget (``signoff/pending``)
   * - xmf widened to 960 µm (not kept)
     - tail on after 5.17 ns at ss
     - as above
     - dropped
   * - xmf at 960 µm, xch2 cut to 20 µm × 20 µm and xms at 1160 µm (not kept)
     - tail on after 5.09 ns at ss, with the IP near 4.57 mA at tt
     - more standing current than the supply allows would be needed
     - dropped
   * - Settled gate offset with the NMOS capacitors and 0.24 MΩ
     - −1.27 / −0.62 / −2.70 / −0.25 mV at tt / ss / ff / ss_hot
     - thin-oxide gate leakage of the capacitors and xmo, about 17.7 nA at
       ff, 85 °C (2.05 nA per 1400 µm² unit at 0.216 V, measured in a
       scratch operating point), through the filter resistor
     - kept and recorded. At a fixed R·C² the offset falls only as 1/area,
       so 1 mV at ff would take about 37,000 µm² of NMOS
   * - Thick-oxide NMOS as the capacitor
     - 1.83 pF per 1400 µm² at ff
     - the thick oxide, and the device lies below its threshold at the
       gate's 0.2 to 0.4 V
     - rejected

21.2 Drawing
------------

.. list-table:: The table below lists the failures met while drawing the
   tail's new parts.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Magic stopped with "can't read grow"
     - the mirror loop had been changed to a variable that the script
       never sets
     - the loop takes its row variable again
   * - "bpd: no track for g" (``make layout``)
     - a 1 µm strap extension left too few tracks for four jobs, the well
       stub among them
     - the extension is 4 µm
   * - "port tank_p has no label" (``make extract``)
     - the filter band overwrote the variable that places the pins
     - the band keeps its own name for its top
   * - LVS found a floating PMOS well at the timer's first inverter
     - a 1 µm finger has no Via1 on its ring
     - a narrow PMOS puts its well net on the drain strap, which crosses
       the ring's left side with Via1 there
   * - DRC M2.c1 and M2.b at the timer's 0.5 µm NMOS
     - a Via1 endcap of 0.005 µm and 0.4 µm Via2 pads 0.125 µm from the
       gate rows
     - the straps pass each cut by 0.05 µm, and fingers under 0.8 µm take
       flat 0.2 µm Via2 pads
   * - "no drops of mf on bias"
     - the bus lookup took the mirror's bias bus
     - it takes the bus that holds the device's drops
   * - The script stopped on a tail with 4× switches and 270 µm filter
       units (tcltest case ``tail_resized.spice``)
     - the enable row, the bypass row and the space beside the chain were
       sized for the first cut
     - see the rows below
   * - Start-up t90 at tt rose from 13.79 to 17.46 ns on the extracted core
       once fast, gate and bias carried their route resistance
       (``signoff sim signoff/laitune.toml startup --corner tt``)
     - about 40 Ω of route in series with the switches on the gate's
       charge path (7.7 and 11.6 Ω on fast, 4.15 and 13.1 Ω on gate, 6.3
       and 5.1 Ω on bias)
     - see the rows below
   * - Route work on the charge path: buses of 3 µm in the first band
       channel, Via2 arrays as tall as the source and drain bands, a
       TopMetal1 gate strap 4.2 µm wide at cx−1 and a TopMetal1 bias
       strap left branches of 1.5 to 3.1 Ω on fast and gate and 3.6 to
       6.8 Ω on bias, and start-up t90 15.43 ns at tt
     - the xson contacts are few, long 0.4 µm drops
     - kept
   * - Tall Via2 arrays on every terminal: LVS shorted iref to vdd
     - on xmf the gate row's array reached into the drain band
     - gate terminals keep a pad of at most 0.2 µm
   * - TopVia1 array as wide as the bias strap: DRC TV1.d, 6 violations
     - TopMetal1 must enclose TopVia1 by 0.42 µm
     - the array sits 0.42 µm in from each side
   * - The floorplan test of a resized tail stopped with "drop at 60.0
       163.24 lands on no bus at 177.49"
     - a stale laitune_core.mag in the test's run folder was loaded and
       drawn over
     - the script deletes any laitune_core.mag before it loads the cell

21.3 Benches
------------

.. list-table:: The table below lists the failures met on the benches.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The restructured push bench read 105.15 MHz/V at tt on the schematic
       with the first-cut tail (``signoff sim signoff/laitune.toml push
       --schematic``)
     - not isolated. The first cut's tail had a 0.3 mA follower, which
       left its bias about 50 mV high at the EN edge (section 21.1)
     - with the tail of section 21.1 (78 pF, 0.9 mA follower) the same
       bench read 37.48 MHz/V at tt, and in all six runs the gate lay
       within 0.2 mV of the bias at the read time
   * - signoff refused the restart deck: "the deck of bench restart never
       uses {gap_ns}"
     - the parameter appeared only inside an expression
     - the deck sets ``.param t_gap = {gap_ns}``
   * - The first restart t90 read 69 ps when the envelope never fell below
       90%
     - the first half-cycle peak was cut short by the slice
     - peaks are taken from the EN fall and the partial one is dropped
   * - ``make layout extract`` failed LVS in the bench worktree
     - the drawn layout still held the first-cut tail
     - the benches ran on the schematic until the layout caught up
   * - The first CI run on the filtered tail (clean clone of commit
       bfde365) stopped four rows: tune_lo at ss_hot ("two windows of 50
       cycles read 2371.821 and 2371.240 MHz"), the model bench at tt, ss
       and ff (0.56 to 0.89 MHz apart in the low band at 1.1 V) and push
       at ff (0.0504 MHz apart against 0.05)
     - the bypass releases 57 to 81 ns after EN, and the trim gate's switch
       and dummy kick the gate by about 1.5 mV for 10 to 20 ns after it
       (a scratch sim run at ss_hot, vtune 0.6 V). The first tune point was
       held 140 ns and the model's first point 120 ns, so their last two
       windows took in the release. Start-up is also slower than before,
       so the varactor gates were still creeping at push's read time
     - the first hold of the tune benches and the overlap bench is 180 ns,
       the model's low-band point at 1.1 V is held 180 ns, and each push
       run lasts 215 ns
   * - The planted fault ``tail_bypass_tied`` was not caught in that run
       ("no item of spec:startup went from pass to fail"), although start-up
       showed no growth at every corner
     - the startup post stopped on "no growth", so the row had no value
       rather than a failing one
     - with no growth within the run, t90 and the clock time are read as
       the run's span after EN (149 ns), which fails the 100 ns row. Any
       other error still stops the bench, and the gate-probe check applies
       when the tank grew (tcltest meas-9.21 and meas-9.27)
   * - The same run took 6.95 CPU-hours (83 runs, the longest 1263 s in the
       coil fault's model runs) against the 4 CPU-hours of the budget, and
       73 minutes
     - the tail's filter, bypass and timer add 26 MOS cards, which ngspice
       evaluates at every step. The sim bench at tt took 171 s against 97 s
       on the netlist before the filter (both run side by side). The push
       bench also runs six transients from EN instead of one
     - not fixed (``signoff/pending``)
   * - The model row read 1.28% at ss in the CI run of commit fabf1f2
       (0.28 / 0.29 / 0.27% at tt / ff / ss_hot), against 0.885% before
       the filter. The model's amplitude read 0.840 V against 0.732 V from
       the transistors at ss, low band, 1.1 V, and 0.993 against 0.909 V in
       the high band at 0.1 V
     - most likely the sine drive of the model bench. It starts from a DC
       operating point, where at ss the tail node sits low and the tracking
       loop sets the gate for it. Before the filter the loop could move
       the gate during the drive, but the filter now holds that level, so
       the drive sees a stronger tail than the oscillating VCO
     - the model bench runs the transistor VCO first and starts every drive
       with the tail gate at the level that the transistor run read at the
       same point (``.ic``). The model bench at ss then read 0.225%
       (``signoff sim signoff/laitune.toml model --corner ss``), with the
       model at 2.6967 GHz and 0.917 V against 2.7027 GHz and 0.909 V from
       the transistors in the high band at 0.1 V, and 0.281 / 0.172 /
       0.291% at tt / ff / ss_hot (``signoff sim signoff/laitune.toml
       model --corner tt,ff,ss_hot``). CI has not run since

21.4 Records outside CI
-----------------------

The first records on the final netlist were made beside the CI run of
commit fabf1f2 and were stopped to leave it the machine: the tail-noise
bench ran at tt and ss only, and ``make ripple``, ``make restart``, ``make
tune-return``, ``make crossings``, ``make idle`` and ``make oxide-rail``
did not run. A later try ran them beside the CI run of commit 1c6e07d, but
its machine was shut down before its tail-noise, ripple and crossing runs
ended, and their folders were lost. The records below name the run that
made them, each on the extracted core of commit 1c6e07d.

.. list-table:: The table below lists the records and their figures.
   :header-rows: 1

   * - Run
     - Figures
   * - ``make restart CORNER=ss`` and ``CORNER=ff`` (gaps of 3, 20 and 60
       ns)
     - t90 after the second edge 9.09 / 14.94 / 15.19 ns at ss and 4.73 /
       11.20 / 10.81 ns at ff; a 3 ns gap leaves 82.9% (ss) and 80.6% (ff)
       of the amplitude (datasheet, section 7.2)
   * - ``make tune-return CORNER=ss BAND=hi``
     - 2.7027 GHz at the first 0.1 V point and 2.7028 GHz at the return,
       +0.069 MHz, at most 1.65 mV across the bench's 10 kΩ tune-line
       resistor (datasheet, section 7.1)
   * - ``make idle`` at the four corners
     - EN-low current 2155 / 2262 / 2097 / 2205 µA at tt / ss / ff /
       ss_hot, against 226 / 236 / 254 / 231 µA before the filter. The
       follower's load xms runs with EN low, and the bias rests higher
       (an operating point of the tail schematic alone with EN low and the
       tail at 0.7 V read 2.32 mA and the bias at 0.319 V). Recorded as a
       finding, DR-28
   * - ``make oxide-rail`` at the four corners
     - 1.544 / 1.501 / 1.576 / 1.634 V with vtune at the supply, against
       1.578 / 1.544 / 1.601 / 1.667 V before the filter and the kit's
       1.65 V
   * - ``make pn-estimate JOBS=4`` (model at the four corners, then the
       tail-noise bench at all 24 points)
     - model row 0.172 to 0.291% and phase-noise row −118.6 to −115.7
       dBc/Hz, as in the CI run of commit 1c6e07d. Tail path −118.4 to
       −128.4 dBc/Hz at 1 MHz, worst at tt, high band, vtune 0.1 V; the
       worst of each corner is the high band at 0.1 V, −118.4 / −119.0 /
       −118.7 / −119.4 dBc/Hz at tt / ss / ff / ss_hot. df/dI −17.3 to
       −53.5 MHz/mA. At the worst point xmo gives 69.4% of the tail's
       noise power at 1 MHz, the four filter resistors 27.5% and the eight
       capacitors 2.6%. The four corners took 28 to 32 minutes side by
       side, about 5 minutes of one core a point
   * - ``make crossings JOBS=6`` (19 minutes)
     - every printed row met at the seven crossing corners and at the
       steepest one except the tail testbench's turn-on, 5.33 / 5.26 /
       5.45 ns at ss at 1.14 V and −40 °C, ss with cap and res wcs at
       85 °C and at −40 °C, against 5 ns, the same cause as at ss
       (section 21.1, ``signoff/pending``). Start-up t90 18.3 ns at worst
       (ss, wcs, −40 °C), supply current 4.75 mA at worst (ff, bcs, 85 °C)
       against 5 mA, tail loop 68.7° at least, and at the steepest corner
       547.2 / 505.1 MHz/V peak KVCO in the high / low band, coverage
       2.2574 to 2.6284 GHz and amplitude at least 0.673 V (datasheet,
       section 14)
   * - df/dI at tt, high band, vtune 0.1 V (the worst point) with one
       quantity moved at a time, scratch copies of the bench's step deck
       of ``make pn-estimate`` run by hand in ``build/dfdi`` (not a
       project bench)
     - the bench's own deck −53.5 / −52.4 MHz/mA (+/− step) at 2.55 mA in
       the pairs and 0.836 V. A steady 0.5 mA taken from the pairs
       (2.05 mA): −58.0 / −56.7 MHz/mA at 0.750 V; 0.5 mA added (3.05 mA):
       −49.1 / −48.0 MHz/mA at 0.914 V. Both gate-bias resistors doubled:
       −53.7 / −52.5 MHz/mA. The coupling capacitors cut to 80% of their
       area (the coupling ratio lower, 2.6679 GHz): −53.6 / −52.5 MHz/mA.
       So only the pairs' current moves df/dI, by about 0.4% per 1% of
       current, which gains about 0.8 dB for 20% more current, while the tail's
       own noise and the supply current rise with it (4.75 mA against the
       5 mA row at the ff crossing). Neither R_b nor the coupling ratio
       moves it. Nothing was changed
   * - ``make ripple CORNER=tt`` and ``CORNER=ss`` (100 kHz, 1 MHz and
       5 MHz, side by side)
     - 21.0 / 21.8 / 25.0 MHz/V at tt and 35.7 / 35.9 / 34.8 MHz/V at ss;
       frozen-gate pushing 21.8 MHz/V at tt and 35.9 MHz/V at ss
       (datasheet, section 8.2). The 100 kHz runs took about 90 minutes
       of one core each

21.5 CI of the filtered tail
----------------------------

``.ci/run`` on a clean clone of commit fabf1f2 (``git clone``, a copy of
``shared`` beside it, an empty HOME, ``CI=true``, 8 cores) exited 2.
``laitune_core.toml`` ended SIGNOFF PASS (DRC, LVS with 103 devices,
pex, the core-alone row, the layout fault) and ``laitune.toml`` SIGNOFF
FAIL: 22 of 24 rows passed, tail_on missed at ss as listed in
``signoff/pending``, and model_agreement read 1.285% at ss, which left the
coil fault unable to catch. The faults buffer_feedback_tap and
tail_bypass_tied were caught. The run took about 75 minutes and 8.07
CPU-hours over 83 runs, with two tail-noise runs beside it for its first
40 minutes and a model run for its last 10. The model bench was then
changed (section 21.3) and read 0.172 to 0.291% at the four corners in
runs of its own. CI was not run again on that change.

21.6 CI of commit 1c6e07d
-------------------------

``.ci/run`` on a clean clone of commit 1c6e07d (``git clone``, a copy of
``shared`` beside it, an empty HOME, ``CI=true``, 8 cores) exited 0.
``laitune_core.toml`` ended SIGNOFF PASS (DRC, LVS with 103 devices and 8
ports, pex with 11,290 fF and 53 resistors, the core-alone row at 0.666 /
0.732 / 0.602 V, the layout fault caught) and ``laitune.toml`` SIGNOFF
OPEN: 23 of 24 rows passed, tail_on missed at ss (5.22 ns) as listed in
``signoff/pending``, and the three faults buffer_feedback_tap,
coil_series_resistance and tail_bypass_tied were caught. The model row
read 0.281 / 0.225 / 0.172 / 0.291% and the phase-noise row −116.3 /
−118.6 / −116.2 / −115.7 dBc/Hz at tt / ss / ff / ss_hot. Every other
figure that the datasheet had taken from the run of commit fabf1f2 read
the same to the last printed digit.

.. list-table:: The table below lists the failure met in that run.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - ``make test`` took 6775 s (113 minutes) and ``scripts/runtimes.tcl``
       printed 47,262 s over 83 runs (13.13 hours), against 73 to 75
       minutes for the same design before. The records of section 21.4
       ran beside it from its first minute, started with ``nice -n 19``
     - the kernel's autogroup scheduling shares the processor between
       sessions before it applies nice, and both jobs were started with
       ``setsid``. For its first 92 minutes the CI run had about half of
       the machine: its push runs read 11 minutes of processor time in 22
       minutes. The run-time script reads each run's wall time, so its sum
       reads high by up to about two times
     - the records' session was set to autogroup nice 19 after 92 minutes,
       from which the CI runs had the processor to themselves. The figures
       of that run are not a measure of its run time. The last clean
       measure is the CI run of commit bfde365 (73 minutes, 6.95
       CPU-hours over 83 runs, section 21.3), whose tune, overlap and push
       runs were shorter than now, and ``ci_runtime`` stays in
       ``signoff/pending``. A run beside CI needs its own session's
       autogroup lowered, or a machine of its own

21.7 CI of commit c14002d
-------------------------

``.ci/run`` on a clean clone of commit c14002d, which changes only
documents, ``signoff/pending`` and a comment of the Makefile against commit
1c6e07d (``git clone``, a
copy of ``shared`` beside it, an empty HOME, ``CI=true``, 8 cores, no
other run on the machine), exited 0. ``laitune_core.toml`` ended SIGNOFF
PASS, with the core's area at 140,316.6 µm², and ``laitune.toml`` SIGNOFF
OPEN: 23 of 24 rows passed, tail_on missed at ss (5.22 ns) as listed in
``signoff/pending``, and all three planted faults were caught. The least
and largest figure of every row read as in the CI run of commit 1c6e07d.
``make test`` took 3362 s (56 minutes) and ``scripts/runtimes.tcl``
printed 21,075 s over 83 runs (5.85 CPU-hours), the longest 840 s in the
coil fault's run. This is the clean measure of the filtered tail's run
time, and it still misses the 30 minutes and 4 CPU-hours of the budget
(``signoff/pending``).


After that run, commit f296917 added a short reason beside every sized
device that lacked one (comments only, in the tail, band switch, varactor,
coil and VCO netlists) and a line in the noise report that names what its
totals leave out. On a clean clone of that commit with an empty HOME,
``make sim CORNER=tt BAND=lo VTUNE=0.6``, with nothing built first, drew
and extracted the core and read 105.7511% clock swing and 4.58444 mA, as
in the CI run, in 175 s, and ``signoff run signoff/laitune_core.toml -j
4`` ended SIGNOFF PASS (DRC, LVS, pex, the core-alone row and the layout
fault). The whole CI was not run again on it.

21.8 Fault patches broken by comment edits
------------------------------------------

Cause: commit f296917 added reason comments to the lines that the planted
faults ``tail_bypass_tied`` and ``coil_series_resistance`` change, so
their patches no longer applied. The CI run of commit 0dd824e stopped with
``patch exited with 1`` on both faults (SIGNOFF FAIL for faults) after
2785 s; the core's configuration and the rows were not affected. Fix: both
patches were made again from the edited netlists, the coil patch's changed
lines now say in their comments that they carry the test bug, and every
patch in ``tests/faults`` is tried with ``patch -p1 --dry-run`` before a
commit that touches a netlist or layout script it changes.

``.ci/run`` on a clean clone of commit c519436, which carries the two
remade patches (a copy of ``shared`` beside it, an empty HOME,
``CI=true``, 8 cores), exited 0. ``laitune_core.toml`` ended SIGNOFF PASS
and ``laitune.toml`` SIGNOFF OPEN with 23 of 24 rows (tail_on at ss,
5.22 ns, as listed) and all three planted faults caught. ``make test``
took 3988 s and the runs summed 25,783 s over 83 runs (7.16 CPU-hours),
the longest 938 s in the coil fault's run. Two layout and noise runs at
nice 19 shared the machine for the whole run, so these times are not a
measure of the CI's own load; the clean measure stays that of commit
c14002d.

22. Pair wiring
===============

The drains and gates of both gm pairs reach the two TopMetal1 tank buses
between the PMOS and NMOS rows through drop stacks, one a track. Before
this work a stack was one cut of Via2, Via3 and Via4 and one TopVia1 on a
0.4 µm Metal3 drop, so each branch of a pair group carried 4.2 to 6.7 Ω.
The pair wiring is now drawn as follows.

- The NMOS source and drain bands are swapped, so the drain band faces the
  tank buses, as the PMOS drain band already did, and no tail drop crosses
  it.
- Every pair part carries a Metal3 strip with a Via2 array over its whole
  drain band (90 cuts on a PMOS part, 72 on an NMOS part). The drain drops
  leave from the strip.
- Every gate drop starts from a Via2 tongue of seven cuts (0.4 by 2.8 µm)
  that reaches 2.4 µm outward from the gate row under the drop only.
- A drop runs on Metal3 and Metal4, joined by Via3 over its length, from
  the terminal up to the first TopMetal1 bus that it meets. Past a bus of
  the other tank line it continues on Metal3 alone.
- At its own bus every drop ends in Via3 and Via4 arrays of ten cuts and a
  TopVia1 column of five cuts, which span the 5 µm bus 0.42 µm in from its
  edges (TopMetal1 enclosure of TopVia1).

Finger count, finger size, total W and L of the pairs are unchanged, and
every branch line keeps its selector. The route ledger of
``layout/laitune_core.tcl`` counts the cuts by the squares-grid rules of
the kit's cifoutput section and takes the sheet and cut values of the
kit's extraction file, as before. A pair branch adds the TopVia2, a third
of the TopMetal1 bus, the drop stacks in parallel, the Via2 strips of its
parts in parallel and the Via1 columns in parallel. A stack counts Metal3
and Metal4 in parallel where both are drawn, and one bus-wide Via3 array in
series, which errs high where the two layers are already joined. A count
of the GDS with KLayout agreed with the ledger on the arrays that it
checked: 90 and 72 Via2 cuts on a PMOS and an NMOS strip, 7 Via2 cuts
under a gate drop, 10 Via4 cuts and 5 TopVia1 cuts at a bus. The lateral
resistance of the strip and of the Metal2 band is left out, as the Metal2
band was before.

22.1 Pair branches
------------------

The table below gives every pair branch from the routes file of
``make layout`` before (commit c519436) and after (commit 57626c8) the
change.

==========  ================  ==========  ==========
Net         Branch            Before Ω    After Ω
==========  ================  ==========  ==========
tank_p      NMOS drains       5.951       1.349
tank_p      PMOS drains       4.202       0.800
tank_p      NMOS gates        6.654       1.431
tank_p      PMOS gates        4.586       0.828
tank_n      NMOS drains       5.694       1.047
tank_n      PMOS drains       4.395       1.027
tank_n      NMOS gates        5.334       0.935
tank_n      PMOS gates        4.806       1.087
==========  ================  ==========  ==========

The highest branch is the NMOS gates on tank_p at 1.431 Ω, against the
1.5 Ω of the review (design review, DR-27). Its drop stacks take 1.159 Ω,
because the two NMOS parts have room for five gate drops between them,
which reach the far bus over about 11 µm, the last 9.5 µm from the edge
of the tank_n bus on Metal3 alone.

22.2 Route table
----------------

The table below gives every route line that ``make layout`` wrote to
``build/layout/laitune_core.routes`` for commit 57626c8. A line without a
selector is the trunk from the pin.

==============  ==============================================  ========
Net             Branch                                          Ω
==============  ==============================================  ========
tank_p          pin to the pair bus (TopMetal2)                 0.0147
tank_p          pair NMOS drains                                1.349
tank_p          pair PMOS drains                                0.7998
tank_p          pair NMOS gates                                 1.431
tank_p          pair PMOS gates                                 0.8279
tank_p          coupling capacitor plates                       0.2067
tank_p          band capacitor plates                           0.3455
tank_n          pin to the pair bus (TopMetal2)                 0.0224
tank_n          pair NMOS drains                                1.047
tank_n          pair PMOS drains                                1.027
tank_n          pair NMOS gates                                 0.9352
tank_n          pair PMOS gates                                 1.087
tank_n          coupling capacitor plates                       0.2029
tank_n          band capacitor plates                           0.3378
xband_node_p    plate strap to the switch                       4.274
xband_node_n    plate strap to the switch                       4.544
tail            pair sources                                    1.678
tail            mirror drains                                   0.5717
vdd             pin to the spine                                6.521
vdd             PMOS pair sources                               1.4
vss             pin to the spine                                3.421
vss             mirror sources                                  0.6889
xtail_fast      EN-low switch                                   1.275
xtail_fast      filter clamp                                    33.26
xtail_fast      main and trim bypass gates                      1.797
xtail_fast      filter chain head                               36.69
xtail_gate      main and trim bypass gates and dummies          1.523
xtail_gate      filter capacitors                               1.927
xtail_gate      filter chain tail                               36.24
xtail_gate      mirror gates                                    2.052
xtail_bias      follower source                                 2.405
xtail_bias      EN-low switch                                   3.447
xtail_bias      follower load                                   2.856
vtune           pin to the banks (no RF current)                14.89
vtune           p rows, half of the p-to-n path                 0.173
vtune           n rows, half of the p-to-n path                 0.173
xvar_gate_p     capacitor plates to the varactor gates          1.681
xvar_gate_p     bias resistor head drop and rail                20
xvar_gate_n     capacitor plates to the varactor gates          1.75
xvar_gate_n     bias resistor head drop and rail                20
==============  ==============================================  ========

Against commit c519436 only the pair branches, the pair sources on the
tail (1.703 to 1.678 Ω, with shorter drops from the swapped source band)
and the varactor lines moved. The varactor lines
moved with the dummies of section 22.3 (vtune 0.172 to 0.173 Ω a side,
xvar_gate_p 1.697 to 1.681 Ω, xvar_gate_n 1.766 to 1.750 Ω).

22.3 Varactor dummies at the finger pitch
-----------------------------------------

Each varactor row is now one kit cell of 8 more fingers than its active
device, with four dummy fingers at each end inside the same n-well and
guard ring, at the active finger pitch (0.56 µm for the 2/0.18 µm rows,
1.13 µm for the 2/0.75 µm rows). The separate dummy cells of section 16.6,
each in its own ring 1 µm from the row, are gone. The cell is drawn with
separate gate contacts and without the kit's gate vias. The script draws
one Metal1 line over the gate contacts of each group (left dummies,
active fingers, right dummies) with a Via1 on every contact. The Metal2
gate rows are split into the same groups, 0.21 µm apart, and each dummy
group is strapped to the shared centre band, so gate, source, drain and
well of every dummy finger are on vtune. The reduction leaves them out as
before (entries of m=96 and m=32 on vtune). The drops of a row stay over
its active fingers, so the ledger counts the vtune and gate drops of the
active fingers only, as it did with the separate dummies.

The reduced netlist lost 7.7 fF between vtune and vss (40.3 to 32.6 fF)
and 3.1 and 3.9 fF between vtune and the two gate nets, where the rings of
the dummy cells and the gate rows over the dummies were. No capacitance of
a tank line to a varactor net moved by more than 0.1 fF.

22.4 Coupling between the tank lines
------------------------------------

The table below sums the capacitors of the reduced netlist between net
pairs, with route and branch nodes folded into their net, for the pairs
of a tank line that moved by more than 1 fF (``make layout extract`` at
each commit).

=====================  ==========  ==========  ==========
Net pair (fF)          c519436     49f58e3     57626c8
=====================  ==========  ==========  ==========
tank_n to tank_p       64.53       107.96      78.03
tank_p to vss          151.56      156.14      156.28
tank_n to vss          160.06      165.12      164.90
tank_p to vdd          72.50       74.13       73.82
tank_n to vdd          70.37       71.82       71.51
tail to tank_p         24.26       19.42       19.42
tail to tank_n         24.50       19.65       19.64
=====================  ==========  ==========  ==========

The first committed drawing (49f58e3) ran Metal4 beside Metal3 over the
whole length of every drop and widened the whole gate row to 2.8 µm. The
43 fF that it added between the tank lines lowered the high band at ff,
as section 22.7 records. The present drawing keeps 13.5 fF of it, from
the bus-wide stacks beside drops of the other line and from the tongues.
The swapped NMOS bands took 4.8 fF off each tank line's coupling to the
tail.

22.5 Area and sign-off
----------------------

The core's bounding box stays at 140,316.6 µm², as printed by signoff
before (CI run of commit c14002d) and after the change, because the pair
rows and the varactor rows keep their places and the narrower varactor
rows end inside their channels. ``env -u PDK signoff run
signoff/laitune_core.toml -j 3`` on commit 0f6759c, which draws as commit
57626c8, ended SIGNOFF PASS (DRC, LVS, pex, the core-alone row and the
planted layout fault). The fault's patch was made again because its
context lines gained the new options of the NMOS parts, and its header
now gives the widths that LVS reports (65 and 195 µm against 130 µm), where
it gave those of an earlier pair size. ``env -u PDK make kit-rules``
found no LU.b and no wide-metal spacing violation.

The table below gives the core-alone amplitude of that run (copied to
``build/h/signoff_0f6759c``) against the CI run of commit c14002d.

=====================  ==========  ==========
core_osc (V)           c14002d     57626c8
=====================  ==========  ==========
tt                     0.666       0.6874
ss                     0.732       0.7532
ff                     0.602       0.6234
=====================  ==========  ==========

22.6 Runs on the final drawing
------------------------------

The sim bench ran on commit 57626c8 with ``env -u PDK make sim`` at the
points below. The figures before the change come from the same command
on commit c519436, in this worktree for ff (``build/h/before_ff_hi01``) and
in a scratch copy of that commit for tt and ss (``build/exp/before/build``).
The tt figures before equal those of section 21.7 (105.7511% clock swing,
4.58444 mA).

==========================  ==========  ==========  ==========  ==========
Point and figure            Before      After       Change      Folder
==========================  ==========  ==========  ==========  ==========
ff, high band, 0.1 V (GHz)  2.5716      2.5605      −11.1 MHz   ff_hi01
ff, amplitude (V)           0.75571     0.78586     +3.99%      ff_hi01
ff, supply current (mA)     4.7982      4.7851      −0.013      ff_hi01
tt, low band, 0.6 V (GHz)   2.2815      2.2832      +1.7 MHz    tt_lo06
tt, amplitude (V)           0.68694     0.70954     +3.29%      tt_lo06
tt, clock swing (%)         105.75      105.86      +0.11       tt_lo06
tt, supply current (mA)     4.5844      4.5799      −0.005      tt_lo06
ss, low band, 1.1 V (GHz)   2.3035      2.3036      +0.1 MHz    ss_lo11
ss, amplitude (V)           0.73136     0.75298     +2.96%      ss_lo11
==========================  ==========  ==========  ==========  ==========

The amplitude at ff, high band, 0.1 V rose by 30 mV, about 39% of the
77 mV that the review found between the reduced netlist with and without
its routes (design review, DR-27). The rest sits in the routes that this
work left as they were (supplies, tail, coupling capacitors) and in the
13.5 fF added between the tank lines. These single sim runs read the band
edges only roughly. The high band at ff ends 40.5 MHz above the
specification's 2.52 GHz (54.5 MHz in the tune bench of the CI run of
commit c14002d), and the low band at ss 56.4 MHz below its 2.36 GHz, both
more than 30 MHz inside. The tune benches were not run.

``env -u PDK make reference REFERENCE=build/h/reference`` on commit
57626c8 (80 ns at tt, low band, vtune 0.6 V, section 15.3) gave the
figures below. Both netlists carry the same route resistors.

==================================  ==========  ===========  ========
Netlist                             f (GHz)     Amp. (V)     Run (s)
==================================  ==========  ===========  ========
Reduced                             2.280561    0.70728      47
Fingers                             2.280560    0.70728      1180
==================================  ==========  ===========  ========

They differ by 1 kHz (0.4 ppm) in frequency and not at all in the printed
digits of the amplitude. The runs shared the machine with two other runs,
so both took longer than those of section 15.3.

22.7 Failures on the way
------------------------

.. list-table:: The table below lists the failures met in this work.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - First drawing (Via2 strips, swapped NMOS bands, bus-wide stacks,
       three-cut gate drops on Metal3 alone): NMOS gates on tank_p
       1.842 Ω and NMOS drains on tank_p 1.428 Ω
     - an NMOS part has room for two or three drops a terminal, and a
       0.4 µm Metal3 drop carries 0.22 Ω/µm over up to 14 µm to the far
       bus
     - Metal4 beside Metal3 on the drops, and seven-cut gate Via2 on a
       2.8 µm gate row
   * - Varactor rows in one kit cell with separate gate contacts and the
       kit's gate vias: DRC M1.b, 2088 violations
     - the kit draws each gate via's Metal1 0.43 µm wide, 0.13 µm apart
       at the 0.56 µm pitch of the short fingers
     - the cell is drawn without gate vias, and the script draws Metal1
       and Via1 on every contact
   * - A 0.29 by 0.21 µm Metal1 pad on every contact: DRC M1.d, 2112
       violations
     - 0.061 µm² against the 0.09 µm² minimum area
     - one Metal1 line over each group of contacts
   * - With the dummies inside the row, the ledger gave vtune 0.284 Ω
       from p to n against 0.345 Ω before
     - the drops over the dummy fingers were counted as paths of the
       active fingers, although they reach them only along the Metal2
       band
     - the drops of a row stay over its active fingers (0.346 Ω)
   * - Commit 49f58e3 read 2.5415 GHz at ff, high band, vtune 0.1 V
       (``build/h/attempt1/ff_hi01``), 21.5 MHz above the specification's
       2.52 GHz, against 2.5716 GHz before
     - 43 fF more between the tank lines (section 22.4). Scratch copies
       (``build/exp/e1`` to ``e3``) each undid one part: Metal3 alone on
       the drops gave back 28 fF, small stacks 10 fF and the 0.93 µm gate
       row of the first drawing 6 fF
     - Metal4 stops at the first TopMetal1 bus that a drop meets, and the
       2.8 µm gate Metal2 is kept to a tongue under each gate drop
       (commit 57626c8, 78.0 fF, 2.5605 GHz)

The runs of commit 49f58e3 are kept in ``build/h/attempt1``: ff, high band,
0.1 V 2.5415 GHz and 0.78312 V, tt, low band, 0.6 V 2.2693 GHz, 0.70721 V
and 4.5772 mA, ss, low band, 1.1 V 2.2895 GHz and 0.75053 V, and its
sign-off passed with core_osc at 0.6853, 0.7507 and 0.6217 V at tt, ss
and ff.

22.8 Not done
-------------

The comparison with Magic's own resistance extraction (section 15.3) was
not run on the new drawing, so it is not known how much of the 4.2%
amplitude gap it closes. The coverage and tune benches, the model row and
the CI run were not run, so the results table (Laitune, section 3) and
the datasheet still give the figures of commit c14002d. The dummies of the
gm pair rows still sit in cells of their own, each with its own ring, as
the varactor dummies did before section 22.3. The tune benches, the model row and
the CI run were later run on commit 9226fe1, which carries this layout
(section 24.4).

23. The whole noise estimate
============================

``make pn-estimate`` sums, at every locked corner, both bands and vtune
0.1, 0.45 and 1.1 V, every noise source inside the IP into one estimate
at 100 kHz, 1 MHz and 3 MHz offset. The row's terms come from the
``model_noise`` bench of ``bench/datasheet.toml``, the model bench with
the argument ``noise`` at six points. The tail path and the band switch
come from its ``tail_noise`` bench, whose VCO transient on the extracted
core steps a current into the tail node and then into both band nodes.
``scripts/model_report.tcl estimate`` adds the terms in power, names the
worst point per corner and overall, and prints the figure of merit and
the reference's noise requirement. The model bench of
``signoff/laitune.toml`` keeps its four points, so the CI rows are
unchanged.

23.1 Terms
----------

The table below lists how each term is formed and what it leaves out.

.. list-table::
   :header-rows: 1

   * - Term
     - Formed as
     - Left out
   * - Tank and core (Leeson's form)
     - the fitted model's amplitude, R_p and loaded Q with F = 1 plus
       the start-up ratio (datasheet, section 10)
     - F is assumed, not simulated. The form is white, so the pairs'
       flicker noise converted near the carrier is missing
   * - Varactor gate-bias resistors
     - 2 (K/2)² 4kT R_b / (2 df²), with K the model's KVCO and R_b
       measured on the kit's rppd at the corner
     - the gate's own pole near 5 MHz, so the term errs high, most at
       3 MHz. K is the model's slope, about 2 MHz/V at vtune 1.1 V
   * - Tail path
     - ``.noise`` of the tail schematic alone with its output held at the
       VCO's mean tail voltage, times the larger df/dI_tail of a
       ±100 µA step
     - the tail node's swing at 2 f0 and the tail's noise near 2 f0,
       which a stationary ``.noise`` at a held node cannot see
   * - Band-switch bias resistors
     - ``.noise`` of the band-switch schematic with both tank ports held
       at the VCO's mean tank voltage and the band pin at its level,
       output v(node_p) + v(node_n), times the larger df/d(V_p + V_n)
       of a ±2 µA step into both nodes of the extracted VCO
     - the drawn nodes' route resistance and parasitics in the
       ``.noise`` (only the step sees them), the difference of the two
       nodes, which moves the frequency only at second order, and the
       switch's noise under the RF swing
   * - Tune-line resistor (printed apart)
     - 4kT · 10 kΩ through the full KVCO
     - it lies outside the IP, and the pin's pole is left out

Two further quantities are printed from the same runs. The figure of merit
takes P as the vdd pin's voltage times the current into it in the
``tail_noise`` transient before its steps, which covers the core, the
tail, both buffers and the 50 µA reference that the bench draws from
vdd. The reference requirement is the iref input density whose tail-path
term equals the worst total times (10^0.1 − 1), through the tail's gain
from iref (onoise/inoise of its ``.noise``) and its df/dI_tail at that
point, so it would raise the worst total by 1 dB.

The band-node slopes are read against the window before the tail steps,
600 to 800 ns ahead of the band windows. The VCO drifts by 0.03 to
0.2 MHz in that time, so the two signs differ by up to two times in the
low band, and the larger slope lies up to 1.32 times above the slope
between the two band windows (1.29 to 3.21 MHz/V at tt). The term lies
20 dB or more below the total at every point at tt, so the error does not
show in it.

23.2 Figures at tt
------------------

The benches ran at tt only, on the extracted core, with the code of
commit 4dfb4d2:

::

    env -u PDK signoff sim bench/datasheet.toml model_noise --corner tt --out build/n/model
    env -u PDK signoff sim bench/datasheet.toml tail_noise --corner tt --out build/n/tail
    tclsh scripts/model_report.tcl estimate build/n/model build/n/tail tt

The other three corners were not run. The table below gives the terms at
1 MHz (dBc/Hz), the totals at the three offsets and the figure of merit.

======  =======  ========  ========  ========  ========  =========  ========  ========  =======
Band    vtune    Row       Tail      Band      Total     Total at   Total     Tune      FoM
        (V)                          switch    1 MHz     100 kHz    3 MHz     (apart)
======  =======  ========  ========  ========  ========  =========  ========  ========  =======
low     0.1      −120.1    −120.4    −138.5    −117.2    −85.3      −127.6    −114.2    −177.6
low     0.45     −116.9    −125.3    −144.3    −116.3    −89.5      −126.1    −106.3    −176.4
low     1.1      −121.5    −125.7    −145.6    −120.1    −90.4      −130.1    −156.3    −179.8
high    0.1      −119.4    −118.4    −144.9    −115.9    −83.4      −126.5    −112.2    −176.8
high    0.45     −116.3    −123.0    −146.3    −115.4    −87.4      −125.3    −105.4    −175.9
high    1.1      −121.5    −123.6    −147.7    −119.4    −88.4      −129.6    −153.2    −179.5
======  =======  ========  ========  ========  ========  =========  ========  ========  =======

The worst total at 1 MHz is −115.4 dBc/Hz in the high band at vtune
0.45 V, 3.4 dB inside the −112 dBc/Hz stretch row. There the row's terms
read −121.2 (Leeson) and −118.0 dBc/Hz (gate bias) at 1 MHz, the tail
path −123.0 and the band switch −146.3. At 100 kHz that point reads
−101.2, −98.0, −88.0 and −125.6 dBc/Hz, a total of −87.4, and at 3 MHz
−130.8, −127.5, −134.6 and −158.1, a total of −125.3. The worst figure of
merit is −175.9 dBc/Hz at the same point, with 4.657 mA from a 1.1953 V
pin (5.57 mW). The reference requirement is 121.9 pA/√Hz at 1 MHz,
through the tail's gain of 0.314 and 31.7 MHz/mA.

At 100 kHz the tail path sets the total at every point (−83.4 dBc/Hz at
worst, high band, vtune 0.1 V). Its output current there reads
177 pA/√Hz, about 83 pA/√Hz from each of the four filter resistors,
because above the filter's corner a resistor's noise falls only as 1/f
(design review, DR-29), ten times its 1 MHz figure. The band switch's
node sum reads 41.1 to 41.8 nV/√Hz at 1 MHz, nearly all from the two
12 kΩ node resistors and the 40 and 50 kΩ divider, and its slopes lie
between 0.9 and 4.1 MHz/V.

At tt the ``tail_noise`` bench took 54.5 minutes of wall time and
51.5 minutes of processor time (its first 8 minutes beside a CI run of
the project), and ``model_noise`` 11.9 minutes and 11.8 minutes.
The six points of the model agree with the transistors within 0.281%.
Before it, a scratch copy of the tail bench at the high band's 0.1 V
point alone (``build/scratch/one``) ran beside the CI run, with its
session's autogroup at nice 19 as section 21.6 asks, and took 45.6
minutes of wall time for 9.4 minutes of processor time. Its figures
matched the real run's at that point to the last printed digit.

23.3 Failed attempts
--------------------

.. list-table:: The table below lists the failures met while building the estimate.
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Three cases of the first draft failed: the tail term at 3 MHz
       (model-8.5), and the worst totals of ss at 1 MHz and of 3 MHz in
       report-estimate-worst
     - their expected values had been worked by hand wrongly (−117.55
       against −110.97 dBc/Hz, −110.5 against −110.6, −119.1 against
       −119.0). The code was right
     - the values were worked again by hand and the cases now carry them
       with the sums in their comments

24. Records on the wired core
=============================

24.1 Ripple run killed for memory
---------------------------------

Cause: ``make ripple CORNER=ss`` on the layout of commit 57626c8 lost its
100 kHz run to the kernel's out-of-memory killer after about 70 minutes,
at 9.6 GB, while seven other runs shared the 23 GB machine. ngspice kept
every node and branch of the extracted core over some 2.6 million fixed
4 ps steps. Fix: ``bench/ripple.sp`` keeps only the four vectors that it
writes (``.save``). The tt 5 MHz run read the same figures with and
without it (26.538 MHz/V, 0.52934 MHz deviation, ``build/savetest`` in a
scratch worktree of commit 57626c8), in 7.8 minutes, and the ss 100 kHz
run was started again with it.

24.2 Whole estimate at the four corners
---------------------------------------

``make pn-estimate JOBS=8`` ran on commit 705667e, which carries the pair
wiring of commit 57626c8 and the estimate of section 23, in a worktree of
its own (run folder ``build/model/estimate``, outside CI, the extracted
core). Its eight runs took 15,596 s in all by ``scripts/runtimes.tcl``
(4.33 hours of wall time summed over the runs, the longest 3103 s for the
tail bench at ss_hot), while ripple, crossing and reference runs shared
the machine, so these are not clean processor times. The datasheet
(section 10) gives every term at every point. The table below gives the
worst total of each corner at 1 MHz.

======  ==================  ===========  ===========
Corner  Worst point         Total        FoM
                            (dBc/Hz)     (dBc/Hz)
======  ==================  ===========  ===========
tt      high band, 0.1 V    −115.7       −176.6
ss      high band, 0.45 V   −116.6       −177.4
ff      high band, 0.1 V    −114.9       −175.3
ss_hot  high band, 0.45 V   −115.4       −175.7
======  ==================  ===========  ===========

Every point meets the −112 dBc/Hz goal. The −115 dBc/Hz aim is missed by
0.1 dB at ff, high band, vtune 0.1 V, where the row's terms (−117.7) and
the tail path (−118.2) are of equal weight. The reference requirement is
81.4 pA/√Hz at 1 MHz on the iref input, set at that point. Against the
tt run of section 23.2 on the former wiring, the totals moved by −0.3 to
+0.2 dB: the amplitude rose by about 3.5%, which lowers Leeson's form, and
df/dI steepened by up to 7%, which raises the tail path.

24.3 Crossings and ripple
-------------------------

``make crossings JOBS=2`` on the layout of commit 57626c8 (a scratch
worktree, 58 runs summing 3970 s) gave the same picture as on commit
1c6e07d. Every printed row is met except the tail testbench's turn-on at
the three ss crossings, 5.33 / 5.45 / 5.26 ns at ss_cold_low, ss_wcs_cold
and ss_wcs_hot, the schematic testbench of section 21.1 unchanged. The
worst start-up is 17.6 ns (ss_wcs_cold), the supply current at most
4.744 mA (ff_bcs_hot), the least amplitude at the sim point 0.631 V
(ff_hot_low), the tail loop 68.7° at least, and at the steepest corner
(ff_steep) the peak KVCO is 476.5 / 507.3 MHz/V in the low / high band,
coverage 2.2574 to 2.6129 GHz and the amplitude at least 0.695 V.

``make ripple CORNER=tt`` on the same layout read 20.7 / 22.0 / 26.5 MHz/V
at 100 kHz / 1 MHz / 5 MHz of ripple, so the frozen-gate pushing is
22.0 MHz/V at tt (21.8 on commit 1c6e07d). ``make ripple CORNER=ss`` read
38.6 MHz/V at 1 MHz and 30.1 MHz/V at 5 MHz. Its 100 kHz run was lost to
the memory limit (section 24.1) and was started again with the fixed
bench, beside the CI run at the lowest priority (``signoff sim
bench/datasheet.toml ripple --corner ss --at ripple_hz=1e5``, a scratch
worktree of commit 57626c8), and read 39.7 MHz/V. The frozen-gate pushing
at ss is therefore 39.7 MHz/V. On commit 1c6e07d the ss figures were
35.7 / 35.9 / 34.8 MHz/V.

24.4 CI of the pair wiring
--------------------------

``.ci/run`` on a clean clone of commit 9226fe1 (a copy of ``shared``
beside it, an empty HOME, ``CI=true``, 8 cores) exited 0.
``laitune_core.toml`` ended SIGNOFF PASS (DRC, LVS with 103 devices and 8
ports, pex, the core-alone row at 0.687 / 0.753 / 0.623 V, the layout
fault caught, the area 140,316.6 µm²) and ``laitune.toml`` SIGNOFF OPEN
with 23 of 24 rows, tail_on missed at ss (5.22 ns) as listed. All three
planted faults were caught. ``make test`` took 3501 s and the runs summed
21,873 s over 83 runs (6.08 CPU-hours), the longest 1015 s in the coil
fault's run. A ripple run and the reference run on Magic's resistance
extraction shared the machine at the lowest priority for the whole run.

The rows that the wiring moved most read, at their worst corner, 2.563 GHz
for the high band at vtune 0.1 V (ff, 43.3 MHz inside the specification's
2.52 GHz), 2.305 GHz for the low band at 1.1 V (ss, 54.5 MHz inside
2.36 GHz), 68.3 MHz of overlap (ff) and 65.1 MHz over the 20 mismatch
samples, 512 MHz/V peak KVCO (ff, high band), 0.626 and 0.688 V of
amplitude in the low and high bands (ff), 0.298% in the model row (tt) and
−116.2 dBc/Hz in the phase-noise row (ss_hot). Every margin of issue 12
holds: coverage edges at least 25 MHz inside, overlap at least 45 MHz and
peak KVCO at most 630 MHz/V.

24.5 Magic's resistance extraction of the pair wiring
-----------------------------------------------------

The comparison of section 15.3 was started on the layout of commit
57626c8: ``signoff extract`` of a scratch copy of ``laitune_core.toml``
with ``parasitics = "rc"`` gave 54,098 resistors, twice the 25,247 to
26,053 of the former layouts, mostly from the new via arrays, and
``bench/reference.toml`` ran on it at tt with a longer time-out in the
scratch copy. The run had used 2 hours and 15 minutes of processor time,
about 55 minutes of it beside the CI run at the lowest priority, without
reaching its end when the work closed, and it was stopped. No figure came
from it, so the reference_amplitude row of ``signoff/pending`` keeps the
4.2% of the former layout. A reduction of Magic's network per net, as in
section 15.3, would give the pair branches without the full transient.

24.6 Gate branches in the routes file
-------------------------------------

The gate branches of the pairs printed "Via2 strips 0.000, Via1 columns
0.000", which read as measured zeros. A gate drop starts at its own Via2
tongue, and the kit's gate vias and the gate poly below it are left to the
model, as before the pair wiring. The line now says so. ``make layout`` on
the changed script wrote the same ohms on every route line.

On a clean clone of commit a487807 with an empty HOME, ``make sim
CORNER=tt BAND=lo VTUNE=0.6`` with nothing built first drew and extracted
the core and read 2.2832 GHz, 0.70954 V, 105.8626% clock swing and
4.5799 mA, the figures of the CI run of commit 9226fe1, in 174 s.

25. Loop benches by double injection
====================================

25.1 The fault
--------------

The former ``bench/bufloop.sp`` cut the buffer's self-bias loop between
the first-stage gate and the first-stage output and forced each side from
an AC source through 1 F, in two copies of the buffer, then multiplied
first/gate by gate/first. Forcing the first-stage output in the return copy
made that stage's gate-drain capacitance a second path into the gate,
beside the 100 kΩ resistor, and took away its Miller load on the gate;
forcing the gate in the forward copy put the same capacitance in the
forward path. The product carried phase lead that the loop does not have,
and the deck read 87.1 / 73.7 / 102.2 / 85.9° at tt / ss / ff / ss_hot.
The former ``bench/tailloop.sp`` forced the bias node the same way and read
the tail loop low (80.0° with the bypass open at tt). Nothing checked
either bench against a second method or a second cut. Every loop figure in
the earlier sections of these notes comes from the former benches.

25.2 The method
---------------

Both loops are now measured by Middlebrook's double injection
("Measurement of loop gain in feedback systems", 1975). ``bench/loop.tcl``
runs as a signoff command bench. It cuts the cell's netlist from signoff
with ``laitune::loop::cut_subckt``, which moves named terminals of one net
to a new net and brings both sides out as ports, and composes the deck:
the title of ``bench/bufloop.sp`` or ``bench/tailloop.sp``, the corner,
the cells, the cut copies, then the deck's body. Each cut holds a series
voltage source, load side at its positive end, and a current source into
the driver side. The first AC run drives the voltage sources and gives
Tv = −v(driver)/v(load); the second drives the current sources and gives
Ti = −i(driver)/i(load). The loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2),
which holds whatever the impedances on the two sides of the cut.

Each loop state is measured at two cuts, and the bench fails when their
margins differ by more than 0.01°:

- buffer: the end of the feedback resistor beside the first-stage output
  (xrf node 2 moves), and the first-stage gates (xp1 and xn1 node 2 move);
- tail, bypass open and bypass closed (timer node held at vss): the
  follower's gate (xmf node 2 leaves iref) and the follower's source (xmf
  node 3 leaves bias).

The row's figure is the lesser margin of the two cuts, and the tail row
holds the lesser of its two bypass states.

``tests/loop.test`` has 30 cases: the cut on a small netlist and its
failures, Tv, Ti and T against an inverting amplifier with a known loop
gain, A/(1 + Ro/RL), the margin of a two-pole loop against its closed form,
an unwrapped phase past −180°, a resonance that lifts the gain through
unity again (the least margin, at its second fall, is returned), and an ngspice run of
``tests/cases/loop_two_pole.sp``, where both cuts of a behavioural loop
give the analytic T within 1e-3 at every frequency and its margin within
0.01°. The same deck's dual copies add a second path that the cut at the
input leaves whole; their cuts differ by 4.7°, and the agreement check
fails there, as it must.

25.3 Failed attempts
--------------------

- **Supply resistance.** The first decks kept the former benches' 1 Ω
  in each copy's supply, with a first agreement bound of 0.05°. At tt the
  tail's two cuts differed by 0.050°, with 3 dB between their DC gains;
  with the bound raised to 0.2° the ss run failed at 0.356°. The buffer
  read 71.2° at tt against 67.3° with an ideal supply. The resistance
  closes a second loop through the rail and the core's current, which no
  cut at the follower or in the buffer breaks. With the supply ideal
  (1 mΩ in a first check, then none) the two cuts print the same margin
  to 0.001° at every corner and crossing. Cause: a bench element that
  closes a loop of its own. Fix: both decks take an ideal supply, which
  leaves the supply path to the push and ripple benches, and the bound is
  0.01°.

25.4 Figures
------------

``signoff sim signoff/laitune.toml bufloop tailloop --corner
tt,ss,ff,ss_hot`` on commit 41f8729 (schematics, as before) read:

======  ==============  =========  ==================  ====================
Corner  Buffer PM (°)   f_u (MHz)  Tail PM open (°)    Tail PM closed (°)
======  ==============  =========  ==================  ====================
tt      67.26           112.3      86.94               75.78
ss      60.38           59.2       81.93               79.34
ff      75.45           103.4      89.91               79.03
ss_hot  67.77           97.5       87.05               77.49
======  ==============  =========  ==================  ====================

The buffer row holds by 0.38° at ss. The tail row is set by the closed
bypass at every corner (75.78 / 79.34 / 79.03 / 77.49°).

``signoff sim bench/crossings.toml bufloop tailloop`` at the seven
crossings on the same commit:

=============  ==============  ====================  ====================
Crossing       Buffer PM (°)   Tail PM open (°)      Tail PM closed (°)
=============  ==============  ====================  ====================
ss_cold_low    60.68           82.56                 80.21
ss_cold_high   60.86           86.37                 77.14
ff_hot_low     72.45           87.51                 75.81
ff_bcs_cold    68.36           86.62                 72.85
ff_bcs_hot     72.86           89.49                 76.93
ss_wcs_cold    61.11           83.11                 80.97
ss_wcs_hot     65.38           84.64                 83.67
=============  ==============  ====================  ====================

The locked ss corner at the upper supply (ss, bcs resistors and MIM,
−40 °C, 1.26 V; ``signoff sim signoff/laitune.toml bufloop tailloop
--corner ss --at vdd=1.26``) is not among the seven crossings. There the
buffer loop reads 59.89°: **missed**, 0.11° under the 60° bound. The tail
reads 86.06° open and 76.15° closed. The issue that asked for this bench
asked for no change to the buffer, so none was made, and the miss stands
in ``signoff/pending`` (buffer_stability_crossing).

With one of the tail's two 1.35 pF iref capacitors removed in a scratch
edit (reverted), the closed-bypass margin reads 68.03° at tt and 73.28° at
ss, so the second unit adds 6 to 8°. The tail's comment now says so; the
53° that it gave came from the former bench on an earlier tail.

25.5 Not done
-------------

The benches take the buffer and the tail as schematics, as before; the
drawn core's tail was not measured with its routes. The crossing corners
were run for these two benches only, not for the rest of ``make
crossings``.

25.6 CI of the loop benches
---------------------------

``.ci/run`` on a clean clone of commit fe1fb05, with a copy of shared
beside it, an empty HOME, CI=true, 8 cores and the machine to itself,
exited 0. laitune_core ended SIGNOFF PASS (DRC, LVS, pex, the layout fault,
140,316.6 µm²), and laitune SIGNOFF OPEN, 23 of 24 rows, with tail_on at
ss (5.22 ns) pending as before and all three faults caught. The loop rows
read as in section 25.4: buffer 67.26 / 60.38 / 75.45 / 67.77°, tail
75.78 / 79.34 / 79.03 / 77.49°. The least and greatest figure of every
other row read as in the CI run of commit 9226fe1. ``make test`` took 7421 s and its runs
48,086 s over 83 runs (13.36 CPU-hours), the longest the coil fault with
1901 s. The same decks ran 1.7 to 1.9 times slower than in the CI run of
commit 9226fe1 (sim at tt 290 s against 171 s, the coil fault 1901 s
against 1015 s), on a machine of 2.0 GHz cores; the loop benches
themselves take 1 to 2 s a corner. The run is past the 120 minutes that
CI allows on this machine, and the ci_runtime row of ``signoff/pending``
now says so.

25.7 Review of the loop benches
-------------------------------

A read of the change found that ``phase_margin`` took the first fall of
the gain through unity only, so a resonance that lifted the gain through
unity again would have left a worse margin unread. It now reads every
fall, returns the least margin with its frequency, and fails when the
gain ends the sweep above unity (tests/loop.test, loop-3.8 and loop-3.4,
whose expected message changed with it). All 72 measurements of the runs
of section 25.4 and of the CI run had one crossing, and ``signoff sim
signoff/laitune.toml bufloop tailloop`` at the four corners read the same
figures after the change. The bench reads its files with tcllib's
``fileutil::cat`` instead of a reader of its own, the tail deck says that
paths around the follower through device capacitances stay whole at both
cuts, and the buffer deck says why its input source's level and
resistance do not matter.

26. Power-up sequence and the ripple band
=========================================

The start-up row counts from EN, and no document said whether EN may be
high while vdd ramps. Runs made for the issue "Documents: the power-up
sequence, and the band of the dynamic pushing", outside the project's
benches and not repeated here, found that it may not: with EN tied to a
supply that ramps from 0 V in 1 µs (the 50 µA reference from a source
with real compliance, low band, vtune 1.1 V, extracted core), the bypass
timer runs out before the supply is up and the tail gate then charges
through its filter. 300 ns after the ramp the tank read 0.395 V at tt and
did not oscillate at ss. With EN raised 200 ns after the same ramp, t90
read 9.5 ns at ss, and a 10 ns ramp with EN tied to the supply still
started within 47 ns. The pin tables (README section 2, datasheet
section 2) and the datasheet's operating conditions (section 3) now say
that EN must rise only after vdd is within 1.14 to 1.26 V. No bench of
the project covers a supply ramp.

The ripple bench holds the low band only, and the datasheet (section 8.2),
the README and design review DR-30 now say so. The same runs read a 60 mV
supply step inside one run at ss, vtune 0.6 V, on the extracted core as
30.3 MHz/V in the high band and 18.3 MHz/V in the low band; the settled
figures of datasheet section 8.1 show the same order. The high band was
not run with ripple here.

27. CI run time
===============

27.1 The time-out
-----------------

The tracker's CI of commit a310083 did not finish within its 7200 s. The
CI run of commit fe1fb05 here (section 25.6) took 7421 s for ``make
test``. Its run folders gave, from the modification times of each run's
command and log files, these sums of one-core seconds:

=========  ======  ==========================================
Bench      s       Runs
=========  ======  ==========================================
overlap    12,781  4 corners and the 20 mismatch samples at ff
push        6,300  4 corners, 1526 to 1607 s each
tune_hi     6,107  4 corners
tune_lo     5,796  4 corners
model       4,088  4 corners, 991 to 1069 s each
oxide       1,823  4 corners
startup     1,369  4 corners
sim         1,149  4 corners
tail          240  4 corners
loops          11  bufloop and tailloop, 4 corners each
=========  ======  ==========================================

The 39,664 s of the specification's rows took 5058 s on 8 cores, 7.84
cores busy on average. The faults then took 1902 s more, nearly all of it
the coil fault, whose four model runs went two at a time (901 to 978 s
each) while the other two faults had ended after 475 s. Drawing,
extraction, the tcltest cases and the core's own sign-off took the other
461 s on one core.

27.2 Where a run's time goes
----------------------------

A 60 ns slice of the tune deck at tt (trapezoidal at 4 ps, extracted
core), with ngspice's ``rusage all``, took 59.8 s: 15,014 time points, none
rejected, and 47,331 Newton iterations (3.15 a point); 42.7 s of it loaded
the devices and 10.9 s factored the matrix. A deck of 100 kit NMOS alone
takes 1.0 ms to load each Newton iteration, 10 µs for each PSP instance,
and the VCO has 72 MOS instances (61 cards in the reduced core and 11 in
each buffer), 0.72 ms of the 0.90 ms that the slice took to load each
iteration. The
same slice with ``.option klu`` took 47.0 s, with the same points and
iterations and 4.3 s of factoring. The decks keep their steps and
tolerances; only the solver changed.

``signoff sim signoff/laitune.toml BENCH --corner tt --samples 0`` with
``klu`` in the ``[spice]`` options, on commit a310083, against the CI run
of commit fe1fb05:

==========================  ===========  ===========
Figure                      KLU          Sparse (CI)
==========================  ===========  ===========
sim frequency (GHz)         2.283182     2.283182
sim amplitude (V)           0.7095424    0.7095426
clock swing (% of vdd)      105.8412     105.8626
supply current (mA)         4.579906     4.5799
low band bottom (GHz)       2.249983     2.249983
KVCO low (MHz/V)            463.1561     463.1589
high band top (GHz)         2.632124     2.632124
KVCO high (MHz/V)           495.0235     495.0455
overlap (MHz)               97.86805     97.86802
pushing (MHz/V)             19.7892      19.78946
start-up t90 (ns)           11.41783     11.41783
oxide peak (V)              1.45367      1.45367
tail_on (ns)                4.1051       4.1051
buffer loop margin (°)      67.2622      67.2622
tail loop margin (°)        75.7768      75.7768
model frequency error (%)   0.298304     0.298297
phase-noise row (dBc/Hz)    −116.731     −116.731
==========================  ===========  ===========

The clock swing is read from a gear run with a changing step, whose steps
the solver's rounding moves, and differs by 0.02 points; every other
figure agrees to its fourth significant digit or better. The model row was
read after the change of section 27.4 (its drive decks on Sparse).

27.3 Failed attempts
--------------------

- **KLU in the model's drive decks.** The first KLU run of the model
  bench failed on its first drive deck: "KLU mode cannot create a new
  element. Please specify an existing element for .ic", then "out of
  memory". The drive decks hold the common mode and the tail gate by
  ``.ic`` in the operating point. Cause: ngspice's KLU path could not add
  the matrix element that one of those ``.ic`` lines needs; the common-mode
  node ``cm`` meets only the two controlled sources' branches, which may
  leave it without one, but which line stopped the run was not isolated.
  Fix: the drive decks set ``.option sparse`` after the header,
  which a rerun showed to select Sparse; the model's own runs (``uic``) and
  the transistor VCO runs keep KLU.
- **Overlap with the low band first.** A run of 900 ns at ff and tt from EN
  in the low band at 0.1 V, then the high band at 0.1 V, then 1.1 V, was
  meant to shorten the overlap deck, which the mismatch samples run 20
  times. The low band settled within 180 ns, but after the band switch
  turned off, the high band at 0.1 V still drifted by 0.012 MHz between two
  50-cycle windows 300 ns later (ff), against the band switch's turn-on in
  the present order, which the deck holds 200 ns. Cause: the switch's
  turn-off settles slower than its turn-on. The deck keeps its order.
- **Longest benches first.** The CI run of the change listed the benches
  longest first in ``signoff/laitune.toml``, so that the four push runs,
  which started after 55 minutes in the CI run of commit fe1fb05, would
  start first. The sign-off still started sim and tune_lo first, then
  tune_hi: it takes the benches in the order of the rows that read them,
  the locked rows first. Cause: the bench list does not set the order.
  The list is back in its former order. In the CI run of commit fe1fb05 the
  cores were busy 7.84 of 8 on average through the rows, so the order
  costs little.
- **Fewer stored vectors, a looser tolerance, device bypass.** ``.save``
  of the five written vectors only, ``reltol=1e-3`` and ``.option
  bypass=1`` were each run on the 60 ns slice with KLU. ``.save`` and
  bypass gave no shorter run; ``reltol=1e-3`` saved 8.5% of the
  iterations, and the tolerance was kept.

27.4 Changes
------------

- The ``[spice]`` options of ``signoff/laitune.toml`` set ``klu``.
- The model bench runs the two bands' transistor VCO runs side by side,
  and then the four points' drives and model runs, each point in its own
  coroutine (``laitune::model::run_parallel``; ``run_spice`` yields inside a
  coroutine until its ngspice run ends). The tail-gate level of each point
  is passed to its drives instead of a global. At tt, with the two
  tune benches running beside it, the bench took 402 s against 1069 s in the CI run
  of commit fe1fb05, with the figures of section 27.2. ``tests/model.test``
  has four new cases (model-spice-3 to -6): order of results, two ngspice
  runs side by side, a failing run inside one, and the first failure raised
  only after every command has ended.
- ``scripts/runtimes.tcl`` counts a command bench as the sum of its
  ngspice runs (each ``NAME.sp`` and ``NAME.log`` in its folder) and the
  part of its span that no run covers, so the sum stays the CPU time
  (``tests/runtimes.test``, three new cases).
- ``make test`` runs the core's sign-off and the tcltest cases beside the
  VCO's sign-off, and prints their reports when it ends.
- The push bench keeps an hour before the sign-off gives up on it, as the
  tune benches do, for a slower machine.

No deck changed its step, tolerance, holds or points, and no row, corner,
sample count or fault changed.

27.5 CI of the change
---------------------

``.ci/run`` on a clean clone of commit b1a34e5, with a copy of shared
beside it, an empty HOME, CI=true, 8 cores and the machine to itself,
exited 0. laitune_core ended SIGNOFF PASS (DRC, LVS, pex, the layout fault,
140,316.6 µm²), and laitune SIGNOFF OPEN, 23 of 24 rows, with tail_on at
ss (5.22 ns) pending as before and all three faults caught. The least and
greatest figure of every row read as in the CI run of commit fe1fb05 to
the printed digits but for the clock swing at tt (105.8412 against
105.8626%): high band 2.563289 GHz at ff, low band 2.305476 GHz at ss,
overlap 68.26917 MHz, least mismatch sample 65.06554 MHz, KVCO
511.7413 MHz/V, amplitudes 0.626168 / 0.687813 V, model 0.298304%, phase
noise −116.16 dBc/Hz, pushing 20.29831 MHz/V, oxide 1.48428 V, supply
current 4.579906 mA, buffer loop 60.3754° and tail loop 75.7768° at the
least.

``make test`` took 5578 s (93 minutes) against 7421 s. The rows took
4614 s against 5058 s and the faults 882 s against 1902 s; the coil
fault's four model runs took 881 s against 1901 s. Each run's span, from
its folders:

=========  ====  ======  =========  ======================
Bench      Runs  s       Each (s)   Each in fe1fb05 (s)
=========  ====  ======  =========  ======================
overlap    24    10,160  345–469    460–610
push       4     6,251   1537–1590  1526–1607
tune_lo    4     5,899   1463–1496  1431–1440
tune_hi    4     5,232   1282–1361  1458–1579
model      4     2,580   612–677    991–1069
oxide      4     1,729   424–439    417–492
sim        4     1,489   334–387    257–307
startup    4     1,080   253–285    302–358
=========  ====  ======  =========  ======================

The model row gives each bench's whole span; ``scripts/runtimes.tcl``
adds up its side-by-side runs instead, 6071 s for the four. The
overlap, tune_hi and startup runs, which had the cores to themselves, ran
13 to 25% shorter. sim and tune_lo started beside the core's sign-off and
the tcltest cases, and push beside the four model benches' side-by-side
runs (up to 20 runs on 8 cores), so their spans grew by the time they
waited, and so did the sum: ``scripts/runtimes.tcl`` read 46,941 s over
83 runs (13.04 CPU-hours), the longest 1590 s (push at ss). Eight copies
of a 30 ns slice of the tune deck run at once each took 20 to 26 s, against
25 s for one alone, so the machine's 8 cores are whole cores. The push
runs started 50 minutes into the rows, after the 24 overlap runs, and ran
alone for their last 6 minutes.

The run is within the 120 minutes that CI allows on this machine, and
misses the budget of 30 minutes and 4 CPU-hours (ci_runtime in
``signoff/pending``). The rows kept the 8 cores busy but for those 6
minutes, and the faults' runs add about 5200 s of one core, so with every
core busy for the whole run its work would still take about 85 minutes
here: the VCO's 72 MOS instances set the time of every step.

27.6 Noticed: the overlap's holds
---------------------------------

The overlap deck's folders of the CI run of commit fe1fb05 show that its
low-band point at 0.1 V and its high-band point at 1.1 V are still moving
when their holds end: the two 50-cycle windows of ``settled_frequency``
read 0.092 and 0.165 MHz apart at ff (0.086 and 0.125 MHz at tt), inside
the 0.5 MHz that the function allows, and shrink by a third every 20 ns.
An exponential drawn through the last windows leaves about 0.2 MHz to come
at the low band and 0.4 MHz at the high band, in the directions that lower
the overlap, so the overlap rows may read about 0.6 MHz high against
68.27 MHz at ff and 65.07 MHz for the least mismatch sample (limit
30 MHz). This was read off the waveforms, not simulated with longer
holds, and the deck is unchanged.
