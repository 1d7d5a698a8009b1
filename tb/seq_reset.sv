`timescale 1ns/1ps
module seq_reset;

    localparam real PERIOD = 200.0;   // ns, 5 MHz

    // Every input and every register starts unknown.
    logic clk, rst_n, ld, pol;
    logic en, pol_q;
    logic running = 1'b0;

    pol_seq dut (.clk, .rst_n, .ld, .pol, .en, .pol_q);

    always #(PERIOD / 2) if (running) clk = ~clk;

    int unknown_outputs = 0;
    int checks = 0;

    task automatic check(input string when);
        checks++;
        if (en === 1'bx || en === 1'bz) begin
            unknown_outputs++;
            $display("seq_reset: en is %b at %t, %s", en, $realtime, when);
        end
        if (pol_q === 1'bx || pol_q === 1'bz) begin
            unknown_outputs++;
            $display("seq_reset: pol_q is %b at %t, %s", pol_q, $realtime, when);
        end
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            check(when);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(2 * PERIOD);

        // RESET WITH EVERYTHING UNKNOWN
        rst_n = 1'b0;
        #1 check("reset asserted, clock and inputs unknown");
        #(PERIOD) check("in reset, clock and inputs unknown");

        clk = 1'b0;
        running = 1'b1;
        cycles(4, "in reset, clock running, inputs unknown");
        ld = 1'b0;
        cycles(2, "in reset, no strobe, POL unknown");

        // RELEASE
        // POL stays unknown until the first strobe, which alone may sample it.
        #(PERIOD / 4) rst_n = 1'b1;
        cycles(20, "after release, no strobe, POL unknown");

        @(negedge clk) begin
            ld = 1'b1;
            pol = 1'b1;
        end
        @(negedge clk) ld = 1'b0;
        check("strobe after release");
        cycles(10, "after the first strobe");

        // RESET WITH THE CLOCK STOPPED
        running = 1'b0;
        #(PERIOD) rst_n = 1'b0;
        #1 check("reset asserted, clock stopped");
        ld = 1'bx;
        pol = 1'bx;
        #(PERIOD) check("in reset, clock stopped, inputs unknown");
        running = 1'b1;
        cycles(3, "in reset, inputs unknown");
        ld = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        cycles(10, "after the second release, POL unknown");

        $display("seq_reset: %0d checks of en and pol_q", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A sequence that stops early must not pass.
    initial begin
        #(PERIOD * 1000);
        $fatal(1, "seq_reset: sequence did not finish within 1000 cycles");
    end

endmodule
