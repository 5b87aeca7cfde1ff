# flit130 macro control block (stub for the first array check)
namespace eval ctl {}
proc ctl::plan {} { set ::mac::x(x0) 0.0 }
proc ctl::busnets {} {
    list tie_hi ckp ckn lo lob ra4 rab4 ra3 rab3 ra2 rab2 ra1 rab1 ra0 rab0 pc1 pc0 pb3 pb2 pb1 pb0 pa3 pa2 pa1 pa0
}
proc ctl::place_route {} { set ::mac::partial 1 }
