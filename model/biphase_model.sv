// biphase modulator, real-number model
`timescale 1ps/1fs

module biphase_model (
    input  real  rfin,
    input  logic en,
    input  logic mute,
    input  logic pol,
    output real  out
);

    localparam real STEP = 1.0e-12;
    localparam int DELAY_TAPS = 4096;
    localparam int COUNT = 17;

    // parameters, in SI units
    real converter_gain, converter_pole, converter_delay;
    real core_gain, core_zero, core_pole, core_delay;
    real buffer_gain, buffer_pole, buffer_delay;
    real switch_delay, switch_height, switch_time_constant;
    real wake_delay, wake_time_constant;
    real powerdown_delay, powerdown_time_constant;

    // first-order sections, bilinear at the 1 ps step, y = b0 x + b1 x' - a1 y'
    real converter_b0, converter_b1, converter_a1, converter_x, converter_y;
    real core_b0, core_b1, core_a1, core_x, core_y;
    real buffer_b0, buffer_b1, buffer_a1, buffer_x, buffer_y;

    // state
    real line [DELAY_TAPS];
    int head;
    real delay_samples;
    real gain;
    real envelope, switching;
    real wake_decay, powerdown_decay, switching_decay;
    real q, q_pending;
    realtime change_time, enable_time, disable_time;
    logic enabled;

    // parameter names, in file order
    string names [COUNT];

    task automatic name_parameters();
        names[0] = "converter_gain";
        names[1] = "converter_pole";
        names[2] = "converter_delay";
        names[3] = "core_gain";
        names[4] = "core_zero";
        names[5] = "core_pole";
        names[6] = "core_delay";
        names[7] = "buffer_gain";
        names[8] = "buffer_pole";
        names[9] = "buffer_delay";
        names[10] = "switch_delay";
        names[11] = "switch_height";
        names[12] = "switch_time_constant";
        names[13] = "wake_delay";
        names[14] = "wake_time_constant";
        names[15] = "powerdown_delay";
        names[16] = "powerdown_time_constant";
    endtask

    // a decimal number with an optional exponent, nothing else
    function automatic bit is_number(input string word);
        int index, digits, exponent_digits;
        bit point, exponent;
        index = 0;
        digits = 0;
        exponent_digits = 0;
        point = 0;
        exponent = 0;
        if (word.len() > 0 && (word[0] == "+" || word[0] == "-"))
            index = 1;
        for (; index < word.len(); index++) begin
            if (word[index] >= "0" && word[index] <= "9") begin
                if (exponent)
                    exponent_digits++;
                else
                    digits++;
            end else if (word[index] == "." && !point && !exponent)
                point = 1;
            else if ((word[index] == "e" || word[index] == "E") && !exponent && digits > 0) begin
                exponent = 1;
                if (index + 1 < word.len() && (word[index + 1] == "+" || word[index + 1] == "-"))
                    index++;
            end else
                return 0;
        end
        return digits > 0 && (!exponent || exponent_digits > 0);
    endfunction

    // split a line at blanks, dropping a '#' comment
    task automatic split_words(input string text, output int count, output string first, output string second);
        int start, index;
        bit blank;
        count = 0;
        start = -1;
        first = "";
        second = "";
        for (index = 0; index <= text.len(); index++) begin
            blank = (index == text.len()) || text[index] == " " || text[index] == 8'd9 || text[index] == 8'd10
                    || text[index] == 8'd13 || text[index] == "#";
            if (!blank && start < 0)
                start = index;
            if (blank && start >= 0) begin
                if (count == 0)
                    first = text.substr(start, index - 1);
                else if (count == 1)
                    second = text.substr(start, index - 1);
                count++;
                start = -1;
            end
            if (index < text.len() && text[index] == "#")
                break;
        end
    endtask

    // read one name-value pair a line, '#' starts a comment
    task automatic read_parameters();
        string path, text, name, word;
        real value;
        real values [COUNT];
        bit seen [COUNT];
        int file, index, line_number, count;

        name_parameters();
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "biphase_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "biphase_model: cannot open %s", path);
        for (index = 0; index < COUNT; index++)
            seen[index] = 0;

        line_number = 0;
        while ($fgets(text, file) > 0) begin
            line_number++;
            split_words(text, count, name, word);
            if (count == 0)
                continue;
            index = -1;
            for (int known = 0; known < COUNT; known++)
                if (names[known] == name)
                    index = known;
            if (count != 2 || index < 0 || !is_number(word) || $sscanf(word, "%f", value) != 1)
                $fatal(1, "biphase_model: %s line %0d is not a known 'name value' pair: %s", path, line_number, text);
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "biphase_model: %s has no value for %s", path, names[index]);

        converter_gain = values[0];
        converter_pole = values[1];
        converter_delay = values[2];
        core_gain = values[3];
        core_zero = values[4];
        core_pole = values[5];
        core_delay = values[6];
        buffer_gain = values[7];
        buffer_pole = values[8];
        buffer_delay = values[9];
        switch_delay = values[10];
        switch_height = values[11];
        switch_time_constant = values[12];
        wake_delay = values[13];
        wake_time_constant = values[14];
        powerdown_delay = values[15];
        powerdown_time_constant = values[16];
    endtask

    // bilinear section (1 + s/wz)/(1 + s/wp), no zero when wz is 0
    task automatic bilinear(input real zero, input real pole, output real b0, output real b1, output real a1);
        real k, numerator, denominator;
        k = 2.0 / STEP;
        denominator = 1.0 + k / (2.0 * $acos(-1.0) * pole);
        numerator = (zero > 0.0) ? k / (2.0 * $acos(-1.0) * zero) : 0.0;
        b0 = (1.0 + numerator) / denominator;
        b1 = (1.0 - numerator) / denominator;
        a1 = (1.0 - k / (2.0 * $acos(-1.0) * pole)) / denominator;
    endtask

    initial begin
        read_parameters();

        // check the fitted values before they are used
        if (converter_pole <= 0.0 || core_zero <= 0.0 || core_pole <= 0.0 || buffer_pole <= 0.0)
            $fatal(1, "biphase_model: poles and the zero must be positive frequencies");
        if (wake_time_constant <= 0.0 || powerdown_time_constant <= 0.0 || switch_time_constant <= 0.0)
            $fatal(1, "biphase_model: time constants must be positive");
        if (switch_delay < 0.0 || wake_delay < 0.0 || powerdown_delay < 0.0)
            $fatal(1, "biphase_model: delays must not be negative");
        // one step shorter, because sampling rfin at each step already delays it by one
        delay_samples = (converter_delay + core_delay + buffer_delay) / STEP - 1.0;
        if (delay_samples < 0.0 || delay_samples > DELAY_TAPS - 2)
            $fatal(1, "biphase_model: path delay %g s is outside %g to %g s", (delay_samples + 1.0) * STEP, STEP,
                   (DELAY_TAPS - 1) * STEP);

        // sections and constants
        bilinear(0.0, converter_pole, converter_b0, converter_b1, converter_a1);
        bilinear(core_zero, core_pole, core_b0, core_b1, core_a1);
        bilinear(0.0, buffer_pole, buffer_b0, buffer_b1, buffer_a1);
        gain = converter_gain * core_gain * buffer_gain;
        wake_decay = $exp(-STEP / wake_time_constant);
        powerdown_decay = $exp(-STEP / powerdown_time_constant);
        switching_decay = $exp(-STEP / switch_time_constant);

        // power-down start
        for (int tap = 0; tap < DELAY_TAPS; tap++)
            line[tap] = 0.0;
        head = 0;
        converter_x = 0.0; converter_y = 0.0;
        core_x = 0.0; core_y = 0.0;
        buffer_x = 0.0; buffer_y = 0.0;
        envelope = 0.0;
        switching = 0.0;
        q = 0.0;
        q_pending = 0.0;
        change_time = 0.0;
        enabled = 0;
        enable_time = 0.0;
        disable_time = 0.0;
        out = 0.0;
    end

    // quad state at the pins, an unknown pin counts as muted
    function automatic real pin_state();
        if (mute !== 1'b0 || (pol !== 1'b0 && pol !== 1'b1))
            return 0.0;
        return (pol === 1'b1) ? 1.0 : -1.0;
    endfunction

    always #1 begin : sample
        real now_seconds, delayed, fraction, filtered, converter_out, core_out, next_q;
        int whole, tap_a, tap_b;
        now_seconds = $realtime * STEP;

        // path delay, linear interpolation between taps
        line[head] = rfin;
        whole = int'($floor(delay_samples));
        fraction = delay_samples - whole;
        tap_a = (head - whole + DELAY_TAPS) % DELAY_TAPS;
        tap_b = (head - whole - 1 + DELAY_TAPS) % DELAY_TAPS;
        delayed = (1.0 - fraction) * line[tap_a] + fraction * line[tap_b];
        head = (head + 1) % DELAY_TAPS;

        // poles and zero of the converter, core and buffer
        converter_out = converter_b0 * delayed + converter_b1 * converter_x - converter_a1 * converter_y;
        converter_x = delayed;
        converter_y = converter_out;
        core_out = core_b0 * converter_out + core_b1 * core_x - core_a1 * core_y;
        core_x = converter_out;
        core_y = core_out;
        filtered = buffer_b0 * core_out + buffer_b1 * buffer_x - buffer_a1 * buffer_y;
        buffer_x = core_out;
        buffer_y = filtered;

        // quad state follows its pins through the threshold switch's delay
        next_q = pin_state();
        if (next_q != q_pending) begin
            q_pending = next_q;
            change_time = now_seconds;
        end
        switching = switching * switching_decay;
        if (q_pending != q && now_seconds >= change_time + switch_delay) begin
            switching = switching + switch_height * (q_pending - q) / 2.0;
            q = q_pending;
        end

        // wake-up and power-down envelope; from zero the wake step is 1 - exp(-(t - t_en - wake_delay) / tau)
        if (en === 1'b1 && !enabled) begin
            enabled = 1;
            enable_time = now_seconds;
        end else if (en !== 1'b1 && enabled) begin
            enabled = 0;
            disable_time = now_seconds;
        end
        if (enabled && now_seconds >= enable_time + wake_delay)
            envelope = 1.0 - (1.0 - envelope) * wake_decay;
        else if (!enabled && now_seconds >= disable_time + powerdown_delay)
            envelope = envelope * powerdown_decay;

        // out = envelope (q G H(s) exp(-s delay) rfin + switching); the switching transient comes from
        // the biased quad, so the envelope scales it too
        out = envelope * (q * gain * filtered + switching);
    end

endmodule
