`timescale 1ns/1ps
// tb_pol: the polarizer scaling on the model's exported sum and difference.
//
// The corrective scaling for a non-ideal polarization analyzer (Barlow, "CMOS Active Pixel Sensor
// for a Polarization-difference Camera", NSF SUNFEST report, 2001, section 7 "Intensity scaling";
// FOYPD specification, "The application behind it"). The scene's two orthogonal components
// T = [TE TM] reach the pixel pair through the analyzer as N = C T, C = [[c1 c2] [c2 c1]]
// (c1/c2: the analyzer's TE/TM peak ratio). With the weights K = [[s1 s2] [d1 -d2]] the wanted
// image is P = K T = [PS PD], and a later digital stage gets it from the pixels as P = A N with
// A = K C^-1:
//     PS = ((s1 c1 - s2 c2) I1 + (s2 c1 - s1 c2) I2) / (c1^2 - c2^2)
//     PD = ((d1 c1 + d2 c2) I1 - (d2 c1 + d1 c2) I2) / (c1^2 - c2^2)
// (without the common factor 1 / (c1^2 - c2^2), which the display's affine map absorbs, these
// are the specification's PS and PD; for an ideal analyzer, c1 = 1 and c2 = 0, they are I1 + I2
// and I1 - I2).
//
// Here the pixel signals I1, I2 are taken, as that digital stage would take them, from the two
// exported outputs alone and the model's fitted parameters (its calibration):
//     S = (v_s - vref - off_s) / g_s = Delta_A + Delta_B,  D = (v_d - vref - off_d) / g_d
//     Delta_A = (S + D) / 2,  Delta_B = (S - D) / 2       (bus swings; the cubic is not undone)
//     Delta = d0 + c1 q + c2 q^2 solved for the charge q, I = q / T_INT
// and P from them is compared with K T from the scene. The same is printed without the
// correction (A = K, the analyzer taken as ideal), to show what the scaling removes.
//
// Frames: +frames=FILE, one line "TE TM" each, in A: the photocurrent each component gives a
// pixel behind an ideal analyzer. Pixel A (I1) is behind the TE-passing grating. Timing as
// tb_rows (row k reads frame k). Plusargs: the model's own, +vref, and +c1p +c2p +s1 +s2 +d1 +d2
// (defaults c1p = 1, c2p = 0.1, unit weights: an example of a 10:1 analyzer, not a measured one).
// Prints per frame ps_k, pd_k (corrected), ps_raw_k, pd_raw_k (uncorrected) and ps_true_k,
// pd_true_k, all in pA; at the end the worst |error| in pA: pol_ps_err_pa, pol_pd_err_pa,
// pol_ps_raw_err_pa, pol_pd_raw_err_pa.
module tb_pol;
    localparam real T_INT = 16.3e-6;   // integration: end of the PD reset (tick 76) to the end of
                                       // the transfer (tick 39 of the next row), 163 ticks of 100 ns
    logic clk = 1'b0, rst_n = 1'b0, row = 1'b0;
    logic rst, tx, sel, shr, shs, tsta, tstb, prst, par, pas, pbr, pbs, pcf2, colsel, vld_d, vld_s;
    real i_a = 0.0, i_b = 0.0, vref = 1.65, vtest = 0.6, vout, v_d, v_s;
    real fa [0:8191];
    real fb [0:8191];
    integer nf = 0, fd, rc, k;
    string fname;
    real c1p = 1.0, c2p = 0.1, s1 = 1.0, s2 = 1.0, d1 = 1.0, d2 = 1.0;

    fpd_seq seq (.clk, .rst_n, .row, .test_en(1'b0), .test_a(1'b0), .test_b(1'b0), .rst, .tx,
                 .sel, .shr, .shs, .tsta, .tstb, .prst, .par, .pas, .pbr, .pbs, .pcf2, .colsel,
                 .vld_d, .vld_s);
    fpd_model dut (.rst, .tx, .sel, .shr, .shs, .tsta, .tstb, .prst, .par, .pas, .pbr, .pbs,
                   .pcf2, .colsel, .i_a, .i_b, .vref, .vtest, .vout, .v_d, .v_s);

    `include "tb_frames.svh"

    // the analyzer: N = C T
    function automatic real pix1(input real te, input real tm);
        return c1p * te + c2p * tm;
    endfunction
    function automatic real pix2(input real te, input real tm);
        return c2p * te + c1p * tm;
    endfunction

    initial begin
        read_frames("tb_pol");
        if ($value$plusargs("vref=%f", vref)) ;
        if ($value$plusargs("c1p=%f", c1p)) ;
        if ($value$plusargs("c2p=%f", c2p)) ;
        if ($value$plusargs("s1=%f", s1)) ;
        if ($value$plusargs("s2=%f", s2)) ;
        if ($value$plusargs("d1=%f", d1)) ;
        if ($value$plusargs("d2=%f", d2)) ;
        if (c1p * c1p - c2p * c2p == 0.0) begin
            $display("tb_pol: error: c1p = c2p leaves C singular");
            $fatal(1);
        end
        i_a = pix1(fa[0], fb[0]); i_b = pix2(fa[0], fb[0]);
        #1001 rst_n = 1'b1;
    end

    // frame k + 1 from tick 73 of row k, as tb_rows
    initial begin
        #(1051 + 20000 + 7300 + 1);
        for (k = 1; k < nf; k = k + 1) begin
            i_a = pix1(fa[k], fb[k]); i_b = pix2(fa[k], fb[k]);
            #20000;
        end
    end

    // the pixel's conversion undone: the root of c2 q^2 + c1 q + (d0 - Delta) = 0 nearest the
    // line's (the model's fitted conversion; a linear one when c2 = 0)
    function automatic real light(input real delta);
        real a, b, c, q;
        a = dut.c2; b = dut.c1; c = dut.d0 - delta;
        if (a == 0.0) q = -c / b;
        else q = (-b + $sqrt(b * b - 4.0 * a * c)) / (2.0 * a);
        return q * 1e-15 / T_INT;
    endfunction

    integer ns = -1;
    real sd, dd, i1, i2, det, ps, pd, ps_raw, pd_raw, ps_true, pd_true;
    real w_ps = 0.0, w_pd = 0.0, w_ps_raw = 0.0, w_pd_raw = 0.0;
    always @(negedge vld_s) if ($realtime > 2000) begin
        ns = ns + 1;
        if (ns >= 1 && ns <= nf) begin
            sd = (v_s - vref - dut.off_s) / dut.g_s;
            dd = (v_d - vref - dut.off_d) / dut.g_d;
            i1 = light(0.5 * (sd + dd));
            i2 = light(0.5 * (sd - dd));
            det = c1p * c1p - c2p * c2p;
            ps = ((s1 * c1p - s2 * c2p) * i1 + (s2 * c1p - s1 * c2p) * i2) / det;
            pd = ((d1 * c1p + d2 * c2p) * i1 - (d2 * c1p + d1 * c2p) * i2) / det;
            ps_raw = s1 * i1 + s2 * i2;
            pd_raw = d1 * i1 - d2 * i2;
            ps_true = s1 * fa[ns - 1] + s2 * fb[ns - 1];
            pd_true = d1 * fa[ns - 1] - d2 * fb[ns - 1];
            if ($abs(ps - ps_true) > w_ps) w_ps = $abs(ps - ps_true);
            if ($abs(pd - pd_true) > w_pd) w_pd = $abs(pd - pd_true);
            if ($abs(ps_raw - ps_true) > w_ps_raw) w_ps_raw = $abs(ps_raw - ps_true);
            if ($abs(pd_raw - pd_true) > w_pd_raw) w_pd_raw = $abs(pd_raw - pd_true);
            $display("ps_%0d = %.6f", ns, 1e12 * ps);
            $display("pd_%0d = %.6f", ns, 1e12 * pd);
            $display("ps_raw_%0d = %.6f", ns, 1e12 * ps_raw);
            $display("pd_raw_%0d = %.6f", ns, 1e12 * pd_raw);
            $display("ps_true_%0d = %.6f", ns, 1e12 * ps_true);
            $display("pd_true_%0d = %.6f", ns, 1e12 * pd_true);
        end
        if (ns == nf) begin
            $display("pol_ps_err_pa = %.6f", 1e12 * w_ps);
            $display("pol_pd_err_pa = %.6f", 1e12 * w_pd);
            $display("pol_ps_raw_err_pa = %.6f", 1e12 * w_ps_raw);
            $display("pol_pd_raw_err_pa = %.6f", 1e12 * w_pd_raw);
            $finish;
        end
    end
endmodule
