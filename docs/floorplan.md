# flit130 floorplan

Every number here is defined once, in `tcl/floorplan.tcl` (geometry) and `tcl/sizing.tcl`
(devices). Generators, the sign-off and the tiler read them from there. `make test` checks
that each value quoted in the tables below equals the value the code uses
(`tcl/check_floorplan_doc.tcl`); a table row that disagrees with the code fails the test.
Lengths in um.

## Row and bitcell tile

All leaves are one row tall. Rows are mirrored about their shared rails (row 0 upright, row 1
flipped, ...), so VGND rails and VPWR rails/nwells are shared between neighbouring rows.

| constant | value | why |
|---|---|---|
| `fp::row_h` | 4.02 | ndiff strip, four channel tracks, pdiff strip; the least height that keeps poly contacts on track r4 0.235 from pdiff (licon.9 + psdm.5a) |
| `fp::rail_w` | 0.24 | half width of the met1 rails (0.48 wide, centred on the row edge) |
| `fp::ndiff_y0` | 0.30 | nfet strip bottom; 0.60 between the strips of mirrored rows (diff spacing 0.27) |
| `fp::nwell_y0` | 1.70 | nwell edge: >= 0.34 above ndiff (difftap.9), >= 0.18 below pdiff (nwell.5) |
| `fp::lane` | 0.30 | pitch of the gate/contact lanes; leaves give the lane of every gate and contact |
| `fp::lane0` | 0.345 | x of lane 0 in every leaf |
| `fp::bit_lanes` | 10 | bitcell uses lanes 0..10 |
| `fp::bit_w` | 3.68 | bitcell width = column pitch: last diffusion + half diff spacing, rounded up to met2 tracks (8 tracks) |
| `fp::trk_pitch` | 0.48 | channel track pitch: poly-contact pads (0.33 tall) 0.21 apart where they stack |
| `fp::trk_y 1` | 0.995 | track r1: WWL (met1, full width) — poly contact 0.19 above ndiff (licon.14) |
| `fp::trk_y 2` | 1.475 | track r2: QB (storage node to the inverter gate) |
| `fp::trk_y 3` | 1.955 | track r3: Q (read output) and the WBL drop |
| `fp::trk_y 4` | 2.435 | track r4: WWLB (met1, full width) |
| `fp::m2_pitch` | 0.46 | met2 column tracks (vertical) |
| `fp::m2_off` | 0.23 | first met2 track centre from a cell's left edge |
| `fp::m2_x 2` | 1.15 | WBL (write bitline), met2, runs the full column |
| `fp::tap_w` | 0.92 | tap cell width |
| `fp::tap_pitch` | 25.0 | taps at most this far apart in a row: every diffusion < 15 um from a tap (LU.2/LU.3) |
| `fp::strap_pitch` | 33.12 | pitch of the met4 VPWR/VGND strap columns in the macro: `fp::strap_every` bit slices of 2 columns and the strap column itself (met3 straps: see Macro) |

## Devices (from the sizing study, `make minvdd`)

| constant | value | why |
|---|---|---|
| `sizing::nw` | 0.42 | every nfet: minimum width (no standard-cell template) |
| `sizing::nl` | 0.15 | nfet length |
| `sizing::pw` | 0.96 | every pfet width, from the sizing study (single finger; stronger stages use several fingers) |
| `sizing::pl` | 0.19 | pfet length, from the sizing study (pfet_01v8 at L=0.19 balances the lvt nfet far better than at 0.15 at the sf/fs corners) |

The device names are `sizing::ndev` and `sizing::pdev` (see docs/reports/minvdd.md for the choice).

## The bitcell tile (lanes left to right, tracks bottom to top)

```
 y=4.02 ==================== VPWR (met1 rail, shared with the row above) ====================
        pdiff  [VPWR] WWLB  mp1  WBL  [QB]  Q   mp2  WWL  [VPWR] QB  [Q]     (pfet_01v8)
 r4 2.435 ---------------------------- WWLB (met1) ------------------------------------------
 r3 1.955            WBL pc+via1 (met2 WBL col)      Q (met1) ----------------------- [Q]
 r2 1.475                          [QB] ----------- QB (met1) ------- pc QB
 r1 0.995 ---------------------------- WWL (met1) -------------------------------------------
        ndiff  [VGND] WWL   mn1  WBL  [QB]  Q   mn2  WWLB [VGND] QB  [Q]     (nfet_01v8_lvt)
 y=0    ==================== VGND (met1 rail, shared with the row below) ====================
 lane:     0      1     2    3    4     5    6    7     8    9   10
```
Write: C2MOS tri-state WBL -> QB, clocked by WWL (nfet, lane 1) and WWLB (pfet, lane 1).
Store: inverter QB -> Q (lane 9) and C2MOS feedback Q -> QB clocked by WWLB (nfet, lane 7) and
WWL (pfet, lane 7). The clocked devices sit at the rail side of each stack. Lanes 1 and 7 have
split gates (different n and p signals); the lane-7 poly contacts are dog-legged
(li columns at lane 7 -/+ 0.17) so that the n gate reaches WWLB on r4 and the p gate WWL on r1.

