library (flit130_ram32x16) {
  time_unit : "1ns" ;
}
