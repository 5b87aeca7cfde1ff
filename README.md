# flit130

A **Magic Tcl generator** for a latch-array memory macro on sky130A that works at 0.5 V and
below, following the subthreshold memory method of Wang & Chandrakasan's 180 mV FFT processor:
static latch storage, writes through C2MOS tri-state inverters, reads through a
transmission-gate mux tree — no bitline depends on a precharge racing leakage.

Every leaf is painted and labelled by our own Tcl procedures run in Magic 8.3 with the
sky130A tech (`tcl/paint.tcl`, one generator per leaf in `cells/`). No kit cell is used.

## Two commands (fresh machine with the tools and `PDK_ROOT=/opt/pdk`)

    make          # build every leaf and the macro flit130_ram32x16 (GDS, extractions) into build/
    make test     # full sign-off of the leaves, the macro, the views and the block; ends "N passed, N failed"

`.ci/run` runs `make deps` and `make test` with `HOME` set to a new empty folder. Both commands
run the Makefile's `deps` first: it installs the Debian packages the image lacks (gnuplot-nox for
plots, irsim and xvfb for the macro's switch-level check; IRSIM's Tcl front end needs an X display;
one `apt-get update`, non-interactive, only when one is missing) and `tcl/deps.tcl`, which names any
missing tool (magic, netgen, ngspice, klayout, xschem, iverilog, yosys, openroad, sta, irsim) or kit
file. Both run in parallel (`-j$(nproc)`); see "Run time" below.

### How `make test` ends, and what it holds itself to

Every step of `make test` writes its verdict lines (`PASS`/`FAIL`, and `CAUGHT`/`MISSED` for a
planted fault) to `build/test/<step>.txt` and ends that file with an account line, `STEP <step>
expect=N exit=S`: N is how many verdicts the step must print (stated in its make rule, or taken from
the same list that makes the step, e.g. `tcl/signoff.tcl -steps CELL`), S its command's exit status.
`tcl/summary.tcl` fails a step that printed more or fewer verdicts than N, that crashed (a Tcl error
trace or a Python traceback anywhere in its output, whatever it printed before), that exited non-zero
without a FAIL line, or whose file has no account line (it did not finish). The planted steps in
`tests/cases/verdicts/` (a PASS then a crash, a swallowed trace, too few and too many verdicts, a bad
exit status, an unfinished step, and a good control) must each be judged so (`mutant-verdicts`).
No verdict depends on a clock: where a run needs a bound it is a count (e.g. ngspice time points).

The output ends with the list of **what is not met**, then `N passed, N failed` alone on the last
line (exit status non-zero on any failure):

    NOT MET (11):
      area: area per bit of flit130_ram32x16: goal <= 35 um^2; measured 73.2 um^2; from build/macro/...
      ...
    350 passed, 0 failed

The list is one file, `tests/goals.tcl`: every figure short of its goal and every part of the brief
not built yet, each with what, goal, measured value and where it is measured. A figure row is
computed from this run's measurement (the macro build, its transients, the regenerated sizing
study) and leaves the list only when the measurement meets the goal; an item row leaves when the
test that proves it (`build/test/<test>.txt`, a step of `make test`) exists and passes. Rows are
never deleted by hand; later work adds its own. The list does not change the pass/fail count, but
`make release` refuses while it holds a row (or while the last `make test` failed). Its own gate is
planted just past each limit (`mutant-goals`).

Bad input is refused, and nothing is lost: every script checks its arguments, the kit, the corner
and its input files (vectors are parsed strictly; every message names the file and line) before it
deletes, writes or starts a tool. The cases are `tests/cases/bad/*.txt` (command, environment, the
message it must give); `make test` runs them all (`tcl/badcases.tcl`): each must be refused with its
message and a non-zero exit, and must leave a prepared build folder byte-identical.

`make test` leaves the tree clean: the committed reports (docs/reports/leaves.md, macro.md,
macro_lowv.md, block.md) and the macro's datasheet are regenerated into `build/test/` and compared
byte for byte, never rewritten; `make reports` (and `make views-macro`, `make block`, `make
macro-lowv`) copy this run's over them after a change that moves them. Committed files hold no run
times, dates or machine paths: run times are on the progress lines of `build/test/*.txt` and in
`build/` logs.

Other targets: `make signoff CELL=flit130_bitcell [OUT=dir]` (one leaf, into build/cells/<leaf>/ unless OUT), `make mutants` (the planted faults),
`make minvdd` (the sizing study, docs/reports/minvdd.md), `make leakage` (the parallel-leakage study:
TG vs static AOI mux and TG tree vs flat tri-state bitline, docs/reports/leakage.md; its own leaves
flit130_mux2_aoi and flit130_trinv are signed off in `make test` but not used in the macro),
`make views` (LEF, Liberty at 0.5 V tt/ss and datasheets of the leaves and, once built, the macro:
docs/views.md, docs/datasheets/), `make clean`.

## The macro: flit130_ram32x16 (`make macro`)

