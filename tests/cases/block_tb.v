// block_tb: testbench of flit130_block (flow/flit130_block.v) with the macro's behavioural
// model (views/flit130_ram32x16.v). The same file runs against the RTL and against the
// Yosys gate-level netlist (sky130_fd_sc_hd cells, kit Verilog models).
//
// Every verdict is one line starting PASS/FAIL (or CAUGHT/MISSED for a planted fault),
// prefixed with the tag given by +tag=<name>.
//
// Clean run (no FAULT define):
//   1. BIST after reset: bist_done, bist_pass === 1, bist_err_addr == 0;
//   2. the memory holds the BIST's last background (0x5555) in every word (register reads);
//   3. register interface: 32 writes of distinct words, 32 read-backs, back-to-back
//      write/read of one address, and reads in descending order;
//   4. BIST again (over the written data): passes;
//   5. the macro's clocking is respected all along (checked here, not by the model):
//      WE/WA/D/RA stable from tSU before to tHD after each macro CLK rise, CLK high and low
//      phases >= tHIGH/tLOW, Q sampled by the glue (block clk rise) >= tACC after the macro's
//      CLK rise, and no cycle with WE=1 and WA == RA.
// Planted faults (must be reported by the BIST: bist_pass === 0 with the right address):
//   -DFAULT_SA0  word 13 bit 5 stuck at 0            -> first failing read at 13
//   -DFAULT_CF   coupling: a 0->1 of word 6 bit 3 sets word 25 bit 3 -> first failing read at 25
//   -DFAULT_AF   address fault: writes to word 9 also land in word 22 -> first failing read at 22
// Planted schedule errors (the clean run's clocking checks must fail):
//   -DMUT_SAMECLK   the macro clocked by clk itself (not its inverse): inputs change at its edge
//   -DMUT_SAMEADDR  RA forced to WA in every write cycle
`timescale 1ns/1ps
module block_tb;
    // macro timing from views/flit130_ram32x16.v (ss 0.5 V, ns)
    localparam real tACC = 20000.0, tSU = 1000.0, tHD = 30000.0, tHIGH = 120000.0, tLOW = 120000.0;
    localparam real HALF = 120000.0;        // block clock: 240 us period, 50 % duty

    reg clk = 1'b0, rst_n = 1'b0, bist_start = 1'b0, req = 1'b0, we = 1'b0;
    reg [4:0] addr = 5'd0;
    reg [15:0] wdata = 16'd0;
    wire bist_busy, bist_done, bist_pass, ack, busy;
    wire [4:0] bist_err_addr;
    wire [15:0] rdata;

    flit130_block dut (.clk(clk), .rst_n(rst_n), .bist_start(bist_start), .bist_busy(bist_busy),
        .bist_done(bist_done), .bist_pass(bist_pass), .bist_err_addr(bist_err_addr),
        .req(req), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata), .ack(ack), .busy(busy));

    always #(HALF) clk = ~clk;

    reg [8*32-1:0] tag;
    integer nfail = 0;
    initial if (!$value$plusargs("tag=%s", tag)) tag = "block";

`ifdef MUT_SAMECLK
 `define MUT_ANY
`elsif MUT_SAMEADDR
 `define MUT_ANY
`endif
    // in a planted-error run the ordinary checks are information only (indented);
    // the verdict is the CAUGHT/MISSED line
    task verdict(input ok, input [8*200-1:0] msg);
        begin
`ifdef MUT_ANY
            $display("  %0s %0s %0s", ok ? "pass" : "fail", tag, msg);
`else
            if (ok) $display("PASS %0s %0s", tag, msg);
            else begin $display("FAIL %0s %0s", tag, msg); nfail = nfail + 1; end
