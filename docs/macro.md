# flit130_ram32x16 — architecture, clocking and netlist (the spec both views are built from)

This page is the source for the macro's schematic (`sch/flit130_ram*.sch`, drawn by hand from
it) and for the tiler (`macro/`, which places and routes the layout). Neither is derived from
the other; LVS compares them. Word and bit counts are parameters: WORDS in {16, 32}, BITS >= 1.
AW = log2(WORDS). Names below use `[i]` for bus bits; `b` is a bit (0..BITS-1), `r` a word row
(0..WORDS-1), `g = r >> 2` a read group, `k = r & 3` the row inside its group.

## Ports

| port | dir | meaning |
|---|---|---|
| CLK | in | clock: write strobe while high; inputs captured at the rising edge |
| WE | in | write enable (captured at the rising edge) |
| WA[AW-1:0] | in | write address |
| D[BITS-1:0] | in | write data |
| RA[AW-1:0] | in | read address |
| Q[BITS-1:0] | out | read data: mem[RA] from the rising edge + access time until the next rising edge |
| VPWR, VGND | power | 0.5 V supply, ground |

## Clocking

- `ck = clkbuf(CLK)`; phase splitter `xph0` (an addrlatch held transparent: CLK=tie_hi,
  CLKB=tie_lo) gives `ckp` (= CLK) and `ckn` (= not CLK).
- Delay chain: NDLY clkbufs in series from `ck` to `ckdel` (`dly[0] = ck`, `dly[i+1] = clkbuf(dly[i])`,
  `ckdel = dly[NDLY]`). NDLY is a sizing choice (tcl/sizing.tcl `sizing::ndly`): the chain holds
  the input latches closed after the falling edge until the word line has closed.
- Latch clock predecoder `xpl` (predec2to4): A0=ck, A1=ckdel, EN=tie_hi; Y0 = `lopen` =
  NOR(ck, ckdel) (Y1..Y3 unused: `pl1..pl3`). Latch-clock drivers (see "Drivers"): `xdlob`
  inverter A=lopen Y=`lob`, `xdlo` inverter A=lob Y=`lo`.
- Every input latch (addrlatch: CLK=`lo`, CLKB=`lob`) is transparent while CLK is low and the
  delayed clock has fallen too, closed from the rising edge until NDLY buffer delays after the
  falling edge. So WA, WE, D and RA are captured at the rising edge and stay put through the write.
- Write: the selected row's WWL is high while CLK is high (predecoder `xpc` EN = `ckp`).
- Read: RA is latched at the rising edge; the TG tree resolves; the output latches
  (outlatch: CLK=`ckp`, CLKB=`ckn`) are transparent while CLK is high and hold while it is low.
  Q is valid from rise + t_access (t_access < high phase) to the next rise + t_clk->q.
- Read and write of the same address in the same cycle: Q undefined (the model gives X).

## Netlist (instances of the release-1 leaves)

Constants: `xhi` flit130_tiehi HI=`tie_hi`; `xlo` flit130_tielo LO=`tie_lo`.

Clock: `xck0` clkbuf A=CLK X=ck; `xph0` addrlatch D=ck CLK=tie_hi CLKB=tie_lo Q=ckp QB=ckn;
`xdl[i]` (i=0..NDLY-1) clkbuf A=dly[i] X=dly[i+1]; `xpl` predec2to4 A0=ck A1=ckdel EN=tie_hi
Y0=lopen Y1=pl1 Y2=pl2 Y3=pl3; `xdlob` inv_x<LD> A=lopen Y=lob; `xdlo` inv_x<LD> A=lob Y=lo
(LD = `sizing::latchdrv`).

Input latches (addrlatch, CLK=lo, CLKB=lob): `xlra[i]` D=RA[i] Q=rq[i] QB=rqb[i];
`xlwa[i]` D=WA[i] Q=wal[i] QB=wab[i]; `xlwe` D=WE Q=wel QB=web; `xld[b]` D=D[b] Q=dq[b] QB=db[b].

Write decode (predec2to4): `xpa` A0=wal[0] A1=wal[1] EN=tie_hi Y0..Y3=pa[0..3];
`xpb` A0=wal[2] A1=wal[3] EN=tie_hi Y=pb[0..3]; `xpc` A0=wal[4] (tie_lo when WORDS=16) A1=web
EN=ckp Y0=pc[0] Y1=pc[1] Y2=pc2 Y3=pc3 (pc[0] = ckp & wel & !wal4, pc[1] = ckp & wel & wal4).

