// ----------------------------------------------------------------------------
// radsil_gain_tb.sv  100 Hz gain of the Radsil model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module radsil_gain_tb;

    localparam real DT        = 5e-6;
    localparam real PI        = 3.14159265358979323846;
    localparam real FREQUENCY = 100.0;
    localparam real AMPLITUDE = 0.5e-3;
    localparam real SETTLE    = 0.1;
    localparam int  PERIODS   = 10;

    real  elp, eln, vocm, vdd, outp, outn;
    logic en;

    radsil #(.DT(DT), .NOISE(0)) dut (
        .elp(elp), .eln(eln), .vocm(vocm), .vdd(vdd), .en(en), .outp(outp), .outn(outn));

    // differential sine on 200 mV of electrode DC
    function automatic real signal(input real time_s);
        return AMPLITUDE * $sin(2.0 * PI * FREQUENCY * time_s);
    endfunction

    real    out_sin, out_cos, in_sin, in_cos, time_s, angle, out_diff, in_diff;
    longint step, first, last;

    // Inputs change half a step before the model's step and outputs are read
    // half a step after it, so the order of processes at one time never matters.
    initial begin
        vdd  = 1.8;
        vocm = 0.7;
        en   = 1;
        elp  = 1.0;
        eln  = 0.8;
        out_sin = 0.0;
        out_cos = 0.0;
        in_sin  = 0.0;
        in_cos  = 0.0;
        first = longint'(SETTLE / DT);
        last  = first + longint'(PERIODS / FREQUENCY / DT);

        #(DT * 1e9 / 2);
        for (step = 1; step <= last; step++) begin
            time_s = step * DT;
            elp = 1.0 + signal(time_s) / 2;
            eln = 0.8 - signal(time_s) / 2;
            #(DT * 1e9);
            if (step > first) begin
                angle    = 2.0 * PI * FREQUENCY * time_s;
                out_diff = outp - outn;
                in_diff  = elp - eln;
                out_sin += out_diff * $sin(angle);
                out_cos += out_diff * $cos(angle);
                in_sin  += in_diff * $sin(angle);
                in_cos  += in_diff * $cos(angle);
            end
        end
        $display("gain_db = %.6f", 20.0 * $log10($sqrt(out_sin ** 2 + out_cos ** 2)
                                            / $sqrt(in_sin ** 2 + in_cos ** 2)));
        $finish(0);
    end

endmodule
