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
| `fp::strap_pitch` | 29.44 | met3/met4 VPWR/VGND strap pitch = 8 bit columns |
| `fp::strap_w` | 1.60 | strap width |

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

- Every row: `flit130_tap` at both ends and at most `fp::tap_pitch` apart.
- Bitcells abut left/right without mirroring (WBL stays on met2 track 2); rows mirror vertically.
  The sign-off checks a 4 x 4 bitcell array in exactly that arrangement, with taps at both ends of
  each row, and every other leaf in a 2 x 2 array the same way.
- Macro-level rules (word-line drivers, column periphery, read tracks) come with the remaining
  leaves (issue 4).
