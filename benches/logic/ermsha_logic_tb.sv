// ============================================================================
// ermsha_logic_tb.sv  self-checking testbench of sequencer and model
// ============================================================================

`timescale 1ns / 1ps

module ermsha_logic_tb;

    localparam real TCLK           = 200.0;
    localparam real FIRST_RELEASE  = 250.0;
    localparam real SECOND_RESET   = 9650.0;
    localparam real SECOND_RELEASE = 10450.0;
    localparam real STOP           = 20000.0;

    // Input staircase, 0.4 V peak to peak differential about 0.40 V
    localparam real VCM            = 0.40;
    localparam real SPAN           = 0.40;
    localparam int  LEVELS         = 17;
    localparam int  STRIDE         = 5;

    // Held output tolerances
    localparam real DIFFERENCE_TOLERANCE = 1.0e-3;   // nominal 80 dB gain and 0.05 % leakage give 0.4 mV at full scale
    localparam real COMMON_TOLERANCE     = 1.0e-3;   // the same two pull the common mode about 0.3 mV low

    // Counts of a complete run
    localparam int  EDGES_EXPECTED = 100;
    localparam int  HELD_EXPECTED  = 41;
    localparam int  RISES_EXPECTED = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic amp, valid;
    real  inp = VCM, inn = VCM, outp, outn;
    logic phr, phrb, pha, pha_late, hold, holdb;
    logic noise_on = 1'b0;
    int   seed = 1;

    ermsha_seq sequencer (.clk, .rst_n, .amp, .valid);

    ermsha_model #(.PARAMS("model.params")) dut (
        .amp, .inp, .inn, .noise_on, .seed, .outp, .outn,
        .phr, .phrb, .pha, .pha_late, .hold, .holdb
    );

    int failures = 0;

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %.3f ns: %s", $realtime, message);
    endfunction

    // ------------------------------------------------------------------------
    // Clock, reset and input
    // ------------------------------------------------------------------------

    initial begin
        #(TCLK / 2.0);
        forever begin
            clk = 1'b1;
            #(TCLK / 2.0);
            clk = 1'b0;
            #(TCLK / 2.0);
        end
    end

    // The input steps 1 ns after amp falls, so that it is constant through
    // the whole track phase and through amplify, where the model reads the
    // leakage level from it.
    int step = 0;

    always @(negedge amp) begin
        real difference;
        #1.0;
        step++;
        difference = SPAN * ((step * STRIDE) % LEVELS) / (LEVELS - 1) - SPAN / 2.0;
        inp = VCM + difference / 2.0;
        inn = VCM - difference / 2.0;
    end

    // ------------------------------------------------------------------------
    // Divide by two and valid
    // ------------------------------------------------------------------------

    real clk_rise_time = -1.0;
    real reset_time = -1.0;
    int  amp_rises = 0;
    int  valid_rises = 0;
    int  edges = 0;

    always @(posedge clk) clk_rise_time = $realtime;

    always @(negedge rst_n) begin
        reset_time = $realtime;
        amp_rises = 0;
    end

    // Checked 1 ns after each rising clk edge against the amp edges counted
    // since release
    always @(posedge clk) begin
        logic previous;
        previous = amp;
        #1.0;
        edges++;
        if (!rst_n) begin
            if (amp !== 1'b0) fail($sformatf("amp is %b in reset", amp));
        end else begin
            if (amp !== ~previous) fail($sformatf("amp went %b to %b on a clk edge", previous, amp));
            if (previous === 1'b0 && amp === 1'b1) amp_rises++;
        end
        if (valid !== (rst_n && amp_rises >= 4))
            fail($sformatf("valid is %b after amp rise %0d", valid, amp_rises));
    end

    always @(amp)
        if ($realtime != clk_rise_time && $realtime != reset_time)
            fail("amp changed away from a clk edge or reset");

    always @(valid)
        if ($realtime != clk_rise_time && $realtime != reset_time)
            fail("valid changed away from a clk edge or reset");

    always @(posedge valid) valid_rises++;

    // ------------------------------------------------------------------------
    // Held output
    // ------------------------------------------------------------------------

    real sampled_difference, sampled_common;
    real worst_difference = 0.0, worst_common = 0.0;
    int  held = 0;

    always @(negedge phr) begin
        sampled_difference = inp - inn;
        sampled_common = 0.5 * (inp + inn);
    end

    // Read after the model's own update on the same edge
    always @(negedge hold) begin
        real difference_error, common_error;
        #0.1;
        if (valid === 1'b1) begin
            held++;
            difference_error = (outp - outn) - 2.0 * sampled_difference;
            common_error = 0.5 * (outp + outn) - (dut.vx + sampled_common);
            if ($abs(difference_error) > $abs(worst_difference)) worst_difference = difference_error;
            if ($abs(common_error) > $abs(worst_common)) worst_common = common_error;
            if (!($abs(difference_error) <= DIFFERENCE_TOLERANCE))
                fail($sformatf("held difference %.6f V against %.6f V",
                               outp - outn, 2.0 * sampled_difference));
            if (!($abs(common_error) <= COMMON_TOLERANCE))
                fail($sformatf("held common mode %.6f V against %.6f V",
                               0.5 * (outp + outn), dut.vx + sampled_common));
        end
    end

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    real hold_rise_time = -1.0;
    real hold_fall_time = -1.0;

    always @(posedge hold) hold_rise_time = $realtime;
    always @(negedge hold) hold_fall_time = $realtime;

    always @(phr or pha)
        if (phr === 1'b1 && pha === 1'b1) fail("phr and pha high together");

    always @(posedge pha)
        if (hold !== 1'b1 || !(hold_rise_time < $realtime)) fail("pha rose before hold");

    always @(negedge pha)
        if (hold !== 1'b0 || !(hold_fall_time < $realtime)) fail("pha fell before hold");

    // Compare each pair after #0, because both of a pair change in the same
    // time step.
    always @(phr or phrb) begin
        #0;
        if (phrb !== ~phr) fail($sformatf("phrb is %b with phr %b", phrb, phr));
    end

    always @(hold or holdb) begin
        #0;
        if (holdb !== ~hold) fail($sformatf("holdb is %b with hold %b", holdb, hold));
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #(FIRST_RELEASE);
        rst_n = 1'b1;

        // Second reset halfway through an amplify phase
        #(SECOND_RESET - FIRST_RELEASE);
        rst_n = 1'b0;
        #1.0;
        if (amp !== 1'b0 || valid !== 1'b0)
            fail($sformatf("amp %b and valid %b after reset is asserted", amp, valid));
        #(SECOND_RELEASE - SECOND_RESET - 1.0);
        rst_n = 1'b1;

        #(STOP - SECOND_RELEASE);
        if (edges != EDGES_EXPECTED)
            fail($sformatf("%0d clk edges checked, not %0d", edges, EDGES_EXPECTED));
        if (valid_rises != RISES_EXPECTED)
            fail($sformatf("valid rose %0d times, not %0d", valid_rises, RISES_EXPECTED));
        if (held != HELD_EXPECTED)
            fail($sformatf("%0d held outputs checked, not %0d", held, HELD_EXPECTED));
        $display("held outputs checked: %0d, worst difference error %.3f mV, worst common-mode error %.3f mV",
                 held, 1e3 * worst_difference, 1e3 * worst_common);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
