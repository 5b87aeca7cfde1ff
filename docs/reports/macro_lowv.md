# flit130_ram32x16 at 0.3 V (kit sections sf and fs, 25 C)

Written by `make macro-lowv` (macro/simcheck.tcl at VDD = 0.3 V on the extracted macro,
tests/cases/flit130_ram32x16_analog.vec with the 0.3 V clock cycle given there); `make test`
runs the same two and compares this report with the one they give. Not required to pass: it
is on the way to the minimum-VDD goal (tests/goals.tcl, row lowv). In this kit sf is fast
nfet / slow pfet.

| run | result |
|---|---|
| macro-lowv-sf | PASS flit130_ram32x16 sim-sf-0.30V: cycles=6 (first 3 samples undefined in the model) cycle_ns=4800000 t_access_ns=581191 E_w_pJ=4.908 E_r_pJ=4.046 E_rw_pJ=4.028 E_stop_pJ=3.894 I_leak_nA=2.70 tran_points=840 tran_bound=2400 |
| macro-lowv-fs | PASS flit130_ram32x16 sim-fs-0.30V: cycles=6 (first 3 samples undefined in the model) cycle_ns=4800000 t_access_ns=1834281 E_w_pJ=2.893 E_r_pJ=2.354 E_rw_pJ=2.304 E_stop_pJ=2.192 I_leak_nA=1.52 tran_points=788 tran_bound=2400 |

At 0.3 V: sf passes with a 4.8 ms clock cycle (read access 0.58 ms, leakage 2.70 nA); fs passes with a 4.8 ms clock cycle (read access 1.83 ms, leakage 1.52 nA).
