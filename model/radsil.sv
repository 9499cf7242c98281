// ----------------------------------------------------------------------------
// radsil.sv  real-number model of the Radsil channel
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module radsil #(
    parameter real   DT     = 1e-6,
    parameter string PARAMS = "radsil.params",
    parameter bit    NOISE  = 1
) (
    input  real  elp, eln,
    input  real  vocm,
    input  real  vdd,
    input  logic en,
    output real  outp, outn
);

    // ========================================================================
    // Parameters
    // ========================================================================

    localparam real PI       = 3.14159265358979323846;
    localparam real FEMTOAMP = 1e-15;
    localparam real STEP_NS  = DT * 1e9;
    localparam real REREAD   = 1e-3;

    // flicker bank: first-order processes three a decade
    localparam int  FLICKER_POLES   = 19;
    localparam real FLICKER_LOWEST  = 0.01;
    localparam int  FLICKER_DECADE  = 3;
    localparam real FLICKER_PHASE   = 0.5;

    string names[$];
    string words[$];
    real   values[$];
    bit    given[$];
    string file;

    real cin_p, cin_n, cf_p, cf_n, cx_p, cx_n, cp_p, cp_n, cr_p, cr_n;
    real a0, fp, vos, sw, fc;
    real outp_max, outp_min, outn_max, outn_min;
    real r_restore_p, r_restore_n, t_hold, v_live;

    // derived
    real ct_p, ct_n, cfr_p, cfr_n, tau, u_max, u_min;

    // element tables, both halves in one store: side 0 is p, side 1 is n.
    // level holds asinh(I / 1 fA), VOUT-major.
    real axis_vout[$], axis_vs[$], level[$];
    int  vout_first[2], vout_count[2], vs_first[2], vs_count[2], level_first[2];
    int  vout_cell[2], vs_cell[2];

    // lines of the tables as read, before the grid is checked
    int  raw_side[$], raw_line[$], entries[$];
    real raw_vout[$], raw_vs[$], raw_current[$];

    // ========================================================================
    // Parameter file
    // ========================================================================

    // Words of a line up to a comment. A comment starts with a word that
    // begins with #; a # inside a word makes it no name and no number.
    // The count that $sscanf returns differs between simulators when the
    // line runs out, so the words are taken as those it filled.
    task automatic split(input string line);
        string first, second, third, fourth, fifth, sixth, word;
        int    kept;
        words.delete();
        first = "";
        second = "";
        third = "";
        fourth = "";
        fifth = "";
        sixth = "";
        void'($sscanf(line, "%s %s %s %s %s %s", first, second, third, fourth, fifth, sixth));
        if (first.len() > 0) words.push_back(first);
        if (second.len() > 0) words.push_back(second);
        if (third.len() > 0) words.push_back(third);
        if (fourth.len() > 0) words.push_back(fourth);
        if (fifth.len() > 0) words.push_back(fifth);
        if (sixth.len() > 0) words.push_back(sixth);
        kept = 0;
        foreach (words[index]) begin
            word = words[index];
            if (word[0] == "#") break;
            kept++;
        end
        while (words.size() > kept) words.delete(words.size() - 1);
    endtask

    // plain decimal number with an optional exponent, nothing after it
    function automatic bit is_number(input string text);
        int  index, length, digits, exponent_digits;
        byte character;
        bit  dot;
        index = 0;
        dot = 0;
        length = text.len();
        digits = 0;
        exponent_digits = -1;
        character = length > 0 ? text[0] : 8'd0;
        if (character == "+" || character == "-") index++;
        for (; index < length; index++) begin
            character = text[index];
            if (character >= "0" && character <= "9") begin
                if (exponent_digits < 0) digits++;
                else exponent_digits++;
            end else if (character == "." && !dot && exponent_digits < 0) begin
                dot = 1;
            end else if ((character == "e" || character == "E") && exponent_digits < 0 && digits > 0) begin
                exponent_digits = 0;
                if (index + 1 < length && (text[index + 1] == "+" || text[index + 1] == "-")) index++;
            end else begin
                return 0;
            end
        end
        return digits > 0 && exponent_digits != 0;
    endfunction

    function automatic real number(input string text, input int line_number);
        if (!is_number(text))
            $fatal(1, "radsil: %s line %0d: '%s' is not a number", file, line_number, text);
        return text.atoreal();
    endfunction

    function automatic int slot(input string name);
        for (int index = 0; index < names.size(); index++)
            if (names[index] == name) return index;
        return -1;
    endfunction

    function automatic real scalar(input string name);
        int index;
        index = slot(name);
        if (index < 0 || !given[index])
            $fatal(1, "radsil: %s gives no %s", file, name);
        return values[index];
    endfunction

    task automatic read_file();
        int    handle, line_number, index, side;
        string line;

        // every scalar that the file must give, once each
        names = '{"corner",
                  "cin_p", "cin_n", "cf_p", "cf_n", "cx_p", "cx_n", "cp_p", "cp_n", "cr_p", "cr_n",
                  "c_in_ol_p", "c_in_ol_n", "a100_mag", "a100_deg", "a0", "fp", "vos",
                  "outp_max", "outp_min", "outn_max", "outn_min", "sw", "fc",
                  "r_restore_p", "r_restore_n", "t_hold", "v_live"};
        for (index = 0; index < names.size(); index++) begin
            values.push_back(0.0);
            given.push_back(0);
        end

        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "radsil: cannot open parameter file %s", file);

        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            split(line);
            if (words.size() == 0) continue;

            // element tables
            if (words[0] == "iv_p" || words[0] == "iv_n") begin
                if (words.size() != 4)
                    $fatal(1, "radsil: %s line %0d: %s needs VOUT VS I", file, line_number, words[0]);
                side = words[0] == "iv_p" ? 0 : 1;
                raw_side.push_back(side);
                raw_line.push_back(line_number);
                raw_vout.push_back(number(words[1], line_number));
                raw_vs.push_back(number(words[2], line_number));
                raw_current.push_back(number(words[3], line_number));
                continue;
            end

            // scalars
            index = slot(words[0]);
            if (index < 0)
                $fatal(1, "radsil: %s line %0d: unknown name %s", file, line_number, words[0]);
            if (words.size() != 2)
                $fatal(1, "radsil: %s line %0d: %s needs one value", file, line_number, words[0]);
            if (given[index])
                $fatal(1, "radsil: %s line %0d: %s given twice", file, line_number, words[0]);
            given[index] = 1;
            if (words[0] != "corner") values[index] = number(words[1], line_number);
        end
        $fclose(handle);

        for (index = 0; index < names.size(); index++)
            if (!given[index]) $fatal(1, "radsil: %s gives no %s", file, names[index]);
    endtask

    // One table as a full grid: VOUT ascending, and under each VOUT the same
    // VS points ascending.
    task automatic build_table(input int side, input string label);
        int  columns, rows, line_number;
        real value;

        entries.delete();
        foreach (raw_side[index]) if (raw_side[index] == side) entries.push_back(index);
        if (entries.size() == 0) $fatal(1, "radsil: %s has no %s table", file, label);

        columns = 1;
        while (columns < entries.size() && raw_vout[entries[columns]] == raw_vout[entries[0]])
            columns++;
        rows = entries.size() / columns;
        if (columns < 2 || rows < 2 || rows * columns != entries.size())
            $fatal(1, "radsil: %s: %s is not a full grid of at least 2 by 2 points", file, label);

        vout_first[side]  = axis_vout.size();
        vout_count[side]  = rows;
        vs_first[side]    = axis_vs.size();
        vs_count[side]    = columns;
        level_first[side] = level.size();
        vout_cell[side]   = 0;
        vs_cell[side]     = 0;

        for (int row = 0; row < rows; row++) begin
            for (int column = 0; column < columns; column++) begin
                int entry;
                entry = entries[row * columns + column];
                line_number = raw_line[entry];
                if (raw_vout[entry] != raw_vout[entries[row * columns]])
                    $fatal(1, "radsil: %s line %0d: %s VOUT changes inside a row", file, line_number, label);
                if (row > 0 && raw_vs[entry] != axis_vs[vs_first[side] + column])
                    $fatal(1, "radsil: %s line %0d: %s VS points differ between rows", file, line_number, label);
                if (row == 0) begin
                    if (column > 0 && !(raw_vs[entry] > axis_vs[vs_first[side] + column - 1]))
                        $fatal(1, "radsil: %s line %0d: %s VS not ascending", file, line_number, label);
                    axis_vs.push_back(raw_vs[entry]);
                end
                value = raw_current[entry] / FEMTOAMP;
                level.push_back($asinh(value));
            end
            if (row > 0 && !(raw_vout[entries[row * columns]] > axis_vout[vout_first[side] + row - 1]))
                $fatal(1, "radsil: %s line %0d: %s VOUT not ascending", file, raw_line[entries[row * columns]], label);
            axis_vout.push_back(raw_vout[entries[row * columns]]);
        end
    endtask

    task automatic load();
        string override;
        file = PARAMS;
        if ($value$plusargs("radsil_params=%s", override)) file = override;
        read_file();

        cin_p       = scalar("cin_p");
        cin_n       = scalar("cin_n");
        cf_p        = scalar("cf_p");
        cf_n        = scalar("cf_n");
        cx_p        = scalar("cx_p");
        cx_n        = scalar("cx_n");
        cp_p        = scalar("cp_p");
        cp_n        = scalar("cp_n");
        cr_p        = scalar("cr_p");
        cr_n        = scalar("cr_n");
        a0          = scalar("a0");
        fp          = scalar("fp");
        vos         = scalar("vos");
        outp_max    = scalar("outp_max");
        outp_min    = scalar("outp_min");
        outn_max    = scalar("outn_max");
        outn_min    = scalar("outn_min");
        sw          = scalar("sw");
        fc          = scalar("fc");
        r_restore_p = scalar("r_restore_p");
        r_restore_n = scalar("r_restore_n");
        t_hold      = scalar("t_hold");
        v_live      = scalar("v_live");

        build_table(0, "iv_p");
        build_table(1, "iv_n");

        if (!(a0 > 0 && fp > 0 && r_restore_p > 0 && r_restore_n > 0 && t_hold >= 0 && sw >= 0 && fc >= 0))
            $fatal(1, "radsil: %s: a0, fp, r_restore, t_hold, sw and fc must be positive", file);
        if (!(outp_max > outp_min && outn_max > outn_min))
            $fatal(1, "radsil: %s: clipping levels out of order", file);

        cfr_p = cf_p + cr_p;
        cfr_n = cf_n + cr_n;
        ct_p  = cin_p + cfr_p + cx_p + cp_p;
        ct_n  = cin_n + cfr_n + cx_n + cp_n;
        tau   = 1.0 / (2.0 * PI * fp);
    endtask

    // ========================================================================
    // Element tables
    // ========================================================================

    // Level asinh(I / 1 fA) along VS on one VOUT row of a table, and its
    // slope, extrapolated from the last two points beyond the row.
    task automatic row_level(input bit side, input int row, input real vs,
                             output real h, output real dh_vs);
        int  columns, first_vs, column, base;
        real vs_low, vs_step;

        columns  = vs_count[side];
        first_vs = vs_first[side];
        column   = vs_cell[side];
        while (column > 0 && vs < axis_vs[first_vs + column]) column--;
        while (column < columns - 2 && vs >= axis_vs[first_vs + column + 1]) column++;
        vs_cell[side] = column;

        vs_low  = axis_vs[first_vs + column];
        vs_step = axis_vs[first_vs + column + 1] - vs_low;
        base    = level_first[side] + row * columns + column;
        dh_vs   = (level[base + 1] - level[base]) / vs_step;
        h       = level[base] + (vs - vs_low) * dh_vs;
    endtask

    // Current into the element (A) and its slopes along VS and VOUT (S). The
    // current follows VS - VOUT far more than VOUT, so between two VOUT rows
    // the level is interpolated at the same element voltage on each row, not
    // at the same VS. Beyond the VOUT rows the nearest row stands, at the
    // element voltage of the call.
    task automatic element(input bit side, input real vout, input real vs,
                           output real current, output real slope_vs, output real slope_vout);
        int  rows, row, first_vout;
        real clamped, vout_low, vout_high, along_vout;
        real h_low, h_high, dh_low, dh_high, h, dh_vs, dh_vout, exp_h;

        rows       = vout_count[side];
        first_vout = vout_first[side];

        clamped = vout;
        if (clamped < axis_vout[first_vout]) clamped = axis_vout[first_vout];
        if (clamped > axis_vout[first_vout + rows - 1]) clamped = axis_vout[first_vout + rows - 1];

        // VOUT rows from the last call
        row = vout_cell[side];
        while (row > 0 && clamped < axis_vout[first_vout + row]) row--;
        while (row < rows - 2 && clamped >= axis_vout[first_vout + row + 1]) row++;
        vout_cell[side] = row;

        vout_low   = axis_vout[first_vout + row];
        vout_high  = axis_vout[first_vout + row + 1];
        along_vout = (clamped - vout_low) / (vout_high - vout_low);

        // same element voltage on both rows
        row_level(side, row,     vs - vout + vout_low,  h_low,  dh_low);
        row_level(side, row + 1, vs - vout + vout_high, h_high, dh_high);

        h       = (1 - along_vout) * h_low + along_vout * h_high;
        dh_vs   = (1 - along_vout) * dh_low + along_vout * dh_high;
        dh_vout = clamped == vout ? (h_high - h_low) / (vout_high - vout_low) - dh_vs : -dh_vs;

        // I = 1 fA sinh(h)
        exp_h      = $exp(h);
        current    = FEMTOAMP * (exp_h - 1.0 / exp_h) / 2;
        slope_vs   = FEMTOAMP * (exp_h + 1.0 / exp_h) / 2 * dh_vs;
        slope_vout = FEMTOAMP * (exp_h + 1.0 / exp_h) / 2 * dh_vout;
    endtask

    // ========================================================================
    // Noise
    // ========================================================================

    longint unsigned state;
    bit  noise_on;
    bit  spare_ready;
    real spare;
    real vnoise, white, white_scale, flicker;
    real flicker_x[FLICKER_POLES], flicker_a[FLICKER_POLES], flicker_b[FLICKER_POLES];
    longint flicker_every[FLICKER_POLES];
    longint steps;

    // splitmix64, so every simulator draws the same sequence
    function automatic real uniform();
        longint unsigned mixed;
        state = state + 64'h9E3779B97F4A7C15;
        mixed = state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return (real'(mixed >> 11) + 1.0) * (2.0 ** -53);
    endfunction

    // Box-Muller, both values used
    function automatic real gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * PI * uniform();
        spare  = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // Each process of the bank is updated every flicker_every steps, with its
    // exact first-order step over that interval. The interval is the longest
    // power of two with 2 pi f T at most FLICKER_PHASE, which leaves the sum
    // within 1 dB of sw fc / f from 0.1 Hz to 1 kHz and saves most draws.
    // Fastest first, so the scan stops at the first process not due. Equal
    // variances sw fc ln(10) / 3 for poles three a decade sum to sw fc / f.
    task automatic start_noise();
        int  seed, enabled;
        real pole, variance, interval;
        seed = 1;
        enabled = int'(NOISE);
        if ($value$plusargs("radsil_seed=%d", seed)) ;
        if ($value$plusargs("radsil_noise=%d", enabled) && enabled != 0 && enabled != 1)
            $fatal(1, "radsil: +radsil_noise must be 0 or 1");
        noise_on = enabled == 1;
        state = longint'(seed);
        spare_ready = 0;
        white_scale = $sqrt(sw / (2.0 * DT));

        variance = sw * fc * $ln(10.0) / FLICKER_DECADE;
        for (int index = 0; index < FLICKER_POLES; index++) begin
            pole = FLICKER_LOWEST * 10.0 ** (real'(FLICKER_POLES - 1 - index) / FLICKER_DECADE);
            flicker_every[index] = 1;
            while (2.0 * PI * pole * DT * 2 * flicker_every[index] <= FLICKER_PHASE)
                flicker_every[index] = flicker_every[index] * 2;
            interval = DT * flicker_every[index];
            flicker_a[index] = $exp(-2.0 * PI * pole * interval);
            flicker_b[index] = $sqrt(variance * (1.0 - flicker_a[index] ** 2));
            flicker_x[index] = noise_on ? $sqrt(variance) * gaussian() : 0.0;
        end
        flicker = 0.0;
        for (int index = 0; index < FLICKER_POLES; index++) flicker += flicker_x[index];
        white  = 0.0;
        vnoise = noise_on ? flicker : 0.0;
        steps  = 0;
    endtask

    task automatic next_noise();
        real renewed;
        steps++;
        if (!noise_on) return;
        white = white_scale * gaussian();
        for (int index = 0; index < FLICKER_POLES; index++) begin
            if (steps % flicker_every[index] != 0) break;
            renewed = flicker_a[index] * flicker_x[index] + flicker_b[index] * gaussian();
            flicker += renewed - flicker_x[index];
            flicker_x[index] = renewed;
        end
        vnoise = white + flicker;
    endtask

    // ========================================================================
    // Supply and hold
    // ========================================================================

    logic on, restore;
    real  time_on;
    bit   started;

    task automatic supervise(input real now);
        logic was_on;
        was_on = on;
        on = en === 1'b1 && vdd >= v_live;
        if (on && !was_on) time_on = now;
        restore = !on || now - time_on < t_hold - 1e-3 * DT;
    endtask

    // ========================================================================
    // Summing nodes
    // ========================================================================

    real qp, qn, vsp, vsn, u;
    bit  clip_p, clip_n;

    // for testbenches, with restore, on, vsp, vsn and vnoise
    /* verilator lint_off UNUSEDSIGNAL */
    logic clipped;
    /* verilator lint_on UNUSEDSIGNAL */

    // Element current of one half linearized about the present state, for
    // the semi-implicit charge step: i = current + slope_vs dVS + slope_vout dVOUT.
    // The table is read again only when VS or VOUT has moved REREAD from the
    // last reading, and the tangent of that reading serves in between. This
    // saves most readings, which are slow in Icarus, for an error of about
    // REREAD / (2 V0) in the change of an element with I0 sinh(V / V0).
    real read_vout[2], read_vs[2], read_current[2], read_slope_vs[2], read_slope_vout[2];
    bit  read_valid[2];

    task automatic linearize(input bit side, input real vout, input real vs, input real r_restore,
                             output real current, output real slope_vs, output real slope_vout);
        if (restore) begin
            current    = (vs - vout) / r_restore;
            slope_vs   = 1.0 / r_restore;
            slope_vout = -1.0 / r_restore;
            return;
        end
        if (!read_valid[side] || vs - read_vs[side] > REREAD || read_vs[side] - vs > REREAD
            || vout - read_vout[side] > REREAD || read_vout[side] - vout > REREAD) begin
            element(side, vout, vs, current, slope_vs, slope_vout);
            read_vout[side]       = vout;
            read_vs[side]         = vs;
            read_current[side]    = current;
            read_slope_vs[side]   = slope_vs;
            read_slope_vout[side] = slope_vout;
            read_valid[side]      = 1;
            return;
        end
        slope_vs   = read_slope_vs[side];
        slope_vout = read_slope_vout[side];
        current    = read_current[side] + slope_vs * (vs - read_vs[side]) + slope_vout * (vout - read_vout[side]);
    endtask

    // ========================================================================
    // OTA and clipping
    // ========================================================================

    // One backward-Euler step of the whole loop. With the outputs written as
    // outp = level_p + gain_p u and outn = level_n + gain_n u (gain zero while
    // that output is clipped), both summing nodes are linear in u, so u is
    // solved for directly. Which outputs clip is guessed from the last step
    // and solved again while the guess proves wrong.
    task automatic advance();
        real i_p, gs_p, go_p, i_n, gs_n, go_n;
        real den_p, den_n, ap, an, bp_outn, bp_outp, bn_outp, bn_outn;
        real level_p, level_n, gain_p, gain_n, offset, loop, u_next, raw_p, raw_n;

        linearize(0, outn, vsp, r_restore_p, i_p, gs_p, go_p);
        linearize(1, outp, vsn, r_restore_n, i_n, gs_n, go_n);

        // summing nodes after the step: vs = a + b_outn outn + b_outp outp
        den_p   = ct_p + DT * gs_p;
        ap      = (qp - DT * i_p + DT * gs_p * vsp + DT * go_p * outn + cin_p * elp) / den_p;
        bp_outn = (cfr_p - DT * go_p) / den_p;
        bp_outp = cx_p / den_p;
        den_n   = ct_n + DT * gs_n;
        an      = (qn - DT * i_n + DT * gs_n * vsn + DT * go_n * outp + cin_n * eln) / den_n;
        bn_outp = (cfr_n - DT * go_n) / den_n;
        bn_outn = cx_n / den_n;

        // u no further than the level that clips both outputs
        u_max = 2.0 * (outp_max - vocm > vocm - outn_min ? outp_max - vocm : vocm - outn_min);
        u_min = -2.0 * (vocm - outp_min > outn_max - vocm ? vocm - outp_min : outn_max - vocm);

        // OTA, held while off
        if (on) begin
            raw_p = vocm + u / 2;
            raw_n = vocm - u / 2;
            for (int attempt = 0; attempt < 4; attempt++) begin
                clip_p  = raw_p > outp_max || raw_p < outp_min;
                clip_n  = raw_n > outn_max || raw_n < outn_min;
                level_p = !clip_p ? vocm : (raw_p > outp_max ? outp_max : outp_min);
                level_n = !clip_n ? vocm : (raw_n > outn_max ? outn_max : outn_min);
                gain_p  = clip_p ? 0.0 : 0.5;
                gain_n  = clip_n ? 0.0 : -0.5;

                // vsp - vsn = offset + loop u
                offset = ap - an + (bp_outp - bn_outp) * level_p + (bp_outn - bn_outn) * level_n;
                loop   = (bp_outp - bn_outp) * gain_p + (bp_outn - bn_outn) * gain_n;
                u_next = (tau / DT * u + a0 * (offset - vos + vnoise)) / (tau / DT + 1.0 - a0 * loop);
                if (u_next > u_max) u_next = u_max;
                if (u_next < u_min) u_next = u_min;

                raw_p = vocm + u_next / 2;
                raw_n = vocm - u_next / 2;
                if ((raw_p > outp_max || raw_p < outp_min) == clip_p
                    && (raw_n > outn_max || raw_n < outn_min) == clip_n) break;
            end
            clip_p = raw_p > outp_max || raw_p < outp_min;
            clip_n = raw_n > outn_max || raw_n < outn_min;
            u      = u_next;
            outp   = raw_p > outp_max ? outp_max : (raw_p < outp_min ? outp_min : raw_p);
            outn   = raw_n > outn_max ? outn_max : (raw_n < outn_min ? outn_min : raw_n);
        end

        // charges from the new node voltages
        vsp = ap + bp_outn * outn + bp_outp * outp;
        vsn = an + bn_outp * outp + bn_outn * outn;
        qp  = ct_p * vsp - cin_p * elp - cfr_p * outn - cx_p * outp;
        qn  = ct_n * vsn - cin_n * eln - cfr_n * outp - cx_n * outn;
        clipped = clip_p || clip_n;
    endtask

    // ========================================================================
    // Time steps
    // ========================================================================

    // The chip starts off with the electrodes long connected: summing nodes
    // and outputs at 0 V. The charges are formed at the first step, from
    // the electrodes of that moment, so that no step reads an input before
    // the testbench has driven it.
    initial begin
        load();
        start_noise();
        outp = 0.0;
        outn = 0.0;
        vsp = 0.0;
        vsn = 0.0;
        u = 0.0;
        on = 0;
        restore = 1;
        clipped = 0;
        clip_p = 0;
        clip_n = 0;
        time_on = 0.0;
        started = 0;
        read_valid = '{0, 0};
        forever begin
            #(STEP_NS);
            if (!started) begin
                qp = -cin_p * elp;
                qn = -cin_n * eln;
                started = 1;
            end
            supervise($realtime * 1e-9);
            next_noise();
            advance();
        end
    end

endmodule
