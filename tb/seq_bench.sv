`timescale 1ns/1ps
module seq_bench;

    localparam real PERIOD  = 200.0;   // ns, 5 MHz
    localparam int  STROBES = 64;
    localparam int  POS = 2'b01, NEG = 2'b10;

    logic clk = 1'b0, rst_n = 1'b0, ld = 1'b0, pol = 1'b0, vddc_ok = 1'b0;
    logic en, pol_q;
    logic straight, crossed;
    logic [1:0] col_odd, col_even;

    pol_seq dut (.clk, .rst_n, .ld, .pol, .en, .pol_q);
    pair_model pair (.vddc_ok, .en, .pol(pol_q), .straight, .crossed, .col_odd, .col_even);

    always #(PERIOD / 2) clk = ~clk;

    // FAILURES
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("seq_bench: failure at %t: %s", $realtime, what);
    endtask

    // Icarus's $isunknown misreads a concatenation, so X and Z are found by reduction.
    function automatic logic unknown(input logic [7:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // STIMULUS STATE
    logic armed = 1'b0;       // a strobe since the last reset release
    logic requested = 1'b0;   // polarity asked for with the last strobe

    // EDGE HISTORY
    // Every input changes at a falling edge, so a rising edge sees settled values.
    int   edge_count = 0;
    int   last_strobe = -100;
    int   fall_edge = -100;
    int   restarts = 0;          // strobes inside a dead time
    logic ld_now = 1'b0;
    logic en_before = 1'b0, pol_q_before = 1'b0;

    always @(posedge clk) begin
        edge_count++;
        ld_now = ld;
        if (ld && rst_n) begin
            if (edge_count - last_strobe <= 2)
                restarts++;
            last_strobe = edge_count;
        end
        en_before = en;
        pol_q_before = pol_q;
    end

    // CHECKS AFTER EACH EDGE
    // Half a period after the edge, the level shifters and the gates have settled.
    always @(negedge clk) begin
        if (unknown({en, pol_q}))
            fail($sformatf("unknown output en=%b pol_q=%b", en, pol_q));
        if (unknown({straight, crossed, col_odd, col_even}))
            fail("unknown switch state");

        if (!rst_n || !vddc_ok) begin
            if (en !== 1'b0 || pol_q !== 1'b0)
                fail($sformatf("reset gives en=%b pol_q=%b", en, pol_q));
        end else begin
            if (ld_now && en !== 1'b0)
                fail("EN still high at the edge of a strobe");
            if (en_before === 1'b1 && en === 1'b0 && !ld_now)
                fail("EN fell without a strobe");
            if (en_before === 1'b1 && en === 1'b0)
                fall_edge = edge_count;

            if (en_before === 1'b0 && en === 1'b1) begin
                if (!armed)
                    fail("EN rose before the first strobe after reset");
                if (edge_count - last_strobe != 2)
                    fail($sformatf("EN rose %0d cycles after the last strobe, not 2",
                                   edge_count - last_strobe));
                if (edge_count - fall_edge < 2)
                    fail($sformatf("dead time of %0d cycles", edge_count - fall_edge));
            end
            if (armed && en === 1'b0 && edge_count - last_strobe == 2)
                fail("EN still low two cycles after the last strobe");

            if (pol_q !== pol_q_before && (en_before !== 1'b0 || en !== 1'b0))
                fail("pol_q changed within a cycle of an EN edge");
        end

        if (en !== 1'b1 && (straight !== 1'b0 || crossed !== 1'b0))
            fail($sformatf("a path is on while EN is low: straight=%b crossed=%b",
                           straight, crossed));
        if (en === 1'b1 && (col_odd !== (requested ? NEG : POS)
                            || col_even !== (requested ? POS : NEG)))
            fail($sformatf("columns odd=%b even=%b for polarity %b", col_odd, col_even,
                           requested));
    end

    // CHECKS AT 3.3 V
    always @(posedge (straight & crossed))
        fail("straight and crossed paths on together");

    always @(pair.pol_hv)
        if (pair.en_hv !== 1'b0 && vddc_ok)
            fail("POL changed at 3.3 V while EN was high");

    // SEQUENCE
    // Each task starts and ends at a falling edge, where every input changes.
    task automatic strobe(input logic polarity);
        ld <= 1'b1;
        pol <= polarity;
        requested = polarity;
        armed = 1'b1;
        @(negedge clk);
        ld <= 1'b0;
    endtask

    // POL toggles once pol_q has taken it, to show that it is sampled once a strobe.
    task automatic line(input int cycles, inout int seed);
        repeat (cycles) begin
            @(negedge clk);
            pol <= $random(seed);
        end
    endtask

    task automatic reset_mid_cycle(input real delay);
        #(delay) rst_n = 1'b0;
        #1;
        if (en !== 1'b0 || pol_q !== 1'b0)
            fail($sformatf("asynchronous reset gives en=%b pol_q=%b", en, pol_q));
        armed = 1'b0;
        requested = 1'b0;
        repeat (3) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (6) @(negedge clk);
    endtask

    initial begin
        int seed;
        int gap;

        seed = 20261225;
        $timeformat(-9, 1, " ns", 0);

        // power-up with the shifters unpowered, then pol_seq held in reset
        repeat (3) @(negedge clk);
        vddc_ok = 1'b1;
        repeat (8) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (10) @(negedge clk);

        // One strobe in eight comes within the dead time of the one before.
        for (int count = 0; count < STROBES; count++) begin
            strobe($random(seed));
            gap = $unsigned($random(seed)) % 8;
            gap = gap == 0 ? 1 + $unsigned($random(seed)) % 2 : 4 + $unsigned($random(seed)) % 56;
            line(gap - 1, seed);
            if (count == STROBES / 2) begin
                line(3, seed);
                reset_mid_cycle(PERIOD * 0.3);
            end
        end
        line(8, seed);

        $display("seq_bench: %0d strobes, %0d of them inside a dead time, %0d clock cycles",
                 STROBES, restarts, edge_count);
        $display("failures = %0d", failures);
        $finish;
    end

    // A sequence that stops early must not pass.
    initial begin
        #(PERIOD * 8000);
        $fatal(1, "seq_bench: sequence did not finish within 8000 cycles");
    end

endmodule
