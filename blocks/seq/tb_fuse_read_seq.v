// tb_fuse_read_seq -- self-checking bench for fuse_read_seq (Icarus -g2012).
//
// Fuse model: each fuse has a resistance R (ohm, arbitrary units).
// Comparator trip thresholds (resistance):
//   margin-low  (trip_sel 01) : R_MLO  =  500   (lower threshold)
//   normal      (trip_sel 00) : R_NORM = 1000
//   margin-high (trip_sel 10) : R_MHI  = 2000   (higher threshold)
// comp_out = (R > threshold)   (1 = reads BLOWN).
//   intact   R = 100    -> 0 at all levels
//   blown    R = 10000  -> 1 at all levels
//   marginal R = 800    -> 1 at margin-low, 0 at margin-high, normal 0
//   marginal R = 1500   -> 1 at margin-low, 0 at margin-high, normal 1
// Comparator model is latch-type: comp_out updates on a clk edge with
// comp_strobe high; while sense_en is high without strobe it toggles every
// cycle (garbage during precharge) so any sampling at a wrong time is caught.
// Otherwise comp_out holds.
`timescale 1ns/1ps

module fuse_cmp_model (
    input  wire         clk,
    input  wire         sense_en,
    input  wire         comp_strobe,
    input  wire [2:0]   fuse_sel,
    input  wire [1:0]   trip_sel,
    input  wire [127:0] rbus,        // 8 x 16-bit resistances, fuse i at [16*i +: 16]
    output reg          comp_out
);
    reg [15:0] thr;
    always @(*) begin
        case (trip_sel)
            2'b01:   thr = 16'd500;
            2'b10:   thr = 16'd2000;
            default: thr = 16'd1000;   // 00 (11 unused -> treat as normal)
        endcase
    end
    initial comp_out = 1'b0;
    always @(posedge clk) begin
        if (comp_strobe)   comp_out <= (rbus[16*fuse_sel +: 16] > thr);
        else if (sense_en) comp_out <= ~comp_out;
    end
endmodule

module tb_fuse_read_seq;
    localparam R_INT = 16'd100, R_BLN = 16'd10000, R_M0 = 16'd800, R_M1 = 16'd1500;

    integer n_pass = 0, n_fail = 0;
    task check(input cond, input [8*80-1:0] msg);
        begin
            if (cond) n_pass = n_pass + 1;
            else begin
                n_fail = n_fail + 1;
                $display("FAIL @%0t: %0s", $time, msg);
            end
        end
    endtask

    reg clk = 1'b0;
    always #50 clk = ~clk;           // 10 MHz
    reg rst_n = 1'b0;
    reg pgood = 1'b0;
    reg [127:0] rbus = 128'd0;

    // ---------------- DUT 0: default parameters ----------------
    wire comp_out, ref_en, bias_en, sense_en, comp_strobe, marginal_any, done;
    wire [2:0] fuse_sel; wire [1:0] trip_sel; wire [7:0] latch_ld, marginal;
    fuse_read_seq dut (
        .clk(clk), .rst_n(rst_n), .pgood(pgood), .comp_out(comp_out),
        .ref_en(ref_en), .bias_en(bias_en), .fuse_sel(fuse_sel), .trip_sel(trip_sel),
        .sense_en(sense_en), .comp_strobe(comp_strobe), .latch_ld(latch_ld),
        .marginal(marginal), .marginal_any(marginal_any), .done(done));
    fuse_cmp_model cmp (.clk(clk), .sense_en(sense_en), .comp_strobe(comp_strobe),
        .fuse_sel(fuse_sel), .trip_sel(trip_sel), .rbus(rbus), .comp_out(comp_out));

    // ---------------- DUT 1: non-default parameters ----------------
    localparam SET1 = 3, SEN1 = 5;
    wire c1_out, c1_ref, c1_bias, c1_sense, c1_strobe, c1_many, c1_done;
    wire [2:0] c1_fsel; wire [1:0] c1_tsel; wire [7:0] c1_ld, c1_marg;
    fuse_read_seq #(.SETTLE_CYC(SET1), .SENSE_CYC(SEN1)) dut1 (
        .clk(clk), .rst_n(rst_n), .pgood(pgood), .comp_out(c1_out),
        .ref_en(c1_ref), .bias_en(c1_bias), .fuse_sel(c1_fsel), .trip_sel(c1_tsel),
        .sense_en(c1_sense), .comp_strobe(c1_strobe), .latch_ld(c1_ld),
        .marginal(c1_marg), .marginal_any(c1_many), .done(c1_done));
    fuse_cmp_model cmp1 (.clk(clk), .sense_en(c1_sense), .comp_strobe(c1_strobe),
        .fuse_sel(c1_fsel), .trip_sel(c1_tsel), .rbus(rbus), .comp_out(c1_out));

    // ---------------- shadow latch models (D = comp_out) ----------------
    reg [7:0] shadow = 8'd0, shadow1 = 8'd0;
    integer i;
    always @(posedge clk) for (i = 0; i < 8; i = i + 1) begin
        if (latch_ld[i]) shadow[i]  <= comp_out;
        if (c1_ld[i])    shadow1[i] <= c1_out;
    end

    // ---------------- expectations from the fuse model ----------------
    function [15:0] rof(input [127:0] rb, input integer k);
        rof = rb[16*k +: 16];
    endfunction
    function [7:0] exp_byte(input [127:0] rb);
        integer k;
        for (k = 0; k < 8; k = k + 1) exp_byte[k] = (rof(rb, k) > 16'd1000);
    endfunction
    function [7:0] exp_marg(input [127:0] rb);
        integer k; reg lo, hi, nm;
        for (k = 0; k < 8; k = k + 1) begin
            lo = rof(rb, k) > 16'd500; hi = rof(rb, k) > 16'd2000; nm = rof(rb, k) > 16'd1000;
            exp_marg[k] = !((lo == nm) && (hi == nm));
        end
    endfunction

    // ---------------- continuous protocol monitor (DUT 0) ----------------
    // Counts violations; each test then checks "no violations" once.
    integer viol = 0;
    integer strobes [0:23];           // strobes per (bit, level)
    integer sense_run = 0;            // consecutive sense_en cycles before strobe
    integer settle_run = 0;           // bias_en-high cycles before first sense
    reg     seen_sense = 1'b0;
    integer lv;
    always @(posedge clk) if (rst_n) begin
        // latch load: one-hot, matching fuse_sel, normal trip, no sensing,
        // and comp_out equals the NORMAL read of that fuse.
        if (latch_ld != 8'd0) begin
            if ((latch_ld & (latch_ld - 8'd1)) != 8'd0) begin viol = viol + 1; $display("VIOL latch_ld not one-hot %b", latch_ld); end
            if (latch_ld != (8'd1 << fuse_sel))       begin viol = viol + 1; $display("VIOL latch_ld/fuse_sel mismatch"); end
            if (trip_sel != 2'b00 || sense_en)         begin viol = viol + 1; $display("VIOL latch_ld while trip!=00 or sensing"); end
            if (comp_out != (rof(rbus, fuse_sel) > 16'd1000)) begin viol = viol + 1; $display("VIOL latch D != normal read"); end
        end
        if (comp_strobe && !sense_en)            begin viol = viol + 1; $display("VIOL strobe without sense_en"); end
        if (sense_en && !(ref_en && bias_en))    begin viol = viol + 1; $display("VIOL sense without ref/bias"); end
        if (done && (bias_en || !ref_en || sense_en)) begin viol = viol + 1; $display("VIOL done with bias_en/sense_en high or ref_en low"); end
        if (trip_sel == 2'b11)                   begin viol = viol + 1; $display("VIOL trip_sel=11"); end
        // sense_en width before each strobe must be exactly SENSE_CYC (+ the strobe cycle)
        if (sense_en && !comp_strobe) sense_run = sense_run + 1;
        if (comp_strobe) begin
            if (sense_run != 2) begin viol = viol + 1; $display("VIOL sense_en ran %0d cycles before strobe", sense_run); end
            lv = (trip_sel == 2'b01) ? 0 : (trip_sel == 2'b10) ? 1 : 2;
            strobes[fuse_sel*3 + lv] = strobes[fuse_sel*3 + lv] + 1;
        end
        if (!sense_en) sense_run = 0;
        // settle: bias/ref up for >= SETTLE_CYC cycles before the first sense
        if (bias_en && !seen_sense && !sense_en) settle_run = settle_run + 1;
        if (sense_en && !seen_sense) begin
            seen_sense = 1'b1;
            if (settle_run < 8) begin viol = viol + 1; $display("VIOL settle only %0d cycles", settle_run); end
        end
        if (!bias_en && !ref_en) begin seen_sense = 1'b0; settle_run = 0; end
    end

    task clear_mon;
        integer k;
        begin
            viol = 0;
            for (k = 0; k < 24; k = k + 1) strobes[k] = 0;
        end
    endtask

    // independent edge counter for DUT0 done rise
    integer edge_cnt = 0, cyc_done0 = -1;
    reg done_q = 1'b0;
    always @(posedge clk) begin
        if (!pgood) begin edge_cnt = 0; cyc_done0 = -1; end
        else begin
            edge_cnt = edge_cnt + 1;
            #1 if (done && !done_q) cyc_done0 = edge_cnt;
        end
        done_q = done;
    end

    // expected cycles from the first clk edge seeing pgood=1 to done=1
    localparam EXP_CYC0 = 3 + 8    + 8*(3*(2    + 2) + 1);   // = 115
    localparam EXP_CYC1 = 3 + SET1 + 8*(3*(SEN1 + 2) + 1);

    // Run one full read (pgood rises at a negedge) and check everything.
    task run_read(input [127:0] rb, input [8*24-1:0] name);
        integer cyc, cyc1, k, strobe_ok;
        reg [7:0] eb, em;
        begin
            rbus = rb; eb = exp_byte(rb); em = exp_marg(rb);
            shadow = 8'd0; shadow1 = 8'd0;
            clear_mon;
            @(negedge clk) pgood = 1'b1;
            cyc = 0; cyc1 = -1;
            while (!(done && c1_done) && cyc < 2000) begin
                @(posedge clk); #1;
                cyc = cyc + 1;
                if (c1_done && cyc1 < 0) cyc1 = cyc;
            end
            check(done,                    {name, ": done"});
            check(cyc_done0 == EXP_CYC0,   {name, ": total cycles DUT0"});
            check(cyc1 == EXP_CYC1,        {name, ": total cycles DUT1"});
            @(posedge clk); #1;            // let the last latch_ld settle in the model
            check(shadow == eb,            {name, ": latched byte"});
            check(marginal == em,          {name, ": marginal flags"});
            check(marginal_any == (em != 8'd0), {name, ": marginal_any"});
            check(!bias_en && ref_en,      {name, ": bias_en low / ref_en high after done"});
            check(!sense_en && !comp_strobe && latch_ld == 8'd0, {name, ": quiet after done"});
            strobe_ok = 1;
            for (k = 0; k < 24; k = k + 1) if (strobes[k] != 1) strobe_ok = 0;
            check(strobe_ok == 1,          {name, ": each bit read once at each level"});
            check(viol == 0,               {name, ": protocol monitor clean"});
            check(shadow1 == eb && c1_marg == em && c1_many == (em != 8'd0) && !c1_bias,
                                           {name, ": DUT1 (SETTLE=3,SENSE=5) result"});
            $display("%0s: rb-> byte=%h marg=%b any=%b done=%b cycles=%0d/%0d (dut1 %0d)",
                     name, shadow, marginal, marginal_any, done, cyc_done0, EXP_CYC0, cyc1);
        end
    endtask

    task drop_pgood;
        begin
            @(negedge clk) pgood = 1'b0;
            repeat (4) @(posedge clk); #1;
        end
    endtask

    function [127:0] pat(input [7:0] b);   // plain pattern: 1 = blown, 0 = intact
        integer k;
        for (k = 0; k < 8; k = k + 1) pat[16*k +: 16] = b[k] ? R_BLN : R_INT;
    endfunction

    reg [127:0] rb;
    integer k2, t;
    initial begin
        repeat (3) @(posedge clk);
        // before reset release and pgood: everything off
        check(!ref_en && !bias_en && !sense_en && !done && marginal == 8'd0, "reset: outputs off");
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(posedge clk); #1;
        check(!ref_en && !bias_en && !sense_en && !done, "no pgood: stays idle");

        // 1. A5 with one marginal bit: bit 1 marginal, R=800 (normal reads 0 = A5 bit 1)
        rb = pat(8'hA5); rb[16*1 +: 16] = R_M0;
        run_read(rb, "A5+marg bit1");
        drop_pgood;
        check(!ref_en && !bias_en && !done && marginal == 8'd0 && !marginal_any, "A5 pgood drop clears flags");

        // 2. 00, no marginal
        run_read(pat(8'h00), "00");
        drop_pgood;
        // 3. FF, no marginal
        run_read(pat(8'hFF), "FF");
        drop_pgood;
        // 4. 5A, no marginal
        run_read(pat(8'h5A), "5A");
        drop_pgood;
        // 5. two marginal bits of both kinds: bit 0 R=1500 (normal 1), bit 7 R=800 (normal 0)
        rb = pat(8'h3C); rb[16*0 +: 16] = R_M1; rb[16*7 +: 16] = R_M0;
        run_read(rb, "3C+marg bits0,7");
        check(exp_byte(rb) == 8'h3D, "model sanity: 3C with bit0 R=1500 reads 3D");
        drop_pgood;

        // 6. pgood drops mid-read (during bit 3, after bit 1 was flagged), then restart
        rb = pat(8'hC3); rb[16*1 +: 16] = R_M1; rb[16*6 +: 16] = R_M0;
        rbus = rb; clear_mon;
        @(negedge clk) pgood = 1'b1;
        t = 0;
        while (!(fuse_sel == 3'd3 && trip_sel == 2'b10) && t < 500) begin @(posedge clk); #1; t = t + 1; end
        check(marginal[1] && marginal_any && !done, "mid-read: bit1 flagged before drop");
        @(negedge clk) pgood = 1'b0;
        // synchroniser: 2 edges, then the clearing edge
        @(posedge clk); #1; @(posedge clk); #1;
        check(bias_en, "mid-read: still running 2 edges after drop (sync latency)");
        @(posedge clk); #1;
        check(!ref_en && !bias_en && !sense_en && !comp_strobe && latch_ld == 8'd0 &&
              marginal == 8'd0 && !marginal_any && !done, "mid-read: all cleared 3 edges after drop");
        repeat (10) @(posedge clk); #1;
        check(!ref_en && !bias_en && !done, "mid-read: stays idle while pgood low");
        // restart with the same fuses: full, clean read
        run_read(rb, "C3 restart after drop");

        // 7. reset (rst_n) during done clears everything
        @(negedge clk) rst_n = 1'b0; #1;
        check(!ref_en && !done && marginal == 8'd0, "rst_n async clear");
        pgood = 1'b0;
        @(negedge clk) rst_n = 1'b1;

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    initial begin
        #5_000_000;
        $display("TIMEOUT");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish;
    end
endmodule