`endif
        end
    endtask

    // ---------------- the macro's clocking, watched at its ports ----------------
    wire        m_clk = dut.u_ram.CLK;
    wire        m_we  = dut.u_ram.WE;
    wire [4:0]  m_wa  = dut.u_ram.WA, m_ra = dut.u_ram.RA;
    wire [15:0] m_d   = dut.u_ram.D;
    realtime t_rise = -1.0e9, t_fall = -1.0e9, t_chg = -1.0e9;
    integer  n_timing = 0, n_same = 0, n_rises = 0;
    always @(m_we or m_wa or m_ra or m_d) begin
        t_chg = $realtime;
        if (rst_n && $realtime - t_rise < tHD) begin
            n_timing = n_timing + 1;
            if (n_timing <= 3) $display("  hold violation at %0t", $time);
        end
    end
    always @(posedge m_clk) begin
        n_rises = n_rises + 1;
        if (rst_n && $realtime - t_chg < tSU) begin
            n_timing = n_timing + 1;
            if (n_timing <= 3) $display("  setup violation at %0t", $time);
        end
        if (rst_n && $realtime - t_fall < tLOW) n_timing = n_timing + 1;
        if (rst_n && m_we === 1'b1 && m_wa === m_ra) n_same = n_same + 1;
        t_rise = $realtime;
    end
    always @(negedge m_clk) begin
        if (rst_n && $realtime - t_rise < tHIGH) n_timing = n_timing + 1;
        t_fall = $realtime;
    end
    // the glue samples Q at its clk rise: the macro's access must be over by then
    always @(posedge clk) if (rst_n && $realtime - t_rise < tACC) n_timing = n_timing + 1;

    // ---------------- planted faults (in the macro model's memory) ----------------
`ifdef FAULT_SA0
    always @(negedge clk) #1 dut.u_ram.mem[13][5] = 1'b0;
`endif
`ifdef FAULT_CF
    reg cf_prev = 1'b0;
    always @(negedge clk) #1 begin
        if (cf_prev === 1'b0 && dut.u_ram.mem[6][3] === 1'b1) dut.u_ram.mem[25][3] = 1'b1;
        cf_prev = dut.u_ram.mem[6][3];
    end
`endif
`ifdef FAULT_AF
    always @(negedge clk) #1 if (dut.u_ram.WE === 1'b1 && dut.u_ram.WA == 5'd9)
        dut.u_ram.mem[22] = dut.u_ram.mem[9];
`endif

`ifdef MUT_SAMECLK
    initial force dut.u_ram.CLK = clk;
`endif
`ifdef MUT_SAMEADDR
    always @(posedge clk) #2 if (dut.u_ram.WE === 1'b1) force dut.u_ram.RA = dut.u_ram.WA;
                             else release dut.u_ram.RA;
`endif

    // ---------------- register interface ----------------
    task reg_write(input [4:0] a, input [15:0] d);
        begin
            @(negedge clk); while (busy) @(negedge clk);
            req = 1'b1; we = 1'b1; addr = a; wdata = d;
            @(negedge clk); req = 1'b0; we = 1'b0;
            while (!ack) @(negedge clk);
        end
    endtask
    task reg_read(input [4:0] a, output [15:0] d);
        begin
            @(negedge clk); while (busy) @(negedge clk);
            req = 1'b1; we = 1'b0; addr = a;
            @(negedge clk); req = 1'b0;
            while (!ack) @(negedge clk);
            d = rdata;
        end
    endtask

    task run_bist(output ok_done);
        integer n;
        begin
            @(negedge clk); bist_start = 1'b1;
            @(negedge clk); bist_start = 1'b0;
            n = 0;
            while (bist_done !== 1'b1 && n < 2000) begin @(negedge clk); n = n + 1; end
            ok_done = (bist_done === 1'b1);
            $display("  BIST: %0d cycles, done=%b pass=%b err_addr=%0d", n + 1, bist_done,
                     bist_pass, bist_err_addr);
        end
    endtask

    reg ok; reg [15:0] r; integer i, bad; reg [8*200-1:0] msg;
    function [15:0] pat(input integer k);
        pat = (16'hA5C3 ^ (k * 16'h1357)) + k;
    endfunction

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        run_bist(ok);
`ifdef FAULT_SA0
        if (ok && bist_pass === 1'b0 && bist_err_addr == 5'd13)
             $display("CAUGHT %0s fault-sa0: word 13 bit 5 stuck at 0, BIST fail at address %0d", tag, bist_err_addr);
        else $display("MISSED %0s fault-sa0: done=%b pass=%b err_addr=%0d", tag, bist_done, bist_pass, bist_err_addr);
