// Controller reset test
`timescale 1ps/1fs

module biphase_ctrl_reset_tb;

    parameter real CLOCK_PERIOD = 2500.0;
    parameter real INPUT_DELAY = 200.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic burst_request = 1'bx;
    logic pol_data = 1'bx;
    logic strobe = 1'bx;
    logic [3:0] wake_count = 4'bx;
    logic en, mute, pol;
    bit clock_on = 1;
    bit checking = 0;

    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;

    biphase_ctrl controller (
        .clk(clk), .rst_n(rst_n), .burst_request(burst_request), .pol_data(pol_data),
        .strobe(strobe), .wake_count(wake_count), .en(en), .mute(mute), .pol(pol)
    );

    initial forever begin
        #(CLOCK_PERIOD / 2.0);
        if (clock_on) clk = !clk;
    end

    // count unknown or floating outputs
    task automatic sample(input string where);
        logic [2:0] outputs;
        outputs = {en, mute, pol};
        checks++;
        for (int i = 0; i < 3; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN %0.3f ns %s: en=%b mute=%b pol=%b", $realtime / 1000.0, where, en, mute, pol);
            end
        end
    endtask

    task automatic expect_reset_values(input string where);
        if (en !== 1'b0 || mute !== 1'b1 || pol !== 1'b0) begin
            failures++;
            $display("FAIL %0.3f ns %s: en=%b mute=%b pol=%b, expected 0 1 0",
                $realtime / 1000.0, where, en, mute, pol);
        end
    endtask

    // check at every edge and between edges once reset has been asserted
    always @(posedge clk) if (checking) begin
        #1 sample("after a rising edge");
    end
    always @(negedge clk) if (checking) sample("between edges");

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(INPUT_DELAY);
    endtask

    // strobe every second edge once the inputs are known
    bit strobes_on = 0;
    initial forever begin
        @(posedge clk);
        #(INPUT_DELAY);
        if (strobes_on) begin
            strobe = !strobe;
            pol_data = $urandom % 2;
        end
    end

    initial begin
        $display("reset: asserted with the clock stopped and every input unknown");
        clock_on = 0;
        #3000;
        rst_n = 1'b0;
        #100;
        checking = 1;
        sample("reset asserted, clock stopped");
        expect_reset_values("reset asserted, clock stopped");

        $display("reset: clock running, inputs still unknown");
        clock_on = 1;
        edges(8);
        expect_reset_values("reset held with unknown inputs");

        $display("reset: inputs known, then released");
        burst_request = 1'b0;
        wake_count = 4'd3;
        strobe = 1'b0;
        pol_data = 1'b0;
        strobes_on = 1;
        edges(4);
        expect_reset_values("reset held with known inputs");
        rst_n = 1'b1;
        edges(10);

        $display("reset: a burst, then reset in mid-burst with the inputs unknown");
        burst_request = 1'b1;
        wait (en === 1'b1 && mute === 1'b0);
        edges(8);
        strobes_on = 0;
        rst_n = 1'b0;
        burst_request = 1'bx;
        strobe = 1'bx;
        pol_data = 1'bx;
        wake_count = 4'bx;
        #100;
        expect_reset_values("reset asserted in mid-burst");
        edges(6);
        expect_reset_values("reset held in mid-burst");

        $display("reset: released with the request held");
        burst_request = 1'b1;
        wake_count = 4'd0;
        strobe = 1'b0;
        pol_data = 1'b1;
        strobes_on = 1;
        edges(2);
        rst_n = 1'b1;
        edges(60);
        if (en !== 1'b1) begin
            failures++;
            $display("FAIL %0.3f ns: EN not raised after the reset", $realtime / 1000.0);
        end
        burst_request = 1'b0;
        edges(50);

        $display("reset: %0d samples", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
