// fuse_read_seq -- digital read sequencer for the 8-bit fuse read path
// (IHP SG13G2, 1.2 V).  Verilog-2005 subset; lint-clean in Icarus -g2012 and
// in the Verilator linter with -Wall.  Fully synchronous, one clock, async rst_n.
// Every output is a flop (except marginal_any = OR of flops), so the analog
// blocks never see decode glitches.
//
// Sequence (after rst_n high):
//   IDLE   : wait for pgood (2-flop synchroniser).
//   (enter): ref_en = bias_en = 1.
//   SETTLE : SETTLE_CYC cycles for reference/bias to settle.
//   for bit = 0..7, for level = margin-low, margin-high, NORMAL:
//     SENSE  : fuse_sel/trip_sel set, sense_en = 1 for SENSE_CYC cycles
//     STROBE : comp_strobe = 1 (sense_en still 1) for one cycle; the
//              comparator latches on the clock edge that ends this cycle
//     SAMPLE : comp_out is valid; sequencer samples it at the end of the cycle
//   after the NORMAL level of each bit:
//     LATCH  : latch_ld[bit] = 1 for one cycle.
//   DONE   : done = 1, bias_en = 0, ref_en stays 1.
//
// Why the NORMAL read is done LAST: the shadow latch's D input is the
// comparator output itself.  Doing normal last means that during the LATCH
// cycle trip_sel is already 00 (normal), sense_en is low (no new sense has
// started) and comp_out still holds the NORMAL result of fuse[bit] -- so
// the latch loads exactly the normal read, with no re-read needed.
//
// Why ref_en stays 1 in DONE: the reference is the slow block (SETTLE_CYC)
// and is shared; keeping it up lets a later re-read or other users start
// without a full settle.  bias_en drops so the sense path draws only idle
// current.  If this is undesired, clear ref_en in the LATCH->DONE step.
//
// pgood low (synchronised) at any time -> back to IDLE with all outputs and
// flags cleared (same as reset, but synchronous).
`timescale 1ns/1ps
module fuse_read_seq #(
    parameter SETTLE_CYC = 8,   // cycles between ref/bias enable and first sense (>=1)
    parameter SENSE_CYC  = 2    // cycles of sense_en before each strobe (>=1)
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       pgood,
    input  wire       comp_out,     // 1 = fuse reads BLOWN (R above trip)
    output reg        ref_en,
    output reg        bias_en,
    output reg  [2:0] fuse_sel,
    output reg  [1:0] trip_sel,     // 00 normal, 01 margin-low, 10 margin-high
    output reg        sense_en,
    output reg        comp_strobe,
    output reg  [7:0] latch_ld,     // one-hot shadow-latch load strobe
    output reg  [7:0] marginal,     // per-bit: the three reads disagreed
    output wire       marginal_any, // |marginal (final once done=1)
    output reg        done
);

    localparam [2:0] S_IDLE   = 3'd0,
                     S_SETTLE = 3'd1,
                     S_SENSE  = 3'd2,
                     S_STROBE = 3'd3,
                     S_SAMPLE = 3'd4,
                     S_LATCH  = 3'd5,
                     S_DONE   = 3'd6;

    // Read order per bit: level 0 = margin-low, 1 = margin-high, 2 = normal.
    localparam [1:0] TRIP_NORM = 2'b00, TRIP_MLO = 2'b01, TRIP_MHI = 2'b10;

    // One down-counter serves both SETTLE and SENSE; 16 bits is plenty.
    localparam [15:0] SETTLE_LAST = SETTLE_CYC - 1;
    localparam [15:0] SENSE_LAST  = SENSE_CYC - 1;

    reg  [2:0]  state;
    reg  [15:0] cnt;
    reg  [1:0]  lvl;
    reg         r_lo, r_hi;     // stored margin-low / margin-high results
    reg         pg_s1, pg_s2;   // pgood synchroniser (pgood is asynchronous)

    assign marginal_any = |marginal;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_s1 <= 1'b0;
            pg_s2 <= 1'b0;
        end else begin
            pg_s1 <= pgood;
            pg_s2 <= pg_s1;
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE; cnt <= 16'd0; lvl <= 2'd0; r_lo <= 1'b0; r_hi <= 1'b0;
            ref_en <= 1'b0; bias_en <= 1'b0; fuse_sel <= 3'd0; trip_sel <= TRIP_NORM;
            sense_en <= 1'b0; comp_strobe <= 1'b0; latch_ld <= 8'd0;
            marginal <= 8'd0; done <= 1'b0;
        end else if (!pg_s2) begin
            // Supply not good: hold everything in the reset state.
            state <= S_IDLE; cnt <= 16'd0; lvl <= 2'd0; r_lo <= 1'b0; r_hi <= 1'b0;
            ref_en <= 1'b0; bias_en <= 1'b0; fuse_sel <= 3'd0; trip_sel <= TRIP_NORM;
            sense_en <= 1'b0; comp_strobe <= 1'b0; latch_ld <= 8'd0;
            marginal <= 8'd0; done <= 1'b0;
        end else begin
            case (state)
            S_IDLE: begin
                ref_en  <= 1'b1;
                bias_en <= 1'b1;
                cnt     <= 16'd0;
                state   <= S_SETTLE;
            end
            S_SETTLE: begin
                if (cnt == SETTLE_LAST) begin
                    // start bit 0, margin-low
                    fuse_sel <= 3'd0;
                    lvl      <= 2'd0;
                    trip_sel <= TRIP_MLO;
                    sense_en <= 1'b1;
                    cnt      <= 16'd0;
                    state    <= S_SENSE;
                end else
                    cnt <= cnt + 16'd1;
            end
            S_SENSE: begin
                if (cnt == SENSE_LAST) begin
                    comp_strobe <= 1'b1;
                    state       <= S_STROBE;
                end else
                    cnt <= cnt + 16'd1;
            end
            S_STROBE: begin
                // comparator has latched at this edge; drop sense so
                // comp_out is held until the next sense.
                comp_strobe <= 1'b0;
                sense_en    <= 1'b0;
                state       <= S_SAMPLE;
            end
            S_SAMPLE: begin
                cnt <= 16'd0;
                if (lvl == 2'd0) begin
                    r_lo     <= comp_out;
                    lvl      <= 2'd1;
                    trip_sel <= TRIP_MHI;
                    sense_en <= 1'b1;
                    state    <= S_SENSE;
                end else if (lvl == 2'd1) begin
                    r_hi     <= comp_out;
                    lvl      <= 2'd2;
                    trip_sel <= TRIP_NORM;
                    sense_en <= 1'b1;
                    state    <= S_SENSE;
                end else begin
                    // normal read: flag disagreement, load shadow latch
                    marginal[fuse_sel] <= (r_lo != comp_out) || (r_hi != comp_out);
                    latch_ld[fuse_sel] <= 1'b1;
                    state              <= S_LATCH;
                end
            end
            S_LATCH: begin
                // latch_ld[bit] is high this cycle; comp_out holds the
                // normal result and trip_sel = 00.
                latch_ld <= 8'd0;
                if (fuse_sel == 3'd7) begin
                    done    <= 1'b1;
                    bias_en <= 1'b0;   // idle current only from here on
                    state   <= S_DONE;
                end else begin
                    fuse_sel <= fuse_sel + 3'd1;
                    lvl      <= 2'd0;
                    trip_sel <= TRIP_MLO;
                    sense_en <= 1'b1;
                    state    <= S_SENSE;
                end
            end
            S_DONE: ;                  // stay until pgood drops or reset
            default: state <= S_IDLE;  // unreachable encodings
            endcase
        end
    end

endmodule
