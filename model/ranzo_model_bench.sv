// Harness of the channel model: the whole-channel deck's clock, reset and field, one line a strobe.
`timescale 1ns/1ps

module ranzo_model_bench;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic [1:0] wsel = 2'd0;
    real field_mt = 0.0;
    logic bs, bs_valid, done, ovr;
    logic [13:0] count;
    real residue_v;

    integer clocks = 139;
    integer test_mode = 0;
    integer window_select = 0;
    real field_dc_mt = 0.0;
    real sine_amplitude_mt = 0.0;
    real sine_hz = 0.0;

    ranzo_model model (.*);

    initial begin
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("test=%d", test_mode));
        void'($value$plusargs("wsel=%d", window_select));
        void'($value$plusargs("field_mt=%f", field_dc_mt));
        void'($value$plusargs("sine_amplitude_mt=%f", sine_amplitude_mt));
        void'($value$plusargs("sine_hz=%f", sine_hz));
        test = test_mode[0];
        wsel = window_select[1:0];
        field_mt = field_dc_mt;
    end

    // 1 MHz, first rising edge at 0.5 us as in the whole-channel deck
    initial begin
        #500;
        repeat (clocks) begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end

        // CLK stays low so that the last strobe's line is written
        #1000 $display("end %0d", clocks);
        $finish;
    end

    initial #2701 rst_n = 1'b1;

    // field, updated inside every phase 2 so that each sample sees a settled value
    always @(negedge clk)
        #100 field_mt = field_dc_mt + sine_amplitude_mt * $sin(2.0 * 3.14159265358979 * sine_hz * $realtime * 1.0e-9);

    // residue just before the strobe, decision and short after it
    // STBEN is also held high in reset, where it clears the decision rather than strobing.
    always @(posedge model.ph2) begin
        real held;
        realtime strobe_time;
        if (model.stben && !model.irst) begin
            held = residue_v;
            strobe_time = $realtime;
            #700 $display("strobe %0.3f %0.9e %0d %0d", strobe_time, held, model.d, model.irst);
        end
    end

    always @(posedge done) $display("done %0.3f %0d %0d", $realtime, count, ovr);
endmodule
