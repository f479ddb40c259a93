rx_60: whole receiver at -60 dBm peak, synchroniser in d_cosim
.param level=-60
.include $ROOT/benches/rx.inc
.end