A Tcl tiler (`macro/`) places the leaves by the floorplan rules and routes them (Magic Tcl,
`macro/tiler.tcl`, `macro/control.tcl`); `make macro` builds build/macro/flit130_ram32x16/ (GDS,
extractions). Words and bits are parameters (`tclsh macro/run.tcl WORDS BITS OUTDIR`); WORDS must be
16 or 32 (the read tree is mux4 x mux4 [x mux2]) and anything else is refused with that rule.
`run.tcl` checks its arguments before it deletes or writes anything (sizes, by `mac::check_params` in
`macro/arch.tcl`, the rule the tiler applies too; step names; an OUTDIR that is a number, a step name, the
repository or a non-build folder, as when arguments are swapped), and the simulation checks read their
vectors strictly (every error names the file and line) before they write in OUTDIR. The bad-input cases
are `tests/cases/bad/` (`tclsh tcl/badcases.tcl OUTDIR`).
Architecture, clocking and the netlist: docs/macro.md; floorplan: docs/floorplan.md ("Macro");
results: docs/reports/macro.md (regenerated and compared by `make test`). In `make test`, for 32x16 and 16x8:
Magic drc(full) and the KLayout deck at 0 on the whole macro, netgen LVS against the hand-drawn
hierarchical xschem schematic (sch/flit130_ram32x16.sch, sch/flit130_ram16x8.sch), a switch-level
check (IRSIM on the extracted network, every cycle of tests/cases/<cell>.vec: all-zero, all-one,
checkerboard and inverse, walking one, hold, March C-, against the Verilog model); for 32x16 the
extracted transient with parasitic C at 0.5 V tt and ss (ngspice, tests/cases/flit130_ram32x16_analog.vec,
six cycles); the same ngspice session per corner measures what the
macro's Liberty is written from (views/flit130_ram32x16__{tt,ss}_0p50v_25c.lib, `char/macro_liberty.tcl`,
compared byte for byte with the committed files in `make test`; `make views-macro` rewrites them, the
LEF and the datasheet, after a `make test`). The Liberty's setup and hold are simulated on the
extracted macro, per input kind (WE, WA, RA, D) and data edge (`char/macro_window.tcl`; `make
macro-constraints` writes views/flit130_ram32x16__{tt,ss}_0p50v_25c.cons from this run's decks), and
`make test` moves each kind one resolution step inside and outside the stated window at tt and ss
(`macro-window-{tt,ss}`: captured inside, not outside; planted: every setup, then every hold, two
steps off must fail). Planted: D[0]/D[1] swapped (LVS and IRSIM must fail);
sizes, steps and vectors it cannot take are bad-input cases. The same transient at 0.3 V, sf and fs,
also runs in `make test` (docs/reports/macro_lowv.md regenerated and compared; reported, not
required to pass: it feeds the `lowv` row of the list of what is not met); `make macro-lowv` rewrites
the report.

The whole vector set (tests/cases/flit130_ram32x16.vec, 399 cycles: all-zero, all-one, checkerboard
and inverse, walking one, hold, March C-) on the extracted macro in ngspice at tt and ss is
`make macro-full` (macro/full.tcl): about a minute of ngspice per cycle of the whole macro, so
hours of CPU, run as segments of 20 cycles in parallel. A segment after the first starts from the
model's memory (every bitcell's nodes and the word lines set with .ic; the tiler names each bitcell
bit_r<word>_b<bit>, so the extraction says which node is which) plus one warm-up cycle, and every
segment ends with a state check of all 512 bitcells against the model's memory, so each starts from
the state the previous one was checked to end in. It writes docs/reports/macro_full.md with a
digest of its inputs (the extracted deck, the models, the vectors, the Verilog model, the
simulation sources); `make test` recomputes the digest from its own build and fails if the report
is stale or any cycle failed (planted: a stale digest and a failed segment; a word started
inverted, which the state check must catch).

ngspice loads the kit's transistors through tcl/sharedmodels.tcl: the kit's device subcircuits
hold their binned model cards, some of which depend on the device's size, so ngspice copies every
bin for every instance (650 kB each: 6 GB and 70 s of set-up for the macro, and slower Newton
iterations). The macro decks instead use one copy of the kit's cards per device geometry, the
size-dependent values evaluated at that geometry, written from the kit's file at run time into the
simulation's folder under build/ (nothing of the kit is committed; same results: CLK->Q within 0.5 %, the same
number of iterations on a test deck; 0.2 GB, tt 712 s -> 324 s).

## Leaves (release 1)

flit130_bitcell (static latch: C2MOS write, inverter + C2MOS feedback), flit130_wdrv,
flit130_wldrv_x1 / _x2, flit130_predec2to4, flit130_mux2_tg, flit130_mux4_tg (transmission-gate
read muxes with inverters between levels), flit130_outlatch, flit130_addrlatch, flit130_clkbuf,
flit130_tiehi, flit130_tielo, flit130_tap, flit130_tapwl (tap with word-line feedthrough),
flit130_edge, flit130_corner, flit130_dummy. All are one row (4.02 um) tall; the bitcell is
3.68 um wide (14.8 um^2). Devices: sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 and
sky130_fd_pr__pfet_01v8 W=0.96 L=0.19, chosen by the sizing study (docs/reports/minvdd.md).
Sizes, device counts and check results: docs/reports/leaves.md; placement rules: docs/floorplan.md.

