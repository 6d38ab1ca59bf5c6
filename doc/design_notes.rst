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
   * - NMOS 250 µm / 0.35 µm, PMOS 450 µm / 0.13 µm (kept)
     - 2.01 mA, tail at 0.104 V, stack 1.034 V, gm_n + gm_p = 36.4 mS
     - 
     - 