## Placement rules (release 1 leaves)

Every leaf is one row (`fp::row_h`) tall; rows are mirrored about their shared rails. The
abutments below are checked from source by `tests/cases/abut/*.txt` (Magic drc(full) and the
KLayout deck at 0) and each leaf is checked between taps and in a 2x2 (bitcell 4x4) array.

| leaf | pitch | size (um) | touches |
|---|---|---|---|
| flit130_bitcell | column | 3.68 x 4.02 | bitcells left/right unmirrored (WBL stays on met2 track 2), rows mirrored |
| flit130_tap | any row | 0.92 | both ends of every row, at most `fp::tap_pitch` apart |
| flit130_tapwl | bitcell rows | 0.92 | between bitcells: carries WWL (r1) and WWLB (r4) through |
| flit130_edge | row | 0.92 | outside the end taps of each array row; right-hand end mirrored left-right |
| flit130_corner | row | 0.92 | ends of the dummy rows, like the edge |
| flit130_dummy | column | 3.68 | dummy row above the array: corner, tap, dummies, tap, corner; no WBL or word line at its edges |
| flit130_wldrv_x1 / _x2 | row | 5.06 / 7.36 | its right edge abuts the row's first bitcell (WWL r1, WWLB r4 run to x = w); A, B, C on met1 r1/r2/r3 from the left edge, via1 drops at met2 tracks 0/1/2 |
| flit130_predec2to4 | row | 14.26 | stacks on itself and under a wldrv_x2; A0 (r4, left), A1 (r3, right), EN (r2, full width), Y on r1 landings |
| flit130_wdrv | column | 3.68 | upright below a bitcell column: WBL leaves on met2 track 2 at its top edge; WE on met1 r1 edge to edge; D on met2 track 0 from the bottom |
| flit130_mux2_tg | column | 3.68 | inputs I0/I1 on met2 tracks 4/5 at the top edge; S (r2), SB (r4) edge to edge; Y on met2 track 4 at the bottom |
| flit130_mux4_tg | 2 columns | 7.36 | inputs I0..I3 on met2 tracks 4..7 of its left column at the top edge; r1 S1B, r2 S0, r3 S1, r4 S0B edge to edge; Y on met2 track 4 at the bottom |
| flit130_outlatch | 2 columns | 7.36 | D on met2 track 4 at the top edge, Q on met2 track 2 at the bottom; CLK r1, CLKB r4 edge to edge |
| flit130_addrlatch | row | 5.52 | CLK/CLKB on met2 tracks 1/2 full height (stacks vertically); D on r3 from the left; Q (r1) and QB (r4) to the right edge |
| flit130_tiehi / _tielo / _clkbuf | row | 1.38 / 1.38 / 2.76 | periphery rows |
| flit130_inv_x4 / _x8 / _x16 | row | 3.22 / 5.52 / 10.58 | periphery rows; lanes 0..2N (rail, A, Y, A, rail, ...); A met1 r2 at x = 0.605, Y met1 r3 at x = 2.145 (lane 6) in every size, a via1 lands at each |

Rules the tiler must keep (found while drawing the leaves):
- Two leaves that share a rail must have their rail contacts on the same lane or at least two
  lanes apart (every leaf puts rail contacts on even lanes; mixing odd/even offsets gives mcon.2/li.3).
  In practice: rows that share a rail keep their cell boundaries aligned (a stack of identical
  rows, or blocks side by side); wldrv_x1 and wldrv_x2 rows do not mix, so the macro uses x2 only.
- The word-line driver abuts the first bitcell directly; any tap inside a bitcell row is `flit130_tapwl`.
- The bitcell's Q (met1 r3) spans met2 tracks 4..7; the read path connects a row's Q to its track
  with a via1 placed by the tiler, and the tracks run down the column to the 4:1 mux.
