# flit130

A **Magic Tcl generator** for a latch-array memory macro on sky130A that works at 0.5 V and
below, following the subthreshold memory method of Wang & Chandrakasan's 180 mV FFT processor:
static latch storage, writes through C2MOS tri-state inverters, reads through a
transmission-gate mux tree — no bitline depends on a precharge racing leakage.

Every leaf is painted and labelled by our own Tcl procedures run in Magic 8.3 with the
sky130A tech (`tcl/paint.tcl`, one generator per leaf in `cells/`). No kit cell is used.

## Two commands (fresh machine with the tools and `PDK_ROOT=/opt/pdk`)

    make          # build every leaf into build/ (GDS, between-taps + array layouts, extraction)
    make test     # full sign-off of every leaf + the planted faults; ends "N passed, N failed"

`.ci/run` runs `make test`. Both commands run `tcl/deps.tcl` first, which names any missing tool
(magic, netgen, ngspice, klayout, xschem, iverilog, yosys, openroad, sta) or kit file.
Both run in parallel (`-j$(nproc)`). Measured on a clean clone: `make test` (144 checks) took
24 min pinned to 2 cores (`taskset -c 0,1 bash .ci/run`) and 6 min on 8 cores; the leaf sign-off
alone is about 9 min on 2 cores, the two sizing-study regenerations most of the rest.

Other targets: `make signoff CELL=flit130_bitcell` (one leaf), `make mutants` (the planted faults),
`make minvdd` (the sizing study, docs/reports/minvdd.md), `make leakage` (the parallel-leakage study:
TG vs static AOI mux and TG tree vs flat tri-state bitline, docs/reports/leakage.md; its own leaves
flit130_mux2_aoi and flit130_trinv are signed off in `make test` but not used in the macro),
`make views` (LEF, Liberty at 0.5 V tt/ss and datasheets of the leaves and, once built, the macro:
docs/views.md, docs/datasheets/), `make clean`.

## Leaves (release 1)

flit130_bitcell (static latch: C2MOS write, inverter + C2MOS feedback), flit130_wdrv,
flit130_wldrv_x1 / _x2, flit130_predec2to4, flit130_mux2_tg, flit130_mux4_tg (transmission-gate
read muxes with inverters between levels), flit130_outlatch, flit130_addrlatch, flit130_clkbuf,
flit130_tiehi, flit130_tielo, flit130_tap, flit130_tapwl (tap with word-line feedthrough),
flit130_edge, flit130_corner, flit130_dummy. All are one row (4.02 um) tall; the bitcell is
3.68 um wide (14.8 um^2). Devices: sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 and
sky130_fd_pr__pfet_01v8 W=0.96 L=0.19, chosen by the sizing study (docs/reports/minvdd.md).
Sizes, device counts and check results: docs/reports/leaves.md; placement rules: docs/floorplan.md.

## What `make test` checks, per leaf

One line per check, e.g. `PASS flit130_bitcell drc-magic: between taps 0, array 4 4 0`:

| step | what |
|---|---|
| build | rebuild from `cells/<leaf>.tcl` (nothing layout-like is committed) |
| drc-magic | Magic `drc(full)`, count 0, on the leaf between two `flit130_tap` and in an abutment array (bitcell 4x4, others 2x2; rows mirrored about the shared rails, taps at row ends) |
| connect | (leaves without devices: tap, tapwl, edge, corner) the extracted nodes are exactly the leaf's ports and the substrate is VGND |
| drc-klayout | the kit's `sky130A_mr.drc` with feol, beol, offgrid: 0 items on the same two layouts |
| lvs | netgen: Magic extraction of the tapped leaf vs the xschem netlist of `sch/<leaf>.sch`; passes only on `Circuits match uniquely` with no `Property errors` |
| sim-tt / sim-ss | ngspice at 0.5 V on the Magic-extracted netlist with parasitic capacitance, vectors from `tests/cases/<leaf>.vec`, outputs sampled and compared with the Verilog model (`views/verilog/<leaf>.v`) run in Icarus on the same vectors (`tcl/simcheck.tcl`). Tie cells: their output must sit above 0.9 VDD (tiehi) / below 0.1 VDD (tielo) — the DC check. |

Then the **mutants** (`tcl/mutants.tcl`): damaged copies of the real sources, each of which
must be `CAUGHT`:

| mutant | damage | must fail |
|---|---|---|
| spacing-cut | a bitcell poly-contact li moved 0.04 um towards the QB column (li spacing 0.13 < 0.17) | drc-magic and drc-klayout |
| storage-contact | the only mcon joining storage node QB to the inverter gate removed | lvs or sim |
| wwl-swap | WWL and WWLB pins of the bitcell swapped | lvs |
| feedback-open | the clocked pull-down of the C2MOS feedback cut out of the diffusion | sim (it must not hold) |
| edge-no-ptap | the edge cell's p-tap contact removed | connect |
| wdrv-de-swap | write driver D and WE swapped in the NAND stack | lvs |
| mux4-m0-cut | the 4:1 mux inner node M0 cut from its inverter | lvs and sim |
| predec-select-swap | predecoder A0 and A1 swapped | lvs and sim |

Also in `make test`: the abutment checks (`tests/cases/abut/*.txt`: word-line drivers against
bitcell rows, read muxes and write drivers under bitcell columns, the array boundary with edge,
corner and dummy rows, decoder/control/output-latch rows; each built from source, Magic and
KLayout DRC at 0), the KLayout XOR of every leaf against every same-size cell of
sky130_fd_sc_hd, sky130_fd_sc_hdll and sky130_fd_bd_sram (`tcl/kitxor.tcl`, with a self-test
that plants kit copies and must catch them), `docs/floorplan.md` checked against the constants it
quotes, and `docs/reports/leaves.md` regenerated.

## Layout of the repository

- `tcl/floorplan.tcl` — every geometric number (rules used, row height, tracks, pitches); `tcl/sizing.tcl` — device choices and sizes. Nothing else repeats a number.
- `tcl/paint.tcl` — paint procedures (transistors, contacts, vias, rails, ports) in the kit's Magic layer names.
- `cells/` — one generator per leaf; `sch/` — hand-drawn xschem schematics; `views/verilog/` — behavioural models.
- `tcl/signoff_magic.tcl` (Magic part), `tcl/signoff.tcl` (the per-leaf harness), `tcl/simcheck.tcl` (extracted sim vs model), `tcl/mutants.tcl`, `tcl/summary.tcl`.
- `tests/cases/` — vectors we wrote; `tests/fixtures/` — anything taken from elsewhere (none yet).
- `docs/floorplan.md` — the floorplan and why each number is what it is.

Build products go to `build/` (git-ignored): GDS, extraction, waveforms are never committed.

## Tools

Used where they lie on the machine: Magic 8.3.629, netgen 1.5.321, ngspice 45, KLayout 0.30.8,
xschem 3.4.7, Icarus Verilog 13, with `PDK_ROOT=/opt/pdk`, `PDK=sky130A`.