`elsif FAULT_CF
        if (ok && bist_pass === 1'b0 && bist_err_addr == 5'd25)
             $display("CAUGHT %0s fault-cf: word 6 bit 3 rise sets word 25 bit 3, BIST fail at address %0d", tag, bist_err_addr);
        else $display("MISSED %0s fault-cf: done=%b pass=%b err_addr=%0d", tag, bist_done, bist_pass, bist_err_addr);
`elsif FAULT_AF
        if (ok && bist_pass === 1'b0 && bist_err_addr == 5'd22)
             $display("CAUGHT %0s fault-af: writes to word 9 also land in 22, BIST fail at address %0d", tag, bist_err_addr);
        else $display("MISSED %0s fault-af: done=%b pass=%b err_addr=%0d", tag, bist_done, bist_pass, bist_err_addr);
`else
        verdict(ok && bist_pass === 1'b1 && bist_err_addr === 5'd0,
                "bist-clean: March C- x2 backgrounds done, pass=1");
        // the last March element leaves the background 0x5555 everywhere
        bad = 0;
        for (i = 0; i < 32; i = i + 1) begin
            reg_read(i, r);
            if (r !== 16'h5555) bad = bad + 1;
        end
        verdict(bad == 0, "after-bist: every word reads 0x5555 through the register interface");
        // writes then read-back
        for (i = 0; i < 32; i = i + 1) reg_write(i, pat(i));
        bad = 0;
        for (i = 31; i >= 0; i = i - 1) begin
            reg_read(i, r);
            if (r !== pat(i)) begin
                bad = bad + 1;
                if (bad <= 3) $display("  word %0d read %h expected %h", i, r, pat(i));
            end
        end
        verdict(bad == 0, "regif: 32 distinct words written and read back (descending)");
        // back-to-back write and read of the same address, then overwrite
        reg_write(5'd17, 16'hBEEF); reg_read(5'd17, r);
        ok = (r === 16'hBEEF);
        reg_write(5'd17, 16'h0001); reg_read(5'd17, r);
        ok = ok && (r === 16'h0001);
        reg_read(5'd16, r); ok = ok && (r === pat(16));
        reg_read(5'd18, r); ok = ok && (r === pat(18));
        verdict(ok, "regif: back-to-back write/read of one word, neighbours untouched");
        // BIST again over the written data
        run_bist(ok);
        verdict(ok && bist_pass === 1'b1, "bist-rerun: passes over written data");
        $sformat(msg, "macro-clocking: setup/hold %0.0f/%0.0f ns, CLK high/low >= %0.0f ns, Q sampled >= tACC; %0d violations over %0d macro cycles",
                tSU, tHD, tHIGH, n_timing, n_rises);
        verdict(n_timing == 0, msg);
        $sformat(msg, "no-same-address: %0d cycles with WE=1 and WA==RA", n_same);
        verdict(n_same == 0, msg);
`ifdef MUT_SAMECLK
        if (n_timing) $display("CAUGHT %0s mut-sameclk: %0d clocking violations", tag, n_timing);
        else          $display("MISSED %0s mut-sameclk: no clocking violation seen", tag);
`elsif MUT_SAMEADDR
        if (n_same)   $display("CAUGHT %0s mut-sameaddr: %0d same-address cycles", tag, n_same);
        else          $display("MISSED %0s mut-sameaddr: no same-address cycle seen", tag);
`endif
`endif
        $finish;
    end
    initial begin
        #(HALF * 2 * 6000);
        $display("FAIL %0s timeout: the testbench did not finish", tag);
        $finish;
    end
endmodule
