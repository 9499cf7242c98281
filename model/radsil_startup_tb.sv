// ----------------------------------------------------------------------------
// radsil_startup_tb.sv  Radsil model start-up after a supply ramp and EN
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Stimulus of the start-up bench of the transistors: the supply ramps in
// 10 us with EN high, then EN is low from 1 ms to 1.05 ms. The chip starts
// off with CIN charged to the electrodes, as the model does.
// The pins are driven without the 10 kohm of the electrodes (with CIN a pole
// near 400 kHz), and EN is high while its source is above half the supply.
module radsil_startup_tb;

    parameter real DT = 1e-6;

    localparam real STOP = 45e-3;

    real  elp, eln, vocm, vdd;
    logic en;
    /* verilator lint_off UNUSEDSIGNAL */
    real  outp, outn;
    /* verilator lint_on UNUSEDSIGNAL */
    real  supply;

    radsil #(.DT(DT), .NOISE(0)) dut (
        .elp(elp), .eln(eln), .vocm(vocm), .vdd(vdd), .en(en), .outp(outp), .outn(outn));

    function automatic real ramp(input real time_s, input real t0, input real v0, input real t1, input real v1);
        if (time_s <= t0) return v0;
        if (time_s >= t1) return v1;
        return v0 + (v1 - v0) * (time_s - t0) / (t1 - t0);
    endfunction

    function automatic real enable(input real time_s);
        if (time_s < 0.5e-3) return ramp(time_s, 0.0, 0.0, 10e-6, supply);
        if (time_s < 1.025e-3) return ramp(time_s, 1e-3, supply, 1.00001e-3, 0.0);
        return ramp(time_s, 1.05e-3, 0.0, 1.05001e-3, supply);
    endfunction

    // release of the hold: the last falling edge of the restore
    real    time_s, release_s;
    logic   restore_before;
    longint step, last;

    initial begin
        supply = 1.8;
        if ($value$plusargs("vdd=%g", supply)) ;
        vocm = 0.7;
        elp  = 1.0;
        eln  = 0.8;
        release_s = -1.0;
        restore_before = 1;
        last = longint'(STOP / DT);

        // inputs of a step set half a step before it, outputs read half a
        // step after it
        #(DT * 1e9 / 2);
        for (step = 1; step <= last; step++) begin
            time_s = step * DT;
            vdd = ramp(time_s, 0.0, 0.0, 10e-6, supply);
            en  = enable(time_s) > supply / 2;
            #(DT * 1e9);
            if (restore_before && !dut.restore) release_s = time_s;
            restore_before = dut.restore;
        end

        if (release_s < 0) $fatal(1, "radsil_startup_tb: the hold is never released");
        $display("release_ms = %.6f", release_s * 1e3);
        $finish(0);
    end

endmodule
