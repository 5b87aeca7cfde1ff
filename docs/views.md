# Views: LEF, Liberty, datasheets (issue 7)

`make views` regenerates every committed view from the leaf build (`build/cells/`, `make`);
`make test` regenerates them again from the sign-off's own rebuild and compares. Rules:
`mk/views.mk` (leaves) and `mk/views_macro.inc` (the macro).

## Files

| file | what | written by |
|---|---|---|
| `views/leaves/<leaf>.lef` | one LEF per leaf of the Makefile's CELLS | `tcl/views_lef.tcl` (Magic `lef write -toplayer`) |
| `views/leaves/flit130_leaves__tt_0p50v_25c.lib`, `..__ss_..` | ONE library per corner holding the 16 leaves with devices (tap, tapwl, edge, corner have none) | `char/liberty.tcl` |
| `docs/datasheets/<cell>.md` | one page per leaf (and the macro) | `tcl/datasheet.tcl` |
| `views/flit130_ram32x16.lef`, `views/flit130_ram32x16__{tt,ss}_0p50v_25c.lib` | the macro, once `make macro` has built it | `tcl/views_lef.tcl -mode hide -gds`, `char/macro_liberty.tcl` |

## LEF

Magic's `lef write` on the leaf's `.mag` (ports and their classes are in it). Leaves: `-toplayer`:
every shape of a pin's net on the pin's label layer is the pin, all other metal is OBS shape by
shape. CLASS CORE, with WELLTAP (tap, tapwl), TIEHIGH/TIELOW (tie cells), ENDCAP PRE (edge,
corner). The macro: Magic's `-hide` abstract (one OBS block per layer) completed from the GDS's
connectivity: power pins are all shapes of VPWR/VGND on met3 and met4 (the straps), metal that
Magic left in neither a pin nor the OBS joins its pin (same net) or the OBS, and the OBS is cut
back from the pins. No date or path is written, so regeneration is byte-equal.

`tcl/lefcheck.tcl` checks a LEF against the GDS (KLayout reads the GDS: `tcl/gds_nets.rb` dumps
the connectivity of li1..met5 through the vias with nets named by their labels; the judgement is
Tcl): SIZE/ORIGIN against the top cell's prBoundary (or its bounding box), every pin rectangle
wholly on drawn shapes of its layer that belong to the net with the pin's label, OBS plus pins
covering every drawn shape of every routing layer, and for the macro every signal pin on met2 with
its edge stub centred on the met2 grid `fp::m2_off + k * fp::m2_pitch` (tcl/floorplan.tcl).

## Liberty (leaves)

`char/liberty.tcl CORNER OUT WORK -cell NAME NETLIST LEF ...`: a latch leakage run, then one ngspice
session per corner (models loaded once) on the sign-off's Magic extraction with parasitic C, 0.5 V, 25 C, kit
section tt or ss of `libs.tech/combined/sky130.lib.spice`, TOOLNOTES options. Every bench of every
cell is an instance in one deck; the `.control` block runs one transient per NLDM point (input
transition 30/300/3000 ns x load 1/8/64 fF; sources and loads `alter`ed), advancing in the same
transients a bisection per latch constraint (10 steps); then one operating point per leakage state.
What each cell is (functions, latches, complement pins) is in `char/cells.tcl`. Measured: delay
50-50 %, transition 20-80 %, internal energy per output edge, setup/hold of D to the enable's
falling edge, min pulse width high of the enable, pin capacitance, leakage per state. The writer
stops if any measured output has not settled within its window or a constraint search range does
not hold its answer. Complement pins (SB, S0B, S1B, CLKB, WWLB) are driven as the complement of
their primary and carry the primary's tables. Combinational leakage is one operating point per
input state (mux4: data inputs tied together, 8 states).

