// Real-number model of the Ranzo channel around the real controller, ranzo_ctrl. The field is a
// real input port in mT, which Icarus 13 accepts with -g2012. Each clock samples both plates, the
// adder and subtractor amplify the sample, and the integrator takes it in the next phase 1 with
// the signs and decision that the controller gives it. Block parameters are plusargs read at time
// 0 (for example +adder_gain=7.98), and their defaults are the design values of the ideal model.

`timescale 1ns/1ps

module ranzo_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [1:0]  wsel,
    input  real         field_mt,
    output logic        bs,
    output logic        bs_valid,
    output logic        done,
    output logic        ovr,
    output logic [13:0] count,
    output real         residue_v
);

    localparam real ELECTRON_CHARGE = 1.602176634e-19;

    // phase non-overlap of clockgen
    localparam realtime NONOVERLAP = 5.0;

    // comparator SR latch answers within its listening window
    localparam realtime DECISION_DELAY = 30.0;

    // plates and coil
    real hall_g          = 0.9;
    real hall_rh         = 1.2;
    real rh_scale        = 1.0;
    real rh_tc_per_c     = 1.0e-3;
    real donor_cm3       = 2.0e17;
    real thickness_um    = 0.5;
    real temperature_c   = 27.0;
    real plate1_ua       = 250.0;
    real plate2_ua       = 250.0;
    real sens1           = 1.0;
    real sens2           = 1.0;
    real offset1_mt      = 0.0;
    real offset2_mt      = 0.0;
    real coil_mt_per_ma  = 0.2;
    real icoil_ma        = 25.0;

    // adder and subtractor
    real adder_gain      = 8.0;
    real adder_offset_mv = 0.0;
    real adder_settle    = 0.0;
    real adder_noise_uv  = 0.0;
    real sub_gain        = 8.0;
    real sub_offset_mv   = 0.0;
    real sub_settle      = 0.0;
    real sub_noise_uv    = 0.0;

    // integrator and comparator
    real cis_pf          = 1.0;
    real int_ratio       = 4.0;
    real cint_pf         = 1.0;
    real int_leak        = 0.0;
    real int_loss        = 0.0;
    real int_change_mv   = 0.0;
    real int_swing_v     = 1.0;
    real comp_offset_mv  = 0.0;

    integer seed         = 1;

    initial begin
        void'($value$plusargs("hall_g=%f", hall_g));
        void'($value$plusargs("hall_rh=%f", hall_rh));
        void'($value$plusargs("rh_scale=%f", rh_scale));
        void'($value$plusargs("rh_tc_per_c=%f", rh_tc_per_c));
        void'($value$plusargs("donor_cm3=%f", donor_cm3));
        void'($value$plusargs("thickness_um=%f", thickness_um));
        void'($value$plusargs("temperature_c=%f", temperature_c));
        void'($value$plusargs("plate1_ua=%f", plate1_ua));
        void'($value$plusargs("plate2_ua=%f", plate2_ua));
        void'($value$plusargs("sens1=%f", sens1));
        void'($value$plusargs("sens2=%f", sens2));
        void'($value$plusargs("offset1_mt=%f", offset1_mt));
        void'($value$plusargs("offset2_mt=%f", offset2_mt));
        void'($value$plusargs("coil_mt_per_ma=%f", coil_mt_per_ma));
        void'($value$plusargs("icoil_ma=%f", icoil_ma));
        void'($value$plusargs("adder_gain=%f", adder_gain));
        void'($value$plusargs("adder_offset_mv=%f", adder_offset_mv));
        void'($value$plusargs("adder_settle=%f", adder_settle));
        void'($value$plusargs("adder_noise_uv=%f", adder_noise_uv));
        void'($value$plusargs("sub_gain=%f", sub_gain));
        void'($value$plusargs("sub_offset_mv=%f", sub_offset_mv));
        void'($value$plusargs("sub_settle=%f", sub_settle));
        void'($value$plusargs("sub_noise_uv=%f", sub_noise_uv));
        void'($value$plusargs("cis_pf=%f", cis_pf));
        void'($value$plusargs("int_ratio=%f", int_ratio));
        void'($value$plusargs("cint_pf=%f", cint_pf));
        void'($value$plusargs("int_leak=%f", int_leak));
        void'($value$plusargs("int_loss=%f", int_loss));
        void'($value$plusargs("int_change_mv=%f", int_change_mv));
        void'($value$plusargs("int_swing_v=%f", int_swing_v));
        void'($value$plusargs("comp_offset_mv=%f", comp_offset_mv));
        void'($value$plusargs("seed=%d", seed));
    end

    // phases
    logic ph1 = 1'b0;
    logic ph2 = 1'b0;

    always @(posedge clk) begin
        ph2 = 1'b0;
        #NONOVERLAP ph1 = clk;
    end

    always @(negedge clk) begin
        ph1 = 1'b0;
        #NONOVERLAP ph2 = ~clk;
    end

    // controller
    logic d = 1'b0;
    logic s0, s90, s180, s270, ch, ss, sr, ich, irst, stben, pol, byp;

    ranzo_ctrl controller (
        .ph1(ph1), .ph2(ph2), .rst_n(rst_n), .test(test), .wsel(wsel), .d(d),
        .s0(s0), .s90(s90), .s180(s180), .s270(s270), .ch(ch), .ss(ss), .sr(sr), .ich(ich),
        .irst(irst), .stben(stben), .pol(pol), .byp(byp), .bs(bs), .bs_valid(bs_valid),
        .done(done), .ovr(ovr), .count(count)
    );

    function automatic real sign(input logic level);
        return level ? 1.0 : -1.0;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // plates, S_I = G r_H / (q N_D t)
    // The bridge offset is resistive, so it keeps the sensitivity of 27 C and of the unscaled r_H.
    function automatic real hall_si(input real rh);
        return hall_g * rh / (ELECTRON_CHARGE * donor_cm3 * 1.0e6 * thickness_um * 1.0e-6);
    endfunction

    real si_plate;
    real si_nominal;
    real field1_mt;
    real field2_mt;
    real spin_sign;
    real plate1_v;
    real plate2_v;

    always @* begin
        si_plate   = hall_si(hall_rh * rh_scale * (1.0 + rh_tc_per_c * (temperature_c - 27.0)));
        si_nominal = hall_si(hall_rh);

        // coil fields in opposite senses, the second segment bypassed in test mode
        field1_mt = field_mt + sign(pol) * coil_mt_per_ma * icoil_ma;
        field2_mt = field_mt - (byp ? 0.0 : sign(pol) * coil_mt_per_ma * icoil_ma);

        // Hall term keeps its sign over the spin order 0, 90, 270, 180 and the offset goes +, -, -, +
        spin_sign = (s0 || s180) ? 1.0 : -1.0;
        plate1_v = 1.0e-9 * plate1_ua * (sens1 * si_plate * field1_mt + spin_sign * si_nominal * offset1_mt);
        plate2_v = 1.0e-9 * plate2_ua * (sens2 * si_plate * field2_mt + spin_sign * si_nominal * offset2_mt);
    end

    // adder and subtractor: sample at the end of phase 1, amplify in phase 2
    // Each sample keeps the settling fraction of the sample before it, after the input chopper,
    // so a sample that follows a chop or coil change comes out short by twice that fraction.
    real adder_in   = 0.0;
    real sub_in     = 0.0;
    real adder_out  = 0.0;
    real sub_out    = 0.0;

    always @(negedge ph1) begin
        adder_in  = sign(ch) * (plate1_v + plate2_v) - adder_settle * (sign(ch) * (plate1_v + plate2_v) - adder_in);
        sub_in    = sign(ch) * (plate1_v - plate2_v) - sub_settle * (sign(ch) * (plate1_v - plate2_v) - sub_in);
        adder_out = adder_gain * adder_in + 1.0e-3 * adder_offset_mv + 1.0e-6 * adder_noise_uv * gaussian();
        sub_out   = sub_gain * sub_in + 1.0e-3 * sub_offset_mv + 1.0e-6 * sub_noise_uv * gaussian();
    end

    // integrator: integrates in phase 1 what it tracked in phase 2
    // IRST is set at the rising edge of phase 1 and shorts C_I until the next one, so the charge
    // is taken at the rising edge and dumped at the falling edge. A short then erases exactly the
    // integration of the phase 1 it covers.
    real residue = 0.0;
    logic last_ich = 1'b1;

    always @(posedge ph1) begin
        if (ich != last_ich)
            residue = residue * (1.0 - int_loss) + 1.0e-3 * int_change_mv;
        residue = residue * (1.0 - int_leak) + (cis_pf / cint_pf) * sign(ss) * adder_out
                          - (cis_pf * int_ratio / cint_pf) * sign(d) * sign(sr) * sub_out;
        if (residue > int_swing_v)
            residue = int_swing_v;
        if (residue < -int_swing_v)
            residue = -int_swing_v;
        last_ich = ich;
    end

    always @(negedge ph1)
        if (irst)
            residue = 0.0;

    assign residue_v = residue;

    // comparator, strobed at the rise of phase 2
    // D is cleared only where STBEN and IRST are both high, which is reset. A short with STBEN
    // low (after a saturated window or a mode change) keeps the decision the controller counted.
    always @(posedge ph2) begin
        if (stben && irst)
            #DECISION_DELAY d = 1'b0;
        else if (stben)
            #DECISION_DELAY d = (residue + 1.0e-3 * comp_offset_mv) > 0.0;
    end

endmodule