Word lines: `xwl[r]` wldrv_x2 A=pa[r&3] B=pb[(r>>2)&3] C=pc[r>>4] WWL=wwl[r] WWLB=wwlb[r].

Cells: `xbit[r][b]` bitcell WBL=wbl[b] WWL=wwl[r] WWLB=wwlb[r] Q=q[r][b].
Write drivers: `xwd[b]` wdrv D=db[b] WE=tie_hi WBL=wbl[b]. The cells store **not D**.

Read-select drivers (see "Drivers"), for each address bit i and each entry N of
`sizing::seldrv WORDS BITS i` (one entry: no suffix; several in parallel: `_0`, `_1`, ...):
`xsa[i]` inv_x<N> A=rqb[i] Y=ral[i]; `xsb[i]` inv_x<N> A=rq[i] Y=rab[i].

Read tree (ral/rab from the read-select drivers):
- level 1, `xm1[g][b]` mux4_tg I0..I3=q[4g+0..3][b] S0=ral[0] S0B=rab[0] S1=ral[1] S1B=rab[1] Y=y1[g][b]
- level 2, `xm2[h][b]` (h = 0..WORDS/16-1) mux4_tg I0..I3=y1[4h+0..3][b] S0=ral[2] S0B=rab[2]
  S1=ral[3] S1B=rab[3] Y=y2[h][b]
- level 3 (WORDS=32 only), `xm3[b]` mux2_tg I0=y2[0][b] I1=y2[1][b] S=ral[4] SB=rab[4] Y=y3[b]
- output latch `xol[b]` outlatch D=y3[b] (WORDS=32) CLK=ckp CLKB=ckn Q=Q[b]

Polarity: mux4_tg does not invert, mux2_tg inverts. WORDS=32: cell = !D, y3 = D, Q = D.
WORDS=16 has no level 3: the write drivers take D from the latch's Q (`xwd[b]` D=dq[b]) so the
cells store D and the outlatch takes D=y2[0][b].

Taps, tapwl, edge and corner cells carry no devices and are not in the schematic.

Net names: SPICE (ngspice, netgen) ignores case, so no internal net may differ from a port only
in case: the latch outputs are `ral`, `wal`, `wel` (not ra/wa/we, which would merge with the
ports RA/WA/WE). With WORDS=16, `xpc` Y1 (`pc1`) drives nothing, in both views.

## Drivers

Release 1 took `lo`/`lob` from an addrlatch held transparent and the read selects straight from
the read-address latches' minimum-size outputs. On the extracted 32x16 both were too weak for
their loads: `lob` (the pMOS side of 27 input latches plus the met3 line across the data row) rose
4 us after `lo` fell (20-80 % 6.3 us at tt), so each input latch closed its nMOS side microseconds
before its pMOS side and captured a late input edge on one side only; and RA[0]/RA[1] each drove
the select gates of 128 mux4s from a minimum inverter, still at about 0.175 V from the previous
read when the next read began, so that line alone set the macro's CLK->Q.

- **Latch clocks**: `lob = !lopen` and `lo = !lob`, each an inverter of `sizing::latchdrv`
  fingers (flit130_inv_x16). Both sides of every input latch now switch within one strong
  inverter delay of each other, and the capture window is set by `lopen`.
- **Read selects**: each read-address latch drives its two select lines through a pair of
  inverters (`ral[i] = !rqb[i]`, `rab[i] = !rq[i]`) of N fingers, N = `sizing::seldrv WORDS BITS i`:
  one finger per `sizing::selfan` (8) mux cells on the line, the smallest of flit130_inv_x4/x8/x16
  that has enough, several flit130_inv_x16 in parallel beyond 16 fingers. 32x16: RA[0], RA[1]
  (128 mux4 each) x16; RA[2], RA[3] (32 mux4) x4; RA[4] (16 mux2) x4. 16x8: x4 on every line.
  The goal each line is held to (tests/goals.tcl `selswing`): full swing (10-90 %) within 10 % of
  the clock's high phase at ss on the extracted macro.
- Placement: the drivers sit in the control block, packed into rows no wider than a predecoder,
  so the control block keeps its width; it grows in height (for 16x8 it is taller than the array
  and sets the macro's height).
