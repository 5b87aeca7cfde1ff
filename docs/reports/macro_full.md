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

inputs-digest: d8c3f1a5f0119eb78b86d6885c2c9b45

| corner | cycles | segments | result | read access, slowest (CLK rise -> last Q bit settled; Q load: macro/simcheck.tcl CLOAD) | ngspice CPU time |
|---|---|---|---|---|---|
| tt | 0-398 | 20 | 20 of 20 PASS | 18095 ns | 6.9 h |
| ss | 0-398 | 20 | 20 of 20 PASS | 19037 ns | 8.0 h |

## tt

| cycles | result | detail |
|---|---|---|
| 0-19 | PASS | cycles=20 (first 3 samples undefined in the model) cycle_ns=60000 t_access_ns=0 ngspice_s=1196 state_check=320_cells(192_not_written) |
| 20-39 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=11612 ngspice_s=1251 state_check=512_cells |
| 40-59 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=11873 ngspice_s=1324 state_check=512_cells |
| 60-79 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17309 ngspice_s=1473 state_check=512_cells |
| 80-99 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17310 ngspice_s=1553 state_check=512_cells |
| 100-119 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=16980 ngspice_s=1644 state_check=512_cells |
| 120-139 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17180 ngspice_s=1461 state_check=512_cells |
| 140-159 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17685 ngspice_s=1456 state_check=512_cells |
| 160-179 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17669 ngspice_s=1114 state_check=512_cells |
| 180-199 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=18095 ngspice_s=1147 state_check=512_cells |
| 200-219 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=17796 ngspice_s=1203 state_check=512_cells |
| 220-239 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 ngspice_s=1135 state_check=512_cells |
| 240-259 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 ngspice_s=1078 state_check=512_cells |
| 260-279 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=6984 ngspice_s=1132 state_check=512_cells |
| 280-299 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 ngspice_s=1251 state_check=512_cells |
| 300-319 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=3836 ngspice_s=1222 state_check=512_cells |
| 320-339 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=7034 ngspice_s=1218 state_check=512_cells |
| 340-359 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 ngspice_s=1195 state_check=512_cells |
| 360-379 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=3671 ngspice_s=1060 state_check=512_cells |
| 380-398 | PASS | cycles=20 (first 2 samples undefined in the model) cycle_ns=60000 t_access_ns=0 ngspice_s=885 state_check=512_cells |

## ss

| cycles | result | detail |
|---|---|---|
| 0-19 | PASS | cycles=20 (first 3 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=1455 state_check=320_cells(192_not_written) |
| 20-39 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17557 ngspice_s=1425 state_check=512_cells |
| 40-59 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=1364 state_check=512_cells |
| 60-79 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18728 ngspice_s=1562 state_check=512_cells |
| 80-99 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18750 ngspice_s=1790 state_check=512_cells |
| 100-119 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18976 ngspice_s=1943 state_check=512_cells |
| 120-139 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=19037 ngspice_s=1906 state_check=512_cells |
| 140-159 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18896 ngspice_s=1821 state_check=512_cells |
| 160-179 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18912 ngspice_s=1210 state_check=512_cells |
| 180-199 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18725 ngspice_s=1366 state_check=512_cells |
| 200-219 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=18120 ngspice_s=1441 state_check=512_cells |
| 220-239 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=1422 state_check=512_cells |
| 240-259 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=1386 state_check=512_cells |
| 260-279 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17569 ngspice_s=1289 state_check=512_cells |
| 280-299 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=1380 state_check=512_cells |
| 300-319 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=13695 ngspice_s=1251 state_check=512_cells |
| 320-339 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=17564 ngspice_s=1329 state_check=512_cells |
| 340-359 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=1365 state_check=512_cells |
| 360-379 | PASS | cycles=21 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=13638 ngspice_s=1120 state_check=512_cells |
| 380-398 | PASS | cycles=20 (first 2 samples undefined in the model) cycle_ns=240000 t_access_ns=0 ngspice_s=976 state_check=512_cells |
