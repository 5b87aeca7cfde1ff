# flit130_ram32x16 at 0.3 V (kit sections sf and fs, 27 C)

Written by `make macro-lowv` (macro/simcheck.tcl at VDD = 0.3 V on the extracted macro,
tests/cases/flit130_ram32x16_analog.vec with the 0.3 V clock cycle given there). Not required
to pass: it is on the way to the minimum-VDD goal. In this kit sf is fast nfet / slow pfet.

| run | result |
|---|---|
| lowv_sf | PASS flit130_ram32x16 sim-sf-0.30V: cycles=4 (first 3 samples undefined in the model) cycle_ns=4800000 t_access_ns=790703 E_w_pJ=5.573 E_r_pJ=4.533 E_rw_pJ=4.576 E_stop_pJ=4.382 I_leak_nA=3.04 ngspice_s=1203 |
| lowv_fs | PASS flit130_ram32x16 sim-fs-0.30V: cycles=4 (first 3 samples undefined in the model) cycle_ns=4800000 t_access_ns=2262753 E_w_pJ=3.531 E_r_pJ=2.810 E_rw_pJ=2.752 E_stop_pJ=2.671 I_leak_nA=1.86 ngspice_s=814 |

Both pass at 0.3 V with a 4.8 ms clock cycle (208 Hz); read access 0.79 ms (sf) and 2.26 ms (fs),
leakage 3.0 nA (sf) and 1.9 nA (fs). The fs run was killed once by the machine's out-of-memory
killer (two other whole-macro ngspice sessions were running) and re-run alone; the result above is
the re-run.
