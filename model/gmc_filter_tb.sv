// Testbench of the gm-C filter model
`timescale 1s/1fs

module gmc_filter_tb;

    localparam real STEP = 0.1e-9;
    localparam real PI = 3.14159265358979323846;
    localparam real VCM_LEVEL = 0.9;
    localparam real TONE = 0.1;
    localparam real STEP_SIZE = 0.1;
    localparam int NOISE_SAMPLES = 65536;
    localparam int NOISE_DECIMATION = 5;

    // The setting check waits out RANGE_SETTLE four times, so it is shortened
    // from the port table's 100 us to 2 us by default.
    parameter real RANGE_SETTLE = 2e-6;

    // The power-down check expects the model's own default wake-up time
    parameter real WAKE = 20e-6;

    real inp;
    real inn;
    real vcm;
    logic range40;
    logic mid;
    logic pd;
    real outp;
    real outn;
    logic overload;

    real drive;
    real shift;
    real phase;
    int passed;
    int failed;
    int setting_switches;

    gmc_filter #(
        .STEP(STEP),
        .RANGE_SETTLE(RANGE_SETTLE)
    ) dut (
        .inp(inp),
        .inn(inn),
        .vcm(vcm),
        .range40(range40),
        .mid(mid),
        .pd(pd),
        .outp(outp),
        .outn(outn),
        .overload(overload)
    );

    // Apply the input, then wait for the model step that takes it
    //
    // The testbench runs half a step after the model, so every input is
    // taken at the next model step and no read races a write.
    task automatic tick();
        inp = vcm + shift + 0.5 * drive;
        inn = vcm + shift - 0.5 * drive;
        #(STEP);
    endtask

    function automatic real output_diff();
        return outp - outn;
    endfunction

    function automatic real nominal_hz(int setting);
        return setting == 0 ? 10e6 : setting == 1 ? 40e6 : 20e6;
    endfunction

    // Drive RANGE and MID for a setting, range40 + 2 * mid
    task automatic apply_setting(int setting);
        range40 = setting % 2 == 1;
        mid = setting / 2 == 1;
    endtask

    // Analytic magnitude of the continuous cascade
    function automatic real cascade_gain(int setting, real freq);
        real gain;
        real x;
        gain = 1.0;
        for (int section = 0; section < 2; section++) begin
            x = freq / dut.natural_hz[2 * setting + section];
            gain *= dut.dc_gain[2 * setting + section]
                    / $sqrt((1.0 - x * x) ** 2 + (x / dut.quality[2 * setting + section]) ** 2);
        end
        return gain;
    endfunction

    // Half-power frequency of the continuous cascade against its gain at fnom/20
    function automatic real analytic_fc(int setting);
        real target;
        real low;
        real high;
        real middle;
        low = nominal_hz(setting) / 20.0;
        target = cascade_gain(setting, low) / $sqrt(2.0);
        high = low;
        while (cascade_gain(setting, high) > target && high < 1e4 * low) high *= 2.0;
        for (int i = 0; i < 200; i++) begin
            middle = $sqrt(low * high);
            if (cascade_gain(setting, middle) > target) low = middle;
            else high = middle;
        end
        return $sqrt(low * high);
    endfunction

    // Slowest decay time of either section
    function automatic real slowest_time(int setting);
        real rate;
        real longest;
        real q;
        longest = 0.0;
        for (int section = 0; section < 2; section++) begin
            q = dut.quality[2 * setting + section];
            rate = PI * dut.natural_hz[2 * setting + section] / q;
            if (q < 0.5) rate *= 1.0 - $sqrt(1.0 - 4.0 * q * q);
            if (1.0 / rate > longest) longest = 1.0 / rate;
        end
        return longest;
    endfunction

    function automatic int settle_steps(int setting);
        return int'(12.0 * slowest_time(setting) / STEP);
    endfunction

    // Output noise of the continuous cascade, each section's density shaped
    // by the sections after it
    function automatic real analytic_noise_rms(int setting);
        localparam int POINTS = 20000;
        real first;
        real last;
        real freq;
        real previous_freq;
        real density;
        real previous_density;
        real total;
        real x;
        real lq_shape;
        real hq_shape;
        first = nominal_hz(setting) * 1e-4;
        last = nominal_hz(setting) * 1e3;
        total = 0.0;
        previous_freq = 0.0;
        previous_density = 0.0;
        for (int i = 0; i <= POINTS; i++) begin
            freq = i == 0 ? 0.0 : first * (last / first) ** (real'(i - 1) / (POINTS - 1));
            x = freq / dut.natural_hz[2 * setting];
            lq_shape = 1.0 / ((1.0 - x * x) ** 2 + (x / dut.quality[2 * setting]) ** 2);
            x = freq / dut.natural_hz[2 * setting + 1];
            hq_shape = 1.0 / ((1.0 - x * x) ** 2 + (x / dut.quality[2 * setting + 1]) ** 2);
            density = dut.noise_vrthz[2 * setting] ** 2 * lq_shape * dut.dc_gain[2 * setting + 1] ** 2 * hq_shape
                      + dut.noise_vrthz[2 * setting + 1] ** 2 * hq_shape;
            if (i > 0) total += 0.5 * (density + previous_density) * (freq - previous_freq);
            previous_freq = freq;
            previous_density = density;
        end
        return $sqrt(total);
    endfunction

    // Fit a sine and cosine at the tone to the output after settling
    //
    // A least-squares fit keeps the amplitude exact in a window that holds a
    // fractional number of periods.
    task automatic sine_gain(input real freq, input int settle, input int window, output real gain);
        real y;
        real s;
        real c;
        real ss;
        real cc;
        real sc;
        real ys;
        real yc;
        real det;
        real a;
        real b;
        ss = 0.0;
        cc = 0.0;
        sc = 0.0;
        ys = 0.0;
        yc = 0.0;
        for (int k = 0; k < settle + window; k++) begin
            phase += 2.0 * PI * freq * STEP;
            if (phase > 2.0 * PI) phase -= 2.0 * PI;
            drive = TONE * $sin(phase);
            tick();
            if (k >= settle) begin
                y = output_diff();
                s = $sin(phase);
                c = $cos(phase);
                ss += s * s;
                cc += c * c;
                sc += s * c;
                ys += y * s;
                yc += y * c;
            end
        end
        det = ss * cc - sc * sc;
        a = (ys * cc - yc * sc) / det;
        b = (yc * ss - ys * sc) / det;
        gain = $sqrt(a * a + b * b) / TONE;
    endtask

    // Measure the gain at a tone over one whole period after settling
    task automatic tone_gain(input int setting, input real freq, output real gain);
        sine_gain(freq, settle_steps(setting), int'(1.0 / (freq * STEP)), gain);
    endtask

    // Find the model's half-power frequency against its gain at fnom/20 by
    // bisection in log frequency down to a 0.1% bracket, then interpolate
    // log gain across the bracket
    task automatic model_fc(input int setting, output real fc, output real reference);
        real target;
        real low;
        real high;
        real middle;
        real gain;
        real low_gain;
        real high_gain;
        tone_gain(setting, nominal_hz(setting) / 20.0, reference);
        target = reference / $sqrt(2.0);
        low = nominal_hz(setting) / 4.0;
        high = nominal_hz(setting) * 4.0;
        tone_gain(setting, low, low_gain);
        if (low_gain <= target)
            $fatal(1, "gmc_filter_tb: gain %g at %g Hz is already below the half-power level %g", low_gain, low, target);
        tone_gain(setting, high, high_gain);
        if (high_gain >= target)
            $fatal(1, "gmc_filter_tb: gain %g at %g Hz is still above the half-power level %g", high_gain, high, target);
        while (high / low > 1.001) begin
            middle = $sqrt(low * high);
            tone_gain(setting, middle, gain);
            if (gain > target) begin
                low = middle;
                low_gain = gain;
            end else begin
                high = middle;
                high_gain = gain;
            end
        end
        fc = low * (high / low) ** ($ln(target / low_gain) / $ln(high_gain / low_gain));
    endtask

    task automatic rest(input int steps);
        drive = 0.0;
        for (int k = 0; k < steps; k++) tick();
    endtask

    // Read the setting from +range40 and +mid, MID low when not given
    function automatic int setting_plusarg();
        int range_value;
        int mid_value;
        if (!$value$plusargs("range40=%d", range_value) || (range_value != 0 && range_value != 1))
            $fatal(1, "gmc_filter_tb: give +range40=0 or +range40=1");
        if (!$value$plusargs("mid=%d", mid_value)) mid_value = 0;
        if (mid_value != 0 && mid_value != 1)
            $fatal(1, "gmc_filter_tb: give +mid=0 or +mid=1");
        return range_value + 2 * mid_value;
    endfunction

    function automatic int open_output();
        string path;
        int channel;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "gmc_filter_tb: give +out=FILE");
        channel = $fopen(path, "w");
        if (channel == 0)
            $fatal(1, "gmc_filter_tb: cannot write %s", path);
        return channel;
    endfunction

    // Cutoff and passband gain
    task automatic run_fc();
        int setting;
        real fc;
        real reference;
        setting = setting_plusarg();
        apply_setting(setting);
        dut.noise_on = 0;
        rest(settle_steps(setting));
        model_fc(setting, fc, reference);
        $display("model_fc_hz = %.7e", fc);
        $display("model_dc_gain = %.7e", reference);
        $display("analytic_fc_hz = %.7e", analytic_fc(setting));
    endtask

    // Output noise at rest
    //
    // +noise_samples and +noise_decimation replace the defaults, for the long
    // records of a spectrum.
    task automatic run_noise();
        int setting;
        int channel;
        int samples;
        int decimation;
        real y;
        real sum;
        real squares;
        real mean;
        setting = setting_plusarg();
        if (!$value$plusargs("noise_samples=%d", samples)) samples = NOISE_SAMPLES;
        if (!$value$plusargs("noise_decimation=%d", decimation)) decimation = NOISE_DECIMATION;
        if (samples < 2 || decimation < 1)
            $fatal(1, "gmc_filter_tb: %0d samples every %0d steps cannot make a record", samples, decimation);
        channel = open_output();
        apply_setting(setting);
        rest(settle_steps(setting) + int'(1e-6 / STEP));

        // Record one sample every decimation steps
        sum = 0.0;
        squares = 0.0;
        $fdisplay(channel, "# differential output noise, %0s setting, sample period %g s",
                  dut.setting_name(setting), decimation * STEP);
        $fdisplay(channel, "# time_s vout_v");
        for (int n = 0; n < samples; n++) begin
            rest(decimation);
            y = output_diff();
            sum += y;
            squares += y * y;
            $fdisplay(channel, "%.10e %.8e", $realtime - 0.5 * STEP, y);
        end
        $fclose(channel);
        mean = sum / samples;
        $display("noise_samples = %0d", samples);
        $display("noise_rms_uv = %.5e", 1e6 * $sqrt(squares / samples - mean * mean));
        $display("analytic_noise_rms_uv = %.5e", 1e6 * analytic_noise_rms(setting));
    endtask

    // Step response: rise time, overshoot and group delay
    task automatic run_step();
        int setting;
        int channel;
        int count;
        real start;
        real times [$];
        real values [$];
        real final_value;
        real peak;
        real low_time;
        real high_time;
        real delay;
        real delay_time;
        real previous_time;
        real previous_value;
        real fraction;
        real level;
        real expected_delay;
        real levels [2];

        levels[0] = 0.1;
        levels[1] = 0.9;
        setting = setting_plusarg();
        channel = open_output();
        apply_setting(setting);
        dut.noise_on = 0;
        rest(settle_steps(setting));

        // Take the step half a step before a model step, where the
        // trapezoidal rule centres its input ramp
        start = $realtime;
        count = int'(2.5 * settle_steps(setting));
        drive = STEP_SIZE;
        for (int k = 0; k < count; k++) begin
            tick();
            times.push_back($realtime - 0.5 * STEP - start);
            values.push_back(output_diff());
        end

        $fdisplay(channel, "# step of %g V differential at time 0, %0s setting", STEP_SIZE, dut.setting_name(setting));
        $fdisplay(channel, "# time_s vout_v");
        foreach (times[k]) $fdisplay(channel, "%.10e %.8e", times[k], values[k]);
        $fclose(channel);

        // Find the crossings, the peak and the area above the response
        final_value = values[count - 1];
        peak = final_value;
        low_time = -1.0;
        high_time = -1.0;
        delay = 0.0;
        previous_time = 0.0;
        previous_value = 0.0;
        foreach (times[k]) begin
            if (values[k] > peak) peak = values[k];
            foreach (levels[j]) begin
                level = levels[j] * final_value;
                if (previous_value < level && values[k] >= level) begin
                    fraction = (level - previous_value) / (values[k] - previous_value);
                    delay_time = previous_time + fraction * (times[k] - previous_time);
                    if (j == 0 && low_time < 0.0) low_time = delay_time;
                    if (j == 1 && high_time < 0.0) high_time = delay_time;
                end
            end
            delay += 0.5 * (2.0 - (values[k] + previous_value) / final_value) * (times[k] - previous_time);
            previous_time = times[k];
            previous_value = values[k];
        end
        if (low_time < 0.0 || high_time < 0.0)
            $fatal(1, "gmc_filter_tb: the step response never reaches 90%% of %g V", final_value);

        expected_delay = 0.0;
        for (int section = 0; section < 2; section++)
            expected_delay += 1.0 / (2.0 * PI * dut.natural_hz[2 * setting + section] * dut.quality[2 * setting + section]);
        $display("step_final_v = %.6e", final_value);
        $display("rise_time_ns = %.5f", 1e9 * (high_time - low_time));
        $display("overshoot_pct = %.4f", 100.0 * (peak - final_value) / final_value);
        $display("group_delay_ns = %.5f", 1e9 * delay);
        $display("analytic_group_delay_ns = %.5f", 1e9 * expected_delay);
    endtask

    function automatic void verdict(bit ok, string name, string detail);
        if (ok) begin
            passed++;
            $display("  ok    %s (%s)", name, detail);
        end else begin
            failed++;
            $display("  FAIL  %s: %s", name, detail);
        end
    endfunction

    function automatic bit close_to(real value, real expected, real tolerance);
        return value / expected - 1.0 <= tolerance && value / expected - 1.0 >= -tolerance;
    endfunction

    // Check a setting's cutoff and passband gain against the analytic cascade
    task automatic check_cutoff(input int setting);
        real fc;
        real expected_fc;
        real reference;
        real expected;
        model_fc(setting, fc, reference);
        expected_fc = analytic_fc(setting);
        verdict(close_to(fc, expected_fc, 2e-3), $sformatf("%0s cutoff", dut.setting_name(setting)),
                $sformatf("model %.6f MHz, analytic %.6f MHz", fc / 1e6, expected_fc / 1e6));
        expected = cascade_gain(setting, nominal_hz(setting) / 20.0);
        verdict(close_to(reference, expected, 1e-3), $sformatf("%0s passband gain", dut.setting_name(setting)),
                $sformatf("model %.6f, analytic %.6f at %g MHz", reference, expected, nominal_hz(setting) / 20e6));
    endtask

    // Step through every setting with a 20 MHz tone running
    //
    // The order changes RANGE and MID alone in turn. Both 20 MHz settings
    // have nearly the same response, so the setting in effect is read from
    // the model as well.
    task automatic check_settings();
        int order [4];
        int from;
        int target;
        int settle;
        int setting_early;
        int setting_late;
        real gain;
        real expected;
        real switched_at;

        order = '{1, 3, 2, 0};
        check_cutoff(0);
        settle = int'(RANGE_SETTLE / STEP);
        from = 0;
        foreach (order[k]) begin
            target = order[k];
            tone_gain(from, 20e6, gain);
            apply_setting(target);
            switched_at = $realtime;

            sine_gain(20e6, settle * 2 / 5, settle * 2 / 5, gain);
            expected = cascade_gain(from, 20e6);
            verdict(close_to(gain, expected, 0.01),
                    $sformatf("%0s kept to %.1f us after switching to %0s", dut.setting_name(from),
                              0.8 * RANGE_SETTLE * 1e6, dut.setting_name(target)),
                    $sformatf("gain %.5f, expected %.5f", gain, expected));

            while ($realtime < switched_at + RANGE_SETTLE - STEP) tick();
            setting_early = dut.setting_active;
            tick();
            tick();
            setting_late = dut.setting_active;
            verdict(setting_early == from && setting_late == target,
                    $sformatf("switch to %0s in effect after %.1f us", dut.setting_name(target), RANGE_SETTLE * 1e6),
                    $sformatf("setting %0d one step before, %0d one step after", setting_early, setting_late));

            tone_gain(target, 20e6, gain);
            expected = cascade_gain(target, 20e6);
            verdict(close_to(gain, expected, 0.01),
                    $sformatf("%0s response after the switch", dut.setting_name(target)),
                    $sformatf("gain %.5f at 20 MHz, expected %.5f", gain, expected));
            if (target != 0) check_cutoff(target);
            from = target;
        end
    endtask

    // Run a 200 mV peak-to-peak tone, then a 1.5 V one for three periods,
    // then rest, then a common-mode shift, checking the flag every step
    task automatic check_overload();
        int flagged;
        int missed;
        int events;
        int excursions;
        bit outside;
        bit was_outside;

        flagged = 0;
        missed = 0;
        excursions = 0;
        was_outside = 0;
        events = dut.overload_events;
        phase = 0.0;
        for (int k = 0; k < int'(2e-6 / STEP); k++) begin
            real amplitude;
            real time_now;
            time_now = k * STEP;
            amplitude = time_now < 0.4e-6 ? TONE : time_now < 1e-6 ? 0.75 : 0.0;
            shift = time_now >= 1.4e-6 && time_now < 1.7e-6 ? 0.15 : 0.0;
            phase += 2.0 * PI * 5e6 * STEP;
            drive = amplitude * $sin(phase);
            tick();
            outside = drive > dut.VIN_DM_MAX || drive < -dut.VIN_DM_MAX || shift > dut.VCM_WINDOW;
            if (outside && !was_outside) excursions++;
            was_outside = outside;
            if (overload) flagged++;
            if (overload != outside) missed++;
        end
        events = dut.overload_events - events;
        verdict(missed == 0 && flagged > 0, "overload follows the input limits",
                $sformatf("%0d steps flagged, %0d steps wrong", flagged, missed));
        verdict(events == excursions && events > 0, "one warning per overload event",
                $sformatf("%0d events, %0d excursions", events, excursions));
        verdict(!overload, "overload released at rest", $sformatf("overload %b", overload));
    endtask

    // Count the steps at which either output leaves 0 V
    task automatic powered_down_steps(input real seconds, input real amplitude, inout int moved, inout int flagged);
        for (int k = 0; k < int'(seconds / STEP); k++) begin
            phase += 2.0 * PI * 5e6 * STEP;
            if (phase > 2.0 * PI) phase -= 2.0 * PI;
            drive = amplitude * $sin(phase);
            tick();
            if (outp != 0.0 || outn != 0.0) moved++;
            if (overload) flagged++;
        end
    endtask

    // Check the power-down hold and the wake-up delay
    //
    // PD is released for 5 us and asserted again before the final release, so
    // the wake-up must count from the last falling edge.
    task automatic check_power_down();
        int moved;
        int flagged;
        int wake_moved;
        real released_at;
        real common;
        real gain;
        real expected;

        // Run a tone through the powered filter, then assert PD and overdrive the input
        phase = 0.0;
        sine_gain(5e6, settle_steps(dut.setting_active), int'(1.0 / (5e6 * STEP)), gain);
        expected = cascade_gain(dut.setting_active, 5e6);
        verdict(close_to(gain, expected, 0.01), "5 MHz tone before power-down",
                $sformatf("gain %.5f, expected %.5f", gain, expected));
        pd = 1'b1;
        moved = 0;
        flagged = 0;
        powered_down_steps(STEP, TONE, moved, flagged);
        powered_down_steps(1e-6, 0.75, moved, flagged);
        verdict(moved == 0, "outputs at 0 V from the first step of power-down",
                $sformatf("%0d steps off 0 V", moved));
        verdict(flagged == 0, "no overload flagged in power-down", $sformatf("%0d steps flagged", flagged));

        // Release PD briefly, assert it again, then release it for good
        pd = 1'b0;
        powered_down_steps(5e-6, TONE, moved, flagged);
        pd = 1'b1;
        powered_down_steps(0.5e-6, TONE, moved, flagged);
        pd = 1'b0;
        released_at = $realtime;
        verdict(moved == 0, "outputs held at 0 V through a PD release shorter than WAKE",
                $sformatf("%0d steps off 0 V", moved));

        // Hold a step input from the release up to the last model step before WAKE
        wake_moved = 0;
        drive = STEP_SIZE;
        while ($realtime < released_at + WAKE - 0.5 * STEP) begin
            tick();
            if (outp != 0.0 || outn != 0.0) wake_moved++;
        end
        verdict(wake_moved == 0, $sformatf("outputs held at 0 V until %.4f us after PD fell", WAKE * 1e6),
                $sformatf("%0d steps off 0 V", wake_moved));

        // Check that the sections start from rest at the first step after WAKE
        tick();
        common = 0.5 * (outp + outn);
        verdict(common - vcm < 1e-9 && vcm - common < 1e-9 && output_diff() < 1e-3 * STEP_SIZE
                && output_diff() > -1e-3 * STEP_SIZE,
                $sformatf("outputs leave 0 V at %.4f us with the sections at rest", WAKE * 1e6),
                $sformatf("common mode %.6f V, differential %.3g V at the first step", common, output_diff()));
        hold_input(settle_steps(dut.setting_active));
        expected = cascade_gain(dut.setting_active, 0.0) * STEP_SIZE;
        verdict(close_to(output_diff(), expected, 1e-3), "step response after the wake-up",
                $sformatf("%.6f V, expected %.6f V", output_diff(), expected));
        drive = 0.0;
    endtask

    // Count every change of the setting in effect
    initial setting_switches = 0;
    always @(dut.setting_active) setting_switches++;

    // Drive RANGE, PD and MID on the model's step grid
    //
    // A testbench with a 1 ns or 0.1 ns time unit puts every edge on the
    // grid, in the same time slot as the model step that reads the pin. Icarus
    // wakes the processes of one time slot in the order their delays were set,
    // so every edge here follows a wait of more than one step, which makes the
    // testbench run before the model step. The check starts half a step after
    // the grid, in the 40 MHz setting.
    task automatic check_grid_edges();
        int setting_edge;
        int setting_due;
        int setting_late;
        int switches;
        bit down_early;
        bit down_due;
        bit up_after;

        // Lower RANGE after more than RANGE_SETTLE at rest
        #(1.1 * RANGE_SETTLE + 0.5 * STEP);
        range40 = 1'b0;
        #(0.5 * STEP);
        setting_edge = dut.setting_active;
        #(RANGE_SETTLE - STEP);
        setting_due = dut.setting_active;
        #(STEP);
        setting_late = dut.setting_active;
        verdict(setting_edge == 1 && setting_due == 1 && setting_late == 0,
                $sformatf("RANGE edge on the step grid in effect after %.1f us", RANGE_SETTLE * 1e6),
                $sformatf("setting %0d after the edge, %0d half a step before %.1f us, %0d half a step after",
                          setting_edge, setting_due, RANGE_SETTLE * 1e6, setting_late));

        // Hold PD high for three times WAKE, then release it
        #(10.5 * STEP);
        pd = 1'b1;
        #(3.0 * WAKE);
        pd = 1'b0;
        #(0.5 * STEP);
        down_early = !dut.powered;
        #(WAKE - STEP);
        down_due = !dut.powered;
        #(STEP);
        up_after = dut.powered;
        verdict(down_early && down_due && up_after,
                $sformatf("PD release on the step grid wakes after %.1f us", WAKE * 1e6),
                $sformatf("down after the edge %b, half a step before %.1f us %b, up half a step after %b",
                          down_early, WAKE * 1e6, down_due, up_after));

        // Pulse MID for a fifth of RANGE_SETTLE
        switches = setting_switches;
        #(10.5 * STEP);
        mid = 1'b1;
        #(0.2 * RANGE_SETTLE);
        mid = 1'b0;
        #(10.5 * STEP);
        switches = setting_switches - switches;
        verdict(switches == 0 && dut.setting_active == 0,
                $sformatf("MID pulse of %.1f us on the step grid never applied", 0.2 * RANGE_SETTLE * 1e6),
                $sformatf("%0d setting changes, setting %0d after the pulse", switches, dut.setting_active));
    endtask

    task automatic hold_input(input int steps);
        for (int k = 0; k < steps; k++) tick();
    endtask

    task automatic report();
        $display("gmc_filter_tb: %0d checks passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "gmc_filter_tb: %0d checks failed", failed);
    endtask

    // Start a check from rest in the 10 MHz setting, noise off
    task automatic start_check();
        passed = 0;
        failed = 0;
        apply_setting(0);
        dut.noise_on = 0;
        rest(settle_steps(0));
    endtask

    // Self-check: every setting, overload and power-down
    task automatic run_check();
        start_check();
        check_settings();
        check_overload();
        check_power_down();
        report();
    endtask

    // Power-down checks alone, in the 10 MHz setting
    task automatic run_power_down();
        start_check();
        check_power_down();
        report();
    endtask

    // Pin edges on the step grid, from the 40 MHz setting
    task automatic run_edges();
        passed = 0;
        failed = 0;
        dut.noise_on = 0;
        apply_setting(1);
        check_grid_edges();
        report();
    endtask

    initial begin
        string name;
        vcm = VCM_LEVEL;
        drive = 0.0;
        shift = 0.0;
        phase = 0.0;
        range40 = 1'b0;
        mid = 1'b0;
        pd = 1'b0;
        inp = vcm;
        inn = vcm;
        #(0.5 * STEP);

        if (!$value$plusargs("task=%s", name))
            $fatal(1, "gmc_filter_tb: give +task=fc, noise, step, check, pd or edges");
        if (name == "fc") run_fc();
        else if (name == "noise") run_noise();
        else if (name == "step") run_step();
        else if (name == "check") run_check();
        else if (name == "pd") run_power_down();
        else if (name == "edges") run_edges();
        else $fatal(1, "gmc_filter_tb: unknown task %s", name);
        $finish(0);
    end

endmodule
