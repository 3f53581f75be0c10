// tone and control edges through the model
`timescale 1fs/1fs

module model_tone_tb;

    real frequency, amplitude, stop, en_rise, en_fall, pol_rise, pol_fall, mute_rise;
    int decimate;
    string table_path;
    int table_file;

    real rfin, out;
    logic en, mute, pol;

    biphase_model dut (.rfin(rfin), .en(en), .mute(mute), .pol(pol), .out(out));

    // settings, times in seconds; an edge time below 0 never comes
    function automatic real plusarg_real(input string name, input real default_value);
        real value;
        string pattern;
        pattern = {name, "=%f"};
        if ($value$plusargs(pattern, value))
            return value;
        return default_value;
    endfunction

    initial begin
        frequency = plusarg_real("frequency", 6.0e9);
        amplitude = plusarg_real("amplitude", 0.01);
        stop = plusarg_real("stop", 10.0e-9);
        en_rise = plusarg_real("en_rise", 0.0);
        en_fall = plusarg_real("en_fall", -1.0);
        pol_rise = plusarg_real("pol_rise", -1.0);
        pol_fall = plusarg_real("pol_fall", -1.0);
        mute_rise = plusarg_real("mute_rise", -1.0);
        if (!$value$plusargs("decimate=%d", decimate))
            decimate = 1;
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "model_tone_tb: no +table=FILE");
        table_file = $fopen(table_path, "w");
        if (table_file == 0)
            $fatal(1, "model_tone_tb: cannot write %s", table_path);
        $fdisplay(table_file, "time vs outd en pol");
        $display("model_tone_tb: %g Hz at %g V, to %g s", frequency, amplitude, stop);

        en = 0;
        mute = 0;
        pol = (pol_rise >= 0.0) ? 1'b0 : 1'b1;
        rfin = 0.0;
    end

    // controls, source and record, half a step off the model's updates to avoid a race
    initial begin
        int count;
        real now_seconds;
        count = 0;
        #500;
        forever begin
            now_seconds = $realtime * 1.0e-15;
            en = (now_seconds >= en_rise) && !(en_fall >= 0.0 && now_seconds >= en_fall);
            if (pol_rise >= 0.0 && now_seconds >= pol_rise && !(pol_fall > pol_rise && now_seconds >= pol_fall))
                pol = 1'b1;
            else if (pol_fall >= 0.0 && now_seconds >= pol_fall && !(pol_rise > pol_fall && now_seconds >= pol_rise))
                pol = 1'b0;
            mute = (mute_rise >= 0.0 && now_seconds >= mute_rise);
            rfin = amplitude * $sin(2.0 * $acos(-1.0) * frequency * now_seconds);
            if (count % decimate == 0)
                $fdisplay(table_file, "%.12e %.9e %.9e %0d %0d", now_seconds, rfin, out, en, pol);
            count++;
            if (now_seconds >= stop) begin
                $fclose(table_file);
                $display("model_tone_tb: wrote %0d samples to %s", count / decimate, table_path);
                $finish;
            end
            #1000;
        end
    end

endmodule
