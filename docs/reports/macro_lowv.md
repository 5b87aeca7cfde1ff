# flit130_ram32x16 at 0.3 V (kit sections sf and fs, 25 C)

Written by `make macro-lowv` (macro/simcheck.tcl at VDD = 0.3 V on the extracted macro,
tests/cases/flit130_ram32x16_analog.vec with the 0.3 V clock cycle given there); `make test`
runs the same two and compares this report with the one they give. Not required to pass: it
is on the way to the minimum-VDD goal (tests/goals.tcl, row lowv). In this kit sf is fast
nfet / slow pfet.

| run | result |
|---|---|
| macro-lowv-sf | PASS flit130_ram32x16 sim-sf-0.30V: cycles=6 (first 3 samples undefined in the model) cycle_ns=4800000 t_access_ns=466120 E_w_pJ=5.181 E_r_pJ=4.384 E_rw_pJ=4.294 E_stop_pJ=4.082 I_leak_nA=2.83 tran_points=964 tran_bound=2400 |
| macro-lowv-fs | PASS flit130_ram32x16 sim-fs-0.30V: cycles=6 (first 3 samples undefined in the model) cycle_ns=4800000 t_access_ns=695156 E_w_pJ=3.111 E_r_pJ=2.596 E_rw_pJ=2.487 E_stop_pJ=2.340 I_leak_nA=1.62 tran_points=793 tran_bound=2400 |

At 0.3 V: sf passes with a 4.8 ms clock cycle (read access 0.47 ms, leakage 2.83 nA); fs passes with a 4.8 ms clock cycle (read access 0.70 ms, leakage 1.62 nA).
