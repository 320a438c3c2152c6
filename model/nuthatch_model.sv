// Real-number model of the nuthatch-sdm loop, stepped once a clock cycle.
// The two integrators follow the Boser-Wooley equations with the block figures that the
// transistor runs give: capacitor ratios, OTA1's gain over its swing, its settling and slew,
// OTA2's gain, the DAC units with their imbalance and the trim bank, and the comparator's
// offset and hysteresis. The SAC logic is rtl/sac_ctrl.sv itself, clocked by the model's clk.
// States and inputs are in units of full scale (0.8 V differential); clk high is phase 1.
`timescale 1ns / 1ps

module nuthatch_model #(
    parameter int CURVE_POINTS = 257
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       sac_en,
    input  logic [4:0] trim,
    input  real        x,          // input, sampled in phase 1
    input  real        noise,      // input-referred noise of this cycle
    output logic       bit_out,
    output real        u1,
    output real        u2,
    output real        step1,      // u1's change in the last cycle
    output logic       en1,
    output logic       en3,
    output logic       sgn3
);

    // Block figures, ideal until the testbench writes them before the first cycle. model_main
    // requires every one from its parameter file; the logic testbench runs these ideal values.
    real a1 = 0.25;               // Cs1/Ci1
    real a2 = 0.25;               // Cs2/Ci2
    real load2 = 0.4375;          // OTA2's summing node in phase 2 but for Ci2, over Ci2
    real units12 = 0.125;         // units 1 and 2, signed weight
    real even12 = 0.0;            // units 1 and 2, charge that keeps its sign
    real unit3 = 0.0625;          // unit 3, signed weight
    real imbalance[32];           // unit 3's even charge over its signed charge, by trim word
    real gain2 = 0.0;             // OTA2 DC gain, 0 for an ideal OTA
    real tau1 = 0.0;              // OTA1 closed-loop time constant in phase 2, s
    real slew1 = 1e12;            // OTA1 slew rate, full scale a second
    real settle_time = 0.9e-6;    // first-stage transfer, p2d rise to p2 fall, s
    real swing1 = 10.0;           // u1's clipping level
    real offset = 0.0;            // comparator trip point, full scale
    real hysteresis = 0.0;        // comparator trip-point split, full scale

    // OTA1 static transfer
    // The input error of OTA1 is the integral of 1/A over its output, kept on a fine grid so
    // that a gain that falls at the swing's ends bends the charge balance the same way.
    real curve_u1[CURVE_POINTS];
    real curve_error[CURVE_POINTS];
    real curve_low, curve_step;
    bit curve_given = 0;

    // input error of OTA1 at output u
    function automatic real error1(input real u);
        real place, fraction;
        int index;
        if (!curve_given) return 0.0;
        place = (u - curve_low) / curve_step;
        if (place <= 0.0) return curve_error[0] + (u - curve_low) * (curve_error[1] - curve_error[0]) / curve_step;
        if (place >= CURVE_POINTS - 1) return curve_error[CURVE_POINTS - 1]
            + (u - curve_u1[CURVE_POINTS - 1]) * (curve_error[CURVE_POINTS - 1] - curve_error[CURVE_POINTS - 2]) / curve_step;
        index = int'($floor(place));
        fraction = place - index;
        return curve_error[index] + fraction * (curve_error[index + 1] - curve_error[index]);
    endfunction

    // Build the error table from gain points (u1 in full scale, gain in dB), sorted by u1.
    function automatic void set_gain_curve(input real points_u1[$], input real points_db[$]);
        real inverse_last, inverse, u;
        int segment;
        curve_given = 1;
        curve_low = points_u1[0];
        curve_step = (points_u1[points_u1.size() - 1] - curve_low) / (CURVE_POINTS - 1);
        segment = 0;
        for (int index = 0; index < CURVE_POINTS; index++) begin
            u = curve_low + index * curve_step;
            while (segment < points_u1.size() - 2 && u > points_u1[segment + 1]) segment++;
            inverse = 1.0 / (10.0 ** ((points_db[segment] + (u - points_u1[segment])
                * (points_db[segment + 1] - points_db[segment]) / (points_u1[segment + 1] - points_u1[segment])) / 20.0));
            curve_u1[index] = u;
            curve_error[index] = (index == 0) ? 0.0 : curve_error[index - 1] + 0.5 * (inverse + inverse_last) * curve_step;
            inverse_last = inverse;
        end

        // error zero at u1 = 0
        u = error1(0.0);
        for (int index = 0; index < CURVE_POINTS; index++) curve_error[index] -= u;
    endfunction

    initial begin
        for (int word = 0; word < 32; word++) imbalance[word] = 0.0;
    end

    // SAC logic
    logic [2:0] logic_out;
    sac_ctrl sac (
        .in({sac_en, rst, bit_out, clk}),
        .out(logic_out)
    );
    assign {sgn3, en3, en1} = logic_out;

    // Settling of a charge transfer with a linear time constant and a slew limit.
    function automatic real settled(input real target, input real start);
        real step, sign, start_linear;
        step = target - start;
        sign = (step < 0.0) ? -1.0 : 1.0;
        if (tau1 <= 0.0) return target;
        if (sign * step <= slew1 * tau1) return target - step * $exp(-settle_time / tau1);
        start_linear = sign * step / slew1 - tau1;
        if (start_linear >= settle_time) return start + sign * slew1 * settle_time;
        return target - sign * slew1 * tau1 * $exp(-(settle_time - start_linear) / tau1);
    endfunction

    // comparator at the end of phase 1
    always @(negedge clk) begin
        if (rst) bit_out <= 1'b0;
        else if (u2 - offset + 0.5 * hysteresis * (bit_out ? 1.0 : -1.0) > 0.0) bit_out <= 1'b1;
        else bit_out <= 1'b0;
    end

    // charge transfers of phase 2, complete at the next rising clk
    always @(posedge clk) begin
        real v, feedback1, debt, charge1, target1, target2, next1, next2;
        if (rst) begin
            u1 <= 0.0;
            u2 <= 0.0;
            step1 <= 0.0;
        end else begin
            v = bit_out ? 1.0 : -1.0;
            feedback1 = en1 ? v : 0.0;
            debt = en3 ? (sgn3 ? 1.0 : -1.0) : 0.0;

            // first integrator: Ci1 (u1 + e(u1)) + Cs1 e(u1) is conserved plus Cs1's charge
            charge1 = u1 + error1(u1) + a1 * (x + noise - feedback1);
            target1 = charge1 - (1.0 + a1) * error1(u1);
            target1 = charge1 - (1.0 + a1) * error1(target1);
            target1 = charge1 - (1.0 + a1) * error1(target1);
            next1 = settled(target1, u1);
            if (next1 > swing1) next1 = swing1;
            if (next1 < -swing1) next1 = -swing1;

            // second integrator with OTA2's finite gain
            target2 = u2 + a2 * u1 - units12 * v - even12 - unit3 * (debt + (debt != 0.0 ? imbalance[trim] : 0.0));
            if (gain2 > 0.0) next2 = (target2 + u2 / gain2) / (1.0 + (1.0 + load2) / gain2);
            else next2 = target2;

            step1 <= next1 - u1;
            u1 <= next1;
            u2 <= next2;
        end
    end

endmodule
