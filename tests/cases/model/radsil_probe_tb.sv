// ----------------------------------------------------------------------------
// radsil_probe_tb.sv  Radsil model under stimulus set by plusargs
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module radsil_probe_tb;

    parameter real DT = 1e-6;

    localparam real PI = 3.14159265358979323846;

    real  elp, eln, vocm, vdd, outp, outn;
    logic en;

    radsil #(.DT(DT)) dut (
        .elp(elp), .eln(eln), .vocm(vocm), .vdd(vdd), .en(en), .outp(outp), .outn(outn));

    // ========================================================================
    // Stimulus
    // ========================================================================

    real stop, sine_vpp, sine_hz, step, step_at, en_from, en_low_at, en_low_for;
    real dip_at, dip_for, dip_to, supply;
    longint every;
    string out;

    task automatic option(input string name, inout real value);
        string pattern;
        pattern = {name, "=%g"};
        if ($value$plusargs(pattern, value)) ;
    endtask

    function automatic real differential(input real time_s);
        return sine_vpp / 2 * $sin(2.0 * PI * sine_hz * time_s) + (time_s >= step_at ? step : 0.0);
    endfunction

    // ========================================================================
    // Record
    // ========================================================================

    integer handle;
    longint index, last;
    real    time_s;

    initial begin
        stop = 0.1;
        sine_vpp = 0.0;
        sine_hz = 100.0;
        step = 0.0;
        step_at = 1e9;
        en_from = 0.0;
        en_low_at = 1e9;
        en_low_for = 0.0;
        dip_at = 1e9;
        dip_for = 0.0;
        dip_to = 1.0;
        supply = 1.8;
        every = 1;
        out = "probe.txt";
        option("stop", stop);
        option("sine_vpp", sine_vpp);
        option("sine_hz", sine_hz);
        option("step", step);
        option("step_at", step_at);
        option("en_from", en_from);
        option("en_low_at", en_low_at);
        option("en_low_for", en_low_for);
        option("dip_at", dip_at);
        option("dip_for", dip_for);
        option("dip_to", dip_to);
        option("supply", supply);
        if ($value$plusargs("every=%d", every)) ;
        if ($value$plusargs("out=%s", out)) ;

        handle = $fopen(out, "w");
        $fdisplay(handle, "time elp eln outp outn restore on clipped vnoise flicker vsp vsn");
        vocm = 0.7;
        last = longint'(stop / DT);

        // inputs of a step set half a step before it, outputs read half a
        // step after it
        #(DT * 1e9 / 2);
        for (index = 1; index <= last; index++) begin
            time_s = index * DT;
            elp = 1.0 + differential(time_s) / 2;
            eln = 0.8 - differential(time_s) / 2;
            vdd = time_s >= dip_at && time_s < dip_at + dip_for ? dip_to : supply;
            en  = time_s >= en_from && !(time_s >= en_low_at && time_s < en_low_at + en_low_for);
            #(DT * 1e9);
            if (index % every == 0)
                $fdisplay(handle, "%.9e %.12e %.12e %.12e %.12e %0d %0d %0d %.12e %.12e %.12e %.12e",
                          time_s, elp, eln, outp, outn, dut.restore, dut.on, dut.clipped,
                          dut.vnoise, dut.flicker, dut.vsp, dut.vsn);
        end
        $fclose(handle);
        $finish(0);
    end

endmodule
