// ----------------------------------------------------------------------------
// radsil_overload_tb.sv  Radsil model 20 s recovery from a 200 mV step
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Stimulus of the overload sweep of the transistors, recorded in the columns
// of its wrdata file so that scripts/overload.py reads either. The restore
// column stands for the restore line of the pseudo-resistor block, at the
// supply while the restore is on and at 0 V otherwise.
// The pins are driven without the 10 kohm of the electrodes (with CIN a pole
// near 400 kHz), and EN is high while its source is above half the supply.
module radsil_overload_tb;

    parameter real DT = 1e-6;

    localparam real PI     = 3.14159265358979323846;
    localparam real TSTEP  = 1.0;
    localparam real TPULSE = 1.105;
    localparam real TSTOP  = 20.0;
    localparam real EVERY  = 100e-6;

    real  elp, eln, vocm, vdd, outp, outn;
    logic en;
    real  supply;
    int   pulse;

    radsil #(.DT(DT), .NOISE(0)) dut (
        .elp(elp), .eln(eln), .vocm(vocm), .vdd(vdd), .en(en), .outp(outp), .outn(outn));

    // ========================================================================
    // Stimulus
    // ========================================================================

    function automatic real ramp(input real time_s, input real t0, input real v0, input real t1, input real v1);
        if (time_s <= t0) return v0;
        if (time_s >= t1) return v1;
        return v0 + (v1 - v0) * (time_s - t0) / (t1 - t0);
    endfunction

    // supply ramp in 10 us with EN following it; pulse=1 adds 10 ms of EN low
    function automatic real enable(input real time_s);
        real low;
        low = supply * (1 - pulse);
        if (time_s < TPULSE) return ramp(time_s, 0.0, 0.0, 10e-6, supply);
        if (time_s < TPULSE + 5e-3) return ramp(time_s, TPULSE, supply, TPULSE + 10e-6, low);
        return ramp(time_s, TPULSE + 10e-3, low, TPULSE + 10.01e-3, supply);
    endfunction

    // 200 mV differential step on 200 mV of DC, and a 1 mV peak-to-peak
    // differential sine at 100 Hz through the whole run
    function automatic real source_p(input real time_s);
        return ramp(time_s, TSTEP, 0.0, TSTEP + 10e-6, 0.1) + 1.0 + 0.25e-3 * $sin(2.0 * PI * 100.0 * time_s);
    endfunction

    function automatic real source_n(input real time_s);
        return ramp(time_s, TSTEP, 0.0, TSTEP + 10e-6, -0.1) + 0.8 - 0.25e-3 * $sin(2.0 * PI * 100.0 * time_s);
    endfunction

    // ========================================================================
    // Record
    // ========================================================================

    integer handle;
    real    time_s;
    longint step, last, every;

    initial begin
        supply = 1.8;
        pulse  = 0;
        if ($value$plusargs("vdd=%g", supply)) ;
        if ($value$plusargs("pulse=%d", pulse) && pulse != 0 && pulse != 1)
            $fatal(1, "radsil_overload_tb: +pulse must be 0 or 1");
        vocm  = 0.7;
        last  = longint'(TSTOP / DT);
        every = longint'(EVERY / DT);

        handle = $fopen("overload.txt", "w");
        if (handle == 0) $fatal(1, "radsil_overload_tb: cannot write overload.txt");
        $fdisplay(handle, "time v(outp) v(outn) v(srcp) v(srcn) v(xdut.xloop.xpr.rst)");

        // inputs of a step set half a step before it, outputs read half a
        // step after it; the first row is the state at time 0
        #(DT * 1e9 / 2);
        $fdisplay(handle, "%.10e %.10e %.10e %.10e %.10e %.10e",
                  0.0, outp, outn, source_p(0.0), source_n(0.0), 0.0);
        for (step = 1; step <= last; step++) begin
            time_s = step * DT;
            vdd = ramp(time_s, 0.0, 0.0, 10e-6, supply);
            en  = enable(time_s) > supply / 2;
            elp = source_p(time_s);
            eln = source_n(time_s);
            #(DT * 1e9);
            if (step % every == 0)
                $fdisplay(handle, "%.10e %.10e %.10e %.10e %.10e %.10e",
                          time_s, outp, outn, elp, eln, dut.restore ? vdd : 0.0);
        end
        $fclose(handle);
        $finish(0);
    end

endmodule
