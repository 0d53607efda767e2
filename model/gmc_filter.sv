// Real-number model of the gm-C filter
`timescale 1s/1fs

module gmc_filter #(
    parameter real STEP = 0.1e-9,
    parameter real RANGE_SETTLE = 100e-6,
    // Delay from PD falling to a running filter, the datasheet's maximum
    parameter real WAKE = 20e-6,
    // 500 mV peak-to-peak differential, where HD3 stays below -40 dBc at every
    // corner of make hd-sweep
    parameter real VIN_DM_MAX = 0.25,
    parameter real VCM_WINDOW = 0.1
) (
    input real inp,
    input real inn,
    input real vcm,
    input logic range40,
    input logic mid,
    input logic pd,
    output real outp,
    output real outn,
    output logic overload
);

    // Sections are indexed 2 * setting + section, section 0 for the low-Q and
    // 1 for the high-Q biquad. The setting is range40 + 2 * mid: 10 MHz,
    // 40 MHz, 20 MHz low-power and 20 MHz low-noise.
    localparam int SETTINGS = 4;
    localparam int SETS = 2 * SETTINGS;
    localparam real PI = 3.14159265358979323846;

    string corner;
    real natural_hz [SETS];
    real quality [SETS];
    real dc_gain [SETS];
    real noise_vrthz [SETS];

    // Trapezoidal update x' = Ad x + Bd (u[n-1] + u[n]) of each section
    real a11 [SETS];
    real a12 [SETS];
    real a21 [SETS];
    real a22 [SETS];
    real b1 [SETS];
    real b2 [SETS];
    real noise_sigma [SETS];

    // Coefficients in effect and state of each section, y the output and
    // v = y' / w0 the inner integrator. The two sections are written out as
    // scalars because Icarus takes several times longer on real arrays.
    real lq_a11, lq_a12, lq_a21, lq_a22, lq_b1, lq_b2, lq_sigma;
    real hq_a11, hq_a12, hq_a21, hq_a22, hq_b1, hq_b2, hq_sigma;
    real lq_y, lq_v, lq_u;
    real hq_y, hq_v, hq_u;

    bit setting_given [SETTINGS];
    int setting_active;
    bit started;
    // Last known level of RANGE, MID and PD, and whether each was ever unknown
    bit pin_level [3];
    bit pin_unknown_seen [3];
    bit powered;
    realtime setting_changed_at;
    realtime pd_changed_at;
    int overload_events;

    bit noise_on;
    int seed;

    // $dist_normal reads and writes its seed, which the linter counts as a
    // write only
    /* verilator lint_off UNUSEDSIGNAL */
    integer noise_seed;
    /* verilator lint_on UNUSEDSIGNAL */

    // Accept only a plain decimal number with an optional exponent
    function automatic bit is_number(string text);
        int i;
        int digits;
        int exponent_digits;
        i = 0;
        digits = 0;
        exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic string setting_tag(int setting);
        case (setting)
            0: return "10";
            1: return "40";
            2: return "20l";
            default: return "20n";
        endcase
    endfunction

    function automatic string setting_name(int setting);
        case (setting)
            0: return "10 MHz";
            1: return "40 MHz";
            2: return "20 MHz low-power";
            default: return "20 MHz low-noise";
        endcase
    endfunction

    function automatic string key_name(int set, int field);
        string section;
        string quantity;
        section = set % 2 == 0 ? "lq" : "hq";
        case (field)
            0: quantity = "_f0_hz";
            1: quantity = "_q";
            2: quantity = "_gain";
            default: quantity = "_noise_vrthz";
        endcase
        return {section, setting_tag(set / 2), quantity};
    endfunction

    // Read the parameter file named by +gmc_params
    task automatic load_parameters();
        string path;
        string line;
        string key;
        string value;
        string extra;
        int channel;
        int words;
        int line_number;
        int field;
        int found;
        int given;
        int count [SETS * 4 + 1];
        real number;

        if (!$value$plusargs("gmc_params=%s", path))
            $fatal(1, "gmc_filter: no parameter file, give +gmc_params=FILE");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "gmc_filter: cannot open parameter file %s", path);

        foreach (count[i]) count[i] = 0;
        line_number = 0;
        while ($fgets(line, channel) != 0) begin
            line_number++;
            key = "";
            value = "";
            extra = "";
            words = $sscanf(line, "%s %s %s", key, value, extra);
            if (words <= 0 || key[0] == "#") continue;
            if (words == 1)
                $fatal(1, "gmc_filter: %s line %0d: key %s has no value", path, line_number, key);
            if (words > 2)
                $fatal(1, "gmc_filter: %s line %0d: text after the value of %s: %s", path, line_number, key, extra);

            if (key == "corner") begin
                count[SETS * 4]++;
                corner = value;
                continue;
            end

            found = -1;
            for (int index = 0; index < SETS * 4; index++)
                if (key == key_name(index / 4, index % 4)) found = index;
            if (found < 0)
                $fatal(1, "gmc_filter: %s line %0d: unknown key %s", path, line_number, key);
            if (!is_number(value) || $sscanf(value, "%g", number) != 1)
                $fatal(1, "gmc_filter: %s line %0d: %s is not a number: %s", path, line_number, key, value);

            field = found % 4;
            count[found]++;
            case (field)
                0: natural_hz[found / 4] = number;
                1: quality[found / 4] = number;
                2: dc_gain[found / 4] = number;
                default: noise_vrthz[found / 4] = number;
            endcase
            if (field < 3 && number <= 0.0)
                $fatal(1, "gmc_filter: %s line %0d: %s must be above zero, not %g", path, line_number, key, number);
            if (field == 3 && number < 0.0)
                $fatal(1, "gmc_filter: %s line %0d: %s must not be negative, not %g", path, line_number, key, number);
        end
        $fclose(channel);

        // Require the corner once and every key of each setting given exactly once
        //
        // A setting counts as given when any of its keys is. The model bench
        // fits one setting in each run, so its file holds that setting alone.
        if (count[SETS * 4] != 1)
            $fatal(1, "gmc_filter: %s: key corner given %0d times, needed once", path, count[SETS * 4]);
        given = 0;
        foreach (setting_given[setting]) begin
            setting_given[setting] = 0;
            for (int index = 8 * setting; index < 8 * setting + 8; index++)
                if (count[index] > 0) setting_given[setting] = 1;
            if (setting_given[setting]) given++;
        end
        if (given == 0)
            $fatal(1, "gmc_filter: %s: no section of any setting", path);
        for (int index = 0; index < SETS * 4; index++)
            if (setting_given[index / 8] && count[index] != 1)
                $fatal(1, "gmc_filter: %s: key %s given %0d times, needed once",
                       path, key_name(index / 4, index % 4), count[index]);

        // Refuse a step too coarse for the trapezoidal rule to hold the cutoff
        for (int index = 0; index < SETS; index++)
            if (2.0 * PI * natural_hz[index] * STEP > 0.1)
                $fatal(1, "gmc_filter: %s: %s of %g Hz is too high for a %g s step",
                       path, key_name(index, 0), natural_hz[index], STEP);
    endtask

    // Discretize w0 [[0, 1], [-1, -1/Q]] and input w0 [0, K] by the trapezoidal rule
    //
    // The trapezoidal rule maps w to (2/T) tan(w T/2), which at 40 MHz and a
    // 0.1 ns step moves the cutoff by 5e-5 of itself. Keep w0 T below 0.1.
    task automatic discretize();
        real a;
        real det;
        for (int index = 0; index < SETS; index++) begin
            if (!setting_given[index / 2]) continue;

            // Take a as w0 T/2
            a = PI * natural_hz[index] * STEP;
            det = 1.0 + a / quality[index] + a * a;
            a11[index] = (1.0 + a / quality[index] - a * a) / det;
            a12[index] = 2.0 * a / det;
            a21[index] = -2.0 * a / det;
            a22[index] = (1.0 - a / quality[index] - a * a) / det;
            b1[index] = a * a * dc_gain[index] / det;
            b2[index] = a * dc_gain[index] / det;

            // Size the input noise so the section alone gives its density at low frequency
            noise_sigma[index] = noise_vrthz[index] / dc_gain[index] * $sqrt(1.0 / (2.0 * STEP));
        end
    endtask

    // Load the coefficients of one setting
    task automatic select_setting(int setting);
        if (!setting_given[setting])
            $fatal(1, "gmc_filter: the parameter file has no %0s setting", setting_name(setting));
        setting_active = setting;
        lq_a11 = a11[2 * setting];
        lq_a12 = a12[2 * setting];
        lq_a21 = a21[2 * setting];
        lq_a22 = a22[2 * setting];
        lq_b1 = b1[2 * setting];
        lq_b2 = b2[2 * setting];
        lq_sigma = noise_sigma[2 * setting];
        hq_a11 = a11[2 * setting + 1];
        hq_a12 = a12[2 * setting + 1];
        hq_a21 = a21[2 * setting + 1];
        hq_a22 = a22[2 * setting + 1];
        hq_b1 = b1[2 * setting + 1];
        hq_b2 = b2[2 * setting + 1];
        hq_sigma = noise_sigma[2 * setting + 1];
    endtask

    task automatic rest_sections();
        lq_y = 0.0;
        lq_v = 0.0;
        lq_u = 0.0;
        hq_y = 0.0;
        hq_v = 0.0;
        hq_u = 0.0;
    endtask

    // Take a pin's level, keeping the last one over an unknown level
    //
    // MID and PD have pull-downs on the chip, so either reads low when floating.
    task automatic read_pin(input logic pin, input int index);
        string name;
        name = index == 0 ? "RANGE" : index == 1 ? "MID" : "PD";
        if (pin === 1'b0 || pin === 1'b1) pin_level[index] = pin;
        else if (pin === 1'bz && index > 0) pin_level[index] = 0;
        else if (!pin_unknown_seen[index]) begin
            pin_unknown_seen[index] = 1;
            $warning("gmc_filter: %0s is %b at %.4f us, %b is kept", name, pin, $realtime * 1e6, pin_level[index]);
        end
    endtask

    // Draw a standard normal number, to a millionth of its deviation
    //
    // The seeded $dist_normal follows the algorithm of IEEE 1364, so every
    // simulator draws the same sequence from the same seed.
    function automatic real normal();
        return 1e-6 * $dist_normal(noise_seed, 0, 1000000);
    endfunction

    // Flag the linear range while the sections run
    always_comb begin
        overload = powered && (inp - inn > VIN_DM_MAX || inn - inp > VIN_DM_MAX
                   || 0.5 * (inp + inn) - vcm > VCM_WINDOW || vcm - 0.5 * (inp + inn) > VCM_WINDOW);
    end

    always @(posedge overload) begin
        overload_events <= overload_events + 1;
        $warning("gmc_filter: overload at %.4f us, differential input %.4f V, common mode %.4f V from VCM",
                 $realtime * 1e6, inp - inn, 0.5 * (inp + inn) - vcm);
    end

    // Load, then integrate every step
    initial begin
        real u;
        real y_next;

        outp = 0.0;
        outn = 0.0;
        overload_events = 0;
        started = 0;
        powered = 0;
        foreach (pin_level[index]) begin
            pin_level[index] = 0;
            pin_unknown_seen[index] = 0;
        end
        setting_active = 0;
        setting_changed_at = 0.0;
        pd_changed_at = 0.0;
        load_parameters();
        discretize();
        if (!$value$plusargs("gmc_seed=%d", seed)) seed = 1;
        noise_on = 1;
        begin
            int flag;
            if ($value$plusargs("gmc_noise=%d", flag)) noise_on = flag != 0;
        end
        noise_seed = seed;
        rest_sections();

        forever begin
            int wanted;
            int previous_setting;
            bit previous_pd;

            #(STEP);
            previous_setting = pin_level[0] + 2 * pin_level[1];
            previous_pd = pin_level[2];
            read_pin(range40, 0);
            read_pin(mid, 1);
            read_pin(pd, 2);
            wanted = pin_level[0] + 2 * pin_level[1];

            // Note each change of RANGE, MID and PD from the levels this step
            // reads, because a process of its own would race the step for an
            // edge in the same time slot.
            if (wanted != previous_setting) setting_changed_at = $realtime;
            if (pin_level[2] != previous_pd) pd_changed_at = $realtime;

            // Apply the pin levels at power-up, then each setting held for
            // RANGE_SETTLE. A setting that returns sooner is never applied.
            if (!started) begin
                started = 1;
                powered = !pin_level[2];
                select_setting(wanted);
                $display("gmc_filter: corner %0s, %0s setting, noise %0s, seed %0d%0s",
                         corner, setting_name(wanted), noise_on ? "on" : "off", seed,
                         powered ? "" : ", powered down");
            end else if (powered && wanted != setting_active
                         && $realtime - setting_changed_at >= RANGE_SETTLE - 1e-3 * STEP) begin
                select_setting(wanted);
                $display("gmc_filter: %0s setting in effect at %.4f us", setting_name(wanted), $realtime * 1e6);
            end

            // Power down at once, and wake WAKE after PD last fell with the
            // sections at rest in the setting then on the pins. The chip's
            // start-up covers the settling of a setting changed meanwhile.
            // vcm is not read while powered down, because the chip pulls its
            // own VCM to VSS then.
            if (powered && pin_level[2]) begin
                powered = 0;
                $display("gmc_filter: powered down at %.4f us", $realtime * 1e6);
            end else if (!powered && !pin_level[2] && $realtime - pd_changed_at >= WAKE - 1e-3 * STEP) begin
                powered = 1;
                rest_sections();
                select_setting(wanted);
                $display("gmc_filter: awake in the %0s setting at %.4f us", setting_name(wanted), $realtime * 1e6);
            end
            if (!powered) begin
                outp = 0.0;
                outn = 0.0;
                continue;
            end

            // Run the low-Q section, noise at its input
            u = inp - inn;
            if (noise_on) u += lq_sigma * normal();
            y_next = lq_a11 * lq_y + lq_a12 * lq_v + lq_b1 * (lq_u + u);
            lq_v = lq_a21 * lq_y + lq_a22 * lq_v + lq_b2 * (lq_u + u);
            lq_y = y_next;
            lq_u = u;

            // Run the high-Q section on it
            u = lq_y;
            if (noise_on) u += hq_sigma * normal();
            y_next = hq_a11 * hq_y + hq_a12 * hq_v + hq_b1 * (hq_u + u);
            hq_v = hq_a21 * hq_y + hq_a22 * hq_v + hq_b2 * (hq_u + u);
            hq_y = y_next;
            hq_u = u;

            outp = vcm + 0.5 * hq_y;
            outn = vcm - 0.5 * hq_y;
        end
    end

endmodule
