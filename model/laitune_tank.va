// ============================================================================
// laitune_tank.va  Laitune tank with its fitted core
// ============================================================================
`include "disciplines.vams"

module laitune_tank(tank_p, tank_n, vtune);
    inout tank_p, tank_n;
    input vtune;
    electrical tank_p, tank_n, vtune;
    electrical mid_p, mid_n, ct;
    branch (tank_p, mid_p) coil_p;
    branch (tank_n, mid_n) coil_n;

    // Coil, exactly as laitune_coil
    parameter real l_half = 1e-9;
    parameter real r_half = 1.533;
    parameter real c_side = 100e-15;

    // Core I-V under the sine drive, odd polynomial (A/V^k)
    parameter real g1 = 0.0;
    parameter real g3 = 0.0;
    parameter real g5 = 0.0;
    parameter real g7 = 0.0;
    parameter real g9 = 0.0;

    // Charge on the tank, odd polynomial (C/V^k) at vtune0, with its slope
    // in vtune (C/V^(k+1))
    parameter real vtune0 = 0.6;
    parameter real q1 = 0.0;
    parameter real q3 = 0.0;
    parameter real q5 = 0.0;
    parameter real q7 = 0.0;
    parameter real dq1 = 0.0;
    parameter real dq3 = 0.0;
    parameter real dq5 = 0.0;
    parameter real dq7 = 0.0;

    // Common mode
    parameter real vcm = 0.6;
    parameter real r_cm = 1e6;

    real v, v2, v3, v5, v7, v9, dt, i_core, q_tank;

    analog begin
        v = V(tank_p, tank_n);
        v2 = v * v;
        v3 = v * v2;
        v5 = v3 * v2;
        v7 = v5 * v2;
        v9 = v7 * v2;
        dt = V(vtune) - vtune0;

        // coil
        V(coil_p) <+ l_half * ddt(I(coil_p));
        V(coil_n) <+ l_half * ddt(I(coil_n));
        I(mid_p, ct) <+ V(mid_p, ct) / r_half;
        I(mid_n, ct) <+ V(mid_n, ct) / r_half;
        I(tank_p) <+ c_side * ddt(V(tank_p));
        I(tank_n) <+ c_side * ddt(V(tank_n));

        // core, varactor bank, band switch, buffers and wiring
        i_core = g1 * v + g3 * v3 + g5 * v5 + g7 * v7 + g9 * v9;
        q_tank = (q1 + dq1 * dt) * v + (q3 + dq3 * dt) * v3
                 + (q5 + dq5 * dt) * v5 + (q7 + dq7 * dt) * v7;
        I(tank_p, tank_n) <+ i_core + ddt(q_tank);

        // The common mode needs a DC path only. Every branch above is
        // differential, as is the oscillation.
        I(tank_p) <+ (V(tank_p) - vcm) / r_cm;
        I(tank_n) <+ (V(tank_n) - vcm) / r_cm;
    end
endmodule
