// Argel: the tester around the real-number model for the `flash` bench (after the trim search).
//
// The model (argel_model.sv), with its parameter file (+argel_params=FILE) and the trim codes that
// the search picked (+trim=HEX, 28 bits, comparator k at bits 4k+3..4k), converts one of two
// inputs at 200 MS/s (CLK 5 ns, 50 % duty; conversion n starts at the rising edge at (n + 1) 5 ns):
//   +mode=ramp  a DC staircase: conversion n at +ramp_from_uv + n * +ramp_step_uv (microvolts),
//               +ramp_steps conversions; the transitions are read off it to half a step;
//   +mode=sine  the 19 MHz test: vin(t) = A sin(2 pi f_in (t - t0)), t0 the first conversion's
//               edge, A = 0.1888 V (-0.5 dBFS of +-200 mV), f_in = 389/4096 * 200 MHz, 4096
//               conversions (coherent: 389 whole cycles).
// Each conversion's THERM and CODE are read at the next rising edge, before the model answers it
// (one conversion of latency), and written to +out=FILE, a line a conversion:
//   n  vin_uV  THERM6..THERM0 (binary)  CODE
// where vin_uV is the input at the conversion's clock edge. The sine's input moves in 1 ps steps
// from 0.3 ns before each rising edge to 0.3 ns after it, where every comparator samples (the
// tester stops on an aperture outside that window; the model reads a negative aperture's input
// from its record of vin's changes); at a decision instant it is at most 1 ps old: 0.03 mV at the
// sine's steepest (23 mV/ns).
`timescale 1ps/1fs
module model_run;
    localparam real PERIOD_PS = 5000.0;
    localparam real WINDOW_PS = 300.0;
    localparam real AMP_V = 0.1888;
    localparam integer N_SINE = 4096, CYCLES = 389;
    localparam real PI = 3.14159265358979323846;

    real vin = 0.0;
    reg clk = 1'b0;
    reg [27:0] trim;
    wire [6:0] therm;
    wire [2:0] code;
    argel_model dut (.vin(vin), .clk(clk), .trim(trim), .therm(therm), .code(code));

    string mode, out;
    integer fd, n, k, j, steps, from_uv, step_uv;
    real v_edge, t0;

    function real sine_at(input real t_ps);
        sine_at = AMP_V * $sin(2.0 * PI * CYCLES * (t_ps - t0) / (N_SINE * PERIOD_PS));
    endfunction

    initial begin
        if (!$value$plusargs("trim=%h", trim)) $fatal(1, "model_run: no +trim=HEX");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_run: no +mode=ramp|sine");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_run: no +out=FILE");
        if (mode == "ramp") begin
            if (!$value$plusargs("ramp_from_uv=%d", from_uv) || !$value$plusargs("ramp_step_uv=%d", step_uv)
                || !$value$plusargs("ramp_steps=%d", steps) || steps < 1)
                $fatal(1, "model_run: a ramp needs +ramp_from_uv, +ramp_step_uv and +ramp_steps");
        end else if (mode == "sine") steps = N_SINE;
        else $fatal(1, "model_run: unknown mode '%s'", mode);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "model_run: cannot write %s", out);
        t0 = PERIOD_PS;
        #(PERIOD_PS / 2);
        for (k = 0; k < 7; k = k + 1)    // the model has read its parameters at time 0
            if (dut.ta[k] >= WINDOW_PS || dut.ta[k] <= -WINDOW_PS) 
                $fatal(1, "model_run: comparator %0d: aperture %f ps outside the fine window", k, dut.ta[k]);
        for (n = 0; n <= steps; n = n + 1) begin
            // half a period before conversion n's edge (CLK low): a ramp's new level settles
            if (mode == "ramp" && n < steps) vin = (from_uv + n * step_uv) * 1.0e-6;
            #(PERIOD_PS / 2 - WINDOW_PS);
            if (mode == "sine")
                for (j = -WINDOW_PS; j < 0; j = j + 1) begin
                    vin = sine_at((n + 1) * PERIOD_PS + j);
                    #1;
                end
            else #(WINDOW_PS);
            // the rising edge of conversion n: conversion n - 1's result first
            if (n > 0) $fwrite(fd, "%0d %0d %b %0d\n", n - 1, $rtoi($floor(v_edge * 1.0e6 + 0.5)), therm, code);
            if (n < steps) begin
                if (mode == "sine") vin = sine_at((n + 1) * PERIOD_PS);
                v_edge = vin;
                clk = 1'b1;
                if (mode == "sine")
                    for (j = 1; j <= WINDOW_PS; j = j + 1) #1 vin = sine_at((n + 1) * PERIOD_PS + j);
                else #(WINDOW_PS);
                #(PERIOD_PS / 2 - WINDOW_PS) clk = 1'b0;
            end
        end
        $fclose(fd);
        $finish;
    end
endmodule
