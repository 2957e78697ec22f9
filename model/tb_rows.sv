`timescale 1ns/1ps
// tb_rows: the FOYPD sequencer (rtl/fpd_seq.sv) driving the real-number model (fpd_model) with a
// list of frames, on the chain benches' time base (benches/inc/seq_drive.spice): clock edges at
// 51 ns + k 100 ns, rst_n released at 1.001 us, a row pulse every 20 us from 1.001 us, so that
// row n's tick 0 starts at 1.051 us + n 20 us.
// Frames: +frames=FILE, one line "I_A I_B" (A) each, at most 8192 (tb_frames.svh, which also
// makes the time base). Frame 1 lights the pixels from time 0;
// frame k + 1 from tick 73 (the photodiode reset) of row k, so that row k reads frame k (row 0
// follows reset and is not read, as in the chain benches, whose photodiodes start as after their
// reset: the model's photodiode starts empty). +vref=V (default 1.65).
// Prints, for each frame k: "vd_k = V" and "vs_k = V", vout when vld_d and vld_s fall,
// "da_k = V" and "db_k = V" (the model's CDS swings of A and B), "vref_k = V", and "vld_k = V",
// the level of the sequencer's vld_d while V_d was taken (1.2 V logic: high until that edge),
// the keys of the chain benches' row reader (benches/inc/rows.ctl), so that tools/measure.py
// reads this output as it reads a chain bench's. At the end: "vd_sd_uv = X", the standard
// deviation of V_d about its mean over all frames, in uV (the noise record of a dark run).
// The model's parameters are its own plusargs (model/fpd_model.sv).
module tb_rows;
    logic clk = 1'b0, rst_n = 1'b0, row = 1'b0;
    logic test_en = 1'b0, test_a = 1'b0, test_b = 1'b0;
    logic rst, tx, sel, shr, shs, tsta, tstb, prst, par, pas, pbr, pbs, pcf2, colsel, vld_d, vld_s;
    real i_a = 0.0, i_b = 0.0, vref = 1.65, vtest = 0.6, vout, v_d, v_s;
    real fa [0:8191];
    real fb [0:8191];
    integer nf = 0, fd, rc, k;
    string fname;

    fpd_seq seq (.clk, .rst_n, .row, .test_en, .test_a, .test_b, .rst, .tx, .sel, .shr, .shs,
                 .tsta, .tstb, .prst, .par, .pas, .pbr, .pbs, .pcf2, .colsel, .vld_d, .vld_s);
    fpd_model dut (.rst, .tx, .sel, .shr, .shs, .tsta, .tstb, .prst, .par, .pas, .pbr, .pbs,
                   .pcf2, .colsel, .i_a, .i_b, .vref, .vtest, .vout, .v_d, .v_s);

    `include "tb_frames.svh"

    initial begin
        read_frames("tb_rows");
        if ($value$plusargs("vref=%f", vref)) ;
        i_a = fa[0]; i_b = fb[0];
        #1001 rst_n = 1'b1;
    end

    // frame k + 1 from tick 73 of row k (1.051 us + k 20 us + 7.3 us)
    initial begin
        #(1051 + 20000 + 7300 + 1);
        for (k = 1; k < nf; k = k + 1) begin
            i_a = fa[k]; i_b = fb[k];
            #20000;
        end
    end

    integer nd = -1, ns = -1;       // row counters: row 0 is the first row after reset
    logic vld_hi = 1'b0;            // vld_d rose in this row (cleared after each read)
    real sum1 = 0.0, sum2 = 0.0, mean, var_d;
    integer nsum = 0;
    always @(posedge vld_d) vld_hi = 1'b1;
    always @(negedge vld_d) if ($realtime > 2000) begin
        nd = nd + 1;
        if (nd >= 1 && nd <= nf) begin      // row nd reads frame nd
            $display("vd_%0d = %.9f", nd, vout);
            sum1 = sum1 + vout;
            sum2 = sum2 + vout * vout;
            nsum = nsum + 1;
            $display("da_%0d = %.9f", nd, dut.hr_a - dut.hs_a);
            $display("db_%0d = %.9f", nd, dut.hr_b - dut.hs_b);
            $display("vref_%0d = %.9f", nd, vref);
            $display("vld_%0d = %.1f", nd, vld_hi ? 1.2 : 0.0);
        end
        vld_hi = 1'b0;
    end
    always @(negedge vld_s) if ($realtime > 2000) begin
        ns = ns + 1;
        if (ns >= 1 && ns <= nf) $display("vs_%0d = %.9f", ns, vout);
        if (ns == nf) begin
            mean = sum1 / nsum;
            var_d = sum2 / nsum - mean * mean;
            if (var_d < 0.0) var_d = 0.0;
            $display("vd_sd_uv = %.3f", 1e6 * $sqrt(var_d));
            $finish;
        end
    end
endmodule
