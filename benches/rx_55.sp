rx_55: whole receiver at -55 dBm peak, worst phase outside the slot boundary band, synchroniser in d_cosim
.param level=-55 phase=1.5n
.include $ROOT/benches/rx.inc
.end
