// ============================================================================
// ermsha_seq.sv  track and amplify phase sequencer
// ============================================================================

module ermsha_seq (
    input  logic clk,
    input  logic rst_n,
    output logic amp,
    output logic valid
);

    logic [1:0] count;

    // track and amplify toggle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            amp <= 1'b0;
        else
            amp <= ~amp;
    end

    // Amplify phases are counted on the clk edge that raises amp, so valid
    // is registered on that same edge and rises together with the fourth one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 2'd0;
            valid <= 1'b0;
        end else if (!amp && !valid) begin
            count <= count + 2'd1;
            valid <= (count == 2'd3);
        end
    end

endmodule
