// ----------------------------------------------------------------------------
// radsil_restore_tb.sv  Radsil model recovery from a step by an EN pulse
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Stimulus and measurement of the restore bench of the transistors. That deck
// starts from its operating point, and the model from its power-up state;
// the EN pulse at 3 ms restarts the hold in both, so they agree from there.
// The pins are driven without the 10 kohm of the electrodes (with CIN a pole
// near 400 kHz), and EN is high while its source is above half the supply.
module radsil_restore_tb;

    parameter real DT = 1e-6;

    localparam real PI        = 3.14159265358979323846;
    localparam real FREQUENCY = 100.0;
    localparam real STOP      = 70e-3;
    localparam real FROM      = 50e-3;

    real  elp, eln, vocm, vdd, outp, outn;
    logic en;
    real  supply;

    radsil #(.DT(DT), .NOISE(0)) dut (
        .elp(elp), .eln(eln), .vocm(vocm), .vdd(vdd), .en(en), .outp(outp), .outn(outn));

    // ========================================================================
    // Stimulus
    // ========================================================================

    // piecewise-linear source through its points
    function automatic real ramp(input real time_s, input real t0, input real v0, input real t1, input real v1);
        if (time_s <= t0) return v0;
        if (time_s >= t1) return v1;
        return v0 + (v1 - v0) * (time_s - t0) / (t1 - t0);
    endfunction

    // EN low for 10 us at 3 ms, after the step has clipped the outputs
    function automatic real enable(input real time_s);
        if (time_s < 3.005e-3) return ramp(time_s, 3e-3, supply, 3.00001e-3, 0.0);
        return ramp(time_s, 3.01e-3, 0.0, 3.01001e-3, supply);
    endfunction

    // 200 mV differential step at 1 ms on 200 mV of DC, and a 2 mV
    // peak-to-peak differential sine at 100 Hz from 40 ms
    function automatic real sine(input real time_s);
        return time_s < 40e-3 ? 0.0 : 0.5e-3 * $sin(2.0 * PI * FREQUENCY * (time_s - 40e-3));
    endfunction

    function automatic real source_p(input real time_s);
        return ramp(time_s, 1e-3, 0.0, 1.00001e-3, 0.1) + 1.0 + sine(time_s);
    endfunction

    function automatic real source_n(input real time_s);
        return ramp(time_s, 1e-3, 0.0, 1.00001e-3, -0.1) + 0.8 - sine(time_s);
    endfunction

    // ========================================================================
    // Measurement
    // ========================================================================

    // over the last two periods, long after the hold
    real    out_sin, out_cos, in_sin, in_cos, out_sum, angle, out_diff, in_diff, time_s;
    real    gain_db, vos_out_mv;
    longint step, last, count;

    initial begin
        supply = 1.8;
        if ($value$plusargs("vdd=%g", supply)) ;
        vdd  = supply;
        vocm = 0.7;
        out_sin = 0.0;
        out_cos = 0.0;
        in_sin  = 0.0;
        in_cos  = 0.0;
        out_sum = 0.0;
        count   = 0;
        last    = longint'(STOP / DT);

        // inputs of a step set half a step before it, outputs read half a
        // step after it
        #(DT * 1e9 / 2);
        for (step = 1; step <= last; step++) begin
            time_s = step * DT;
            elp = source_p(time_s);
            eln = source_n(time_s);
            en  = enable(time_s) > supply / 2;
            #(DT * 1e9);
            if (time_s > FROM + DT / 2) begin
                angle    = 2.0 * PI * FREQUENCY * time_s;
                out_diff = outp - outn;
                in_diff  = elp - eln;
                out_sin += out_diff * $sin(angle);
                out_cos += out_diff * $cos(angle);
                in_sin  += in_diff * $sin(angle);
                in_cos  += in_diff * $cos(angle);
                out_sum += out_diff;
                count++;
            end
        end

        gain_db    = 20.0 * $log10($sqrt(out_sin ** 2 + out_cos ** 2) / $sqrt(in_sin ** 2 + in_cos ** 2));
        vos_out_mv = (out_sum / count < 0 ? -out_sum : out_sum) / count * 1000;
        $display("gain_db = %.6f", gain_db);
        $display("vos_out_mv = %.6f", vos_out_mv);
        $finish(0);
    end

endmodule
