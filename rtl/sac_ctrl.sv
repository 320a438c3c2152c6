// SAC control of the modulator's DAC paths.
// A two-bit register holds the feedback debt e in {-1, 0, +1} that the first stage owes. On
// each rising edge of lclk it takes the decision that bit still holds: a zero debt becomes
// that decision, an opposite decision cancels the debt, and an equal one keeps it. en3 and
// sgn3 come from the register alone, and only en1 (e equal to the new decision) follows bit.
module sac_ctrl (
    input  logic [3:0] in,
    output logic [2:0] out
);

    // in = {sac_en, rst, bit, lclk}, out = {sgn3, en3, en1}
    logic sac_en, rst, bit_now, lclk;
    assign {sac_en, rst, bit_now, lclk} = in;

    // debt register: owed is e != 0, positive is e == +1
    logic owed, positive;
    logic owed_next, positive_next;

    always_comb begin
        if (!sac_en) begin
            owed_next = 1'b0;
            positive_next = 1'b0;
        end else if (!owed) begin
            owed_next = 1'b1;
            positive_next = bit_now;
        end else if (positive != bit_now) begin
            owed_next = 1'b0;
            positive_next = 1'b0;
        end else begin
            owed_next = 1'b1;
            positive_next = positive;
        end
    end

    always_ff @(posedge lclk or posedge rst) begin
        if (rst) begin
            owed <= 1'b0;
            positive <= 1'b0;
        end else begin
            owed <= owed_next;
            positive <= positive_next;
        end
    end

    // path enables
    // With sac_en low the outputs are the conventional loop's at once, before the register
    // has cleared at the next lclk edge.
    logic en1, en3, sgn3;
    assign en3 = sac_en & owed;
    assign sgn3 = sac_en & owed & positive;
    assign en1 = !sac_en | (owed & (positive == bit_now));
    assign out = {sgn3, en3, en1};

endmodule
