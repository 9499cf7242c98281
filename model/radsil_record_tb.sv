// ----------------------------------------------------------------------------
// radsil_record_tb.sv  ten-second ECG-like record of the Radsil model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module radsil_record_tb;

    parameter real DT = 1e-6;

    localparam real PI       = 3.14159265358979323846;
    localparam real STOP     = 10.0;
    localparam real ROW      = 1e-3;
    localparam real STEP_AT  = 2.0;
    localparam real STEP     = 0.2;
    localparam real PULSE_AT = 6.0;
    localparam real PULSE    = 10e-3;
    localparam real AFTER    = 7.0;
    localparam real ASIDE    = 60e-3;
    localparam real WINDOW   = 1e-3;
    localparam int  BEATS    = 16;

    real  elp, eln, vocm, vdd, outp, outn;
    logic en;

    radsil #(.DT(DT)) dut (
        .elp(elp), .eln(eln), .vocm(vocm), .vdd(vdd), .en(en), .outp(outp), .outn(outn));

    // ========================================================================
    // ECG-like signal
    // ========================================================================

    // beats at R times drawn from a seeded splitmix64, RR from 750 ms to
    // 1000 ms in whole milliseconds, so every R peak falls on a row
    longint unsigned state;
    real beat[BEATS];
    int  beats;

    function automatic real uniform();
        longint unsigned mixed;
        state = state + 64'h9E3779B97F4A7C15;
        mixed = state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return real'(mixed >> 11) * (2.0 ** -53);
    endfunction

    function automatic real wave(input real time_s, input real centre, input real width, input real peak);
        real x;
        x = (time_s - centre) / width;
        return x > 6.0 || x < -6.0 ? 0.0 : peak * $exp(-x * x / 2);
    endfunction

    // P, Q, R, S and T waves about one R time (V)
    function automatic real heartbeat(input real time_s, input real r_time);
        return wave(time_s, r_time - 0.160, 0.025, 0.15e-3)
             + wave(time_s, r_time - 0.030, 0.008, -0.10e-3)
             + wave(time_s, r_time,         0.010, 1.00e-3)
             + wave(time_s, r_time + 0.030, 0.008, -0.25e-3)
             + wave(time_s, r_time + 0.280, 0.045, 0.30e-3);
    endfunction

    // differential signal: beats and a slow baseline (V)
    int next_beat;

    function automatic real signal(input real time_s);
        real sum;
        while (next_beat < beats - 1 && beat[next_beat] < time_s - 0.5) next_beat++;
        sum = 0.5e-3 * $sin(2.0 * PI * 0.3 * time_s);
        for (int index = next_beat; index < beats && beat[index] < time_s + 0.5; index++)
            sum += heartbeat(time_s, beat[index]);
        return sum;
    endfunction

    // electrode DC, the step and 50 Hz common mode of 20 mV
    function automatic real common(input real time_s);
        return 20e-3 * $sin(2.0 * PI * 50.0 * time_s);
    endfunction

    function automatic real stepped(input real time_s);
        return time_s >= STEP_AT ? STEP / 2 : 0.0;
    endfunction

    // ========================================================================
    // Figures
    // ========================================================================

    // back_in_range_s  time from the step to the first step after which
    //                  neither output is clipped, up to the EN pulse
    // gain_after       R-wave height of OUTP - OUTN over that of the signal,
    //                  mean over the beats from 7 s to the end. A height is
    //                  the mean over 2 ms about the R time less the means
    //                  over 2 ms 60 ms either side, so offset, baseline and
    //                  most of the noise drop out.
    // vos_after_mv     mean of OUTP - OUTN from 7 s to the end, less
    //                  gain_after times the mean of the signal there
    real window_out[BEATS][3], window_signal[BEATS][3];

    // windows 60 ms before, at and after each R time
    task automatic gather(input real time_s, input real out_diff, input real in_diff);
        real centre;
        for (int index = next_beat; index < beats && beat[index] < time_s + ASIDE + WINDOW; index++)
            for (int side = 0; side < 3; side++) begin
                centre = beat[index] + (side - 1) * ASIDE;
                if (time_s > centre - WINDOW && time_s <= centre + WINDOW) begin
                    window_out[index][side] += out_diff;
                    window_signal[index][side] += in_diff;
                end
            end
    endtask

    // ========================================================================
    // Record
    // ========================================================================

    integer handle;
    longint step, last, every;
    real    time_s, differential, last_clipped, gain_sum, out_sum, signal_sum, draw;
    longint averaged;
    int     counted, seed;

    initial begin
        seed = 1;
        if ($value$plusargs("beat_seed=%d", seed)) ;
        state = longint'(seed);
        beat[0] = 0.4;
        for (beats = 1; beats < BEATS && beat[beats - 1] < STOP + 0.5; beats++) begin
            draw = uniform();
            beat[beats] = beat[beats - 1] + (750 + $rtoi(251.0 * draw)) * 1e-3;
        end
        next_beat = 0;

        vdd  = 1.8;
        vocm = 0.7;
        en   = 1;
        last = longint'(STOP / DT);
        every = longint'(ROW / DT);
        last_clipped = STEP_AT;

        handle = $fopen("record.txt", "w");
        if (handle == 0) $fatal(1, "radsil_record_tb: cannot write record.txt");
        $fdisplay(handle, "time elp eln outp outn en restore");

        // inputs of a step set half a step before it, outputs read half a
        // step after it; the first row is the state at time 0
        #(DT * 1e9 / 2);
        differential = signal(0.0);
        $fdisplay(handle, "%.6f %.9e %.9e %.9e %.9e %0d %0d", 0.0, 1.0 + differential / 2,
                  0.8 - differential / 2, outp, outn, 1, 1);
        for (int index = 0; index < BEATS; index++)
            for (int side = 0; side < 3; side++) begin
                window_out[index][side] = 0.0;
                window_signal[index][side] = 0.0;
            end
        out_sum = 0.0;
        signal_sum = 0.0;
        averaged = 0;

        for (step = 1; step <= last; step++) begin
            time_s = step * DT;
            differential = signal(time_s);
            elp = 1.0 + common(time_s) + stepped(time_s) + differential / 2;
            eln = 0.8 + common(time_s) - stepped(time_s) - differential / 2;
            en  = !(time_s >= PULSE_AT && time_s < PULSE_AT + PULSE);
            #(DT * 1e9);
            if (dut.clipped && time_s >= STEP_AT && time_s < PULSE_AT) last_clipped = time_s + DT;
            if (time_s > AFTER) begin
                gather(time_s, outp - outn, differential);
                out_sum += outp - outn;
                signal_sum += differential;
                averaged++;
            end
            if (step % every == 0)
                $fdisplay(handle, "%.6f %.9e %.9e %.9e %.9e %0d %0d", time_s, elp, eln, outp, outn,
                          en, dut.restore);
        end
        $fclose(handle);

        // beats whose three windows lie wholly after 7 s
        gain_sum = 0.0;
        counted = 0;
        for (int index = 0; index < beats; index++) begin
            if (beat[index] - ASIDE - WINDOW >= AFTER && beat[index] + ASIDE + WINDOW <= STOP) begin
                gain_sum += (window_out[index][1] - (window_out[index][0] + window_out[index][2]) / 2)
                          / (window_signal[index][1] - (window_signal[index][0] + window_signal[index][2]) / 2);
                counted++;
            end
        end
        if (counted == 0) $fatal(1, "radsil_record_tb: no beat after %g s", AFTER);

        $display("back_in_range_s = %.6f", last_clipped - STEP_AT);
        $display("gain_after = %.6f", gain_sum / counted);
        $display("vos_after_mv = %.6f", (out_sum - gain_sum / counted * signal_sum) / averaged * 1e3);
        $display("beats_after = %0d", counted);
        $finish(0);
    end

endmodule
