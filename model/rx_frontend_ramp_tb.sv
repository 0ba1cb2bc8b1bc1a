// slow light ramp from dark to 36 uA through the habrix model
// params.svh is written by scripts/model.tcl beside the model bench's run

`timescale 1ps/1ps
`include "params.svh"

module rx_frontend_ramp_tb;

    localparam real RAMP = 1e-6;
    localparam real DARK = 50e-6;
    localparam real RISE = 1e-3;
    localparam real HOLD = 100e-6;
    localparam real LIGHT = 36e-6;

    real iin = 0.0, ibias = 0.0, vdd = 0.0, vss = 0.0;
    real outp, outn;
    logic g1 = `RX_G1;
    logic g0 = `RX_G0;
    integer record;

    // a 1 ns step keeps the loops exact and smooths only the signal path, which a ramp does not excite
    rx_frontend #(`RX_PARAMETERS, .STEP(1e-9)) dut (
        .iin(iin), .ibias(ibias), .g1(g1), .g0(g0),
        .outp(outp), .outn(outn), .vdd(vdd), .vss(vss));

    always #1000 begin : stimulus
        real now;
        now = $realtime * 1e-12;
        vdd = `RX_VDD * (now < RAMP ? now / RAMP : 1.0);
        ibias = 20e-6 * (now < RAMP ? now / RAMP : 1.0);
        if (now < DARK)
            iin = 0.0;
        else if (now < DARK + RISE)
            iin = LIGHT * (now - DARK) / RISE;
        else
            iin = LIGHT;
    end

    initial begin
        record = $fopen("model_ramp.dat", "w");
        if (record == 0)
            $fatal(1, "rx_frontend_ramp_tb: cannot write the record");
    end

    always #100000
        $fdisplay(record, "%.6e %.6e %.9e %.6e %.6e", $realtime * 1e-12, iin, outp - outn,
                  dut.return_out, vdd - dut.offset_across);

    initial begin
        #((DARK + RISE + HOLD) * 1e12);
        $fclose(record);
        $finish;
    end

endmodule