Drivers (issue 15): flit130_inv_x4 / _x8 / _x16, inverters Y = !A with 4 / 8 / 16 parallel fingers
of the same two devices (one generator, `tcl/inv.tcl`), for the read-mux select lines and the input
latches' clock pair. Signed off like every leaf (no Liberty yet: see the list of what is not
met). The macro places them (docs/macro.md "Drivers": `lob`/`lo` from two x16, each read-select
line from an inverter of one finger per 8 mux cells), and `make test` judges them on the extracted
macro at tt and ss (`macro-drivers`: `lob` within 2 % of the high phase of `lo` at every clock edge,
every select edge 10-90 % within 10 % of it; limits in tcl/sizing.tcl, planted 0.1 % each side).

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
quotes, and `docs/reports/leaves.md` regenerated and compared.

## Layout of the repository

- `tcl/floorplan.tcl` — every geometric number (rules used, row height, tracks, pitches); `tcl/sizing.tcl` — device choices and sizes. Nothing else repeats a number.
- `tcl/paint.tcl` — paint procedures (transistors, contacts, vias, rails, ports) in the kit's Magic layer names.
- `cells/` — one generator per leaf; `sch/` — hand-drawn xschem schematics; `views/verilog/` — behavioural models.
- `tcl/signoff_magic.tcl` (Magic part), `tcl/signoff.tcl` (the per-leaf harness), `tcl/simcheck.tcl` (extracted sim vs model), `tcl/mutants.tcl`, `tcl/summary.tcl` (verdict accounting), `tcl/badcases.tcl` (bad input), `tcl/pdk.tcl` (the kit).
- `tests/goals.tcl` — the one list of what is not met; `tests/cases/` — vectors and cases we wrote (`bad/`: bad input, `verdicts/`: planted steps); `tests/fixtures/` — anything taken from elsewhere (none yet).
- `docs/floorplan.md` — the floorplan and why each number is what it is.
- `macro/` — the tiler (`tiler.tcl`, `control.tcl`, `build.tcl`, `finish.tcl`), its sign-off (`run.tcl`),
  extracted transient (`simcheck.tcl`), switch-level check (`irsimcheck.tcl`), vectors (`vectors.tcl`),
  report (`report.tcl`); `views/flit130_ram32x16.v` — the macro's Verilog model with specify.

Build products go to `build/` (git-ignored): GDS, extraction, waveforms are never committed.

## Run time

Measured on this kind of machine (8 cores, the runs pinned with `taskset`); the run times of each
step are on the progress lines of `build/test/*.txt` and in `build/` logs, never in committed files:
- `make test` on a clean clone pinned to 2 cores (`taskset -c 0,1 .ci/run`, HOME empty): **33 min**
  with the other cores idle (38 min with six of them running `make macro-full`), **468 passed,
  0 failed**, before the input-capture window checks (macro-window-{tt,ss} and its planted cases:
  six transients of the cut deck, about 5 min of ngspice each), the settled latch leakage, the
  three driver leaves and the drivers' and specify checks were added (now 539 verdicts; about
  17 min more on 2 cores, estimated from those steps, not re-measured). It grew from 27 min with
  the 0.3 V sf and fs transients (about 6 min of ngspice each), the bad-input cases and the report
  comparisons.
- `make macro-constraints` (the window search, tt and ss in parallel): 5 transients of the cut deck
  a corner, about 20 min each.
- Macro build + Magic DRC + KLayout DRC + LVS of the 32x16 (`macro/run.tcl 32 16 DIR build
  drc-magic drc-klayout lvs`): about 3 min (most of it Magic's extraction).
- The two extracted transients of `make test` at 0.5 V (tt and ss, one core each, with the Liberty
  measurements): 4 to 8 min of ngspice each.
- `make macro-full` (399 cycles at tt and ss, 40 segments of 20): 9.5 h (tt) + 9.4 h (ss) of
  ngspice, about 85 s per cycle of the whole macro with seven segments running at once; 2.8 h on
  7 cores (with make test at low priority on the rest). All 798 cycles pass
  (docs/reports/macro_full.md).

## Tools

Used where they lie on the machine: Magic 8.3.629, netgen 1.5.321, ngspice 45, KLayout 0.30.8,
xschem 3.4.7, Icarus Verilog 13, with `PDK_ROOT=/opt/pdk`, `PDK=sky130A`. The kit is read only through
`tcl/pdk.tcl` (its paths, and the corner names: the `.lib` sections of libs.tech/combined/sky130.lib.spice):
flit130 is drawn for sky130A, so every script refuses any other `PDK`, or a `PDK_ROOT` without
sky130A, by name before it writes anything or starts a tool, and refuses a corner the kit does not
have (or one the script does not support, with the reason). Those refusals are cases of
`tcl/badcases.tcl` (tests/cases/bad/pdk_*.txt, corner_*.txt).
