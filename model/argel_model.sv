// Argel: real-number model of the macro (3-bit flash ADC, seven trimmed StrongARM comparators).
//
// Ports as the macro's, with the differential input as one real:
//   vin     VINP - VINN in volts
//   clk     CLK; every rising edge starts a conversion
//   trim    TRIMk_3..TRIMk_0 of comparator k at trim[4k+3:4k], a two's-complement code C in -8..7;
//           a positive code lowers the threshold
//   therm   THERM6..THERM0; therm[k] is comparator k's decision, held by its SR latch
//   code    CODE2..CODE0, the number of ones in therm (the Wallace tree; its own delay is not
//           modelled: code moves with therm)
//
// The equations. At each rising clk edge t0, comparator k (ideal transition (k - 3) * 50 mV)
//   decides        d_k = vin(t0 + ta_k) > th_k[C_k]
//   and its latch  therm[k] = d_k  at  t0 + td_rise_k (a rise) or t0 + td_fall_k (a fall);
//   an unchanged decision moves nothing. C_k is the trim code at the decision instant (at t0
//   for a negative aperture). A negative aperture (the comparator decides on the input a few ps
//   before the CLK pin's 50 % crossing: seen on mismatched dies at fast) reads vin's past from
//   the model's record of its changes (the last 4096; older fails).
// th_k[0..15] (codes -8..7), ta_k (aperture) and td_k (decision delays, CLK pin to THERM pin at
// 20 mV overdrive) are the block runs' figures at one corner: the `flash` bench writes them and
// names the file with +argel_params=FILE at run time. Not modelled: noise, the decision delay's
// growth at small overdrive, kickback, and the input's settling through its source resistance.
//
// Parameter file: '#' lines are comments; one line per comparator k = 0..6, in any order:
//   k  ta_ps  td_rise_ps  td_fall_ps  th_mV(-8) th_mV(-7) ... th_mV(7)
// +argel_comparators=BITS (binary, bit k for comparator k; default all seven) builds a partial
// model of the comparators named, from a file that holds exactly their lines: the others'
// THERM stay unknown (x), and so does CODE.
`timescale 1ps/1fs
module argel_model (
    input  real        vin,
    input  wire        clk,
    input  wire [27:0] trim,
    output reg  [6:0]  therm,
    output wire [2:0]  code
);
    real th [0:6][0:15];   // threshold in volts at code index C + 8
    real ta [0:6];         // aperture, ps after the CLK pin's rising edge
    real tdr [0:6];        // decision delay of a rising output, ps
    real tdf [0:6];        // decision delay of a falling output, ps
    bit  loaded = 0;
    localparam int HN = 4096;     // vin's changes kept for negative apertures
    real       hv [0:HN-1];
    realtime   ht [0:HN-1];
    integer    hn = 0;

    initial #0 begin hv[0] = vin; ht[0] = $realtime; hn = 1; end
    always @(vin) begin
        hv[hn % HN] = vin;
        ht[hn % HN] = $realtime;
        hn = hn + 1;
    end

    // vin as it was at time t (at or before now), from the record of its changes
    function automatic real vin_at(input realtime t);
        integer i;
        bit found;
        found = 0;
        vin_at = 0.0;
        for (i = hn - 1; i >= 0 && i > hn - 1 - HN && !found; i = i - 1)
            if (ht[i % HN] <= t) begin
                vin_at = hv[i % HN];
                found = 1;
            end
        if (!found) $fatal(1, "argel_model: vin at %t lies before the record of its changes", t);
    endfunction
    reg  [6:0] present = 7'h7f;   // the comparators modelled

    initial begin : read_params
        string fname, line;
        integer fd, n, k, i, seen;
        real a, r, f;
        real t [0:15];
        seen = 0;
        if ($value$plusargs("argel_comparators=%b", present) && (^present === 1'bx || present == 0))
            $fatal(1, "argel_model: +argel_comparators needs seven bits, one or more of them 1");
        if (!$value$plusargs("argel_params=%s", fname))
            $fatal(1, "argel_model: no parameter file (+argel_params=FILE)");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "argel_model: cannot open %s", fname);
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            n = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                        k, a, r, f, t[0], t[1], t[2], t[3], t[4], t[5], t[6], t[7],
                        t[8], t[9], t[10], t[11], t[12], t[13], t[14], t[15]);
            if (n != 20 || k < 0 || k > 6)
                $fatal(1, "argel_model: %s: unreadable line '%s'", fname, line);
            if (seen[k]) $fatal(1, "argel_model: %s: comparator %0d twice", fname, k);
            if (!present[k]) $fatal(1, "argel_model: %s: comparator %0d is not modelled here", fname, k);
            // the decision before the latch moves; the aperture within a conversion's half
            if (a <= -2500.0 || a >= 2500.0 || r <= a || f <= a || r <= 0.0 || f <= 0.0)
                $fatal(1, "argel_model: comparator %0d: aperture %f ps and delays %f/%f ps",
                       k, a, r, f);
            seen[k] = 1'b1;
            ta[k] = a; tdr[k] = r; tdf[k] = f;
            for (i = 0; i < 16; i = i + 1) th[k][i] = t[i] * 1.0e-3;
        end
        $fclose(fd);
        if (seen[6:0] != present)
            $fatal(1, "argel_model: %s: comparators read %b, modelled %b", fname, seen[6:0], present);
        loaded = 1;
    end

    // the SR latches' power-up state is unknown; the model starts at 0 (x where not modelled)
    initial begin
        #0 therm = 7'b0;
        for (int i = 0; i < 7; i = i + 1) if (!present[i]) therm[i] = 1'bx;
    end

    genvar g;
    generate
        for (g = 0; g < 7; g = g + 1) begin : comparator
            reg  decision;
            real v, waited;
            wire [3:0] c = trim[4*g+3:4*g];
            always @(posedge clk) if (present[g]) begin
                if (!loaded) $fatal(1, "argel_model: a clock edge before the parameters were read");
                if (ta[g] >= 0.0) begin
                    #(ta[g]);
                    v = vin;
                    waited = ta[g];
                end else begin
                    v = vin_at($realtime + ta[g]);
                    waited = 0.0;
                end
                if ($isunknown(c)) $fatal(1, "argel_model: comparator %0d: trim code unknown", g);
                decision = v > th[g][{~c[3], c[2:0]}];     // index u = C + 8
                if (decision && !therm[g])      #(tdr[g] - waited) therm[g] = 1'b1;
                else if (!decision && therm[g]) #(tdf[g] - waited) therm[g] = 1'b0;
            end
        end
    endgenerate

    assign code = therm[0] + therm[1] + therm[2] + therm[3] + therm[4] + therm[5] + therm[6];
endmodule
