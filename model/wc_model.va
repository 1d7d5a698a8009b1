`include "constants.vams"
`include "disciplines.vams"

module wc_model(VDD, VSS, VIN, VOUT);
    inout VDD, VSS, VIN, VOUT;
    electrical VDD, VSS, VIN, VOUT;
    electrical VOUT1;                               // first stage output, fed back
    electrical GP, GN;                              // gate swing, 0 at rest to 1 fully on
    electrical WP, WN;                              // comparator window seen by each gate

    // FITTED AT EACH CORNER
    parameter real rc = 10e3 from (0:inf);          // ohm, VOUT1 to VOUT
    parameter real m_src = 8 from (0:inf);          // second stage over first, source side
    parameter real m_snk = 8 from (0:inf);          // second stage over first, sink side
    parameter real isrc = 0.2e-3 from (0:inf);      // A, first stage source limit
    parameter real isnk = 0.2e-3 from (0:inf);      // A, first stage sink limit
    parameter real vdsat_src = 1 from (0:inf);      // V, triode roll-off at full gate drive
    parameter real vdsat_snk = 1 from (0:inf);
    parameter real xth_src = 0.2 from [0:1);        // gate swing where the devices conduct
    parameter real xth_snk = 0.2 from [0:1);
    parameter real alpha_src = 1.3 from [1:3];      // power of the drive above threshold
    parameter real alpha_snk = 1.3 from [1:3];
    parameter real h = 2e-3 from [0:inf);           // V, deadband half-width
    parameter real vos = 0;                         // V, deadband centre, output minus input
    parameter real ton = 100e-9 from (0:inf);       // s, full gate swing at full pull
    parameter real tw_src = 1e-6 from (0:inf);      // s, window recovery after a sink slew
    parameter real tw_snk = 1e-6 from (0:inf);      // s, window recovery after a source slew

    // FIXED
    parameter real n_src = 1.3 from [1:inf);        // slope factor of the source comparator
    parameter real n_snk = 1.3 from [1:inf);        // slope factor of the sink comparator
    parameter real krest = 0.3 from [0:inf);        // return to rest of a gate below threshold
    parameter real vfloor = 0.02 from (0:inf);      // triode voltage floor, share of vdsat
    parameter real c1 = 0.2e-12 from [0:inf);       // F, drains, resistor and inputs on VOUT1

    // The gate and window states carry currents of about 1 uA for a unit swing. At one
    // ampere a unit their rows swamp the circuit's and the transient stops on a timestep
    // too small.
    localparam real gs = 1e-6;
    localparam real gleak = 1e-9;

    real error, pull_p, pull_n, gate_p, gate_n, over_p, over_n, drive_p, drive_n;
    real sat_p, sat_n;

    // smooth max(value, 0)
    analog function real softplus;
        input value, corner;
        real value, corner;
        if (value > 30 * corner)
            softplus = value;
        else
            softplus = corner * ln(1 + exp(value / corner));
    endfunction

    // room left to move: towards 1 when pulled on, towards 0 when pulled off
    analog function real travel;
        input pull, gate;
        real pull, gate, on;
        begin
            on = 0.5 * (1 + tanh(pull / 0.02));
            travel = on * tanh((1 - gate) / 0.05) + (1 - on) * tanh(gate / 0.05);
        end
    endfunction

    // 1 while the gate holds its devices off
    analog function real idle;
        input gate, threshold;
        real gate, threshold;
        idle = 0.5 * (1 - tanh((gate - threshold) / 0.02));
    endfunction

    analog begin
        // DEADBAND
        error = V(VIN) + vos - V(VOUT1);
        pull_p = tanh((error - h) / (2 * n_src * $vt));
        pull_n = tanh((-error - h) / (2 * n_snk * $vt));

        // GATE SWING
        // Each gate is pulled on or off by its comparator, faster the further the error lies
        // beyond the comparator's edge. Below threshold a gate also returns to rest by itself.
        I(GP) <+ ddt(gs * ton * V(GP));
        I(GP) <+ gs * (-pull_p * travel(pull_p, V(GP)) + krest * idle(V(GP), xth_src) * V(GP));
        I(GN) <+ ddt(gs * ton * V(GN));
        I(GN) <+ gs * (-pull_n * travel(pull_n, V(GN)) + krest * idle(V(GN), xth_snk) * V(GN));

        // COMPARATOR WINDOW
        // A slew pushes both gates to one rail and closes the window between them. It opens
        // again at its own rate, and until then the idle gate is dragged on behind the other.
        I(WP) <+ ddt(gs * tw_src * V(WP));
        I(WP) <+ gs * (-(1 - V(WP)) + 100 * softplus(V(WP) - 1 + V(GN), 0.01));
        I(WN) <+ ddt(gs * tw_snk * V(WN));
        I(WN) <+ gs * (-(1 - V(WN)) + 100 * softplus(V(WN) - 1 + V(GP), 0.01));
        gate_p = V(GP) + softplus(1 - V(WP) - V(GN) - V(GP), 0.01);
        gate_n = V(GN) + softplus(1 - V(WN) - V(GP) - V(GN), 0.01);

        // DRIVE
        over_p = softplus(gate_p - xth_src, 0.01) / (1 - xth_src);
        over_n = softplus(gate_n - xth_snk, 0.01) / (1 - xth_snk);
        drive_p = pow(over_p, alpha_src);
        drive_n = pow(over_n, alpha_snk);
        sat_p = vdsat_src * (over_p + vfloor);
        sat_n = vdsat_snk * (over_n + vfloor);

        // FIRST STAGE AND RC
        I(VDD, VOUT1) <+ isrc * drive_p * tanh(V(VDD, VOUT1) / sat_p);
        I(VOUT1, VSS) <+ isnk * drive_n * tanh(V(VOUT1, VSS) / sat_n);
        I(VOUT1, VOUT) <+ V(VOUT1, VOUT) / rc;
        I(VOUT1, VSS) <+ gleak * V(VOUT1, VSS) + ddt(c1 * V(VOUT1, VSS));

        // SECOND STAGE
        I(VDD, VOUT) <+ m_src * isrc * drive_p * tanh(V(VDD, VOUT) / sat_p);
        I(VOUT, VSS) <+ m_snk * isnk * drive_n * tanh(V(VOUT, VSS) / sat_n);
        I(VOUT, VSS) <+ gleak * V(VOUT, VSS);
    end
endmodule
