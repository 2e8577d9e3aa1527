// Argel: reset test of the trim search (Icarus).
//
// Every input is unknown (x) while rst_n is low, and known once it is released. The outputs
// (trim, busy, done: 30 bits) must be known at every instant from the first assertion of rst_n
// on: checked on every change, and every 500 ps besides. Sequence:
//   1. no clock yet (clk unknown), rst_n asserted alone: the asynchronous clear must act
//      without a clock edge; then the clock runs for six conversions, still in reset
//   2. released between edges; a search starts on a small behavioural converter (thresholds
//      3 mV above ideal at code 0, 8 mV a code, a positive code lowering them)
//   3. 600 conversions into the search (its third pass), rst_n pulses low for 1 ns between
//      two edges, inputs unknown meanwhile: the outputs must return to their reset values at
//      once (trim 0, busy 0, done 0), with no clock edge in the pulse
//   4. a search from that reset runs to done and must return code 0 on all seven comparators
// Prints
//   reset_unknowns N       output bits seen unknown after the first assertion (any instant)
//   reset_value_errors N   outputs not at their reset value while in reset, a search that does
//                          not finish within its limit, or codes other than expected
`timescale 1ps/1ps
module logic_reset;
    localparam int LIMIT = 4096 + 64;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [7:0]  stair;
    logic [6:0]  therm;
    wire  [27:0] trim;
    wire         busy, done;

    trim_search dut (.clk(clk), .rst_n(rst_n), .start(start), .stair(stair), .therm(therm),
                     .trim(trim), .busy(busy), .done(done));

    logic [29:0] bad = '0;        // output bits seen unknown
    logic        armed = 1'b0;    // from the first assertion of rst_n
    integer      value_errors = 0;
    logic        inputs_known = 1'b0;
    logic        clock_on = 1'b0;

    // unknown outputs: on every change, and every 500 ps besides
    wire [29:0] outs = {done, busy, trim};
    always @(outs) if (armed) look();
    task automatic look;
        integer i;
        if ($isunknown(outs))
            for (i = 0; i < 30; i = i + 1)
                if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad[i] = 1'b1;
    endtask
    always #500 if (armed) look();

    // reset values, checked at an instant in reset
    task automatic in_reset(input string when);
        if (trim !== 28'h0 || busy !== 1'b0 || done !== 1'b0) begin
            value_errors = value_errors + 1;
            $display("# reset test: %s: trim %h busy %b done %b (reset values 0)", when, trim, busy, done);
        end
    endtask

    // The clock: unknown until clock_on, then 200 MHz.
    initial begin
        clk = 1'bx;
        wait (clock_on);
        clk = 1'b0;
        forever #2500 clk = ~clk;
    end

    // The converter's behaviour, one conversion of latency: THERM of the conversion that started
    // at the previous edge. Step i at -200 + (i + 0.5) * 1.5625 mV; threshold of comparator k at
    // code C: (k - 3) * 50 + 3 - 8 C mV, nearest code 0 for every k.
    logic [7:0] idx = 8'd0;       // the staircase index of the next conversion
    always @(negedge clk) if (clock_on) idx <= idx + 8'd1;
    always @(*) stair = inputs_known ? idx : 8'bx;
    logic [6:0] decided = '0;
    always @(posedge clk) begin : convert
        integer k;
        real v;
        v = -200.0 + (idx + 0.5) * 1.5625;
        for (k = 0; k < 7; k = k + 1)
            decided[k] <= v > ((k - 3) * 50.0 + 3.0 - 8.0 * $signed(trim[4*k+3 -: 4]));
    end
    always @(*) therm = inputs_known ? decided : 7'bx;

    integer n;
    initial begin
        rst_n = 1'bx;
        start = 1'bx;
        #1000;
        // 1. asserted with no clock
        rst_n = 1'b0;
        #1 armed = 1'b1;
        look();
        in_reset("asserted, no clock yet");
        #2000;
        clock_on = 1'b1;
        repeat (6) @(posedge clk);
        #1200 in_reset("six clock edges in reset");
        // 2. release between edges, inputs known from here
        @(negedge clk);
        #700;
        inputs_known = 1'b1;
        start = 1'b0;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        // 3. 600 conversions in, a 1 ns pulse on rst_n between edges, inputs unknown meanwhile
        repeat (600) @(posedge clk);
        if (busy !== 1'b1) begin
            value_errors = value_errors + 1;
            $display("# reset test: busy %b 600 conversions into a search", busy);
        end
        #1300;
        inputs_known = 1'b0;
        start = 1'bx;
        rst_n = 1'b0;
        #1 in_reset("1 ps after an assertion mid-search");
        #999;
        in_reset("end of a 1 ns pulse");
        rst_n = 1'b1;
        inputs_known = 1'b1;
        start = 1'b0;
        // 4. a whole search from this reset
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        n = 0;
        while (done !== 1'b1 && n <= LIMIT) begin
            @(posedge clk);
            n = n + 1;
        end
        #1;
        if (done !== 1'b1) begin
            value_errors = value_errors + 1;
            $display("# reset test: no done within %0d conversions after the reset", LIMIT);
        end else if (trim !== 28'h0) begin
            value_errors = value_errors + 1;
            $display("# reset test: codes %h after the search (expected all 0)", trim);
        end
        repeat (4) @(posedge clk);
        look();
        if (bad != 30'b0) $display("# reset test: unknown output bits %b ({done, busy, trim})", bad);
        $display("reset_unknowns %0d", $countones(bad));
        $display("reset_value_errors %0d", value_errors);
        $finish(0);
    end
endmodule
