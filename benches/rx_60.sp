rx_60: whole receiver at -60 dBm peak at the sensitivity peak, synchroniser in d_cosim
.param level=-60 phase=12.5n
.include $ROOT/benches/rx.inc
.end
