// Argel: the tester that runs the trim search on the converter's model.
//
// It instantiates the model (argel_model) and the search (trim_search), runs the 200 MHz clock,
// drives the staircase, pulses start after reset, waits for done and prints, for the flash bench
// and the logic bench to parse:
//   codes c0 c1 c2 c3 c4 c5 c6     the seven trim codes, signed decimals (comparator 0 first)
//   conversions N                  rising edges from the edge that saw start to the one that
//                                  raised done (the conversions the search took)
// Any failure is $fatal (non-zero exit): no done within LIMIT conversions, an unknown or moving
// code after done, busy low during the search, a model whose timing the staircase cannot serve.
//
// Plusargs: +argel_params=FILE (read by the model), +stair_start=N (the staircase's first index,
// default 0; it steps by one a conversion and wraps 255 -> 0).
//
// The staircase: step i at -200 + (i + 0.5) * 1.5625 mV. The conversion that starts at a rising
// edge sees the step set at the falling edge before it, and stair carries that step's index
// across the rising edge. The model decides at its aperture ta after the rising edge and moves
// THERM at td: so ta must fall before the next falling edge (2.5 ns), and td before the next
// rising edge (5 ns), which is checked once the model has read its parameters.
`timescale 1ps/1fs
module search_run;
    localparam real HALF  = 2500.0;        // ps, CLK 50 % duty at 200 MHz
    localparam int  LIMIT = 4096 + 64;     // conversions: the row's 4096 and some margin

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [7:0]  stair;
    real         vin;
    wire  [27:0] trim;
    wire  [6:0]  therm;
    wire  [2:0]  code;
    wire         busy, done;

    argel_model adc (.vin(vin), .clk(clk), .trim(trim), .therm(therm), .code(code));
    trim_search dut (.clk(clk), .rst_n(rst_n), .start(start), .stair(stair), .therm(therm),
                     .trim(trim), .busy(busy), .done(done));

    always #(HALF) clk = ~clk;

    function automatic real level(input logic [7:0] i);   // volts
        level = (-200.0 + (i + 0.5) * 1.5625) * 1.0e-3;
    endfunction

    // The staircase: the next conversion's step, set at every falling edge.
    integer first;
    initial begin
        if (!$value$plusargs("stair_start=%d", first)) first = 0;
        if (first < 0 || first > 255)
            $fatal(1, "search_run: +stair_start=%0d is not 0..255", first);
        stair = first[7:0];
        vin   = level(stair);
        forever begin
            @(negedge clk);
            stair = stair + 8'd1;       // wraps 255 -> 0
            vin   = level(stair);
        end
    end

    // The model's timing against the staircase's (once its parameters are read).
    initial begin : timing_check
        integer k;
        wait (adc.loaded);
        for (k = 0; k < 7; k = k + 1)
            if (adc.ta[k] >= HALF || adc.tdr[k] >= 2.0 * HALF || adc.tdf[k] >= 2.0 * HALF)
                $fatal(1, {"search_run: comparator %0d: aperture %f ps and delays %f/%f ps do not",
                           " fit a 5 ns conversion whose input moves at its falling edge"},
                       k, adc.ta[k], adc.tdr[k], adc.tdf[k]);
    end

    // Reset, start, wait for done.
    integer n, s;
    logic [27:0] held;
    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;                   // released between edges; the search synchronises it
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(posedge clk);                 // the edge S that sees start
        @(negedge clk);
        start = 1'b0;
        n = 0;
        while (!done) begin
            @(posedge clk);
            #1;                         // after the edge's updates
            n = n + 1;
            if (!done && busy !== 1'b1)
                $fatal(1, "search_run: busy is %b, %0d conversions after start", busy, n);
            if (n > LIMIT) $fatal(1, "search_run: no done within %0d conversions", LIMIT);
        end
        if ($isunknown(trim)) $fatal(1, "search_run: codes unknown at done: %b", trim);
        // the codes stay in the register for the tester to read
        held = trim;
        for (s = 0; s < 8; s = s + 1) begin
            @(posedge clk);
            #1;
            if (trim !== held || done !== 1'b1 || busy !== 1'b0)
                $fatal(1, "search_run: codes, done or busy moved after done (%h, %b, %b)",
                       trim, done, busy);
        end
        $display("codes %0d %0d %0d %0d %0d %0d %0d",
                 $signed(trim[3:0]), $signed(trim[7:4]), $signed(trim[11:8]), $signed(trim[15:12]),
                 $signed(trim[19:16]), $signed(trim[23:20]), $signed(trim[27:24]));
        $display("conversions %0d", n);
        $finish(0);
    end
endmodule
