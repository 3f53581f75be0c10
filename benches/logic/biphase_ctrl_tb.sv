// Controller burst testbench
`timescale 1ps/1fs

module biphase_ctrl_tb;

    // timing in ps
    parameter real CLOCK_PERIOD = 2500.0;
    parameter real SLOT = 5000.0;
    parameter real FIRST_IMPULSE = 10000.0;
    parameter real STROBE_OFFSET = 1250.0;
    parameter real INPUT_DELAY = 200.0;
    parameter real PIN_DELAY = 500.0;
    parameter real WINDOW_BEFORE = 1000.0;
    parameter real WINDOW_AFTER = 500.0;

    // impulse
    parameter real SIGMA = 24.5;
    parameter real PEAK_EMF = 0.2;

    // pass marks
    parameter real CORRELATION_MIN = 0.9;
    parameter real MUTED_FRACTION = 0.1;
    parameter real POWER_DOWN_MIN = 10000.0;
    parameter int FALL_EDGES = 8;
    parameter int RISE_EDGES = 40;
    parameter int RESTART_IMPULSES = 3;
    parameter int SEED = 7;

    localparam int LAG_MAX = 1000;
    localparam int LAG_SEARCH = 50;
    localparam int SPAN = 150;
    localparam int END_TIME = 1100000;
    localparam int IMPULSES = 220;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic burst_request = 1'b0;
    logic pol_data = 1'b0;
    logic strobe = 1'b0;
    logic [3:0] wake_count = 4'd0;
    logic en, mute, pol;
    logic en_pin, mute_pin, pol_pin;
    real rfin = 0.0;
    real out;

    int failures = 0;
    int printed = 0;

    // device and model
    biphase_ctrl controller (
        .clk(clk), .rst_n(rst_n), .burst_request(burst_request), .pol_data(pol_data),
        .strobe(strobe), .wake_count(wake_count), .en(en), .mute(mute), .pol(pol)
    );

    assign #(PIN_DELAY) en_pin = en;
    assign #(PIN_DELAY) mute_pin = mute;
    assign #(PIN_DELAY) pol_pin = pol;

    biphase_model macro_model (.rfin(rfin), .en(en_pin), .mute(mute_pin), .pol(pol_pin), .out(out));

    task automatic fail(input string message);
        failures++;
        if (printed < 40) $display("FAIL %0.3f ns: %s", $realtime / 1000.0, message);
        printed++;
    endtask

    // clock, with one rising edge at each strobe place
    real clock_phase;
    initial begin
        clock_phase = FIRST_IMPULSE + STROBE_OFFSET;
        while (clock_phase >= CLOCK_PERIOD) clock_phase -= CLOCK_PERIOD;
        #(clock_phase);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2.0);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2.0);
        end
    end

    function automatic bit strobe_place(input real edge_time);
        int index;
        index = $rtoi((edge_time - FIRST_IMPULSE - STROBE_OFFSET + 4.0 * SLOT) / CLOCK_PERIOD + 0.5);
        return index % 2 == 0;
    endfunction

    // unit monocycle, peak 1 at one sigma before and after the centre
    function automatic real monocycle(input real offset);
        real x;
        x = offset / SIGMA;
        return -x * $exp(0.5 - x * x / 2.0);
    endfunction

    // impulses every slot through the whole run
    initial begin
        real centre;
        int nearest;
        forever begin
            #1;
            nearest = $rtoi(($realtime - FIRST_IMPULSE) / SLOT + 0.5);
            if (nearest < 0) nearest = 0;
            centre = FIRST_IMPULSE + nearest * SLOT;
            rfin = ($realtime - centre > -6.0 * SIGMA && $realtime - centre < 6.0 * SIGMA)
                ? PEAK_EMF * monocycle($realtime - centre) : 0.0;
        end
    end

    // output trace at 1 ps
    real trace [];
    initial begin
        trace = new[END_TIME + 1];
        forever begin
            if ($realtime <= END_TIME) trace[$rtoi($realtime)] = out;
            #1;
        end
    end

    // strobe and polarity data, driven after each edge for the next one
    int skip_strobes = 0;
    bit next_sign;
    int seed = SEED;
    initial begin
        forever begin
            @(posedge clk);
            #(INPUT_DELAY);
            if (strobe_place($realtime + CLOCK_PERIOD - INPUT_DELAY)) begin
                next_sign = $random(seed) & 1;
                pol_data = next_sign;
                if (skip_strobes > 0) begin
                    strobe = 1'b0;
                    skip_strobes--;
                end else begin
                    strobe = 1'b1;
                end
            end else begin
                // Offer the wrong sign between strobes, so a latch at any other edge shows.
                strobe = 1'b0;
                pol_data = !pol_data;
            end
        end
    end

    // scenario helpers
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic to_strobe_place();
        do @(posedge clk); while (!strobe_place($realtime));
        #(INPUT_DELAY);
    endtask

    task automatic to_free_edge();
        do @(posedge clk); while (strobe_place($realtime));
        #(INPUT_DELAY);
    endtask

    task automatic slots_after_release(input int count);
        wait (en === 1'b1 && mute === 1'b0);
        repeat (count) to_strobe_place();
    endtask

    // burst after a minimum power-down
    real restart_fall = 0.0;
    int restart_impulse = 0;

    // scenarios
    initial begin
        $display("logic: reset, then bursts with wake counts 0, 15, 5, 9 and 4");
        edges(6);
        rst_n = 1'b1;

        $display("logic: burst 1, wake count 0, request falls after the gap of an impulse");
        wake_count = 4'd0;
        edges(2);
        burst_request = 1'b1;
        slots_after_release(12);
        burst_request = 1'b0;

        $display("logic: burst 2, wake count 15, requested again after the power-down time");
        edges(12);
        wake_count = 4'd15;
        burst_request = 1'b1;
        slots_after_release(6);
        $display("logic: request low for one clock at a strobe edge, then at a free edge");
        to_free_edge();
        burst_request = 1'b0;
        edges(1);
        burst_request = 1'b1;
        repeat (6) to_strobe_place();
        burst_request = 1'b0;
        edges(1);
        burst_request = 1'b1;
        repeat (6) to_free_edge();
        burst_request = 1'b0;

        $display("logic: burst 3, wake count 5, one slot and two slots without a strobe");
        edges(40);
        wake_count = 4'd5;
        burst_request = 1'b1;
        slots_after_release(5);
        skip_strobes = 1;
        repeat (5) to_strobe_place();
        skip_strobes = 2;
        repeat (4) to_strobe_place();
        slots_after_release(4);
        $display("logic: request falls as the strobes stop for three slots");
        skip_strobes = 3;
        burst_request = 1'b0;
        repeat (6) to_strobe_place();

        $display("logic: burst 4, wake count 9, reset in mid-burst with the request held");
        edges(40);
        wake_count = 4'd9;
        burst_request = 1'b1;
        slots_after_release(6);
        rst_n = 1'b0;
        edges(3);
        rst_n = 1'b1;
        slots_after_release(8);
        burst_request = 1'b0;

        $display("logic: burst 5, wake count 4, requested again as EN falls");
        edges(40);
        wake_count = 4'd4;
        burst_request = 1'b1;
        slots_after_release(6);
        burst_request = 1'b0;
        @(negedge en);
        restart_fall = $realtime;
        #(INPUT_DELAY);
        burst_request = 1'b1;
        @(posedge en);
        $display("logic: EN low for %0.1f ns before the restart", ($realtime - restart_fall) / 1000.0);

        // Check the low time itself, because the model has no power-down hold
        // and its impulses would not show a short one.
        if ($realtime - restart_fall < POWER_DOWN_MIN)
            fail($sformatf("minimum power-down not met, EN rose %0.1f ns after it fell",
                ($realtime - restart_fall) / 1000.0));
        else if ($realtime - restart_fall > POWER_DOWN_MIN + 1.0)
            fail($sformatf("EN rose %0.1f ns after it fell, not at the end of the minimum power-down",
                ($realtime - restart_fall) / 1000.0));

        wait (en === 1'b1 && mute === 1'b0);
        restart_impulse = $rtoi($floor(($realtime - FIRST_IMPULSE) / SLOT)) + 1;
        slots_after_release(8);
        burst_request = 1'b0;

        $display("logic: scenarios done at %0.1f ns, record ends at %0.1f ns", $realtime / 1000.0, END_TIME / 1000.0);
        if ($realtime > END_TIME - 10.0 * SLOT) fail("the scenarios ran past the end of the record");
        else #(END_TIME - $realtime);
        analyse();
        $display("failures = %0d", failures);
        $finish;
    end

    // controller state just before each edge
    logic en_before, mute_before;
    logic [3:0] wake_before;
    always @(negedge clk) begin
        en_before = en;
        mute_before = mute;
        wake_before = wake_count;
    end

    // slot reference: whether the impulse after each strobe place passes, and its sign
    bit released = 0;
    int missing_slots = 0;
    bit expected_sign = 0;
    int live_edges = 0;
    real rise_edge = -1.0e12;
    int rise_wake = 0;
    bit expect_pass [0:IMPULSES-1];
    bit expect_sign [0:IMPULSES-1];

    always @(negedge rst_n) begin
        int next_impulse;
        next_impulse = $rtoi($floor(($realtime - FIRST_IMPULSE) / SLOT)) + 1;
        if (next_impulse >= 0 && next_impulse < IMPULSES) expect_pass[next_impulse] = 0;
        released = 0;
        missing_slots = 0;
        expected_sign = 0;
    end

    always @(posedge en) begin
        rise_edge = $realtime;
        rise_wake = wake_before;
    end

    always @(posedge clk) begin
        int next_impulse;
        real wait_edges;
        if (rst_n !== 1'b1) live_edges = 0;
        else if (live_edges < 2) live_edges++;
        else if (strobe_place($realtime)) begin
            if (strobe) begin
                missing_slots = 0;
                expected_sign = pol_data;
                wait_edges = (rise_wake > 1 ? rise_wake : 1) * CLOCK_PERIOD - 1.0;
                if (!burst_request) released = 0;
                else if (en_before === 1'b1 && $realtime - rise_edge >= wait_edges) released = 1;
            end else begin
                missing_slots++;
                if (missing_slots >= 2) released = 0;
            end
        end
        next_impulse = $rtoi($floor(($realtime - FIRST_IMPULSE) / SLOT)) + 1;
        if (strobe_place($realtime) && next_impulse >= 0 && next_impulse < IMPULSES) begin
            expect_pass[next_impulse] = released && rst_n === 1'b1;
            expect_sign[next_impulse] = expected_sign;
        end
    end

    // state of the pins at each impulse centre
    bit pins_pass [0:IMPULSES-1];
    bit pins_sign [0:IMPULSES-1];
    initial begin
        for (int k = 0; k < IMPULSES; k++) begin
            #(FIRST_IMPULSE + k * SLOT - $realtime);
            pins_pass[k] = en_pin === 1'b1 && mute_pin === 1'b0;
            pins_sign[k] = pol_pin === 1'b1;
        end
    end

    // no pin edge near an impulse
    task automatic check_edge(input string name);
        real from_centre;
        int nearest;
        nearest = $rtoi(($realtime - FIRST_IMPULSE) / SLOT + 0.5);
        from_centre = $realtime - (FIRST_IMPULSE + nearest * SLOT);
        if (nearest >= 0 && from_centre >= -WINDOW_BEFORE && from_centre <= WINDOW_AFTER)
            fail($sformatf("%s edge %0.0f ps from impulse %0d", name, from_centre, nearest));
    endtask

    always @(en_pin) if ($realtime > 0) check_edge("EN");
    always @(mute_pin) if ($realtime > 0) check_edge("MUTE");
    always @(pol_pin) if ($realtime > 0) check_edge("POL");

    // EN falls after every burst and rises for every request
    int low_edges = 0;
    int high_edges = 0;
    always @(posedge clk) begin
        if (rst_n !== 1'b1) high_edges = 0;
        else if (burst_request) high_edges++;
        else high_edges = 0;
        low_edges = burst_request ? 0 : low_edges + 1;
        if (low_edges == FALL_EDGES && en_before !== 1'b0) fail("EN still high after the burst");
        if (high_edges == RISE_EDGES && en_before !== 1'b1) fail("EN not raised for a request");
    end

    // minimum power-down time, from reset or from the last fall
    real low_since = 0.0;
    int bursts = 0;
    always @(en) begin
        if (en === 1'b1) begin
            bursts++;
            if ($realtime - low_since < POWER_DOWN_MIN)
                fail($sformatf("EN low for %0.1f ns only", ($realtime - low_since) / 1000.0));
        end else if (en === 1'b0) begin
            low_since = $realtime;
            // Outside a reset or a lost strobe, MUTE must have been asserted a gap earlier.
            if (rst_n === 1'b1 && strobe === 1'b1 && mute_before !== 1'b1)
                fail("EN fell without MUTE asserted in the gap before");
        end
    end

    // correlation with the signed impulse at a given lag
    real shape [-SPAN:SPAN];
    real shape_energy;
    initial begin
        shape_energy = 0.0;
        for (int j = -SPAN; j <= SPAN; j++) begin
            shape[j] = monocycle(j);
            shape_energy += shape[j] * shape[j];
        end
    end

    function automatic real overlap(input int centre);
        real sum;
        sum = 0.0;
        for (int j = -SPAN; j <= SPAN; j++) sum += trace[centre + j] * shape[j];
        return sum;
    endfunction

    function automatic real energy(input int centre);
        real sum;
        int half;
        half = $rtoi(SLOT / 2.0);
        sum = 0.0;
        for (int j = -half; j < half; j++) sum += trace[centre + j] * trace[centre + j];
        return sum;
    endfunction

    function automatic real peak(input int centre);
        real largest;
        largest = 0.0;
        for (int j = -SPAN; j <= SPAN; j++)
            if ((trace[centre + j] < 0 ? -trace[centre + j] : trace[centre + j]) > largest)
                largest = trace[centre + j] < 0 ? -trace[centre + j] : trace[centre + j];
        return largest;
    endfunction

    // median of the passed peaks, by insertion sort
    real peaks [0:IMPULSES-1];
    int peak_count = 0;

    function automatic real median_peak();
        real value;
        int place;
        for (int i = 1; i < peak_count; i++) begin
            value = peaks[i];
            place = i;
            while (place > 0 && peaks[place - 1] > value) begin
                peaks[place] = peaks[place - 1];
                place--;
            end
            peaks[place] = value;
        end
        return peaks[peak_count / 2];
    endfunction

    // signed correlation after the best alignment
    function automatic real signed_correlation(input int centre, input bit sign);
        real value, best_value;
        best_value = -2.0;
        for (int l = -LAG_SEARCH; l <= LAG_SEARCH; l++) begin
            value = overlap(centre + l) * (sign ? 1.0 : -1.0);
            if (value > best_value) best_value = value;
        end
        return best_value / $sqrt(energy(centre) * shape_energy + 1.0e-30);
    endfunction

    // judge every impulse from the recorded output
    task automatic analyse();
        int lag, best, centre, passed, blocked;
        real value, best_value, correlation, reference;
        bit found;

        $display("logic: analysing %0d impulses", IMPULSES);
        found = 0;
        lag = 0;
        for (int k = 0; k < IMPULSES && !found; k++) begin
            if (!expect_pass[k]) continue;
            centre = $rtoi(FIRST_IMPULSE + k * SLOT);
            best_value = -1.0;
            for (int l = 0; l <= LAG_MAX; l++) begin
                value = overlap(centre + l);
                if (value < 0) value = -value;
                if (value > best_value) begin
                    best_value = value;
                    lag = l;
                end
            end
            found = 1;
        end
        if (!found) begin
            fail("no impulse was expected to pass");
            return;
        end
        $display("logic: model delay %0d ps", lag);

        passed = 0;
        blocked = 0;
        for (int k = 0; k < IMPULSES; k++) begin
            centre = $rtoi(FIRST_IMPULSE + k * SLOT) + lag;
            if (centre + SLOT >= END_TIME) break;
            if (pins_pass[k] != expect_pass[k])
                fail($sformatf("impulse %0d %s at the pins, expected %s", k,
                    pins_pass[k] ? "passes" : "is blocked", expect_pass[k] ? "to pass" : "blocked"));
            if (expect_pass[k]) begin
                passed++;
                if (pins_sign[k] != expect_sign[k])
                    fail($sformatf("impulse %0d: POL %0d at the pin, latched %0d", k, pins_sign[k], expect_sign[k]));
                correlation = signed_correlation(centre, expect_sign[k]);
                if (correlation < CORRELATION_MIN)
                    fail($sformatf("impulse %0d: correlation %0.3f with its latched sign", k, correlation));
                peaks[peak_count] = peak(centre);
                peak_count++;
            end else begin
                blocked++;
            end
        end
        if (peak_count == 0) begin
            fail("no impulse passed");
            return;
        end
        reference = median_peak();
        $display("logic: %0d impulses passed, %0d blocked, median peak %0.4f V", passed, blocked, reference);
        for (int k = 0; k < IMPULSES; k++) begin
            centre = $rtoi(FIRST_IMPULSE + k * SLOT) + lag;
            if (centre + SLOT >= END_TIME) break;
            if (!expect_pass[k] && peak(centre) > MUTED_FRACTION * reference)
                fail($sformatf("impulse %0d blocked but at %0.1f%% of a passed peak", k, 100.0 * peak(centre) / reference));
        end

        // first impulses after the minimum power-down
        // The loop above already judges the pins, the sign and the correlation of every impulse
        // that is to pass, so this one only asks that these are among them.
        for (int k = restart_impulse; k < restart_impulse + RESTART_IMPULSES; k++) begin
            centre = $rtoi(FIRST_IMPULSE + k * SLOT) + lag;
            $display("logic: impulse %0d after the restart, sign %0d, correlation %0.3f",
                k, expect_sign[k], signed_correlation(centre, expect_sign[k]));
            if (!expect_pass[k])
                fail($sformatf("impulse %0d after the restart is not released", k));
        end

        $display("logic: %0d EN rises", bursts);
    endtask

endmodule
