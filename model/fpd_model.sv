`timescale 1ns/1ps
// fpd_model: real-number model of the FOYPD column pair (pixel pair, two CDS columns, SC stage).
//
// It follows the row table of rtl/fpd_seq.sv (FOYPD architecture, section 3 'Row sequence') and
// the equations of the architecture's section 1 'Signal path'. Controls are the sequencer's logic
// levels; analog quantities are reals in A and V; time is in ns.
//
// Equations, each with the source of its parameter
//   Pixel (4T, hard reset). Integration starts when the photodiode reset (rst and tx together)
//   ends and stops when the transfer (tx without rst) ends; the charge is
//       q = integral of i dt                                     (C)
//   The column bus sits at its reset level V_br after the floating diffusion's reset, and after
//   the transfer it has fallen by the bus swing
//       Delta = d0 + c1 q + c2 q^2                               (V; q in fC)
//   (d0: the swing of a dark pixel, the transfer gate's feedthrough onto the floating diffusion)
//   d0, c1, c2 and V_br: fitted to the pixel and column conversion (the core with its buses, the
//   `model` bench, tools/model_fit.py) at the corner the model is used at.
//   Test mode: while tsta (tstb) is high the bus follows vtest; with neither sel nor its test
//   switch on, the bus is pulled to ground by its sink.
//   CDS: shr and shs sample the bus when they fall; Delta_A = V_R,A - V_S,A (positive with light).
//   SC stage, difference phase (phi2 = pas and pbr, pcf2 low):
//       V_d = vref + g_d (Delta_A - Delta_B) + a3 (Delta_A - Delta_B)^3 + off_d + n_d
//   sum phase (phi2 = pas and pbs, pcf2 high):
//       V_s = vref + g_s (Delta_A + Delta_B) + off_s + n_s
//   g_d = (C_A / C_f1) G_f and g_s = (C_A / (C_f1 + C_f2)) G_f, with the follower gain G_f;
//   a3, off_d, off_s: fitted to the transistors by the `model` bench.
//   n_d, n_s: one Gaussian draw per phase (the sampled noise freezes when prst opens), rms
//   noise_uv; an estimate (ngspice's transient is silent), seeded by +seed.
//   vout: V_d while colsel is high in the difference phase, V_s while colsel is high in the sum
//   phase; while prst is high (each phi1 and between rows) the line-reset switches of fpd_scnet
//   (M_lrn, M_lrp) set the line to vref (line_reset = 1); otherwise it holds its last value (the
//   output line's own capacitance).
//
// Parameters: each has a nominal default below and a plusarg of the same name in lower case that
// overrides it (+g_d=1.99 ...), which is how the `model` bench passes the values it fits at the
// corner it runs. The defaults are that bench's fit at tt (tools/model_fit.py, signoff sim of the
// bench `model` at tt on 2026-12-24, 23:18 UTC, err_mv 1.98: the core extracted, the SC stage,
// bias and shifters schematic), rounded; the noise term's default is 0 (below).
module fpd_model #(
    parameter real G_D      = 1.99604,   // difference gain, g_sc_d G_f
    parameter real G_S      = 0.99841,   // sum gain, g_sc_s G_f
    parameter real A3       = -0.00146,  // cubic of the difference, 1/V^2
    parameter real OFF_D    = 0.118e-3,  // offset of V_d, V
    parameter real OFF_S    = 0.086e-3,  // offset of V_s, V
    parameter real NOISE_UV = 0.0,       // rms noise of V_d and V_s per sample, uV: silent unless
                                         // given, so that a bench can check the equations exactly;
                                         // the model bench's estimate is +noise_uv in its
                                         // model_params.args (473.5 uV at tt, 27 C)
    parameter real C1       = 0.072508,  // bus swing per fC of photocharge, V/fC
    parameter real C2       = -0.000458, // quadratic of the conversion, V/fC^2
    parameter real D0       = 0.04445,   // swing of a dark pixel, V
    parameter real V_BR     = 0.91364,   // bus level after the FD reset, V
    parameter int  SEED     = 1,         // seed of the noise term
    parameter int  LINE_RESET = 1        // 1: prst sets the output line to vref (fpd_scnet)
) (
    input  logic rst, tx, sel, shr, shs, tsta, tstb, prst, par, pas, pbr, pbs, pcf2, colsel,
    input  real  i_a, i_b,        // photocurrents of pixels A and B, in A
    input  real  vref,            // SC reference, V
    input  real  vtest,           // tester's injection level, V (test mode)
    output real  vout,            // output line: V_d in the difference phase, V_s in the sum phase, held otherwise
    output real  v_d, v_s         // the row's difference and sum, exported for polarizer scaling
);
    real g_d, g_s, a3, off_d, off_s, noise_uv, c1, c2, d0, v_br;
    integer seed, line_reset;

    initial begin
        g_d = G_D; g_s = G_S; a3 = A3; off_d = OFF_D; off_s = OFF_S;
        noise_uv = NOISE_UV; c1 = C1; c2 = C2; d0 = D0; v_br = V_BR; seed = SEED;
        line_reset = LINE_RESET;
        if ($value$plusargs("g_d=%f", g_d)) ;
        if ($value$plusargs("g_s=%f", g_s)) ;
        if ($value$plusargs("a3=%f", a3)) ;
        if ($value$plusargs("off_d=%f", off_d)) ;
        if ($value$plusargs("off_s=%f", off_s)) ;
        if ($value$plusargs("noise_uv=%f", noise_uv)) ;
        if ($value$plusargs("c1=%f", c1)) ;
        if ($value$plusargs("c2=%f", c2)) ;
        if ($value$plusargs("d0=%f", d0)) ;
        if ($value$plusargs("v_br=%f", v_br)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("line_reset=%d", line_reset)) ;
    end

    // ---- pixel ----
    // rst and tx change on the same clock edge; their settled pair (1 ps later) tells the
    // photodiode reset (both high) from the transfer (tx alone) and the FD reset (rst alone).
    logic rs = 1'b0, ts = 1'b0;
    always @(rst or tx) begin
        #0.001;
        rs = rst; ts = tx;
    end
    logic pd_rst, xfer, fd_rst;
    assign pd_rst = rs && ts;
    assign xfer   = ts && !rs;
    assign fd_rst = rs;

    // integration of the photocurrent, piecewise (exact for a stepped current)
    real q_a = 0.0, q_b = 0.0;        // integrated charge since the photodiode reset, C
    real t_u = 0.0;                   // time of the last update, ns
    real ia_q = 0.0, ib_q = 0.0;      // current over the interval since then, A
    logic rst_q = 1'b0;               // photodiode held reset over that interval

    task automatic integrate();
        real t;
        t = $realtime;
        if (rst_q) begin
            q_a = 0.0; q_b = 0.0;
        end else begin
            q_a += ia_q * (t - t_u) * 1e-9;
            q_b += ib_q * (t - t_u) * 1e-9;
        end
        t_u = t; ia_q = i_a; ib_q = i_b; rst_q = pd_rst;
    endtask

    always @(i_a or i_b or pd_rst or xfer) integrate();

    // Delta = d0 + c1 q + c2 q^2, q in fC
    function automatic real conv(input real q);
        real qf;
        qf = q * 1e15;
        return d0 + c1 * qf + c2 * qf * qf;
    endfunction

    // floating diffusion as seen on the bus: V_br after reset, V_br - Delta after the transfer
    real fd_a = 0.0, fd_b = 0.0;
    always @(posedge fd_rst) begin fd_a = v_br; fd_b = v_br; end
    always @(negedge xfer) begin
        integrate();
        fd_a = v_br - conv(q_a);
        fd_b = v_br - conv(q_b);
        q_a = 0.0; q_b = 0.0;         // the transfer empties the photodiode
    end

    // ---- column buses ----
    real bus_a, bus_b;
    always @* bus_a = tsta ? vtest : (sel ? fd_a : 0.0);
    always @* bus_b = tstb ? vtest : (sel ? fd_b : 0.0);

    // ---- CDS: sample when the sample switch opens ----
    real hr_a = 0.0, hs_a = 0.0, hr_b = 0.0, hs_b = 0.0;
    always @(negedge shr) begin hr_a = bus_a; hr_b = bus_b; end
    always @(negedge shs) begin hs_a = bus_a; hs_b = bus_b; end

    // ---- noise: one Gaussian draw per phase (Box-Muller on the seeded $random) ----
    function automatic real unif();
        reg [31:0] r;
        r = $random(seed);
        return (r + 0.5) / 4294967296.0;
    endfunction
    function automatic real gauss();
        return $sqrt(-2.0 * $ln(unif())) * $cos(6.283185307179586 * unif());
    endfunction
    real n_d = 0.0, n_s = 0.0;
    always @(negedge prst) begin
        if (pcf2) n_s = noise_uv * 1e-6 * gauss();
        else      n_d = noise_uv * 1e-6 * gauss();
    end

    // ---- SC stage ----
    real da, db, x;
    logic ph_d, ph_s;
    assign ph_d = pas && pbr && !pcf2;   // difference phi2
    assign ph_s = pas && pbs && pcf2;    // sum phi2
    initial begin vout = 0.0; v_d = 0.0; v_s = 0.0; end
    always @(ph_d or ph_s or colsel or prst or vref or hr_a or hs_a or hr_b or hs_b or n_d or n_s)
    begin
        da = hr_a - hs_a;
        db = hr_b - hs_b;
        if (prst && line_reset != 0 && !colsel) vout = vref;
        if (ph_d) begin
            x = da - db;
            v_d = vref + g_d * x + a3 * x * x * x + off_d + n_d;
            if (colsel) vout = v_d;
        end else if (ph_s) begin
            v_s = vref + g_s * (da + db) + off_s + n_s;
            if (colsel) vout = v_s;
        end
    end
endmodule
