// fuse_read_dig -- digital side of the fuse read path as the top-level bench runs it (d_cosim).
// Wraps fuse_read_seq unchanged and adds the two pieces of glue between it and the analog top level:
//   * sel[7:0]: one-hot fuse mux select (blocks/fsense/fmux, active high), decoded from fuse_sel and
//     gated by sense_en, so a fuse is on the sense path only while it is being sensed.
//   * clr: shadow-latch clear (active high) while the chip is in reset or the supply is not good.
// Verilog-2005, no inout ports (the ngspice d_cosim shim: inputs then outputs, buses MSB first).
`timescale 1ns/1ps
module fuse_read_dig #(
    parameter SETTLE_CYC = 8,
    parameter SENSE_CYC  = 2
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       pgood,
    input  wire       comp_out,
    output wire       ref_en,
    output wire       bias_en,
    output wire [1:0] trip_sel,
    output wire       sense_en,
    output wire       comp_strobe,
    output wire [7:0] sel,
    output wire [7:0] latch_ld,
    output wire       clr,
    output wire [7:0] marginal,
    output wire       marginal_any,
    output wire       done
);
    wire [2:0] fuse_sel;

    fuse_read_seq #(.SETTLE_CYC(SETTLE_CYC), .SENSE_CYC(SENSE_CYC)) u_seq (
        .clk(clk), .rst_n(rst_n), .pgood(pgood), .comp_out(comp_out),
        .ref_en(ref_en), .bias_en(bias_en), .fuse_sel(fuse_sel), .trip_sel(trip_sel),
        .sense_en(sense_en), .comp_strobe(comp_strobe), .latch_ld(latch_ld),
        .marginal(marginal), .marginal_any(marginal_any), .done(done)
    );

    // one-hot select, only while sensing (fuse_sel and sense_en are flops: no decode glitch in
    // this zero-delay model; on silicon the decode would be registered)
    assign sel = sense_en ? (8'b0000_0001 << fuse_sel) : 8'b0000_0000;

    // latch clear: chip reset or supply not good (pgood is the supervisor's output, asynchronous)
    assign clr = ~rst_n | ~pgood;
endmodule
