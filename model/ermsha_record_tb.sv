// ============================================================================
// ermsha_record_tb.sv  coherent sine record through the model
// ============================================================================

`timescale 1ns / 1ps

module ermsha_record_tb;

    real    tclk = 200.0;
    real    t_reset = 250.0;
    real    vcm = 0.40;
    real    amplitude = 0.10;
    real    fin_hz = 1.1328125e6;
    real    level = 0.0;
    bit     steady = 1'b0;
    int     samples = 67;
    int     seed = 1;
    logic   noise_on = 1'b0;
    string  params = "model.params";
    string  record = "record.dat";

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic amp, valid;
    real  inp, inn, outp, outn;
    logic phr, phrb, pha, pha_late, hold, holdb;

    ermsha_seq sequencer (.clk, .rst_n, .amp, .valid);

    ermsha_model #(.PARAMS("model.params")) dut (
        .amp, .inp, .inn, .noise_on, .seed, .outp, .outn,
        .phr, .phrb, .pha, .pha_late, .hold, .holdb
    );

    // Clock with rising edges at (k + 1/2) tclk, reset released at t_reset
    initial begin
        #(tclk / 2.0);
        forever begin
            clk = 1'b1;
            #(tclk / 2.0);
            clk = 1'b0;
            #(tclk / 2.0);
        end
    end

    initial begin
        #(t_reset);
        rst_n = 1'b1;
    end

    // Input sine, or a steady level per side with +level, refreshed every 0.25 ns
    initial begin
        forever begin
            if (steady)
                inp = vcm + level;
            else
                inp = vcm + amplitude * $sin(2.0 * 3.141592653589793 * fin_hz * $realtime * 1e-9);
            inn = 2.0 * vcm - inp;
            #0.25;
        end
    end

    // One line per held sample
    int file, count = 0;

    initial begin
        if ($value$plusargs("samples=%d", samples)) ;
        if ($value$plusargs("fin=%f", fin_hz)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("noise=%b", noise_on)) ;
        if ($value$plusargs("record=%s", record)) ;
        if ($value$plusargs("level=%f", level)) steady = 1'b1;
        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "record: cannot open %s", record);
    end

    // One picosecond after the edge, once the model has set its outputs
    always @(negedge hold) begin
        #0.001;
        $fdisplay(file, "%.6f %.12e %.12e", $realtime, outp, outn);
        count++;
        if (count == samples) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
