// pseudo-random polarity burst through the model
`timescale 1fs/1fs

module model_burst_tb;

    real first, period, sigma, peak, stop;
    int count, decimate, seed;
    string table_path;
    int table_file;

    real rfin, out;
    logic en, mute, pol;
    logic [15:0] lfsr;

    biphase_model dut (.rfin(rfin), .en(en), .mute(mute), .pol(pol), .out(out));

    function automatic real plusarg_real(input string name, input real default_value);
        real value;
        string pattern;
        pattern = {name, "=%f"};
        if ($value$plusargs(pattern, value))
            return value;
        return default_value;
    endfunction

    // Gaussian monocycle, peak at t = sigma
    function automatic real monocycle(input real t);
        real x;
        x = t / sigma;
        return peak * x * $exp(0.5 - x * x / 2.0);
    endfunction

    initial begin
        first = plusarg_real("first", 10.0e-9);
        period = plusarg_real("period", 5.0e-9);
        sigma = plusarg_real("sigma", 24.5e-12);
        peak = plusarg_real("peak", 0.2);
        if (!$value$plusargs("count=%d", count))
            count = 1000;
        if (!$value$plusargs("decimate=%d", decimate))
            decimate = 2;
        if (!$value$plusargs("seed=%d", seed))
            seed = 16'hACE1;
        if (seed % 65536 == 0)
            $fatal(1, "model_burst_tb: the LFSR seed must not be 0");
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "model_burst_tb: no +table=FILE");
        table_file = $fopen(table_path, "w");
        if (table_file == 0)
            $fatal(1, "model_burst_tb: cannot write %s", table_path);
        $fdisplay(table_file, "time vs outd pol");
        stop = first + (count - 0.5) * period + 1.0e-9;
        lfsr = seed[15:0];
        $display("model_burst_tb: %0d impulses from %g s, %g s apart, LFSR seed %0d", count, first, period, seed);

        en = 0;
        mute = 0;
        pol = 0;
        rfin = 0.0;
    end

    // controls, source and record, half a step off the model's updates to avoid a race
    initial begin
        int sample, next_pulse;
        real now_seconds, nearest;
        sample = 0;
        next_pulse = 0;
        #500;
        forever begin
            now_seconds = $realtime * 1.0e-15;
            en = 1'b1;

            // next polarity from the LFSR, half a period before its impulse
            if (next_pulse < count && now_seconds >= first + (next_pulse - 0.5) * period) begin
                pol = lfsr[0];
                lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
                next_pulse++;
            end

            nearest = first + period * $floor((now_seconds - first) / period + 0.5);
            rfin = (now_seconds > first - period / 2.0) ? monocycle(now_seconds - nearest) : 0.0;
            if (sample % decimate == 0)
                $fdisplay(table_file, "%.12e %.6e %.6e %0d", now_seconds, rfin, out, pol);
            sample++;
            if (now_seconds >= stop) begin
                $fclose(table_file);
                $display("model_burst_tb: wrote %0d samples to %s", sample / decimate, table_path);
                $finish;
            end
            #1000;
        end
    end

endmodule
