# flit130 device sizing: the single source of device choices and widths.
# Written from the minimum-VDD study (make minvdd, docs/reports/minvdd.md).
# Every generator, schematic check and bench reads these values; none repeats them.
namespace eval sizing {
    # pull-down device and size (um)
    variable ndev  sky130_fd_pr__nfet_01v8_lvt
    variable nw    0.42
    variable nl    0.15
    # pull-up device and size (um)
    variable pdev  sky130_fd_pr__pfet_01v8
    variable pw    0.96
    variable pl    0.19
}
namespace eval sizing {
    # clkbufs in the macro's latch-clock delay chain (docs/macro.md): the input latches stay
    # closed this many buffer delays after CLK falls, so the word line is shut before they reopen
    variable ndly  8
}
