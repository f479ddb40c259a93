rx_55: whole receiver at -55 dBm peak, synchroniser in d_cosim
.param level=-55
.include $ROOT/benches/rx.inc
.end
