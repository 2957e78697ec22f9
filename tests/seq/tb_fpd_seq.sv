`timescale 1ns/1ps
// tb_fpd_seq: self-checking Icarus bench of rtl/fpd_seq.sv against the row table.
//
// The table is typed in below as edges (the tick whose clock edge raises or drops each output),
// a different form from the RTL's spans. Every tick of every row is checked 20 ns after its
// clock edge, for all 16 outputs; a monitor fails any output that moves other than at a clock
// edge (or at the asynchronous reset), or moves more than once in a clock period.
// Runs: asynchronous reset with the clock and row running, the idle state before the first
// row, normal rows (row pulses of 1, 2 and 3 ticks, back to back and after a 400-tick gap that
// would wrap an 8-bit counter), test mode on bus A, bus B, both and neither, a reset asserted in
// the middle of a row, and the idle state after it.
// Prints 'checks = N', 'failures = N' and 'unknown_outputs = N' (outputs that were X or Z at a
// check once reset had been asserted), then 'PASS' or 'FAIL'.
module tb_fpd_seq;
    localparam int IDLE = 140;   // first tick after the row
    localparam int NE = 4;       // room for edges per output

    logic clk = 1'b0;
    logic rst_n;                 // X until the bench asserts reset at 1 ns
    logic row = 1'b0, test_en = 1'b0, test_a = 1'b0, test_b = 1'b0;
    logic [15:0] q;

    fpd_seq dut (
        .clk(clk), .rst_n(rst_n), .row(row), .test_en(test_en), .test_a(test_a), .test_b(test_b),
        .rst(q[15]), .tx(q[14]), .sel(q[13]), .shr(q[12]), .shs(q[11]), .tsta(q[10]),
        .tstb(q[9]), .prst(q[8]), .par(q[7]), .pas(q[6]), .pbr(q[5]), .pbs(q[4]), .pcf2(q[3]),
        .colsel(q[2]), .vld_d(q[1]), .vld_s(q[0])
    );

    // Output j of the table is q[15 - j].
    string name [16] = '{"rst", "tx", "sel", "shr", "shs", "tsta", "tstb", "prst", "par", "pas",
                         "pbr", "pbs", "pcf2", "colsel", "vld_d", "vld_s"};
    // Value between rows (tick IDLE and after), and the edges of a row: the output toggles at
    // the clock edge that starts each listed tick (-1: none).
    bit idle_v [16];
    int edge_at [16][NE];

    task automatic edges(int j, int e0, int e1, int e2, int e3);
        edge_at[j][0] = e0;
        edge_at[j][1] = e1;
        edge_at[j][2] = e2;
        edge_at[j][3] = e3;
    endtask

    initial begin
        for (int j = 0; j < 16; j++) begin
            idle_v[j] = 1'b0;
            for (int e = 0; e < NE; e++) edge_at[j][e] = -1;
        end
        edges(0, 1, 6, 71, 76);  // rst 1-5, 71-75
        edges(1, 29, 39, 71, 76);  // tx 29-38, 71-75
        edges(2, 0, 71, -1, -1);  // sel 0-70 (normal mode)
        edges(3, 8, 28, -1, -1);  // shr 8-27
        edges(4, 1, 7, 40, 70);  // shs 1-6 (signal hold preset) and 40-69
        edges(5, 7, 71, -1, -1);  // tsta 7-70 (test mode, bus A)
        edges(6, 7, 71, -1, -1);  // tstb 7-70 (test mode, bus B)
        idle_v[7] = 1'b1;
        edges(7, 85, 108, 117, 140);  // prst to 84, 108-116, from 140
        idle_v[8] = 1'b1;
        edges(8, 86, 108, 118, 140);  // par to 85, 108-117, from 140
        edges(9, 87, 107, 119, 139);  // pas 87-106, 119-138
        edges(10, 87, 107, 108, 118);  // pbr 87-106, 108-117
        idle_v[11] = 1'b1;
        edges(11, 86, 119, 139, 140);  // pbs to 85, 119-138, from 140
        edges(12, 108, 140, -1, -1);  // pcf2 108-139 (DR-1)
        edges(13, 87, 107, 119, 139);  // colsel 87-106, 119-138 (the phi2 phases)
        edges(14, 106, 107, -1, -1);  // vld_d 106
        edges(15, 138, 139, -1, -1);  // vld_s 138
    end

    // Whether output j takes part in the row in the present mode.
    function automatic bit active(int j);
        case (j)
            2: return !test_en;
            5: return test_en && test_a;
            6: return test_en && test_b;
            default: return 1'b1;
        endcase
    endfunction

    // Expected value of output j at tick k of a row (k >= IDLE: between rows).
    function automatic bit expect_v(int j, int k);
        bit v = idle_v[j];
        if (!active(j)) return idle_v[j];
        for (int e = 0; e < NE; e++)
            if (edge_at[j][e] >= 0 && edge_at[j][e] <= k) v = !v;
        return v;
    endfunction

    int checks = 0, failures = 0, unknowns = 0, shown = 0;
    bit armed = 1'b0;       // reset has been asserted once
    int cur = -1;           // expected tick; -1 while in reset
    bit row_prev = 1'b0;    // row at the previous clock edge
    string phase = "start";

    task automatic fail_msg(string what);
        failures++;
        if (shown < 30) begin
            shown++;
            $display("FAIL %s at %0t [%s]", what, $realtime, phase);
        end
    endtask

    // Compare every output with the table (or with all-zero in reset).
    task automatic check_now();
        for (int j = 0; j < 16; j++) begin
            logic got = q[15 - j];
            bit want = (cur < 0) ? 1'b0 : expect_v(j, cur);
            checks++;
            if ($isunknown(got)) begin
                unknowns++;
                fail_msg($sformatf("%s is %b at tick %0d", name[j], got, cur));
            end else if (got !== want) begin
                fail_msg($sformatf("%s is %b, table says %b at tick %0d", name[j], got, want, cur));
            end
        end
    endtask

    // One clock period: row set at the falling edge, reference tick moved at the rising edge,
    // outputs checked 20 ns later.
    task automatic step(bit row_now);
        @(negedge clk);
        row = row_now;
        @(posedge clk);
        if (rst_n !== 1'b1) cur = -1;
        else if (row_now && !row_prev) cur = 0;
        else if (cur < IDLE) cur = (cur < 0) ? IDLE : cur + 1;
        row_prev = (rst_n === 1'b1) ? row_now : 1'b0;
        #20 check_now();
    endtask

    // A row: the pulse is high for `width` ticks, then `len` ticks in all.
    task automatic run_row(int width, int len);
        for (int i = 0; i < len; i++) step(i < width);
    endtask

    // Monitor: outputs move only at a rising clock edge or when reset falls, once a period.
    realtime last_pos = 0, last_rstfall = -1;
    int moves [16];
    always @(posedge clk) begin
        last_pos = $realtime;
        for (int j = 0; j < 16; j++) moves[j] = 0;
    end
    always @(negedge rst_n) last_rstfall = $realtime;
    for (genvar g = 0; g < 16; g++) begin : mon
        always @(q[15 - g]) if (armed) begin
            if ($realtime != last_pos && $realtime != last_rstfall)
                fail_msg($sformatf("%s moved between clock edges", name[g]));
            moves[g]++;
            if (moves[g] > 1) fail_msg($sformatf("%s moved twice in one clock period", name[g]));
        end
    end

    always #50 clk = !clk;   // 10 MHz, rising edges at 50 ns + k 100 ns

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // Asynchronous reset, asserted between clock edges: all outputs 0 at once.
        phase = "reset";
        #1 rst_n = 1'b0;
        armed = 1'b1;
        #1 check_now();
        run_row(2, 5);            // clock and row running in reset: still all 0
        // Release between edges; idle (summing node held in reset) until the first row.
        @(negedge clk) #10 rst_n = 1'b1;
        phase = "idle before the first row";
        for (int i = 0; i < 12; i++) step(1'b0);

        phase = "normal, 2-tick row pulse";
        run_row(2, 200);
        phase = "normal, 1-tick row pulse";
        run_row(1, 200);
        phase = "normal, 3-tick row pulse, then a 400-tick gap";
        run_row(3, 600);
        phase = "normal after the gap";
        run_row(2, 200);

        @(negedge clk) {test_en, test_a, test_b} = 3'b110;
        phase = "test mode, bus A";
        run_row(2, 200);
        @(negedge clk) {test_en, test_a, test_b} = 3'b101;
        phase = "test mode, bus B";
        run_row(2, 200);
        @(negedge clk) {test_en, test_a, test_b} = 3'b111;
        phase = "test mode, both buses";
        run_row(2, 200);
        @(negedge clk) {test_en, test_a, test_b} = 3'b100;
        phase = "test mode, no bus";
        run_row(2, 200);
        @(negedge clk) {test_en, test_a, test_b} = 3'b011;
        phase = "normal with test_a and test_b high";
        run_row(2, 200);
        @(negedge clk) {test_en, test_a, test_b} = 3'b000;

        // Reset in the middle of a row (tick 90, in the difference phi2), between edges.
        phase = "reset in a row";
        run_row(2, 91);
        #30 rst_n = 1'b0;
        cur = -1;
        #1 check_now();
        run_row(2, 10);
        @(negedge clk) #10 rst_n = 1'b1;
        phase = "idle after reset";
        for (int i = 0; i < 12; i++) step(1'b0);
        phase = "normal after reset";
        run_row(2, 200);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("%s", (failures == 0 && unknowns == 0 && checks > 0) ? "PASS" : "FAIL");
        $finish;
    end
endmodule
