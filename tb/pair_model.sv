`timescale 1ns/1ps
module pair_model #(
    parameter real EN_RISE  = 14.0,  // ns, level shifter delays; the skew between EN and POL
    parameter real EN_FALL  = 9.0,   // is what break-before-make must absorb
    parameter real POL_RISE = 4.0,
    parameter real POL_FALL = 21.0,
    parameter real GATE_ON  = 6.0,   // ns, transmission gate turn-on and turn-off
    parameter real GATE_OFF = 2.5,
    parameter real POR_HOLD = 500.0  // ns, power-on reset release after VDDC is valid
) (
    input  logic       vddc_ok,      // VDDC valid, as the power-on reset on VDD sees it
    input  logic       en,
    input  logic       pol,
    output logic       straight,     // a straight-path gate conducts
    output logic       crossed,      // a crossed-path gate conducts
    output logic [1:0] col_odd,      // {negative buffer, positive buffer} on the column
    output logic [1:0] col_even
);

    // LEVEL SHIFTERS AND POWER-ON RESET
    logic en_shifted, pol_shifted, por_n, en_hv, pol_hv;

    // An unpowered shifter has no defined output, so it is modelled as X.
    assign #(EN_RISE, EN_FALL)   en_shifted  = vddc_ok ? en  : 1'bx;
    assign #(POL_RISE, POL_FALL) pol_shifted = vddc_ok ? pol : 1'bx;
    assign #(POR_HOLD, 0)        por_n       = vddc_ok;

    assign en_hv  = por_n & en_shifted;
    assign pol_hv = pol_shifted;

    // DECODE AT 3.3 V
    logic drive_straight, drive_crossed;

    assign drive_straight = en_hv & ~pol_hv;
    assign drive_crossed  = en_hv & pol_hv;

    // TRANSMISSION GATES
    logic pos_odd, neg_even, pos_even, neg_odd;

    assign #(GATE_ON, GATE_OFF)       pos_odd  = drive_straight;
    assign #(GATE_ON + 1.0, GATE_OFF) neg_even = drive_straight;
    assign #(GATE_ON, GATE_OFF)       pos_even = drive_crossed;
    assign #(GATE_ON + 1.0, GATE_OFF) neg_odd  = drive_crossed;

    assign straight = pos_odd | neg_even;
    assign crossed  = pos_even | neg_odd;
    assign col_odd  = {neg_odd, pos_odd};
    assign col_even = {neg_even, pos_even};

endmodule
