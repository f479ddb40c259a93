rx_60_edge: whole receiver at -60 dBm peak with the burst 3 ns into its slot, synchroniser in d_cosim
.param level=-60 phase=3n
.include $ROOT/benches/rx.inc
.end
