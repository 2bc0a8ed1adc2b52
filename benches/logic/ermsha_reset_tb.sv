// ============================================================================
// ermsha_reset_tb.sv  reset test for unknown outputs
// ============================================================================

`timescale 1ns / 1ps

module ermsha_reset_tb;

    localparam real TCLK           = 200.0;
    localparam real FIRST_RELEASE  = 1250.0;
    localparam real SECOND_RESET   = 4150.0;
    localparam real SECOND_RELEASE = 5250.0;

    // Instants from three clock periods into reset, off the clk grid
    localparam real FIRST_CHECK    = 3.0 * TCLK + 25.0;
    localparam real SPACING        = 130.0;
    localparam int  CHECKS         = 60;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic amp, valid;
    real  inp = 0.45, inn = 0.35, outp, outn;
    logic phr, phrb, pha, pha_late, hold, holdb;
    logic noise_on = 1'b0;
    int   seed = 1;

    ermsha_seq sequencer (.clk, .rst_n, .amp, .valid);

    ermsha_model #(.PARAMS("model.params")) dut (
        .amp, .inp, .inn, .noise_on, .seed, .outp, .outn,
        .phr, .phrb, .pha, .pha_late, .hold, .holdb
    );

    initial begin
        #(TCLK / 2.0);
        forever begin
            clk = 1'b1;
            #(TCLK / 2.0);
            clk = 1'b0;
            #(TCLK / 2.0);
        end
    end

    // Second reset in the middle of an amplify phase
    initial begin
        #(FIRST_RELEASE);
        rst_n = 1'b1;
        #(SECOND_RESET - FIRST_RELEASE);
        rst_n = 1'b0;
        #(SECOND_RELEASE - SECOND_RESET);
        rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    int unknown = 0;

    function automatic bit finite(real value);
        return (value - value) == 0.0;
    endfunction

    task automatic check_bit(string name, logic value);
        if ($isunknown(value)) begin
            unknown++;
            $display("UNKNOWN at %.3f ns: %s is %b", $realtime, name, value);
        end
    endtask

    task automatic check_real(string name, real value);
        if (!finite(value)) begin
            unknown++;
            $display("UNKNOWN at %.3f ns: %s is %f", $realtime, name, value);
        end
    endtask

    initial begin
        #(FIRST_CHECK);
        repeat (CHECKS) begin
            check_bit("amp", amp);
            check_bit("valid", valid);
            check_bit("phr", phr);
            check_bit("phrb", phrb);
            check_bit("pha", pha);
            check_bit("pha_late", pha_late);
            check_bit("hold", hold);
            check_bit("holdb", holdb);
            check_real("outp", outp);
            check_real("outn", outn);
            #(SPACING);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
