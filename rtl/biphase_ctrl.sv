// Biphase modulator controller

module biphase_ctrl #(
    parameter int POWER_DOWN_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst_request,
    input  logic       pol_data,
    input  logic       strobe,
    input  logic [3:0] wake_count,
    output logic       en,
    output logic       mute,
    output logic       pol
);

    // The strobe marks every slot of two cycles, so the fourth edge without one
    // ends the second slot that lacks it.
    localparam int STROBE_LOST_CYCLES = 4;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] since_strobe;
    logic       strobe_lost;
    logic [5:0] power_down_left, power_down_next;
    logic [3:0] wake_left, wake_next;
    logic       wake_done;
    logic       en_next, mute_next;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // count edges since the last strobe
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) since_strobe <= '0;
        else if (strobe) since_strobe <= '0;
        else if (since_strobe != 3'(STROBE_LOST_CYCLES)) since_strobe <= since_strobe + 3'd1;
    end

    assign strobe_lost = !strobe && since_strobe >= 3'(STROBE_LOST_CYCLES - 1);

    // latch the polarity in strobe-marked gaps only
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) pol <= 1'b0;
        else if (strobe) pol <= pol_data;
    end

    // release no earlier than wake_count cycles after EN, and never at the EN edge itself
    assign wake_done = wake_left <= 4'd1;

    // sequence enable and mute
    always_comb begin
        en_next = en;
        mute_next = mute;
        power_down_next = power_down_left;
        wake_next = wake_left;

        if (!en) begin
            if (power_down_left != '0) begin
                power_down_next = power_down_left - 6'd1;
            end else if (burst_request && strobe) begin
                // Raise EN in a gap too, so that no edge at the pins comes near an impulse.
                en_next = 1'b1;
                wake_next = wake_count;
            end
        end else begin
            if (wake_left != '0) wake_next = wake_left - 4'd1;

            if (strobe_lost) begin
                mute_next = 1'b1;
                if (!burst_request) en_next = 1'b0;
            end else if (strobe) begin
                if (burst_request) begin
                    if (wake_done) mute_next = 1'b0;
                end else if (mute) begin
                    en_next = 1'b0;
                end else begin
                    mute_next = 1'b1;
                end
            end

            if (!en_next) power_down_next = 6'(POWER_DOWN_CYCLES - 1);
        end
    end

    // register state, reset to power-down with the full minimum count
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en <= 1'b0;
            power_down_left <= 6'(POWER_DOWN_CYCLES - 1);
            wake_left <= '0;
        end else begin
            en <= en_next;
            power_down_left <= power_down_next;
            wake_left <= wake_next;
        end
    end

    // Take mute from the inverted output of a reset flop, because the library has
    // no usable set flop and an inverter after the register would add to its delay.
    sg13g2_dfrbp_1 mute_register (
        .CLK(clk),
        .D(!mute_next),
        .RESET_B(reset_n),
        .Q(),
        .Q_N(mute)
    );

endmodule
