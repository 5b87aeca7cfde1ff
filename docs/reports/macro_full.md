# Full vector set on the extracted macro: flit130_ram32x16

Written by `make macro-full` (macro/full.tcl), not by `make test`: the whole vector set of
tests/cases/flit130_ram32x16.vec (399 cycles: all-zero, all-one, checkerboard and its inverse, walking one,
a hold with the clock stopped, March C-) on the Magic extraction of the whole macro with parasitic C,
in ngspice at 0.5 V, kit sections tt and ss (macro/simcheck.tcl; options, Q sampling and the
model comparison as in docs/reports/macro.md). It runs as segments of 20 cycles: a segment after
the first starts from the model's memory at its first cycle (every bitcell's nodes and the word
lines set with .ic, the supply on, one warm-up cycle that is not compared), and every segment
ends with a state check (each of the 512 bitcells' Q node within 10 % of the level the model's
memory gives). Each segment therefore starts from the state the one before it was checked to
end in, and every cycle and every sample of Q is compared with the Verilog model in Icarus.

`make test` recomputes the digest below from the current build and sources and fails if it
differs (the report is then stale: run `make macro-full`) or if any segment below did not pass.

inputs-digest: 088d75c40e107592baf876563671a87a

| corner | cycles | segments | result | read access, slowest (CLK rise -> last Q bit settled; Q load: macro/simcheck.tcl CLOAD) |
|---|---|---|---|---|
| tt | 0-398 | 20 | 20 of 20 PASS | 7232 ns |
| ss | 0-398 | 20 | 20 of 20 PASS | 18372 ns |

## tt

| cycles | result | detail |
|---|---|---|
| 0-19 | PASS | cycles=20 (first 3 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3483 tran_bound=8000 state_check=320_cells(192_not_written) |
| 20-39 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6687 tran_points=3683 tran_bound=8400 state_check=512_cells |
| 40-59 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3715 tran_bound=8400 state_check=512_cells |
| 60-79 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7232 tran_points=3739 tran_bound=8400 state_check=512_cells |
| 80-99 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7232 tran_points=3870 tran_bound=8400 state_check=512_cells |
| 100-119 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7232 tran_points=3974 tran_bound=8400 state_check=512_cells |
| 120-139 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7232 tran_points=3906 tran_bound=8400 state_check=512_cells |
| 140-159 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7200 tran_points=3899 tran_bound=8400 state_check=512_cells |
| 160-179 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6786 tran_points=3463 tran_bound=8400 state_check=512_cells |
| 180-199 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6929 tran_points=3620 tran_bound=8400 state_check=512_cells |
| 200-219 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6927 tran_points=3759 tran_bound=8400 state_check=512_cells |
| 220-239 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3721 tran_bound=8400 state_check=512_cells |
| 240-259 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3703 tran_bound=8400 state_check=512_cells |
| 260-279 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6688 tran_points=3656 tran_bound=8400 state_check=512_cells |
| 280-299 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3656 tran_bound=8400 state_check=512_cells |
| 300-319 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=3827 tran_points=3680 tran_bound=8400 state_check=512_cells |
| 320-339 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6690 tran_points=3646 tran_bound=8400 state_check=512_cells |
| 340-359 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3664 tran_bound=8400 state_check=512_cells |
| 360-379 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=3825 tran_points=3532 tran_bound=8400 state_check=512_cells |
| 380-398 | PASS | cycles=20 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3302 tran_bound=8000 state_check=512_cells |

## ss

| cycles | result | detail |
|---|---|---|
| 0-19 | PASS | cycles=20 (first 3 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3482 tran_bound=8000 state_check=320_cells(192_not_written) |
| 20-39 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18176 tran_points=3656 tran_bound=8400 state_check=512_cells |
| 40-59 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3667 tran_bound=8400 state_check=512_cells |
| 60-79 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18315 tran_points=3795 tran_bound=8400 state_check=512_cells |
| 80-99 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18120 tran_points=3801 tran_bound=8400 state_check=512_cells |
| 100-119 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18372 tran_points=3866 tran_bound=8400 state_check=512_cells |
| 120-139 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18120 tran_points=3834 tran_bound=8400 state_check=512_cells |
| 140-159 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18075 tran_points=3802 tran_bound=8400 state_check=512_cells |
| 160-179 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18176 tran_points=3458 tran_bound=8400 state_check=512_cells |
| 180-199 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18164 tran_points=3623 tran_bound=8400 state_check=512_cells |
| 200-219 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18029 tran_points=3632 tran_bound=8400 state_check=512_cells |
| 220-239 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3662 tran_bound=8400 state_check=512_cells |
| 240-259 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3621 tran_bound=8400 state_check=512_cells |
| 260-279 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17720 tran_points=3642 tran_bound=8400 state_check=512_cells |
| 280-299 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3698 tran_bound=8400 state_check=512_cells |
| 300-319 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=13612 tran_points=3641 tran_bound=8400 state_check=512_cells |
| 320-339 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18177 tran_points=3662 tran_bound=8400 state_check=512_cells |
| 340-359 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3713 tran_bound=8400 state_check=512_cells |
| 360-379 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=13609 tran_points=3496 tran_bound=8400 state_check=512_cells |
| 380-398 | PASS | cycles=20 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3257 tran_bound=8000 state_check=512_cells |
