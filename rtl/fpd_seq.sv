`timescale 1ns/1ps
// fpd_seq: the FOYPD row sequencer (1.2 V logic, sample clock 10 MHz, 1 tick = 100 ns).
//
// A row starts on the first rising clk edge at which `row` is high and was low at the edge
// before (row comes from the same timing generator as clk). That edge starts tick 0; each
// further edge starts the next tick, and the counter stops at IDLE (no new row without `row`).
// Every output is a flop loaded with the table's value for the tick that the edge starts, so a
// control that the table gives for ticks a-b is high from the edge of tick a to the edge of
// tick b+1, with no glitch.
//
// Row table (FOYPD architecture, section 3 'Row sequence', with the design review's DR-1 to DR-3):
//   sel 0-70 (off in test mode)       rst 1-5 and 71-75         tx 29-38 and 71-75
//   shr 8-27                          shs 1-6 and 40-69         tsta/tstb 7-70 (test mode)
//   colsel 87-106 and 119-138         prst 76-84 and 108-116    par 76-85 and 108-117
//   pbs 76-85 and 119-138             pas 87-106 and 119-138    pbr 87-106 and 108-117
//   pcf2 108-139                      vld_d 106                 vld_s 138
//   dead ticks 86, 107, 118; prst opens one tick before the plate switches (84, 116).
//   shs 1-6 presets the signal hold to the bus's reset level before shr samples it: the signal
//   hold then leaves each row's reset level, not the previous row's signal, so neither its
//   settling nor its coupling to the reset hold (about 1.3 fF in the drawn core) carries one row
//   into the next (design review FC-6, overload memory).
//   colsel joins the output line only in the two amplifying phases (phi2): the line holds the
//   previous sample, and charge it brings to the OTA output then flows while C_f1 closes the
//   loop, not while phi1 sets the charge on the summing node (design review FC-6).
// Between rows the SC summing node must not float: from tick 140 until the difference phi1 of
// the next row ends, prst, par and pbs stay on (prst to tick 84, par and pbs to tick 85) and
// everything else is off. The same state holds after rst_n is released, before the first row.
// While rst_n is low every output is 0 (asynchronous reset: all controls off).
// Test mode (test_en): sel stays off; test_a and test_b choose bus A, bus B or both for the
// injection switches; rst and tx run as in normal mode.
module fpd_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic row,
    input  logic test_en,
    input  logic test_a,
    input  logic test_b,
    output logic rst,
    output logic tx,
    output logic sel,
    output logic shr,
    output logic shs,
    output logic tsta,
    output logic tstb,
    output logic prst,
    output logic par,
    output logic pas,
    output logic pbr,
    output logic pbs,
    output logic pcf2,
    output logic colsel,
    output logic vld_d,
    output logic vld_s
);
    localparam logic [7:0] IDLE = 8'd140;  // first tick after the row: summing node held reset

    logic [7:0] tick;      // tick of the row in progress, IDLE when none
    logic       row_q;     // row at the previous edge
    logic [7:0] t;         // tick that the coming edge starts

    always_comb begin
        if (row && !row_q) t = 8'd0;
        else if (tick >= IDLE) t = IDLE;
        else t = tick + 8'd1;
    end

    // t lies in the table's span a-b, both ends included
    function automatic logic span(input logic [7:0] tk, input logic [7:0] a, input logic [7:0] b);
        return (tk >= a) && (tk <= b);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= IDLE;
            row_q <= 1'b0;
            {rst, tx, sel, shr, shs, tsta, tstb} <= '0;
            {prst, par, pas, pbr, pbs, pcf2, colsel, vld_d, vld_s} <= '0;
        end else begin
            tick <= t;
            row_q <= row;
            sel    <= !test_en && span(t, 0, 70);
            rst    <= span(t, 1, 5) || span(t, 71, 75);
            tx     <= span(t, 29, 38) || span(t, 71, 75);
            shr    <= span(t, 8, 27);
            shs    <= span(t, 1, 6) || span(t, 40, 69);
            tsta   <= test_en && test_a && span(t, 7, 70);
            tstb   <= test_en && test_b && span(t, 7, 70);
            colsel <= span(t, 87, 106) | span(t, 119, 138);
            // difference phi1 (held from the last row's tick 140), phi2, then the sum phase
            prst   <= span(t, 0, 84) || span(t, 108, 116) || t >= IDLE;
            par    <= span(t, 0, 85) || span(t, 108, 117) || t >= IDLE;
            pbs    <= span(t, 0, 85) || span(t, 119, 138) || t >= IDLE;
            pas    <= span(t, 87, 106) || span(t, 119, 138);
            pbr    <= span(t, 87, 106) || span(t, 108, 117);
            pcf2   <= span(t, 108, 139);
            vld_d  <= (t == 8'd106);
            vld_s  <= (t == 8'd138);
        end
    end
endmodule
