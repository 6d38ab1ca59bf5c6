* ============================================================================
* laitune_vco.spice  top level, core and clock buffers
* ============================================================================
.subckt laitune_vco vdd vss en band vtune iref tank_p tank_n clk_p clk_n
xcore  tank_p tank_n vtune band en iref vdd vss   laitune_core
xbuf_p tank_p clk_p en vdd vss                    laitune_buffer
xbuf_n tank_n clk_n en vdd vss                    laitune_buffer

* ---------------------------------------------------------------- estimated wire loads
* Plain capacitors on purpose: they stand for routing that is not drawn yet
* and go away net by net as the drawn core replaces them. Figures come from
* the core floorplan with the kit's extraction coefficients, and the route
* resistance is noted beside each one (typical sheet resistance).
* Loads on nets inside the core name them hierarchically (xcore.tail). A
* renamed inner net leaves such a capacitor floating without any error, so
* check these names whenever the core netlist changes.
c_wire_tank_p  tank_p             vss    25f   ; TopMetal2 10 x 200 um, 0.22 ohm end to end
c_wire_tank_n  tank_n             vss    25f
c_wire_tank_pn tank_p             tank_n 1f    ; lines about 100 um apart
c_feed_var_p   tank_p             vss    12f   ; TopMetal1 and Metal5 to the coupling array, 0.1 ohm
c_feed_var_n   tank_n             vss    12f
c_feed_band_p  tank_p             vss    8f    ; TopMetal1 5 x 60 um to the centre, 0.22 ohm
c_feed_band_n  tank_n             vss    8f
c_route_gate_p xcore.xvar.gate_p  vss    8f    ; coupling top plates to the varactor gates
c_route_gate_n xcore.xvar.gate_n  vss    8f
c_wire_tail    xcore.tail         vss    20f   ; Metal2 and Metal3 strap 20 x 40 um, 0.09 ohm
c_wire_supply  vdd                vss    60f   ; rails on the bottom edge, 0.5 ohm to the centre
c_wire_vtune   vtune              vss    20f   ; vtune pin to the varactor wells
c_wire_clk_p   clk_p              vss    10f   ; buffer to prescaler
c_wire_clk_n   clk_n              vss    10f

* ---------------------------------------------------------------- MIM plates to substrate
* cap_cmim has no substrate terminal. A 30 x 30 um unit extracts with
* 10.4 fF from the bottom plate and 4.2 fF from the top plate, scaled here
* by area. Bottom plates face the tank.
c_plate_cc_p   tank_p             vss    75f   ; 8 coupling units of 28.5 um, 9.4 fF each
c_plate_cc_n   tank_n             vss    75f
c_plate_cg_p   xcore.xvar.gate_p  vss    30f   ; their top plates, 3.8 fF each
c_plate_cg_n   xcore.xvar.gate_n  vss    30f
c_plate_band_p tank_p             vss    6f    ; band MIM of 22.5 um
c_plate_band_n tank_n             vss    6f
c_plate_node_p xcore.xband.node_p vss    3f    ; its top plate, with the route to the switch
c_plate_node_n xcore.xband.node_n vss    3f
c_plate_fix_p  tank_p             vss    1.5f  ; one fixed unit of 7.3 um each way, both plates
c_plate_fix_n  tank_n             vss    1.5f
.ends laitune_vco
