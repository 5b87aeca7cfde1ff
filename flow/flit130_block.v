// flit130_block: a small block that uses the flit130_ram32x16 macro (issue 8).
//   - a March C- BIST over the macro's 32 words, run twice (data backgrounds 0x0000 and
//     0x5555), raising bist_done and bist_pass (and the address of the first failing read);
//   - a register interface to write or read one word (req/we/addr/wdata -> ack/rdata).
//
// Clocking (docs/macro.md, views/flit130_ram32x16.v): the macro captures WE/WA/D/RA at the
// rising edge of its CLK, writes while CLK is high, and drives Q = mem[RA] from that edge +
// t_access until its next rising edge. The macro's CLK is the inverse of the block clock:
//   clk rise  R(n): every flop here updates; the macro's inputs (all straight from flops,
//                   no logic after them) change here, half a cycle away from the macro's edge
//                   on both sides (setup and hold = half a period each);
//   clk fall  F(n): the macro captures them (its CLK rises) and writes while clk is low;
//   clk rise  R(n+1): Q = the word read at F(n) (needs t_access < clk low phase) is sampled.
// So a read issued at R(n) is seen at R(n+1): one cycle of latency.
// Read and write of the same address in the same cycle gives X: whenever WE is 1 the read
// address is driven to ~WA (a different word), and a read is never scheduled with a write.
`timescale 1ns/1ps
module flit130_block (
    input             clk,
    input             rst_n,        // asynchronous, active low
    // BIST
    input             bist_start,   // sampled when idle: starts a run
    output            bist_busy,
    output reg        bist_done,    // run finished (stays until the next start)
    output            bist_pass,    // bist_done and no read mismatched
    output reg [4:0]  bist_err_addr,// address of the first failing read (0 if none)
    // register interface (accepted when !busy; ack one cycle later, rdata valid with ack)
    input             req,
    input             we,
    input      [4:0]  addr,
    input      [15:0] wdata,
    output reg [15:0] rdata,
    output reg        ack,
    output            busy
);
    // ---- macro ports, registered ----
    reg        m_we;
    reg  [4:0] m_wa, m_ra;
    reg [15:0] m_d;
    wire [15:0] m_q;
    wire       m_clk = ~clk;

    flit130_ram32x16 u_ram (.CLK(m_clk), .WE(m_we), .WA(m_wa), .D(m_d), .RA(m_ra), .Q(m_q));

    // ---- BIST state ----
    // March C-: E0 up w0; E1 up r0,w1; E2 up r1,w0; E3 down r0,w1; E4 down r1,w0; E5 up r0
    // ("0" = background bg, "1" = ~bg); run once with bg = 0x0000 and once with bg = 0x5555.
    reg        run;        // BIST running
    reg  [2:0] elem;       // 0..5
    reg  [4:0] cnt;        // address counter (0..31); the address is cnt or ~cnt (down)
    reg        wph;        // 0: read phase of an r,w pair, 1: write phase
    reg        bgsel;      // background 0x0000 (0) / 0x5555 (1)
    reg        fail;
    reg        drain;      // the last read's check is still to come
    // read check pipeline: what the read issued last cycle must return
    reg        chk;
    reg [15:0] exp;
    reg  [4:0] chk_addr;
    // register interface
    reg        pend, pend_rd;

    wire [15:0] bg    = bgsel ? 16'h5555 : 16'h0000;
    wire        down  = (elem == 3'd3) || (elem == 3'd4);
    wire  [4:0] a     = down ? ~cnt : cnt;
    // per element: does it read, what it reads ("1" = ~bg), does it write, what it writes
    wire        e_rd  = (elem != 3'd0);
    wire        e_wr  = (elem != 3'd5);
    wire        rinv  = (elem == 3'd2) || (elem == 3'd4);
    wire        winv  = (elem == 3'd1) || (elem == 3'd3);
    wire        last_op = (!e_rd || !e_wr || wph);     // this cycle finishes the address
    wire        mismatch = |(m_q ^ exp);

    assign bist_busy = run | drain;
    assign busy      = run | drain | pend;
    assign bist_pass = bist_done & ~fail;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_we <= 1'b0; m_wa <= 5'd0; m_ra <= 5'd0; m_d <= 16'd0;
            run <= 1'b0; elem <= 3'd0; cnt <= 5'd0; wph <= 1'b0; bgsel <= 1'b0;
            fail <= 1'b0; bist_done <= 1'b0; bist_err_addr <= 5'd0; drain <= 1'b0;
            chk <= 1'b0; exp <= 16'd0; chk_addr <= 5'd0;
            pend <= 1'b0; pend_rd <= 1'b0; ack <= 1'b0; rdata <= 16'd0;
        end else begin
            // defaults: no write, no check, no ack
            m_we <= 1'b0;
            chk  <= 1'b0;
            ack  <= 1'b0;
            // the read issued last cycle is on Q now
            if (chk) begin
                fail <= fail | mismatch;
                if (mismatch && !fail) bist_err_addr <= chk_addr;
            end
            if (pend) begin
                pend <= 1'b0; pend_rd <= 1'b0; ack <= 1'b1;
                if (pend_rd) rdata <= m_q;
            end
            if (drain) begin
                drain <= 1'b0; bist_done <= 1'b1;      // fail has taken the last check
            end else if (run) begin
                if (e_rd && !wph) begin
                    // read a, check next cycle
                    m_ra <= a; chk <= 1'b1; chk_addr <= a;
                    exp <= rinv ? ~bg : bg;
                end else begin
                    // write a; the read port is pointed elsewhere
                    m_we <= 1'b1; m_wa <= a; m_ra <= ~a;
                    m_d  <= winv ? ~bg : bg;
                end
                if (e_rd && e_wr) wph <= ~wph;
                if (last_op) begin
                    cnt <= cnt + 5'd1;
                    if (cnt == 5'd31) begin
                        if (elem == 3'd5) begin
                            elem <= 3'd0;
                            if (bgsel) begin run <= 1'b0; drain <= 1'b1; end
                            bgsel <= ~bgsel;
                        end else
                            elem <= elem + 3'd1;
                    end
                end
            end else if (!pend && bist_start) begin
                run <= 1'b1; elem <= 3'd0; cnt <= 5'd0; wph <= 1'b0; bgsel <= 1'b0;
                fail <= 1'b0; bist_done <= 1'b0; bist_err_addr <= 5'd0;
            end else if (!pend && req) begin
                pend <= 1'b1; pend_rd <= ~we;
                if (we) begin
                    m_we <= 1'b1; m_wa <= addr; m_ra <= ~addr; m_d <= wdata;
                end else
                    m_ra <= addr;
            end
        end
    end
endmodule
