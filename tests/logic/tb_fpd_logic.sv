`timescale 1ns/1ps
// tb_fpd_logic: self-checking Icarus bench of the row sequencer (rtl/fpd_seq.sv) driving the
// real-number model of the column pair (model/fpd_model.sv). No synthesis; iverilog -g2012.
//
// What it checks
//   Controls: all 16 outputs of fpd_seq, 20 ns after every rising clock edge, against the row
//   table typed in below by phase (the form of the FOYPD architecture, section 3 'Row sequence',
//   with design review findings DR-1 to DR-3 and FC-6 folded in, as the sequencer's header
//   states them). The mode (test_en, test_a, test_b) is the one present at that clock edge; while
//   rst_n is low every output must be 0.
//   Values: at every tick where the table puts vld_d (vld_s), vout and the exported v_d (v_s) are
//   read 20 ns after the edge and again 10 ns before the edge that ends it, against the model's
//   equations (its header: bus swing Delta = d0 + c1 q + c2 q^2 of the charge q collected since
//   the photodiode was last emptied; V_d = vref + g_d x + a3 x^3 + off_d with
//   x = Delta_A - Delta_B; V_s = vref + g_s (Delta_A + Delta_B) + off_s), computed here from
//   the parameters the bench gives the model and from the controls that the table expects, not
//   from the model's state.
//   The bus a hold samples is vtest while its test switch is on, else the floating diffusion's
//   level while sel is on, else ground. A row whose charge or samples the bench cannot know (the
//   first row after power-up, whose photodiode was never emptied; a sample taken on the edge of
//   an asynchronous reset) is not read, and each row is declared read or not read in advance: a
//   row declared read that the bench cannot predict is a failure.
//   Reset test: every input of fpd_seq (clk, rst_n, row, test_en, test_a, test_b) is x until rst_n
//   falls; from then on every output is checked for x or z at each check (unknown_outputs; an
//   unknown output is counted there, not also as a failed check).
// The model runs with noise off (its draw can't be predicted) and with a cubic, offsets, a dark
// swing and a conversion quadratic that are not zero, so that each term of its equations is
// exercised.
//
// Runs: reset with every input unknown, clock and row running in reset, the idle state; normal
// rows with different light on A and B (row pulses of 1, 2 and 3 ticks, back to back), light
// changed in the middle of an integration; a 400-tick pause between rows; test mode on bus A, bus
// B, both and neither, entered and left between the rows of a frame; normal mode with test_a and
// test_b high; test mode entered and left in the middle of a row; a reset in the middle of a row
// (difference phi2, tick 90) and in the middle of the transfer (tick 33); rows after each.
//
// Prints 'checks', 'value_checks', 'failures' and 'unknown_outputs' (each as name, space, equals
// sign, space, count), then PASS or FAIL. Messages of single failures carry no equals sign.
module tb_fpd_logic;
    // ---- output indices and the row table ----
    localparam int RST = 0, TX = 1, SEL = 2, SHR = 3, SHS = 4, TSTA = 5, TSTB = 6, PRST = 7,
                   PAR = 8, PAS = 9, PBR = 10, PBS = 11, PCF2 = 12, COLSEL = 13, VLD_D = 14,
                   VLD_S = 15;
    localparam int IDLE = 140;            // first tick after a row; the count stays there
    localparam int ANY = 0, NORMAL = 1, TEST_A = 2, TEST_B = 3;   // when a span applies
    localparam real TICK = 100.0;         // ns, 10 MHz sample clock

    // model parameters given by this bench (noise off; cubic, offsets, dark swing, quadratic
    // not zero)
    localparam real P_G_D = 1.99683, P_G_S = 0.998415, P_A3 = -0.05;
    localparam real P_OFF_D = 1.2e-3, P_OFF_S = -0.7e-3, P_C1 = 0.0693, P_C2 = -4.0e-4;
    localparam real P_D0 = 2.5e-3;
    localparam real P_V_BR = 0.9;
    localparam real VREF = 1.65;          // vdd / 2 at tt
    localparam real TOL = 1.0e-6;         // V: the same equations in double precision

    string name [16] = '{"rst", "tx", "sel", "shr", "shs", "tsta", "tstb", "prst", "par", "pas",
                         "pbr", "pbs", "pcf2", "colsel", "vld_d", "vld_s"};

    int sp_first [$], sp_last [$], sp_mode [$];
    bit [15:0] sp_on [$];
    task automatic span(int first, int last, bit [15:0] on, int mode);
        sp_first.push_back(first); sp_last.push_back(last); sp_on.push_back(on);
        sp_mode.push_back(mode);
    endtask
    function automatic bit [15:0] b(int i); return 16'(1) << i; endfunction

    initial begin
        // ticks      controls                                      purpose
        span(0, 70,    b(SEL), NORMAL);                             // pixel drives its bus
        span(1, 5,     b(RST), ANY);                                // FD hard reset
        span(8, 27,    b(SHR), ANY);                                // sample reset
        span(29, 38,   b(TX), ANY);                                 // transfer
        span(1, 6,     b(SHS), ANY);                                // preset the signal hold
        span(40, 69,   b(SHS), ANY);                                // sample signal
        span(71, 75,   b(RST) | b(TX), ANY);                        // PD reset
        span(7, 70,    b(TSTA), TEST_A);                            // injection on bus A
        span(7, 70,    b(TSTB), TEST_B);                            // injection on bus B
        span(0, 84,    b(PRST), ANY);                               // difference phi1, held from
        span(0, 85,    b(PAR) | b(PBS), ANY);                       //   the idle state (DR-2)
        span(87, 106,  b(PAS) | b(PBR) | b(COLSEL), ANY);           // difference phi2 (FC-6)
        span(106, 106, b(VLD_D), ANY);
        span(108, 139, b(PCF2), ANY);                               // C_f2 for the sum (DR-1)
        span(108, 116, b(PRST), ANY);                               // sum phi1
        span(108, 117, b(PAR) | b(PBR), ANY);
        span(119, 138, b(PAS) | b(PBS) | b(COLSEL), ANY);           // sum phi2
        span(138, 138, b(VLD_S), ANY);
        span(IDLE, IDLE, b(PRST) | b(PAR) | b(PBS), ANY);           // between rows
    end

    // the table's outputs at tick k (k < 0: in reset) in the given mode
    function automatic bit [15:0] table_at(int k, logic en, logic ta, logic tb);
        bit [15:0] v = '0;
        bit ok;
        if (k < 0) return '0;
        for (int s = 0; s < sp_first.size(); s++) begin
            case (sp_mode[s])
                NORMAL:  ok = (en === 1'b0);
                TEST_A:  ok = (en === 1'b1) && (ta === 1'b1);
                TEST_B:  ok = (en === 1'b1) && (tb === 1'b1);
                default: ok = 1'b1;
            endcase
            if (ok && k >= sp_first[s] && k <= sp_last[s]) v |= sp_on[s];
        end
        return v;
    endfunction

    // ---- the design: sequencer driving the model ----
    logic clk, rst_n, row, test_en, test_a, test_b;    // all x until the reset test sets them
    wire [15:0] q;
    real i_a = 0.0, i_b = 0.0, vref = VREF, vtest = 0.70;
    real vout, v_d, v_s;

    fpd_seq u_seq (
        .clk(clk), .rst_n(rst_n), .row(row), .test_en(test_en), .test_a(test_a), .test_b(test_b),
        .rst(q[RST]), .tx(q[TX]), .sel(q[SEL]), .shr(q[SHR]), .shs(q[SHS]), .tsta(q[TSTA]),
        .tstb(q[TSTB]), .prst(q[PRST]), .par(q[PAR]), .pas(q[PAS]), .pbr(q[PBR]), .pbs(q[PBS]),
        .pcf2(q[PCF2]), .colsel(q[COLSEL]), .vld_d(q[VLD_D]), .vld_s(q[VLD_S])
    );

    fpd_model #(
        .G_D(P_G_D), .G_S(P_G_S), .A3(P_A3), .OFF_D(P_OFF_D), .OFF_S(P_OFF_S), .NOISE_UV(0.0),
        .C1(P_C1), .C2(P_C2), .D0(P_D0), .V_BR(P_V_BR), .SEED(1)
    ) u_model (
        .rst(q[RST]), .tx(q[TX]), .sel(q[SEL]), .shr(q[SHR]), .shs(q[SHS]), .tsta(q[TSTA]),
        .tstb(q[TSTB]), .prst(q[PRST]), .par(q[PAR]), .pas(q[PAS]), .pbr(q[PBR]), .pbs(q[PBS]),
        .pcf2(q[PCF2]), .colsel(q[COLSEL]), .i_a(i_a), .i_b(i_b), .vref(vref), .vtest(vtest),
        .vout(vout), .v_d(v_d), .v_s(v_s)
    );

    // ---- counters and messages ----
    int checks = 0, value_checks = 0, failures = 0, unknowns = 0, shown = 0;
    bit armed = 1'b0;                 // rst_n has fallen once
    string phase = "start";

    task automatic fail_msg(string what);
        failures++;
        if (shown < 40) begin
            shown++;
            $display("FAIL %s at %0t ns [%s]", what, $realtime, phase);
        end
    endtask

    // ---- the bench's own reference of the column pair, driven by the table's controls ----
    bit [15:0] e = '0;                // the controls the table expects now
    int cur = -1;                     // tick of the row in progress (-1: in reset)
    logic row_prev = 1'b0;            // row at the previous edge, as the sequencer saw it
    real q_a = 0.0, q_b = 0.0, t_q = 0.0;   // charge since the photodiode was emptied (C)
    bit q_ok = 1'b0;                  // that charge is known (photodiode emptied once)
    real fd_a = 0.0, fd_b = 0.0;      // floating diffusion as seen on the bus (V)
    bit fd_ok = 1'b0;
    real hr_a, hs_a, hr_b, hs_b;      // held reset and signal levels
    bit hr_ok = 1'b0, hs_ok = 1'b0;
    real x_vd, x_vs, x_vout;          // expected V_d, V_s and vout
    bit vd_ok = 1'b0, vs_ok = 1'b0, vout_ok = 1'b0;
    bit row_read = 1'b0;              // the present row is declared readable

    function automatic real conv(real qc);        // bus swing of charge qc (C), q in fC
        real qf = qc * 1e15;
        return P_D0 + P_C1 * qf + P_C2 * qf * qf;
    endfunction

    // photodiode: collect up to now (nothing while it is held in reset by rst and tx)
    task automatic collect();
        real t = $realtime;
        if (e[RST] && e[TX]) begin
            q_a = 0.0; q_b = 0.0; q_ok = 1'b1;
        end else begin
            q_a += i_a * (t - t_q) * 1e-9;
            q_b += i_b * (t - t_q) * 1e-9;
        end
        t_q = t;
    endtask

    task automatic set_light(real ia_pa, real ib_pa);
        collect();
        i_a = ia_pa * 1e-12;
        i_b = ib_pa * 1e-12;
    endtask

    // bus level seen by a hold with controls c: vtest, the FD level, or ground
    function automatic real bus(bit [15:0] c, bit on_a, real fd);
        if (on_a ? c[TSTA] : c[TSTB]) return vtest;
        if (c[SEL]) return fd;
        return 0.0;
    endfunction
    function automatic bit bus_known(bit [15:0] c, bit on_a);
        return (on_a ? c[TSTA] : c[TSTB]) || !c[SEL] || fd_ok;
    endfunction

    // The controls move from e to n at this instant (a clock edge or the reset).
    task automatic advance(bit [15:0] n);
        bit [15:0] o = e;
        bit race, xfer_o, xfer_n;
        collect();
        xfer_o = o[TX] && !o[RST];
        xfer_n = n[TX] && !n[RST];
        // a sample is known only if nothing that sets its bus moves at the same instant
        race = (o[SEL] != n[SEL]) || (o[TSTA] != n[TSTA]) || (o[TSTB] != n[TSTB]) ||
               (!o[RST] && n[RST]) || (xfer_o && !xfer_n);
        if (o[SHR] && !n[SHR]) begin
            hr_a = bus(o, 1'b1, fd_a); hr_b = bus(o, 1'b0, fd_b);
            hr_ok = !race && bus_known(o, 1'b1) && bus_known(o, 1'b0);
        end
        if (o[SHS] && !n[SHS]) begin
            hs_a = bus(o, 1'b1, fd_a); hs_b = bus(o, 1'b0, fd_b);
            hs_ok = !race && bus_known(o, 1'b1) && bus_known(o, 1'b0);
        end
        // pixel: the transfer's end moves the charge to the FD and empties the photodiode
        if (xfer_o && !xfer_n) begin
            fd_a = P_V_BR - conv(q_a); fd_b = P_V_BR - conv(q_b); fd_ok = q_ok;
            q_a = 0.0; q_b = 0.0; q_ok = 1'b1;
        end
        if (!o[RST] && n[RST]) begin
            fd_a = P_V_BR; fd_b = P_V_BR; fd_ok = 1'b1;
        end
        e = n;
        if (e[RST] && e[TX]) begin q_a = 0.0; q_b = 0.0; q_ok = 1'b1; end
        // SC stage: difference phi2 (pas, pbr, no C_f2) and sum phi2 (pas, pbs, C_f2)
        if (e[PAS] && e[PBR] && !e[PCF2]) begin
            real xd = (hr_a - hs_a) - (hr_b - hs_b);
            x_vd = vref + P_G_D * xd + P_A3 * xd * xd * xd + P_OFF_D;
            vd_ok = hr_ok && hs_ok;
            if (e[COLSEL]) begin x_vout = x_vd; vout_ok = vd_ok; end
        end else if (e[PAS] && e[PBS] && e[PCF2]) begin
            x_vs = vref + P_G_S * ((hr_a - hs_a) + (hr_b - hs_b)) + P_OFF_S;
            vs_ok = hr_ok && hs_ok;
            if (e[COLSEL]) begin x_vout = x_vs; vout_ok = vs_ok; end
        end
    endtask

    // ---- checks ----
    task automatic check_controls();
        for (int j = 0; j < 16; j++) begin
            logic got = q[j];
            checks++;
            if ($isunknown(got)) begin
                unknowns++;
                if (shown < 40) begin
                    shown++;
                    $display("UNKNOWN %s is %b at tick %0d at %0t ns [%s]", name[j], got, cur,
                             $realtime, phase);
                end
            end else if (got !== e[j]) begin
                fail_msg($sformatf("%s is %b, the table gives %b at tick %0d", name[j], got, e[j],
                                   cur));
            end
        end
    endtask

    task automatic check_value(string what, real got, real want);
        value_checks++;
        if (!(got - want <= TOL && want - got <= TOL))   // also fails on NaN
            fail_msg($sformatf("%s reads %.6f V, the model's equations give %.6f V at tick %0d",
                               what, got, want, cur));
    endtask

    task automatic check_values();
        if (e[VLD_D]) begin
            if (vout_ok && vd_ok) begin
                check_value("vout at vld_d", vout, x_vout);
                check_value("v_d at vld_d", v_d, x_vd);
            end else if (row_read) fail_msg("a row declared read has no known V_d");
        end
        if (e[VLD_S]) begin
            if (vout_ok && vs_ok) begin
                check_value("vout at vld_s", vout, x_vout);
                check_value("v_s at vld_s", v_s, x_vs);
            end else if (row_read) fail_msg("a row declared read has no known V_s");
        end
    endtask

    // second read, 10 ns before the edge that ends vld_d (vld_s)
    always @(posedge clk) if (armed) begin
        #(TICK - 10.0);
        if (rst_n === 1'b1) check_values();
    end

    // ---- stepping ----
    // One clock period: row set now (between edges), then the rising edge, the table's controls
    // for the tick it starts, and the checks 20 ns later.
    task automatic step(logic row_now);
        row = row_now;
        @(posedge clk);
        if (rst_n !== 1'b1) begin
            cur = -1;
            row_prev = 1'b0;
        end else begin
            if (row === 1'b1 && row_prev !== 1'b1) cur = 0;
            else if (cur < 0) cur = IDLE;
            else if (cur < IDLE) cur = cur + 1;
            row_prev = row;
        end
        advance(table_at(cur, test_en, test_a, test_b));
        #20;
        check_controls();
        if (rst_n === 1'b1) check_values();
    endtask

    // What a row does besides its row pulse, set before run_row and cleared by it: a light change
    // (pA) at a step of the row, and up to two mode changes.
    int lt_at = 73;                   // default: during the photodiode reset (71-75)
    real lt_a = 0.0, lt_b = 0.0;
    bit lt_set = 1'b0;
    int m1_at = -1, m2_at = -1;
    logic [2:0] m1_v, m2_v;           // {test_en, test_a, test_b}

    task automatic next_light(real ia_pa, real ib_pa, int at = 73);
        lt_a = ia_pa; lt_b = ib_pa; lt_at = at; lt_set = 1'b1;
    endtask

    // A row: the pulse is high for `width` steps, `len` steps in all; vtest steps from 0.70 to
    // 0.50 V between shr and shs (tick 34) and back during the photodiode reset (tick 74).
    task automatic run_row(int width, int len, bit read);
        row_read = read;
        for (int i = 0; i < len; i++) begin
            step(i < width);
            // now 20 ns after the edge of step i
            if (i == 34) vtest = 0.50;
            if (i == 74) vtest = 0.70;
            if (lt_set && i == lt_at) begin set_light(lt_a, lt_b); lt_set = 1'b0; end
            if (i == m1_at) {test_en, test_a, test_b} = m1_v;
            if (i == m2_at) {test_en, test_a, test_b} = m2_v;
        end
        lt_at = 73; m1_at = -1; m2_at = -1;
        if (lt_set) begin $display("FAIL bench: a light change past the row's end"); failures++; end
    endtask

    task automatic mode_at(int at, logic [2:0] v, int at2 = -1, logic [2:0] v2 = 3'b000);
        m1_at = at; m1_v = v; m2_at = at2; m2_v = v2;
    endtask

    // asynchronous reset 30 ns after the edge of the present step (between edges)
    task automatic reset_now();
        #10;                          // the present step's check was at 20 ns
        rst_n = 1'b0;
        cur = -1;
        advance('0);
        #1 check_controls();
    endtask

    task automatic release_reset();
        #40 rst_n = 1'b1;             // 60 ns after an edge
    endtask

    // ---- clock: x until the reset is applied, then 10 MHz ----
    initial begin
        #5 clk = 1'b0;
        forever #50 clk = !clk;       // rising edges at 55 ns + k 100 ns
    end

    initial begin
        $timeformat(-9, 0, "", 0);
        // Reset test: every input x until rst_n falls (at 3 ns, before the clock starts).
        phase = "reset with every input unknown";
        #3 rst_n = 1'b0;
        armed = 1'b1;
        #1 check_controls();
        // the clock runs while row and the mode pins stay x for two edges
        step(1'bx);
        step(1'bx);
        {test_en, test_a, test_b} = 3'b000;
        phase = "in reset, clock and row running";
        for (int i = 0; i < 4; i++) step(i < 2);
        release_reset();
        phase = "idle before the first row";
        set_light(250, 100);
        for (int i = 0; i < 12; i++) step(1'b0);

        // Frame 1: normal rows, different light; the light of each read row is set during the
        // photodiode reset of the row before it.
        phase = "normal, first row (photodiode never emptied: not read)";
        next_light(250, 100);
        run_row(2, 200, 1'b0);
        phase = "normal (250, 100) pA";
        next_light(100, 250);
        run_row(2, 200, 1'b1);
        phase = "normal (100, 250) pA, 1-tick pulse";
        next_light(175, 175);
        run_row(1, 200, 1'b1);
        phase = "normal (175, 175) pA, 3-tick pulse";
        next_light(300, 50);
        run_row(3, 200, 1'b1);
        phase = "normal (300, 50) pA";
        next_light(50, 300);
        run_row(2, 200, 1'b1);
        phase = "normal (50, 300) pA";
        next_light(0, 0);
        run_row(2, 200, 1'b1);
        phase = "normal, both dark";
        next_light(120, 80);
        run_row(2, 200, 1'b1);
        phase = "normal (120, 80) pA, then (200, 60) from tick 150 of this row";
        next_light(200, 60, 150);
        run_row(2, 200, 1'b1);
        phase = "normal, light changed in the integration";
        next_light(40, 15);
        run_row(2, 200, 1'b1);

        // A 400-tick pause: the next row integrates for 563 ticks
        phase = "normal, then a 400-tick pause";
        run_row(2, 600, 1'b1);
        phase = "normal after the pause (40, 15) pA over 56.3 us";
        next_light(230, 90);
        run_row(2, 200, 1'b1);

        // Test mode entered and left between the rows of a frame (at tick 150)
        phase = "normal, test mode on bus A from tick 150";
        mode_at(150, 3'b110);
        run_row(2, 200, 1'b1);
        phase = "test mode, bus A";
        mode_at(150, 3'b101);
        run_row(2, 200, 1'b1);
        phase = "test mode, bus B";
        mode_at(150, 3'b111);
        run_row(2, 200, 1'b1);
        phase = "test mode, both buses";
        mode_at(150, 3'b100);
        run_row(2, 200, 1'b1);
        phase = "test mode, no bus";
        mode_at(150, 3'b000);
        next_light(160, 210);
        run_row(2, 200, 1'b1);
        phase = "normal after test mode";
        mode_at(150, 3'b011);
        run_row(2, 200, 1'b1);
        phase = "normal with test_a and test_b high";
        mode_at(150, 3'b000);
        run_row(2, 200, 1'b1);

        // Test mode entered and left in the middle of a row
        phase = "test mode on bus A from tick 20 to tick 50";
        mode_at(20, 3'b110, 50, 3'b000);
        run_row(2, 200, 1'b1);
        phase = "normal, test mode on bus B from tick 100";
        mode_at(100, 3'b101);
        run_row(2, 200, 1'b1);
        phase = "test mode on bus B until tick 60";
        mode_at(60, 3'b000);
        run_row(2, 200, 1'b1);
        phase = "normal after test mode in a row";
        next_light(270, 130);
        run_row(2, 200, 1'b1);

        // A reset in the middle of a row: difference phi2 (tick 90)
        phase = "normal, reset at tick 90";
        run_row(2, 91, 1'b0);
        reset_now();
        phase = "in reset after tick 90";
        run_row(2, 5, 1'b0);
        release_reset();
        phase = "idle after the reset";
        for (int i = 0; i < 12; i++) step(1'b0);
        phase = "first row after the reset (charge since tick 76 before it)";
        next_light(90, 190);
        run_row(2, 200, 1'b1);
        phase = "normal (90, 190) pA";
        run_row(2, 200, 1'b1);

        // A reset in the middle of the transfer (tick 33): the transfer ends with it
        phase = "normal, reset at tick 33";
        run_row(2, 34, 1'b0);
        reset_now();
        phase = "in reset after tick 33";
        run_row(1, 3, 1'b0);
        release_reset();
        phase = "idle after the reset";
        for (int i = 0; i < 12; i++) step(1'b0);
        phase = "first row after the reset (charge since the reset)";
        next_light(60, 240);
        run_row(2, 200, 1'b1);
        phase = "normal (60, 240) pA";
        run_row(3, 200, 1'b1);

        row_read = 1'b0;
        $display("checks = %0d", checks);
        $display("value_checks = %0d", value_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("%s", (failures == 0 && unknowns == 0 && checks > 0 && value_checks > 0)
                       ? "PASS" : "FAIL");
        $finish;
    end
endmodule
