# Views: LEF, Liberty, datasheets (issue 7)

`make views` regenerates every committed view from the leaf build (`build/cells/`, `make`);
`make test` regenerates them again from the sign-off's own rebuild and compares. Rules:
`mk/views.mk` (leaves) and `mk/views_macro.inc` (the macro).

## Files

| file | what | written by |
|---|---|---|
| `views/leaves/<leaf>.lef` | one LEF per leaf of the Makefile's CELLS | `tcl/views_lef.tcl` (Magic `lef write -toplayer`) |
| `views/leaves/flit130_leaves__tt_0p50v_25c.lib`, `..__ss_..` | ONE library per corner holding the 13 leaves with devices (tap, tapwl, edge, corner have none) | `char/liberty.tcl` |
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

`char/liberty.tcl CORNER OUT WORK -cell NAME NETLIST LEF ...`: one ngspice session per corner
(models loaded once) on the sign-off's Magic extraction with parasitic C, 0.5 V, 25 C, kit
section tt or ss of `libs.tech/combined/sky130.lib.spice`, TOOLNOTES options. Every bench of every
cell is an instance in one deck; the `.control` block runs one transient per NLDM point (input
transition 30/300/3000 ns x load 1/8/64 fF; sources and loads `alter`ed), advancing in the same
transients a bisection per latch constraint (10 steps); then one operating point per leakage state.
What each cell is (functions, latches, complement pins) is in `char/cells.tcl`. Measured: delay
50-50 %, transition 20-80 %, internal energy per output edge, setup/hold of D to the enable's
falling edge, min pulse width high of the enable, pin capacitance, leakage per state. The writer
stops if any measured output has not settled within its window or a constraint search range does
not hold its answer. Complement pins (SB, S0B, S1B, CLKB, WWLB) are driven as the complement of
their primary and carry the primary's tables. Latch leakage is the mean VDD current at the end of
four hold states; combinational leakage is one operating point per input state (mux4: data inputs
tied together, 8 states).

Checks (make test): the regenerated file equals the committed one; OpenSTA reads it
(`tcl/sta_check.tcl`: all cells, the clkbuf delay OpenSTA computes equals our own interpolation of
the table, the latch setup and pulse width it applies are the file's); `char/resim.tcl` re-simulates
one arc per cell in a deck of its own with a fixed fine step at a point that is not a grid point
(949 ns, 22.6 fF) and requires the table's interpolated value within 10 %.

Mutants (make mutants / make test): `views-lefpin` (mux2 pin Y moved one met2 pitch) must fail
lef-pins; `views-libhalf` (clkbuf's first cell_rise table halved) must fail the re-simulation.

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
writes the Liberty from those numbers: NLDM CLK->Q and Q transition (worst bit per point),
setup/hold composed from the measured delay CLK -> input-latch clock and the addrlatch leaf's
Liberty, pulse widths, pin capacitance, internal energy per write/read cycle, leakage. See the
script's header for the formulas.

Checks (make test): `macro-lib-{tt,ss}`: the regenerated Liberty equals the committed one byte for
byte. That needs one layout to give one simulation: Magic's extraction of the same layout differed
between runs (element order, the last digit of some capacitances), so the macro is built with
address-space randomisation off (`setarch -R`, macro/run.tcl) and macro/simcheck.tcl makes the
deck canonical (capacitances summed per node and rounded to 3 digits, devices sorted): builds in
two paths and environments gave the same deck (measured); `views-sta-flit130_ram32x16`: OpenSTA reads the committed files and the specify block's
clocking (views/flit130_ram32x16.v: tHIGH, tLOW, tSU, tHD, tACC) meets every check;
`macro-resim-tt`: one arc re-simulated in a second ngspice session of its own (three cycles,
tests/cases/flit130_ram32x16_resim.vec) at a CLK transition and a Q load off the grid (the
geometric means of the 2nd and 3rd grid points, as for the leaves), the worst bit's CLK->Q rise
and fall within 10 % of the committed tt table's interpolated values (`char/macro_resim.tcl`).
Only tt: each macro transient costs 10-25 minutes of one core. The tables' rows are also
different read addresses (the reads alternate between words 31 and 0 so that every Q bit
switches): read as CLK transition alone they are not monotonic.
