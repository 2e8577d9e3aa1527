// Argel: trim search. Finds, for each of the seven comparators, the 4-bit trim code whose
// threshold lies nearest its ideal transition, by successive approximation on the converter's
// own staircase (architecture, "Trim search and model"; design review R3).
//
// Ports
//   clk      the converter's CLK (200 MHz); every rising edge starts a conversion
//   rst_n    asynchronous assert, synchronous release (two-flop synchroniser below)
//   start    one clock high (while idle or done) starts a search; ignored while busy
//   stair    staircase index of the conversion that starts at this rising edge; step i lies at
//            -200 + (i + 0.5) * 1.5625 mV, so ideal transition k lies between steps
//            32(k+1) - 1 and 32(k+1)
//   therm    THERM6..THERM0 of the conversion that started at the previous rising edge
//   trim     the codes, a register: comparator k at trim[4k+3:4k], two's complement C in -8..7,
//            bit 4k+3 the sign; a positive code lowers the threshold. Held after done.
//   busy     high from the start edge until done
//   done     high from the edge that writes the final codes until the next start or reset
//
// The rule. Successive approximation on u = C + 8, MSB first, all seven comparators in parallel,
// one pass per trial code. A pass counts, over 256 consecutive conversions (every staircase
// index once, wherever the staircase starts, as it wraps 255 -> 0), per comparator:
//   d = (ones below the ideal step) - (zeros at or above it),   ideal step m = 32(k+1).
// With a monotonic comparator whose first one is at step j, d = m - j: the trial threshold's
// signed distance below ideal in staircase steps, to +-0.5 step. d > 0: the threshold lies below
// ideal, the code is too high, drop the bit; d <= 0: keep it. No bias: the sign alone decides.
// The codes that bracket the ideal at the end, u and u+1, were both trial codes: u is the last
// kept trial (the trial at u's lowest one bit had all lower bits zero) and u+1 the last dropped
// one (the trial at u's lowest zero bit). The search keeps each comparator's d of its last kept
// and last dropped trial and returns the nearer code (a tie keeps u).
// Edge cases: u = 15 was never dropped above, so 15 stands. u = 0 (every bit dropped): code 0
// of u was never tried, and its distance is unknown; if any comparator ends there, one extra
// pass measures d at u = 0 for those comparators alone, and the nearer of u = 0 and u = 1 is
// returned like any other pair. The extra pass runs only when needed.
//
// Timing of a pass. THERM of a conversion is on the pins before the next rising edge; it is
// captured into therm_q at that edge, paired with that conversion's staircase index (stair
// delayed twice, stair_q then stair_d), and counted at the edge after. So the edge that
// processes conversion n is edge n + 2. When the trim register changes at edge E, conversion E
// decides at its aperture (tens of ps after E) while the new code is still leaving the register
// and settling on the trim lines: it may see either code. Conversion E + 1 starts 5 ns later on
// settled lines. Processing slots after E: slot 0 holds conversion E - 1 (the old trial's code,
// after that trial's count closed), slot 1 conversion E (either code): both skipped. Slots
// 2..257 count conversions E + 1 .. E + 256; slot 258 decides and writes the next trial (a new
// E). A pass is 259 conversions; four passes and the rounding edge are 1037 conversions from
// start to done; the extra pass at u = 0 and its rounding edge add 260, 1297 in all (row
// trim_settle: at most 4096).
//
// Ranges: a pass counts 256 conversions, so |d| <= 256: 10-bit signed.

