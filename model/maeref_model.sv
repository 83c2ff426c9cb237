`timescale 1ns / 1ps

module maeref_model (
    input  real        vdda,
    input  real        temp_c,
    input  logic       en,
    input  logic [3:0] trim,
    output real        vref
);

    `include "maeref_model_params.svh"

    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN = 273.15;
    localparam real T0_C = 27.0;
    localparam real LN8 = 2.0794415416798357;

    // VREF = VBE3 + (R_below / R1) * (dVBE - Vos), where the offset Vos is V(leg_a) - V(leg_b)
    function automatic real level(input real supply, input real celsius, input logic [3:0] code);
        real kelvin, t0, vt, delta_t, dvbe, vbe3, ratio, offset;
        logic [3:0] tap;
        kelvin = celsius + KELVIN;
        t0 = T0_C + KELVIN;
        vt = BOLTZMANN_OVER_Q * kelvin;
        delta_t = celsius - T0_C;

        vbe3 = VG0 - (VG0 - VBE0) * kelvin / t0 - ETA_M * vt * $ln(kelvin / t0);
        dvbe = (DVBE_N + DVBE_N_TC * delta_t) * vt * LN8;
        offset = VOS + VOS_TC * delta_t;

        tap = code ^ 4'b1000;
        ratio = RATIO_TAP0 + RATIO_STEP * real'(tap);

        return vbe3 + ratio * (dvbe - offset) + LINE_SLOPE * (supply - VDDA_REF);
    endfunction

    logic powered;
    logic started;
    realtime powered_at;

    initial begin
        started = 1'b0;
        powered_at = 0.0;
    end

    assign powered = en === 1'b1 && vdda >= VDDA_START;

    always @(posedge powered)
        powered_at <= $realtime;

    always @(negedge powered)
        started <= 1'b0;

    // start-up timer; a new rise while it waits moves the due time, so the loop reads it again
    // the wait is at least 1 ps, so powered_at is up to date when it is compared
    always begin
        wait (powered && !started);
        #(max_real(powered_at + STARTUP_NS - $realtime, 1.0e-3));
        if (powered && $realtime >= powered_at + STARTUP_NS - 1.0e-3)
            started = 1'b1;
    end

    always @* begin
        if (started && powered && !$isunknown(trim))
            vref = level(vdda, temp_c, trim);
        else
            vref = 0.0;
    end

    function automatic real max_real(input real a, input real b);
        return a > b ? a : b;
    endfunction

endmodule
