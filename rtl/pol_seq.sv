// Polarity sequencer of the wisp pair: break-before-make around every line strobe.
module pol_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic ld,     // line strobe, synchronous to clk
    input  logic pol,
    output logic en,
    output logic pol_q
);

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // DEAD TIME
    logic fell;     // en fell at the last edge
    logic loaded;   // pol_q took pol at the last edge

    // A strobe inside the dead time restarts it, so EN rises two edges after the last strobe.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en     <= 1'b0;
            pol_q  <= 1'b0;
            fell   <= 1'b0;
            loaded <= 1'b0;
        end else if (ld) begin
            en     <= 1'b0;
            fell   <= 1'b1;
            loaded <= 1'b0;
        end else begin
            fell   <= 1'b0;
            loaded <= fell;
            if (fell)
                pol_q <= pol;
            if (loaded)
                en <= 1'b1;
        end

endmodule