// No delays here; the timescale matches the model's unit, so the tester compiles with no warning.
`timescale 1ps/1ps
module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  stair,
    input  logic [6:0]  therm,
    output logic [27:0] trim,
    output logic        busy,
    output logic        done
);
    localparam int SKIP   = 2;            // slots 0, 1: old code in the pipeline, code in doubt
    localparam int DECIDE = SKIP + 256;   // slots 2..257 count; slot 258 decides

    typedef enum logic [1:0] {IDLE = 2'd0, RUN = 2'd1, ROUND = 2'd2} state_t;

    // Reset: rst_n clears everything at once; its release reaches the flip-flops two clock edges
    // later, on a clock edge, so no register leaves reset on its own timing.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_i = rst_sync[1];

    state_t     state;
    logic [8:0] slot;       // processing slot in the pass, 0..DECIDE
    logic [3:0] trial;      // the trial bit of this pass as a mask: 1000, 0100, 0010, 0001
    logic       xpass;      // the extra pass at u = 0 has been started
    logic [6:0] xmask;      // comparators measured in the extra pass
    logic [6:0] therm_q;    // THERM of conversion n, captured at edge n + 1
    logic [7:0] stair_q;    // index of conversion n, at edge n
    logic [7:0] stair_d;    // index of conversion n, at edge n + 1 (paired with therm_q)
    logic [6:0] need;       // per comparator: SAR ended at u = 0 (from the generate below)

    wire start_go = (state == IDLE) && start;
    wire counting = (state == RUN) && (slot >= SKIP) && (slot < DECIDE);
    wire deciding = (state == RUN) && (slot == DECIDE);

    // Capture: same clock as the converter; THERM settles within a conversion (decision delay
    // under 1 ns at every corner) and holds until after the next rising edge.
    always_ff @(posedge clk or negedge rst_i)
        if (!rst_i) begin
            therm_q <= '0;
            stair_q <= '0;
            stair_d <= '0;
        end else begin
            therm_q <= therm;
            stair_q <= stair;
            stair_d <= stair_q;
        end

    // Control: passes, the trial bit, the extra pass, busy and done.
    always_ff @(posedge clk or negedge rst_i)
        if (!rst_i) begin
            state <= IDLE;
            slot  <= '0;
            trial <= 4'b1000;
            xpass <= 1'b0;
            xmask <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state <= RUN;
                        slot  <= '0;
                        trial <= 4'b1000;
                        xpass <= 1'b0;
                        xmask <= '0;
                        busy  <= 1'b1;
                        done  <= 1'b0;
                    end
                RUN:
                    if (slot == DECIDE) begin
                        slot <= '0;
                        // after the last bit (trial 0001) or the extra pass: round
                        if (xpass || trial[0]) state <= ROUND;
                        else                   trial <= trial >> 1;
                    end else begin
                        slot <= slot + 9'd1;
                    end
                ROUND:
                    if (!xpass && (need != 7'b0)) begin
                        // some comparator ended at u = 0: one pass at u = 0 for those
                        state <= RUN;
                        slot  <= '0;
                        xpass <= 1'b1;
                        xmask <= need;
                    end else begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                default:
                    state <= IDLE;
            endcase
        end

    // |v| of a distance; |v| <= 256 here, so the negation does not overflow.
    function automatic logic [9:0] mag(input logic signed [9:0] v);
        mag = v[9] ? -v : v;
    endfunction

    genvar k;
    generate
        for (k = 0; k < 7; k = k + 1) begin : cmp
            logic signed [9:0] acc;   // d of this pass so far
            logic signed [9:0] dk;    // d of the last kept trial (after the extra pass: of u = 0)
            logic signed [9:0] dd;    // d of the last dropped trial
            logic        [3:0] code;  // two's complement C, as on the trim pins

            assign trim[4*k+3:4*k] = code;

            // u = C + 8: the sign bit inverted
            wire [3:0] u = {~code[3], code[2:0]};
            // conversion below the ideal step m = 32(k+1)
            wire below = ({1'b0, stair_d} < 9'(32 * (k + 1)));
            // d <= 0: threshold at or above ideal, the trial code is not too high: keep the bit
            wire keep = !(acc > 10'sd0);
            // next trial: drop the bit if not kept, then try the next lower bit (none after bit 0)
            wire [3:0] u_next = (keep ? u : (u & ~trial)) | (trial >> 1);
            // the nearer of u and u + 1; 15 stands (no u + 1 was ever tried)
            wire       up      = (u != 4'd15) && (mag(dd) < mag(dk));
            wire [3:0] u_round = u + {3'b000, up};

            assign need[k] = (u == 4'd0);

            always_ff @(posedge clk or negedge rst_i)
                if (!rst_i) begin
                    acc  <= '0;
                    dk   <= '0;
                    dd   <= '0;
                    code <= '0;
                end else if (start_go) begin
                    acc  <= '0;
                    dk   <= '0;
                    dd   <= '0;
                    code <= 4'b0000;                   // first trial u = 8, C = 0
                end else if (counting) begin
                    // one staircase index at a time: +1 for a one below ideal, -1 for a zero at
                    // or above it, nothing for the two right answers
                    if (therm_q[k] && below)        acc <= acc + 10'sd1;
                    else if (!therm_q[k] && !below) acc <= acc - 10'sd1;
                end else if (deciding) begin
                    acc <= '0;
                    if (!xpass) begin
                        if (keep) dk <= acc;
                        else      dd <= acc;
                        code <= {~u_next[3], u_next[2:0]};
                    end else if (xmask[k]) begin
                        dk <= acc;                     // d at u = 0; dd holds d at u = 1
                    end
                end else if (state == ROUND) begin
                    // first rounding: every comparator but those going to the extra pass (they
                    // stay at u = 0); after the extra pass: those alone, the others already stand
                    if (xpass ? xmask[k] : !need[k])
                        code <= {~u_round[3], u_round[2:0]};
                end
        end
    endgenerate
endmodule
