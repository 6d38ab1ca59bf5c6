* ============================================================================
* laitune_vco.spice  top level, core and clock buffers
* ============================================================================
.subckt laitune_vco vdd vss en band vtune iref tank_p tank_n clk_p clk_n
xcore  tank_p tank_n vtune band en iref vdd vss   laitune_core
xbuf_p tank_p clk_p en vdd vss                    laitune_buffer
xbuf_n tank_n clk_n en vdd vss                    laitune_buffer

* ---------------------------------------------------------------- estimated wire loads
* Plain capacitors on purpose: they stand for routing outside the drawn
* core, which its extraction does not see. The tank lines, feeds, tail
* strap and MIM plates inside the core come from its extraction.
c_tap_buf_p    tank_p  vss    5f    ; core tank port to the buffer input, Metal5 about 50 um
c_tap_buf_n    tank_n  vss    5f                             ; as c_tap_buf_p
c_wire_supply  vdd     vss    30f   ; rails from the supply pins to the core edge
c_wire_vtune   vtune   vss    10f   ; vtune pin to the core edge
c_wire_clk_p   clk_p   vss    10f   ; buffer to prescaler
c_wire_clk_n   clk_n   vss    10f                            ; as c_wire_clk_p
.ends laitune_vco
