// Smoke run of the controller around an ideal first-order loop.
`timescale 1ns/1ps

module ctrl_smoke;
    logic ph1 = 0, ph2 = 0, rst_n = 0, test = 0, d = 0;
    logic [1:0] wsel = 2'd0;
    logic s0, s90, s180, s270, ch, ss, sr, ich, irst, stben, pol, byp, bs, bs_valid, done, ovr;
    logic [13:0] count;
    real integ = 0.0;
    real code_in = 0.5;
    int failures = 0;
    int windows = 0;
    string order = "";

    ranzo_ctrl dut (.*);

    // non-overlapping phases, 1 us period
    initial forever begin
        #10 ph1 = 1; #480 ph1 = 0; #10 ph2 = 1; #490 ph2 = 0;
    end

    // ideal loop: each integration adds the input and subtracts the reference by the held decision
    always @(negedge ph1) if (!irst) integ = integ + code_in / 8.0 - (d ? 1.0 : -1.0) / 8.0;
        else integ = 0.0;
    always @(posedge ph2) if (stben) d = integ > 0.0;
        else if (irst) d = 0;

    always @(negedge ph1) if (windows == 0 && !irst && order.len() < 8)
        order = {order, s0 ? "0" : s90 ? "1" : s270 ? "3" : s180 ? "2" : "x"};

    always @(posedge done) begin
        windows++;
        $display("window %0d count %0d ovr %0b", windows, count, ovr);
        // code 0.5 gives 12 ones of 16, within the residue's one count
        if (count < 11 || count > 13) failures++;
    end

    initial begin
        #3000 rst_n = 1;
        #(16 * 8 * 1000 * 4);
        if ($isunknown({s0, s90, s180, s270, ch, ss, sr, ich, irst, stben, pol, byp, bs, bs_valid, done, ovr, count}))
            failures++;
        if (windows < 3) failures++;
        $display("spin order over one bit: %s", order);
        // the first live phase 1 takes the sample at 90 degrees while it integrates the one at 0
        if (order != "13201320") failures++;
        $display("%0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
        $finish;
    end
endmodule
