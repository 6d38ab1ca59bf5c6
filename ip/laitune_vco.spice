* ============================================================================
* laitune_vco.spice  top level, core and clock buffers
* ============================================================================
.subckt laitune_vco vdd vss en band vtune iref tank_p tank_n clk_p clk_n
xcore  tank_p tank_n vtune band en iref vdd vss   laitune_core
xbuf_p tank_p clk_p en vdd vss                    laitune_buffer
xbuf_n tank_n clk_n en vdd vss                    laitune_buffer

* Estimated wire loads
* Plain capacitors on purpose: they stand for routing that is not drawn yet
* and go away net by net as the drawn core replaces them.
c_wire_tank_p  tank_p vss    30f   ; pads to core and buffer taps, about 150 um of Metal5
c_wire_tank_n  tank_n vss    30f
c_wire_tank_pn tank_p tank_n 5f    ; side-by-side run of the two tank lines
c_wire_clk_p   clk_p  vss    10f   ; buffer to prescaler
c_wire_clk_n   clk_n  vss    10f
c_wire_vtune   vtune  vss    20f   ; loop-filter pin to the varactor wells
.ends laitune_vco