- A mux4 row may abut a mirrored mux4 row; a mux2 row shifted by one column under a mux4 does not
  (the mux4's met2 jog 0.10 um above its bottom edge).
- The mux outputs (met2 track 4, bottom edge) and the output latch input (met2 track 4, top edge)
  meet only through routing: rows share rails, so those two edges never touch.
- The dummy row has no WBL column, so it can close only the top of the array; the write drivers sit
  directly below the bottom bitcell row.

## Macro (the tiler, macro/; netlist and clocking in docs/macro.md)

| constant | value | why |
|---|---|---|
| `fp::slice_cols` | 2 | a bit slice is the bitcell column plus one column of `flit130_tapwl` (4 per row): the 4:1 read mux is 2 columns wide, so one bit per 2 columns lets every level-1 mux sit directly under its own 4 rows |
| `fp::grp_rows` | 4 | word rows per level-1 read group (the mux4's fan-in); the group's mux4 row sits under its rows, inputs on met2 tracks 4..7 |
| `fp::grp_gap` | 0.66 | gap between read groups (and in the control block): the VPWR rail of the group below and the VGND rail of the next mux4 row (2 x 0.24 + met1 spacing, rounded up); the group's output via2 sits in it |
| `fp::rail_split` | 0.40 | rows that share a rail but not a contact grid (mux4 over tapwl, taps over the word-line driver, write drivers over the top group) sit this far apart: rail contacts 0.40 apart (mcon 0.17 + mcon.2 0.19), rails still overlapping, nwell joined by the tiler |
| `fp::lane3` | 0.65 | pitch of the met3 read trunks in a slice (via2 met3 pad 0.33 + met3.2 0.30); also the control block's feed-slot pitch |
| `fp::chan_lvl` | 0.50 | pitch of the met2 jog levels in the routing channels above the level-2 mux rows |
| `fp::strap_every` | 4 | a strap column after every 4 bit slices |
| `fp::strap_taps` | 4 | strap column = 4 tap cells, carrying a VPWR and a VGND met4 strap with via stacks on every rail; each strap is 1.59 wide so that a via4 (0.8 cut + 0.19 met4 enclosure = 1.18) lands on it: a block connects its met5 grid to the straps (2 tap cells gave 0.67, no via4) |

Floor plan, x (left to right): zone L, the control block (clock buffer, delay chain, phase
splitter, latch-clock and read-select drivers packed into rows no wider than a predecoder,
predecoders, input latches, ties) in its own rows; a gap wider than nwell.2; then the
array rows: edge, tap, zone B (the vertical met2 bus of every control net), a strap column, zone W
(the word-line drivers; taps in other rows), the bit slices with a strap column after every four,
a strap column, tap, edge. Every control pin reaches its bus line by a feed (via stack, met3 on
one of its row's feed slots, via2 down); every row's select tracks (met1) run from their bus line.

y (bottom to top): output latches, (mux2 level 3), level-2 mux4 rows with a routing channel above
each (trunks drop to the inputs on met2 jog levels), then the read groups: a mux4 row, the rail
split, four bitcell rows (flipped, upright, ...), the group gap; then the rail split, the write
drivers (flipped: WBL meets the top bitcell row) and the data latches. Each group's output leaves
its mux4 at the bottom into the gap, climbs to met3 and runs down a trunk lane of its own
(2.07 + `fp::lane3` x group in the slice) to the level-2 inputs; WBL hops each mux4 row and gap on
met3. met4 straps run the full height in every strap column and over zone L; two met3 straps per
net run across the whole macro over the output-latch and write-driver rows and tie them together.

Rules found while building the macro (kept by the tiler):
- A mux4 row's bottom edge (Y stub, met2 jog 0.10 above the edge) faces only a gap or a channel.
- Rows whose rail contacts are not on one grid are split by `fp::rail_split` (see above).
- Via stacks at rails less than a rail apart (split rows) are one stack; a via2 on the bus next to
  a tap of a neighbouring line is moved to another feed slot.
- The left-edge input pins (CLK, WE, WA, RA) are met2 stubs on the met2 track grid counted from
  the macro's bottom edge (`fp::m2_off` + k `fp::m2_pitch`, the kit's met2 tracks), each on the
  track nearest its latch's D track (a met1 jog joins them), with 0.55 um of clear met2 to the rail
  stacks (`ctl::pin_clear`): room for a router's via on the pin.
- The finished macro is moved so that its lower left corner is (0, 0) (macro/finish.tcl): its LEF
  has ORIGIN 0 0. A block's GDS merge places the macro's GDS at the DEF point and ignores a LEF
  ORIGIN, which OpenROAD applies, so any other origin puts the merged GDS off the routed pins.
- Coupling capacitors of the extraction are lumped to ground for the macro transient
  (macro/simcheck.tcl), which otherwise took over half an hour a cycle.
