// Conversion control of the Ranzo channel. One sample is taken every clock, and a bit spans two
// spinning cycles of four clocks with the coil reversed between them, so every term that the coil
// polarity multiplies cancels inside a bit. Controls used in phase 1 are set at the rising edge of
// phase 2 and the reverse, so nothing moves while its phase is high. A window counts the decision
// that each of its bits integrates with, and TEST and WSEL are taken at a bit boundary, where a
// change shorts the integrator for one clock and restarts the window.

`timescale 1ns/1ps

module ranzo_ctrl (
    input  logic        ph1,
    input  logic        ph2,
    input  logic        rst_n,
    input  logic        test,
    input  logic [1:0]  wsel,
    input  logic        d,
    output logic        s0,
    output logic        s90,
    output logic        s180,
    output logic        s270,
    output logic        ch,
    output logic        ss,
    output logic        sr,
    output logic        ich,
    output logic        irst,
    output logic        stben,
    output logic        pol,
    output logic        byp,
    output logic        bs,
    output logic        bs_valid,
    output logic        done,
    output logic        ovr,
    output logic [13:0] count
);

    // The two-flop release costs the phase 2 logic two clocks, so the position starts at 2 rather
    // than 0. The first strobe then still comes at the ninth rising edge of phase 2 after the
    // release, where the whole-channel decks expect the first live bit.
    localparam logic [2:0] START_POS = 3'd2;

    // reset release, one synchroniser per phase clock
    logic [1:0] release1;
    logic [1:0] release2;
    logic       rst1_n;
    logic       rst2_n;

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) release1 <= 2'b00;
        else        release1 <= {release1[0], 1'b1};
    end

    always_ff @(posedge ph2 or negedge rst_n) begin
        if (!rst_n) release2 <= 2'b00;
        else        release2 <= {release2[0], 1'b1};
    end

    assign rst1_n = release1[1];
    assign rst2_n = release2[1];

    // position of the sample taken in the coming phase 1, 0 to 7 within a bit
    logic [2:0]  pos;
    logic [2:0]  next_pos;
    logic        starting;
    logic        starting1;
    logic        test_meta;
    logic        test_sync;
    logic [1:0]  wsel_meta;
    logic [1:0]  wsel_sync;
    logic        test_mode;
    logic [1:0]  wsel_mode;
    logic        restart;
    logic        short_request;
    logic        d_used;
    logic [13:0] bits;
    logic [13:0] ones;
    logic [13:0] window;
    logic [13:0] total;
    logic        saturated;

    // chop sign +, -, -, + over a spinning cycle; coil + in the first cycle of a bit
    function automatic logic chop_sign(input logic [2:0] position);
        return ~(position[1] ^ position[0]);
    endfunction

    function automatic logic coil_sign(input logic [2:0] position);
        return ~position[2];
    endfunction

    assign next_pos = pos + 3'd1;

    always_comb begin
        case (wsel_mode)
            2'd0:    window = 14'd16;
            2'd1:    window = 14'd128;
            2'd2:    window = 14'd1024;
            default: window = 14'd8192;
        endcase
    end

    // ones of the window including the decision being counted, and whether all its bits agree
    assign total     = ones + {13'd0, d_used};
    assign saturated = (total == 14'd0) || (total == window);

    // phase 1 controls
    always_ff @(posedge ph2 or negedge rst2_n) begin
        if (!rst2_n) begin
            pos           <= START_POS;
            starting      <= 1'b1;
            {s0, s90, s180, s270} <= 4'b1000;
            ch            <= 1'b1;
            pol           <= 1'b1;
            ss            <= 1'b1;
            sr            <= 1'b1;
            ich           <= 1'b1;
            byp           <= 1'b0;
            test_meta     <= 1'b0;
            test_sync     <= 1'b0;
            wsel_meta     <= 2'd0;
            wsel_sync     <= 2'd0;
            test_mode     <= 1'b0;
            wsel_mode     <= 2'd0;
            restart       <= 1'b0;
            short_request <= 1'b0;
            bits          <= '0;
            ones          <= '0;
            count         <= '0;
            done          <= 1'b0;
            ovr           <= 1'b0;
        end else begin
            pos <= next_pos;

            // mode inputs
            test_meta <= test;
            test_sync <= test_meta;
            wsel_meta <= wsel;
            wsel_sync <= wsel_meta;

            // spin order 0, 90, 270, 180 degrees
            // The plates stay at phase 0 until the shortened first bit reaches phase 0 itself.
            if (starting && pos == START_POS) begin
                {s0, s90, s180, s270} <= 4'b1000;
            end else begin
                s0   <= (next_pos[1:0] == 2'd0);
                s90  <= (next_pos[1:0] == 2'd1);
                s270 <= (next_pos[1:0] == 2'd2);
                s180 <= (next_pos[1:0] == 2'd3);
            end
            ch  <= chop_sign(next_pos);
            pol <= coil_sign(next_pos);

            // signs of the integration that carries the sample just taken
            ss  <= test_mode ? ~(chop_sign(pos) ^ coil_sign(pos)) : chop_sign(pos);
            sr  <= ~(chop_sign(pos) ^ coil_sign(pos));
            ich <= chop_sign(pos);

            done <= 1'b0;

            // The integrator is shorted until the first bit, so the mode is simply followed.
            if (starting) begin
                test_mode <= test_sync;
                wsel_mode <= wsel_sync;
                byp       <= test_sync;
                if (pos == 3'd7)
                    starting <= 1'b0;
            end

            // bit boundary, at the strobe
            if (pos == 3'd0) begin
                restart <= (test_sync != test_mode) || (wsel_sync != wsel_mode);
                test_mode <= test_sync;
                wsel_mode <= wsel_sync;
                byp       <= test_sync;
            end

            // count, a clock after the decision was captured
            // A restart drops this bit, and the window starts with the next decision.
            if (pos == 3'd2 && !starting) begin
                short_request <= 1'b0;
                if (restart) begin
                    bits <= '0;
                    ones <= '0;
                end else if (bits + 14'd1 == window) begin
                    count         <= total;
                    done          <= 1'b1;
                    ovr           <= saturated;
                    short_request <= saturated && (window != 14'd16);
                    bits          <= '0;
                    ones          <= '0;
                end else begin
                    bits <= bits + 14'd1;
                    ones <= total;
                end
            end
        end
    end

    // phase 2 controls and decision capture
    // STBEN is held high in reset, because the comparator clears D only where IRST and STBEN are
    // both high. A short after a saturated window or a change therefore keeps the last decision.
    always_ff @(posedge ph1 or negedge rst1_n) begin
        if (!rst1_n) begin
            starting1 <= 1'b1;
            irst      <= 1'b1;
            stben     <= 1'b1;
            d_used    <= 1'b0;
            bs        <= 1'b0;
            bs_valid  <= 1'b0;
        end else begin
            // strobe after the eighth integration of a bit
            stben <= (pos == 3'd0);

            // The start-up short ends with the phase 1 before the first strobe, so that strobe
            // decides on a live integration. A later short covers the first clock of a bit, after
            // the strobe has read the residue of the bit before.
            if (pos == 3'd0)
                starting1 <= 1'b0;
            irst <= (starting1 && pos != 3'd0) || (pos == 3'd1 && (restart || short_request));

            // decision capture
            if (pos == 3'd1) begin
                d_used   <= d;
                bs       <= d;
                bs_valid <= ~restart;
            end else begin
                bs_valid <= 1'b0;
            end
        end
    end

endmodule