Latch leakage (bitcell, outlatch, addrlatch) is measured after the state has settled, in a run of
its own before the session (a deck of the latches only): one instance per hold state (stored 0 or
1, D equal or opposite; enable closed), each written, closed, then held with no input activity.
At 0.5 V the supply current settles slowly, the excess decaying with a time constant of about
0.3 ms (tt) and 1 ms (ss). The constants are in `char/leak.tcl`: settle time after the last input
edge 1 ms (tt) / 4 ms (ss), then two consecutive averaging windows of 0.25 ms (tt) / 1 ms (ss); the
value written is the second window's mean, and the writer refuses to write the Liberty (naming
cell, state and both means) if the two windows differ by more than 2 % of it. Measured: the
windows agree within 0.14 % (tt) and 0.42 % (ss); with the settle time halved they were up to
0.77 % (tt) and 1.89 % (ss) apart, at 0.28 ms (tt) 2.07 %. The maximum step is window / 50 (5 us
tt, 20 us ss: about 750 iterations and 10 s of ngspice per corner); a 2x and a 5x finer step
(`-fine`) moved no value by more than 0.15 %. `char/liberty.tcl ... -leakonly` runs this part alone
and prints both windows.

The Liberty used to average the current about 2 us (tt; 6 us ss) after each state was set: 1.3-38x
the settled value per state at tt (cell means 11-18x), 1.5-70x at ss, and its large D!=Q
dependence was that unsettled transient (the settled values: the Liberty files and the leaves'
datasheets).

The session keeps the former leakage benches (held about 2 us): removing them from its deck moved
the session's time steps and operating points, so delays, transitions and pin capacitances by up
to 1.2 % (small energies more) and combinational leakage in its 4th digit; kept, every other line of the Liberty
is as it was. Their unsettled means are printed beside the settled ones, never written.

