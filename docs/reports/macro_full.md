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

inputs-digest: f3d1bfb06907338e2fed21c15e2f670a

| corner | cycles | segments | result | read access, slowest (CLK rise -> last Q bit settled; Q load: macro/simcheck.tcl CLOAD) |
|---|---|---|---|---|
| tt | 0-398 | 20 | 20 of 20 PASS | 18095 ns |
| ss | 0-398 | 20 | 20 of 20 PASS | 19037 ns |

## tt

| cycles | result | detail |
|---|---|---|
| 0-19 | PASS | cycles=20 (first 3 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3100 tran_bound=8000 state_check=320_cells(192_not_written) |
| 20-39 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=11612 tran_points=3259 tran_bound=8400 state_check=512_cells |
| 40-59 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=11873 tran_points=3319 tran_bound=8400 state_check=512_cells |
| 60-79 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17309 tran_points=3388 tran_bound=8400 state_check=512_cells |
| 80-99 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17310 tran_points=3468 tran_bound=8400 state_check=512_cells |
| 100-119 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=16980 tran_points=3590 tran_bound=8400 state_check=512_cells |
| 120-139 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17180 tran_points=3506 tran_bound=8400 state_check=512_cells |
| 140-159 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17685 tran_points=3530 tran_bound=8400 state_check=512_cells |
| 160-179 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17669 tran_points=3077 tran_bound=8400 state_check=512_cells |
| 180-199 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=18095 tran_points=3090 tran_bound=8400 state_check=512_cells |
| 200-219 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17796 tran_points=3284 tran_bound=8400 state_check=512_cells |
| 220-239 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3277 tran_bound=8400 state_check=512_cells |
| 240-259 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3261 tran_bound=8400 state_check=512_cells |
| 260-279 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6984 tran_points=3209 tran_bound=8400 state_check=512_cells |
| 280-299 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3281 tran_bound=8400 state_check=512_cells |
| 300-319 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=3836 tran_points=3306 tran_bound=8400 state_check=512_cells |
| 320-339 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7034 tran_points=3289 tran_bound=8400 state_check=512_cells |
| 340-359 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=3273 tran_bound=8400 state_check=512_cells |
| 360-379 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=3671 tran_points=3053 tran_bound=8400 state_check=512_cells |
| 380-398 | PASS | cycles=20 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 tran_points=2808 tran_bound=8000 state_check=512_cells |

## ss

| cycles | result | detail |
|---|---|---|
| 0-19 | PASS | cycles=20 (first 3 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3261 tran_bound=8000 state_check=320_cells(192_not_written) |
| 20-39 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17557 tran_points=3357 tran_bound=8400 state_check=512_cells |
| 40-59 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3330 tran_bound=8400 state_check=512_cells |
| 60-79 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18728 tran_points=3441 tran_bound=8400 state_check=512_cells |
| 80-99 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18750 tran_points=3603 tran_bound=8400 state_check=512_cells |
| 100-119 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18976 tran_points=3723 tran_bound=8400 state_check=512_cells |
| 120-139 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=19037 tran_points=3714 tran_bound=8400 state_check=512_cells |
| 140-159 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18896 tran_points=3655 tran_bound=8400 state_check=512_cells |
| 160-179 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18912 tran_points=3097 tran_bound=8400 state_check=512_cells |
| 180-199 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18725 tran_points=3198 tran_bound=8400 state_check=512_cells |
| 200-219 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18120 tran_points=3394 tran_bound=8400 state_check=512_cells |
| 220-239 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3448 tran_bound=8400 state_check=512_cells |
| 240-259 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3406 tran_bound=8400 state_check=512_cells |
| 260-279 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17569 tran_points=3336 tran_bound=8400 state_check=512_cells |
| 280-299 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3392 tran_bound=8400 state_check=512_cells |
| 300-319 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=13695 tran_points=3289 tran_bound=8400 state_check=512_cells |
| 320-339 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17564 tran_points=3334 tran_bound=8400 state_check=512_cells |
| 340-359 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=3363 tran_bound=8400 state_check=512_cells |
| 360-379 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=13638 tran_points=3107 tran_bound=8400 state_check=512_cells |
| 380-398 | PASS | cycles=20 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 tran_points=2840 tran_bound=8000 state_check=512_cells |
