// Conversion control of the Ranzo channel. One sample is taken every clock, four clocks make a
// spinning cycle and two cycles make one bit, with the coil reversed between the two cycles so
// that every term the coil polarity multiplies cancels inside a bit. Controls used in phase 1 are
// set at the rising edge of phase 2 and the reverse, so nothing moves while its phase is high.
// The window counts the decision that each live bit integrates with; a test-mode change or a long
// run of equal decisions shorts the integrator for one whole bit and restarts the window.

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

    localparam int RUN_LIMIT = 1024;

    // position of the sample taken in the coming phase 1, 0 to 7 within a bit
    logic [2:0]  pos;
    logic [2:0]  next_pos;
    logic        test_mode;
    logic        short_request;
    logic        d_used;
    logic        last_d;
    logic [10:0] run_length;
    logic [13:0] bits;
    logic [13:0] ones;
    logic [13:0] window;
    logic        overload_seen;

    // chop sign +, -, -, + over a spinning cycle; coil + in the first cycle of a bit
    function automatic logic chop_sign(input logic [2:0] position);
        return ~(position[1] ^ position[0]);
    endfunction

    function automatic logic coil_sign(input logic [2:0] position);
        return ~position[2];
    endfunction

    assign next_pos = pos + 3'd1;

    always_comb begin
        case (wsel)
            2'd0:    window = 14'd16;
            2'd1:    window = 14'd128;
            2'd2:    window = 14'd1024;
            default: window = 14'd8192;
        endcase
    end

    // phase 1 controls
    always_ff @(posedge ph2 or negedge rst_n) begin
        if (!rst_n) begin
            pos           <= 3'd0;
            {s0, s90, s180, s270} <= 4'b1000;
            ch            <= 1'b1;
            pol           <= 1'b1;
            ss            <= 1'b1;
            sr            <= 1'b1;
            ich           <= 1'b1;
            irst          <= 1'b1;
            byp           <= 1'b0;
            test_mode     <= 1'b0;
            short_request <= 1'b1;
            last_d        <= 1'b0;
            run_length    <= '0;
            bits          <= '0;
            ones          <= '0;
            count         <= '0;
            done          <= 1'b0;
            ovr           <= 1'b0;
            overload_seen <= 1'b0;
        end else begin
            pos <= next_pos;

            // spin order 0, 90, 270, 180 degrees
            s0   <= (next_pos[1:0] == 2'd0);
            s90  <= (next_pos[1:0] == 2'd1);
            s270 <= (next_pos[1:0] == 2'd2);
            s180 <= (next_pos[1:0] == 2'd3);
            ch   <= chop_sign(next_pos);
            pol  <= coil_sign(next_pos);

            // signs of the integration that carries the sample just taken
            ss <= test_mode ? ~(chop_sign(pos) ^ coil_sign(pos)) : chop_sign(pos);
            sr <= ~(chop_sign(pos) ^ coil_sign(pos));
            ich <= chop_sign(pos);

            done <= 1'b0;

            // bit boundary: decide whether the next eight integrations are dropped
            if (pos == 3'd0) begin
                irst <= short_request || (test != test_mode);
                short_request <= 1'b0;
                if (test != test_mode) begin
                    test_mode <= test;
                    byp       <= test;
                end
            end

            // first integration of a bit: d_used is its decision
            if (pos == 3'd1) begin
                if (irst) begin
                    bits       <= '0;
                    ones       <= '0;
                    run_length <= '0;
                end else begin
                    if (bits + 14'd1 == window) begin
                        count         <= ones + {13'd0, d_used};
                        done          <= 1'b1;
                        ovr           <= overload_seen;
                        overload_seen <= 1'b0;
                        bits          <= '0;
                        ones          <= '0;
                    end else begin
                        bits <= bits + 14'd1;
                        ones <= ones + {13'd0, d_used};
                    end

                    // a long run of equal decisions means overload or a missing coil current
                    if (run_length != 0 && d_used == last_d) begin
                        if (run_length + 11'd1 == RUN_LIMIT[10:0]) begin
                            short_request <= 1'b1;
                            overload_seen <= 1'b1;
                            ovr           <= 1'b1;
                            run_length    <= '0;
                        end else begin
                            run_length <= run_length + 11'd1;
                        end
                    end else begin
                        run_length <= 11'd1;
                    end
                    last_d <= d_used;
                end
            end
        end
    end

    // phase 2 controls and decision capture
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            stben    <= 1'b0;
            d_used   <= 1'b0;
            bs       <= 1'b0;
            bs_valid <= 1'b0;
        end else begin
            // strobe after the eighth integration of a bit
            stben <= (pos == 3'd0);

            if (pos == 3'd1) begin
                d_used   <= d;
                bs       <= d;
                bs_valid <= ~irst;
            end else begin
                bs_valid <= 1'b0;
            end
        end
    end

endmodule