Checks (make test): the regenerated file equals the committed one; OpenSTA reads it
(`tcl/sta_check.tcl`: all cells, the clkbuf delay OpenSTA computes equals our own interpolation of
the table, the latch setup and pulse width it applies are the file's); `char/resim.tcl` re-simulates
one arc per cell in a deck of its own with a fixed fine step at a point that is not a grid point
(949 ns, 22.6 fF) and requires the table's interpolated value within 10 %. For each latch it also
checks the leakage (`leak-resim-<corner>`) in a way of its own: for every hold state the Liberty
lists (`leakage_power` by its `when`; the four stored-value x D pairs must all be there) a transient
writes the state and holds it until the logic has settled, then the state's DC operating point is
solved from where the transient ended (every node of the instance `.nodeset` to its final value):
the supply current the state settles to however long that takes. Each state's `leakage_power` and
`cell_leakage_power` (against the states' mean) must be within 10 %; the DC solution must hold the
stored value. The writer's second windows are within 0.2 % (tt) and 0.6 % (ss) of it; the former
unsettled values fail it by 31 % to 3700 % per state at tt, 55 % to 6900 % at ss.

Mutants (make mutants / make test): `views-lefpin` (mux2 pin Y moved one met2 pitch) must fail
lef-pins; `views-libhalf` (clkbuf's first cell_rise table halved) must fail the re-simulation;
`views-libleak-state` (one hold state's `leakage_power` of the bitcell x 1.12, tt) and
`views-libleak-mean` (its `cell_leakage_power` alone x 1.12) must fail leak-resim, just past its
10 % limit; `views-leakflat` (a copy of the sources with the tt settle time of `char/leak.tcl` cut
from 1 ms to 280 us, where the worst state's windows are 2.07 % apart) must be refused by the
writer's flatness limit.

## Liberty (macro)

One ngspice session per corner serves both the macro's vector check and its Liberty: make test's
`macro-32x16-sim-<corner>` runs `macro/simcheck.tcl -meas` on the macro's Magic extraction with
parasitic C (tests/cases/flit130_ram32x16_analog.vec: write, read+write, three reads, clock
stopped). With `-meas` the Q bits carry the Liberty loads (1/8/64 fF, one per pair of bits: bits
2k and 2k+1 switch opposite ways) and the three reads run at the three CLK transitions of the
tables (30/300/3000 ns), every other cycle at 300 ns; every Q bit switches in every read. From
that waveform it measures CLK->Q (50 %), Q transition (20-80 %) and settling (90 %) per bit,
the latch clocks' delays from CLK (the input latches' and output latches' clock nodes are found
in the flat extraction by matching the leaves' own extractions, `char/macro_nodes.tcl`), energy
per cycle kind, leakage (clock stopped) and each input's pin charge. `char/macro_liberty.tcl`
writes the Liberty from those numbers: NLDM CLK->Q and Q transition (worst bit per point), pin
capacitance, internal energy per write/read cycle, leakage, pulse widths (composed from the
measured delays and the leaves' Liberty: see the script's header; their bisection on the macro is
on the list of what is not met); and setup and hold, which are simulated on the extracted macro,
not composed (`make macro-constraints`, after a make test, writes them to
`views/flit130_ram32x16__<corner>_0p50v_25c.cons`, which the writer reads): per input kind (WE,
WA, RA, D) and data edge (`char/macro_window.tcl`), data edges (0.3 us 20-80 %, as the CLK edge)
at offsets from the CLK rise, each input latch of the kind probing its own offset, a grid of probes
per transient narrowed until the latest captured and the earliest uncaptured offset are one
resolution step apart (the cycle / 3000: 20 ns at tt, 80 ns at ss); setup = -(latest captured),
hold = earliest uncaptured. A capture is read on the latch's storage node at the end of the high
phase. The deck is the whole macro's (this run's sim_<corner>) cut to the devices that decide a
capture (clock path, latches, predecoders, tie cells; the read tree, bitcells, word-line/write
drivers and output latches removed), accepted only if its latch clock falls within 1 % of the
whole macro's after CLK rises (at the same time step and solver options); the search runs at a
finer maximum step (two resolution steps).

`macro-window-{tt,ss}` (make test) checks the committed Liberty's window on this run's extraction:
for each kind and data edge, a data edge one resolution step before the setup limit must be
captured and one step after it not, one step after the hold limit not captured and one step
before it captured; `mutant-macro-window` reads every setup, then every hold, two steps smaller
than stated, then each two steps larger (a window stated too wide), and each kind's verdict must
fail in all four.

Checks (make test): `macro-lib-{tt,ss}`: the regenerated Liberty equals the committed one byte for
byte. That needs one layout to give one simulation: Magic's extraction of the same layout differed
between runs (element order, the last digit of some capacitances), so the macro is built with
address-space randomisation off (`setarch -R`, macro/run.tcl) and macro/simcheck.tcl makes the
deck canonical (capacitances summed per node and rounded to 3 digits, devices sorted): builds in
two paths and environments gave the same deck (measured); `views-sta-flit130_ram32x16`: OpenSTA reads the committed files and the specify block's
clocking (views/flit130_ram32x16.v: tHIGH, tLOW, tSU, tHD, tACC) meets every check;
`views-specify-flit130_ram32x16`: the specify block is the one `char/macro_specify.tcl` writes from
the committed Liberty views (make views-macro), no faster than the slowest corner: tACC the largest
CLK->Q of any corner, slew and load, tSU/tHD the largest setup/hold of any input (tSU 0 when all are
negative), tHIGH/tLOW half the slowest cycle of the analog vectors (`mutant-views-specify`: the
largest CLK->Q delay and the largest hold, each read 1 ns larger and 1 ns smaller, must each change it);
`macro-resim-tt`: one arc re-simulated in a second ngspice session of its own (three cycles,
tests/cases/flit130_ram32x16_resim.vec) at a CLK transition and a Q load off the grid (the
geometric means of the 2nd and 3rd grid points, as for the leaves), the worst bit's CLK->Q rise
and fall within 10 % of the committed tt table's interpolated values (`char/macro_resim.tcl`).
Only tt: each macro transient costs 10-25 minutes of one core. The tables' rows are also
different read addresses (the reads alternate between words 31 and 0 so that every Q bit
switches): read as CLK transition alone they are not monotonic.
