// flit130_ram32x16: 32-word x 16-bit latch-array memory, one write and one read port
// (behavioural model, no power pins). Architecture and clocking: docs/macro.md.
//   Rising edge of CLK: WE, WA, D and RA are captured (the input latches close).
//   CLK high: if WE, mem[WA] <= D (the word line is open while CLK is high).
//   Q = mem[RA] (value before this cycle's write) from the rising edge + access time,
//   held through the low phase until the next rising edge.
//   Read and write of the same address in one cycle: Q = X. X/Z on a captured input
//   makes the affected outputs or words X (never guessed).
// WORDS/BITS/AW are parameters so the tiler's other sizes (16x8) use the same model.
// Timing in the specify block (ns): written by char/macro_specify.tcl from the macro's Liberty
// views (make views-macro; make test regenerates and compares it), no faster than the slowest
// corner: tACC the largest CLK rise -> Q of any corner, CLK slew and Q load; tSU and tHD the
// largest setup and hold of any input and data edge (tSU 0 when every input may still change
// after the rising edge: the simulated capture windows, docs/views.md); tHIGH and tLOW half the
// slowest cycle the extracted macro's vectors are checked at (kit section ss). The Liberty views
// carry the per-corner values.
`timescale 1ns/1ps
module flit130_ram32x16 (CLK, WE, WA, D, RA, Q);
    parameter WORDS = 32;
    parameter BITS  = 16;
    parameter AW    = 5;
    input              CLK, WE;
    input  [AW-1:0]    WA, RA;
    input  [BITS-1:0]  D;
    output [BITS-1:0]  Q;

    reg [BITS-1:0] mem [0:WORDS-1];
    reg [BITS-1:0] qr;
    reg            notifier;
    integer i;
    initial begin
        qr = {BITS{1'bx}};
        for (i = 0; i < WORDS; i = i + 1) mem[i] = {BITS{1'bx}};
    end
    assign Q = qr;

    always @(posedge CLK) begin
        // read (before this cycle's write)
        if (^RA === 1'bx || RA >= WORDS)
            qr <= {BITS{1'bx}};
        else if (WE !== 1'b0 && (^WA === 1'bx || WA == RA))
            qr <= {BITS{1'bx}};
        else
            qr <= mem[RA];
        // write
        if (WE === 1'b1) begin
            if (^WA === 1'bx || WA >= WORDS)
                for (i = 0; i < WORDS; i = i + 1) mem[i] <= {BITS{1'bx}};
            else
                mem[WA] <= D;
        end else if (WE !== 1'b0) begin
            if (^WA === 1'bx || WA >= WORDS)
                for (i = 0; i < WORDS; i = i + 1) mem[i] <= {BITS{1'bx}};
            else
                mem[WA] <= {BITS{1'bx}};
        end
    end
    // a CLK that is X, or a timing violation, destroys what it could have touched
    always @(CLK) if (CLK !== 1'b0 && CLK !== 1'b1) qr <= {BITS{1'bx}};
    always @(notifier) begin
        qr <= {BITS{1'bx}};
        for (i = 0; i < WORDS; i = i + 1) mem[i] <= {BITS{1'bx}};
    end

    specify
        specparam tACC   = 20555.0;   // CLK rise -> Q
        specparam tSU    = 0.0;    // input setup to CLK rise
        specparam tHD    = 6855.0;   // input hold after CLK rise
        specparam tHIGH  = 120000.0;  // min CLK high (write + read access)
        specparam tLOW   = 120000.0;  // min CLK low (input latches reopen after the delay chain)
        (posedge CLK *> (Q +: 1'bx)) = (tACC, tACC);
        $setuphold(posedge CLK, WE, tSU, tHD, notifier);
        $setuphold(posedge CLK, WA, tSU, tHD, notifier);
        $setuphold(posedge CLK, D,  tSU, tHD, notifier);
        $setuphold(posedge CLK, RA, tSU, tHD, notifier);
        $width(posedge CLK, tHIGH, 0, notifier);
        $width(negedge CLK, tLOW, 0, notifier);
    endspecify
endmodule
